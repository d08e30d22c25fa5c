* Flags of one pixel pair of the table, chosen by the pair index, two conversions

.include $ROOT/benches/conversion.inc
xramp ramp_start ramp ramp_generator
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice
.csparam pair={pair}

* UNIT
xunit vdd 0 ibias vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
vibias ibias ibias_sink 0
xsink ibias_sink bias_sink

* PIXELS
* The levels are set from the table of pairs in .control, before the transient.
vlevel_a level_a 0 0
vlevel_b level_b 0 0
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode

* FLAG LOAD
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames

* PAIR TABLE
compose table_a values 0.2 0.4 0.6 0.23 0.57 0.29 0.6 0.2 0.51 0.4 0.4 0.6
compose table_b values 0.2 0.4 0.6 0.2 0.6 0.2 0.51 0.29 0.6 0.2 0.6 0.4

* An index outside a vector is clamped to its ends without a word, so an unknown pair stops the run here.
if pair < 0 | pair > length(table_a) - 1 | pair <> floor(pair)
  echo error: pair $&pair is not in the table of pairs
  quit 1
end
let level_a = table_a[pair]
let level_b = table_b[pair]
alter vlevel_a dc = level_a
alter vlevel_b dc = level_b

* CONVERSIONS
save ramp ramp_start flag_latch pix_rst flag sign xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x vibias#branch
tran 10n 41.6u
wrdata flags.dat ramp ramp_start flag_latch pix_rst flag sign xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x
meas tran ibias_mean avg vibias#branch from=21.5u to=41.5u
let ibias_ua = ibias_mean * 1e6
print ibias_ua
echo pair $&pair > targets.dat
echo level_a $&level_a >> targets.dat
echo level_b $&level_b >> targets.dat
echo conversions 2 >> targets.dat
.endc
.end
