# Scratch decks without the kit's compatibility mode

Sizing runs made outside signoff, with the kit's model files but only `set num_threads=1` in .spiceinit, read the edge comparator's pair V_SD 17 mV higher at tt than the ecomp_dc bench (259.5 against 242.7 mV at VREF 0.4 V, same netlist). The same decks stopped at ff_hot and fs_hot on a BSIM4 parameter check (Vsat not positive) for nfet_01v8_lvt at L 4 um.

signoff runs ngspice with `set ngbehavior=hsa` and `set ng_nomodcheck` in the run's .spiceinit, and the kit's models are meant to be read that way. A scratch run must use the same .spiceinit (it is written to the spice folder of each signoff run). With it the scratch decks gave the review's figures (72 mV at tt and VREF 0.2 V) and no parameter error.
