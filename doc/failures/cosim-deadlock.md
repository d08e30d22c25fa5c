# Command benches hang in a clone whose path has capitals

Two fresh-clone CI runs, in folders named ciA and ciB, hung in the command benches: column_threshold
steps, crowd columns and the model bench's parameter run stopped using CPU and never finished, while
every deck bench passed. A stack trace of one of them (gdb) showed ngspice waiting in
cr_yield_to_sim of the Icarus bridge (ivlng.so) and the Verilog thread in run_vvp, each for the other.

The run logs gave the cause: "/tmp/cib/main/build/rtl/edge_seq.vvp: Unable to open input file".
ngspice lowercases the path that d_cosim hands to Icarus, so under /tmp/ciB it named a folder that is
not there. Icarus then never starts, and the bridge waits for it for good, or lets the transient run
with a sequencer that never moves. The command benches wrote the sequencer's full path into their
decks; signoff gives each deck bench a lowercase link of its own, so the decks were never hit. Earlier
CI folders had lowercase names only.

Fix: each command bench links build/rtl/edge_seq.vvp into its run folder as sequencer.vvp and names
that link in its decks. An ngspice run that prints "Unable to open input file" fails the bench, and
so does a run that uses no CPU at all for 120 s, in place of waiting until signoff's time limit. A
simulation that is computing always uses CPU, so this limits no run's length.
