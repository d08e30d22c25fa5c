# Sequencer: SLEEP left floating by the logic and model benches

With SLEEP added to edge_seq, neither the logic bench nor the model bench connected it, so Icarus read it as z. The first conversion boundary then loaded an unknown PD and an unknown idle decision, and the cycle counter went to x. The logic bench failed 51,273 of its 52,254 checks (PD_RAMP unknown from 1 ns), and a probe on the model bench read the counter as xxxxx and PD as z at 100 us, so its threshold search would have waited on a ramp that never starts.

The logic bench now drives SLEEP from its schedule, and the model bench ties it to 0, as it ties EXT_RAMP. Both instances also take PD, and the model units take it as their power-down input.
