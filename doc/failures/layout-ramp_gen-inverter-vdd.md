# ramp_gen layout: inverter supply stub beside the bias row

The RAMP_START inverter copies the px_comp inverter. Its pfet ring was first tied to the VDD rail on both sides. The left stub ran 0.12 um from the ring side that the ramp source and the second bias diode share, and Magic reported met1.1 and met1.2 where the stub's via met the rail.

Only the right side of the ring now goes up to the rail, as in px_comp.
