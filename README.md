# rumpulse-edge

rumpulse-edge is a pixel-pair edge-detection unit for a low-power vision sensor on SKY130 (1.8 V devices, 1.6 to 1.95 V, -20 to 85 C). Each pixel's held sense voltage is turned into a pulse by its own comparator against a shared ramp (0.15 to 0.65 V at 50 mV/us). An XOR gate leaves a pulse as long as the difference of the two, a gated 0.5 uA current source integrates it on 1.5 pF of MIM capacitance, and an edge comparator against VREF (0.4 V) flags the pair when the two pixels differ by more than 60 mV. A latch keeps the answer on FLAG, and a SystemVerilog sequencer runs one conversion every 20 cycles of a 1 MHz clock.

The technique is the PWM computational pixel with XOR subtraction of Li (Design of computational CMOS image sensors, chapters 4.2 and 5), carried from 0.35 um at 3.3 V to 1.8 V devices. The original used minimum-size comparators with a 33 mV offset. Here the comparator pair is 26 um2 a device with a weak-inversion NMOS load, and a shutter switch with an anti-blooming switch separates each photodiode from its held node during the ramp, so steady light cannot move a held level.

```
             VRST (0.6 V)                       RAMP (0.15 -> 0.65 V, 50 mV/us, shared)
                |                                   |
 PD_A --[px_sense A]-- sense_a --[px_comp A]-- pwm_a --+
                |                                   |  |
 PD_B --[px_sense B]-- sense_b --[px_comp B]-- pwm_b --+--[xor_pulse]-- x, xb --[integrator]-- vint --[edge_comp]-- dec --[latch]-- FLAG
                |                                                            |     C_int 1.5 pF      |                  |
        PIX_RST, SHUTTER                                                  INT_RST                 VREF (0.4 V)     FLAG_LATCH
 IBIAS (1 uA drawn out) -- bias diode in the unit -- VBP to every PMOS current source

 edge_seq (SystemVerilog, CLK 1 MHz): PIX_RST, SHUTTER, RAMP_START (to the ramp generator), INT_RST, FLAG_LATCH
```

## Results

Every figure below is from schematic netlists with estimated wire loads, made by one run of `.ci/run` in a fresh clone of this revision (`signoff run signoff/edge_unit.toml`, 8.4 minutes on 8 cores). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, cap high) and ff_hot (ff, 1.95 V, 85 C, cap low). No part of the unit is drawn yet, so no figure is extracted, and the specification's binding rows on extracted transistors stay open in `signoff/pending`.

| Row | Limit | Result | Where |
|---|---|---|---|
| Wrong flags, twelve pairs, typical | 0 | 0 | tt |
| Wrong flags, twelve pairs, every corner | 0 | 0 | tt, ss_cold, ff_hot |
| Pulse-width INL, 0.2 to 0.6 V, at 1.6 V | 1 % | 0.135 % (worst) | ff_hot at 1.6 V; 0.043 % at ss_cold, 0.061 % at tt |
| Threshold sigma, A above B | 10 mV (stretch 6) | 4.67 mV | ss_cold, 40 samples |
| Threshold sigma, B above A | 10 mV (stretch 6) | 4.68 mV | ss_cold, 40 samples |
| Instances deciding +-30 and +-90 mV | 38 of 40 | 40 of 40 | ss_cold, 40 samples |
| Power during conversion | 45 uW | 20.5 uW | tt (18.1 uW at ss_cold, 23.1 uW at ff_hot) |
| Ramp loading, (0.23, 0.2) beside dark against bright units (project row) | 2 mV | 0.008 mV | tt |
| FLAG before the first strobe (project row) | 0.1 of vdd | below 1e-7 of vdd | every corner |
| Held-node movement before its trip, light on (project row) | 3 mV | 0.17 mV (worst) | ff_hot; 0.19 mV in the inl run at ff_hot and 1.6 V |
| Model threshold against transistors | 4 mV | not built | |
| Sequencer bench, slack and routing | 0 failures, 0 ns, 0 | not built | |

The inl bench also prints both headroom margins of the pixel comparator. At 1.6 V the held device keeps 0.187 V of V_SD at 0.2 V input at ff_hot (0.1 V needed), and the tail source keeps 0.287 V at 0.65 V input at ss_cold, against its V_DSAT of 0.108 V (px_comp headroom bench, `doc/crossings.md`). The last comparator trips 1.87 us or more before FLAG_LATCH rises, and the ramp slope in every pair's window lies between 49.92 and 50.03 mV/us.

## Use

The tools are those of the machine: ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog, xschem, and the SKY130 PDK under `PDK_ROOT`, with Python 3, NumPy and pytest. The project also needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has all that fails on the pending list, `signoff/pending`.

Set up and run the main job (the Python packages, netlists from the schematics, the sequencer build, then every bench at every corner):

    python3 -m pip install numpy pytest && make all && signoff run signoff/edge_unit.toml

The tests that CI runs, in a fresh clone:

    bash .ci/run

`.ci/run` installs the Python packages, regenerates the netlists and checks them against the committed ones, builds the sequencer, runs `make test` (pytest on the measurement code), prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/`.

Other targets: `make sim-typ` prints the twelve pairs' levels, pulse widths and flags at tt, `make corners` runs the flags and inl benches at every corner, `make mc` runs the 40 mismatch samples, and `make crossings` runs each block's own bench at the corners and at the crossings of the specification's ranges (outside CI). `make layout drc lvs pex model logic datasheet` fail with a message until those parts exist.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | schematics and symbols of the five leaf blocks |
| spice/ | netlists generated by xschem from xschem/ (`make netlists`), the hand-written unit and column |
| rtl/ | the sequencer edge_seq |
| benches/ | ngspice decks, the shared sources of a conversion, the measurement script, block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and notes on design failures |
| tests/ | tests of the measurement code, bench cases and planted faults |
