# Sequencer: PD could glitch low on the first edge after a reset while asleep

The first cut of PD selected SLEEP in reset and up to the first edge after it, and asleep_q from then on, with a flop set on that edge as the select. With SLEEP high, that edge raised the select and asleep_q together, so PD hung on two flops switching at once and could dip low for the difference of their clock-to-output delays. The unit's bias switch and pull-up follow PD through an inverter, so such a dip reaches them, however short. No simulation shows it, since both flops switch in the same time step in Icarus and in co-simulation.

PD now stays on SLEEP for one edge more, through follow_q, which clears only once asleep_q already holds PD high. On the handover edge only asleep_q changes while the SLEEP term stays high, so PD sees a single rising input. In the routed netlist PD is one a22o cell, (asleep_q and rst_n) or (SLEEP and (follow_q or not rst_n)).
