# rumpulse-edge

rumpulse-edge is a pixel-pair edge-detection unit for a low-power vision sensor on SKY130 (1.8 V devices, 1.6 to 1.95 V, -20 to 85 C). Each pixel's held sense voltage is turned into a pulse by its own comparator against a shared ramp (0.15 to 0.65 V at 50 mV/us). An XOR gate leaves a pulse as long as the difference of the two, a gated 0.5 uA current source integrates it on 1.5 pF of MIM capacitance, and an edge comparator against VREF (0.4 V) flags the pair when the two pixels differ by more than 60 mV. A latch keeps the answer on FLAG, and a SystemVerilog sequencer runs one conversion every 20 cycles of a 1 MHz clock.

The technique is the PWM computational pixel with XOR subtraction of Li (Design of computational CMOS image sensors, chapters 4.2 and 5), carried from 0.35 um at 3.3 V to 1.8 V devices. The original used minimum-size comparators with a 33 mV offset. Here the comparator pair is 26 um2 a device with a low-threshold NMOS load in weak inversion, and a shutter switch with an anti-blooming switch separates each photodiode from its held node during the ramp, so steady light cannot move a held level.

```
             VRST (0.6 V)                       RAMP (0.15 -> 0.65 V, 50 mV/us, shared)
                |                                   |
 PD_A --[px_sense A]-- sense_a --[px_comp A]-- pwm_a --+
                |                                   |  |
 PD_B --[px_sense B]-- sense_b --[px_comp B]-- pwm_b --+--[xor_pulse]-- x, xb --[integrator]-- vint --[edge_comp]-- dec --[latch]-- FLAG
                |                                                            |     C_int 1.5 pF      |                  |
        PIX_RST, SHUTTER                                                  INT_RST                 VREF (0.4 V)     FLAG_LATCH
 IBIAS (1 uA drawn out) -- bias diode and its decoupling in the unit -- VBP to every PMOS current source

 edge_seq (SystemVerilog, CLK 1 MHz): PIX_RST, SHUTTER, RAMP_START (to the ramp generator), INT_RST, FLAG_LATCH
```

## Results

Every transistor figure below comes from the flat extraction of the drawn unit (Magic, wiring capacitance, no wire resistance), made by `signoff run` on each configuration of this revision with 8 cores, the same runs that `.ci/run` makes. The model, logic and flow rows come from the same run of `signoff/edge_unit.toml`, which ends SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, capacitors high), ff_hot (ff, 1.95 V, 85 C, capacitors low) and fs_hot (fs, 1.6 V, 85 C). The sequencer's buffers and the flag load are kit cells simulated from their SPICE netlists.

| Row | Limit | Result | Where |
|---|---|---|---|
| Wrong flags, twelve pairs, typical | 0 | 0 | tt |
| Wrong flags, twelve pairs, every corner | 0 | 0 | tt, ss_cold, ff_hot, fs_hot |
| Pulse-width INL, 0.2 to 0.6 V, at 1.6 V | 1 % | 0.454 % (worst) | fs_hot; 0.074 % ss_cold, 0.096 % tt, 0.135 % ff_hot, all at 1.6 V |
| Threshold sigma, A above B | 10 mV (stretch 6) | 5.30 mV | ss_cold, 40 samples |
| Threshold sigma, B above A | 10 mV (stretch 6) | 5.22 mV | ss_cold, 40 samples |
| Instances deciding +-30 and +-90 mV | 38 of 40 | 40 of 40 | ss_cold, 40 samples |
| Power during conversion | 45 uW | 21.97 uW | tt (19.16 uW ss_cold, 25.19 uW ff_hot, 20.56 uW fs_hot) |
| Ramp loading, (0.23, 0.2) beside dark against bright units (project row) | 2 mV | 0.24 mV | tt |
| FLAG before the first strobe (project row) | 0.1 of vdd | below 5e-8 of vdd | every corner |
| Held-node movement before its trip, light on (project row) | 3 mV | 1.03 mV (worst) | ff_hot; 1.07 mV in the inl run at ff_hot and 1.6 V |
| Bias-line step in the 300 ns after a comparator trip (project row, one unit) | 0.5 mV | 0.34 mV (worst) | ff_hot; 0.31 tt, 0.27 ss_cold, 0.27 fs_hot |
| Threshold from V_int of a 90 mV pair, scaled (project row) | 40 to 80 mV | 57.4 to 70.4 mV | ff_hot to ss_cold; 63.7 mV tt |
| Model threshold against the extracted unit, worse polarity | 4 mV | 0.72 mV (worst) | ff_hot; 0.72 tt, 0.72 ss_cold, 0.007 fs_hot |
| Model edges right on a 64 by 64 synthetic image (stretch) | 98 % | 99.38 % (worst) | ss_cold; 99.75 % tt, 99.73 % ff_hot, 99.78 % fs_hot |
| Sequencer bench around the model and reset test | 0 failures | 0 of 29,748 checks | Icarus |
| Sequencer worst setup and hold slack, 5 % derate | 0 ns | 597.0 ns and 0.235 ns | OpenROAD, sky130hd, slow and fast corners |
| Sequencer detailed-route violations | 0 | 0 | OpenROAD, sky130hd |

Over the 40 mismatch samples the threshold's mean is 71.1 mV (A above B) and 71.8 mV (B above A), from 56.2 to 81.4 mV, because the MIM capacitor is high at ss_cold. The pair offset has a sigma of 4.81 mV, the edge comparator's offset 3.87 mV (near VREF, so 0.58 mV referred to the pixels), and the integrator's pedestal is -3.1 mV. The inl bench prints both headroom margins: at 1.6 V the held device keeps 0.203 V of V_SD at 0.2 V input at fs_hot (0.15 V needed), and the tail source keeps 0.290 V at 0.65 V input at ss_cold. The last comparator trips 1.90 us or more before FLAG_LATCH rises, the ramp slope in every pair's window lies between 49.1 and 50.7 mV/us, and PIX_RST is at the rail 20 ns after its edge.

The model's thresholds at the four corners (65.2, 71.1, 59.3 and 65.8 mV) follow the extracted unit's (64.5, 70.4, 58.6 and 65.8 mV), found by columns of twelve units at stepped differences, and the model takes every parameter from a run of the extracted unit at the same corner. doc/datasheet.md gives the parameters at each corner, the minimum, typical and maximum of every figure with its run folder, and the plots.

The bias_kick bench also prints the drift of the bias line up to the moment V_int reaches VREF, which comes from the edge comparator's second stage leaving its rail as it nears its decision: under 0.12 mV at tt, ss_cold and ff_hot, and 2.2 mV at fs_hot. That drift is part of every threshold the benches measure.

The five leaf blocks pass DRC, LVS and a row each on their own extraction at the four corners (`signoff/edge_blocks.toml`): the held device of px_comp keeps at least 0.211 V of V_SD at 0.2 V input (0.15 V needed), a held sense node droops by at most 0.050 mV in 12 us (1 mV allowed), the XOR's delays spread by at most 0.41 ns (5 ns allowed), the integrator current changes by at most 0.31 % from 0.1 to 0.6 V (1 % allowed), and the edge comparator's offset is within 0.18 mV (2 mV allowed). Block areas: px_comp 788 um2, px_sense 228 um2, XOR 272 um2, integrator 875 um2, edge comparator 736 um2.

### Layout

![Layout of the edge unit](doc/edge_unit_layout.png)

The unit measures 90.6 by 103.5 um, 9,378 um2, which is over the 8,000 um2 aimed at. The blocks fill about 4,300 um2 of it, and the rest is wiring channels and the free space beside the two sense nodes and below the XOR. Rows run from the bottom: the latch and the integrator's port channel; the XOR with the bias diode, the integrator with C_int and the edge comparator; the two pixel comparators (the same cell in the same orientation) with the bias decoupling; the two sense nodes, each over its comparator, with equal vertical sense routes; and the channel where the sense nodes' shared lines join. The pixel comparator's pair is common-centroid with a dummy at each end, and its mirror is interdigitated; the edge comparator's pair is common-centroid with dummies; the integrator's two sources face the bias diode. RAMP reaches both comparators by branches of one shape. No line of the sequencer, nor pwm_a, pwm_b, x, xb or dec, crosses or runs beside sense_a, sense_b or vint, and a ground track separates the bias track from comparator B's output track. The picture is rendered from the GDS by `layout/render_png.py` (`make layout-png`).

## Ports of edge_unit

| Port | Direction | Level or range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.6 to 1.95 V | metal4 pads on the comparator rails |
| IBIAS | input | 1 uA drawn out of the pin, about VDD - 1.1 V | the sink needs 1 Gohm or more of its own impedance |
| VRST | input | 0.6 V | sense-node reset level |
| VREF | input | 0.4 V | edge comparator reference |
| RAMP | input | 0.15 to 0.65 V at 50 mV/us | shared by a column |
| PIX_RST, SHUTTER, INT_RST, FLAG_LATCH | input | CMOS, 0 to VDD | from the sequencer edge_seq |
| PD_A, PD_B | analog | 0.15 to 0.6 V | photodiodes, about 10 fF each |
| FLAG | output | CMOS, 0 to VDD | the kit latch's Q |

## Use

The tools are those of the machine: ngspice 45 with the d_cosim Icarus bridge, Icarus Verilog, xschem, Magic, Netgen and KLayout (with its Python module in `$PYTHON_EXE`), OpenROAD with Yosys and the OpenROAD flow scripts under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`, with Python 3, NumPy, Matplotlib and pytest. The project also needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has all that fails on the pending list, `signoff/pending`.

Set up and run the main job (the Python packages, netlists from the schematics, the sequencer build, the layout, then every bench at every corner on the extracted unit):

    python3 -m pip install numpy pytest matplotlib && make all layout && signoff run signoff/edge_unit.toml

The tests that CI runs, in a fresh clone:

    bash .ci/run

`.ci/run` installs the Python packages, regenerates the netlists and checks them against the committed ones, builds the sequencer and the layout, runs `make test` (pytest on the measurement, model bench, logic bench and plot code), prints `signoff/pending`, runs `signoff run` on every configuration in `signoff/` with the time each took, and makes the datasheet plots again from the run. The three configurations are `edge_blocks` (the five leaf blocks: DRC, LVS, extraction and a row each), `edge_unit_drawn` (the whole unit: DRC, LVS, extraction, the bias_kick row and the layout fault) and `edge_unit` (every row of the specification on the unit's extraction, the model bench, the sequencer's logic bench and flow, and three planted faults: the edge comparator's inputs swapped, C_int drawn at half its size, and FLAG_LATCH one cycle early). In the local runs of this revision on 8 cores they took about 40 s, 20 s and 14.4 minutes, most of it the 40 mismatch samples, the twelve-unit column and the model bench's threshold search.

Other targets: `make sim-typ` prints the twelve pairs' levels, pulse widths and flags at tt, `make corners` runs the flags and inl benches at every corner, `make mc` runs the 40 mismatch samples, and `make crossings` runs each block's own bench at the corners and at the crossings of the specification's ranges (outside CI, schematic netlists). `make layout` runs the Magic scripts into `build/layout`, `make drc` and `make lvs` run those checks of both drawn configurations, and `make pex` extracts the unit and simulates one conversion of it (the bias_kick bench at tt). `make model` runs the model bench at every corner (parameters from the extracted unit, the model in Icarus, the threshold search on the extracted unit and the synthetic image), `make logic` runs the sequencer's logic bench and its OpenROAD flow (`make logic-bench` and `make flow` alone; the flow's own `make lvs` fails as installed and is left out), and `make datasheet` makes the plots in doc/ from the last full run of `signoff/edge_unit.toml`, which it runs first if there is none.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | schematics and symbols of the five leaf blocks |
| spice/ | netlists generated by xschem from xschem/ (`make netlists`), the hand-written unit and column |
| layout/ | one Magic Tcl script a block and one for the whole unit (`make layout` writes their .mag and GDS into build/layout), and the script that renders the layout picture |
| rtl/ | the sequencer edge_seq |
| model/ | the real-number model of the unit, the bench ramp, the model bench and the synthetic image |
| tb/ | the sequencer's logic bench around the model, with its reset test |
| flow/ | the OpenROAD flow script of the sequencer on sky130hd, its SDC and timing script |
| benches/ | ngspice decks, the shared sources of a conversion, the measurement script, block benches |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plot script and plots, the design review table, the block benches at the crossings, notes on design and layout failures, the layout picture |
| tests/ | tests of the measurement, model bench, logic bench and plot code, bench cases and planted faults |
