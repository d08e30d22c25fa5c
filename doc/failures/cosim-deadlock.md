# ngspice and Icarus deadlock in the command benches

In a fresh-clone CI run with the unit's configuration at a lower priority (nice 10), eleven ngspice
runs stopped using CPU and never finished: column_threshold steps at three corners, two crowd columns
and the model bench's parameter run at two corners. Each had been waiting for up to 27 minutes.

A stack trace of one of them (gdb) showed both of its threads in pthread_cond_wait on the same mutex,
ngspice's in cr_yield_to_sim of the Icarus bridge (ivlng.so) and the Verilog thread's in run_vvp. Each
waits for the other, so the wakeup that one of them sent was lost. Most of the hung runs had used
no CPU at all, so the handshake fails as the Verilog thread starts, which a loaded machine makes more
likely. The same decks had finished in a full local run without the lower priority, and the bridge
is the kit's, not the project's.

Fix, in two parts:
- CI runs the unit at its normal priority again, and gives it four cores with `-j 4` in place of
  lowering its priority.
- The command benches (column_threshold, supply_step, column_crowd and the model bench) watch each
  ngspice they start. A run that uses no CPU at all for 120 s is stopped and run once more, and a
  second stall fails the bench. Each such bench prints stalled_runs, the count of runs that were run
  again. A run that computes always uses CPU, so this bounds no run's length.

The deck benches are started by signoff, so a deadlock there still ends only at the bench's time limit
and fails the configuration.
