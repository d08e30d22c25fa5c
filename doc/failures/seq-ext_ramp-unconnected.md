# Sequencer: an unconnected EXT_RAMP stops the counter

With EXT_RAMP added to edge_seq, the model bench, whose instance still names only clk and rst_n, left the input floating. Icarus reads it as z, so the first conversion boundary loaded an unknown PD_RAMP and an unknown idle decision, the cycle counter went to x and RAMP_START never rose; the bench waited on its first ramp until it was stopped after 600 s. A small top with the same instance showed the counter at xxxxx 30 us after reset.

The fix belongs in the instance, not the sequencer: an instance that uses no outside ramp ties ext_ramp to 0. The model bench's instance (model/model_bench.sv) does not do so yet, so that bench cannot finish with this sequencer until it gains `.ext_ramp(1'b0)`. The co-simulated decks are not affected: ngspice's d_cosim warns of mismatched input and output counts (2/3 and 5/6) and holds the missing input at 0 (a probe module that copies that input to an output read 0), and a deck with the old two-input instance still raised RAMP_START at 7.5 and 27.5 us.
