* Each unit is 103.5 um tall, so every shared line runs about 1.24 mm down the twelve units.

.subckt edge_array VDD VSS VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD
+ IBIAS0 IBIAS1 IBIAS2 IBIAS3 IBIAS4 IBIAS5 IBIAS6 IBIAS7 IBIAS8 IBIAS9 IBIAS10 IBIAS11
+ PD_A0 PD_A1 PD_A2 PD_A3 PD_A4 PD_A5 PD_A6 PD_A7 PD_A8 PD_A9 PD_A10 PD_A11
+ PD_B0 PD_B1 PD_B2 PD_B3 PD_B4 PD_B5 PD_B6 PD_B7 PD_B8 PD_B9 PD_B10 PD_B11
+ FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 FLAG8 FLAG9 FLAG10 FLAG11
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9 SIGN10 SIGN11

* UNITS
xu0 VDD VSS IBIAS0 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A0 PD_B0 FLAG0 SIGN0 edge_unit
xu1 VDD VSS IBIAS1 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A1 PD_B1 FLAG1 SIGN1 edge_unit
xu2 VDD VSS IBIAS2 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A2 PD_B2 FLAG2 SIGN2 edge_unit
xu3 VDD VSS IBIAS3 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A3 PD_B3 FLAG3 SIGN3 edge_unit
xu4 VDD VSS IBIAS4 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A4 PD_B4 FLAG4 SIGN4 edge_unit
xu5 VDD VSS IBIAS5 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A5 PD_B5 FLAG5 SIGN5 edge_unit
xu6 VDD VSS IBIAS6 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A6 PD_B6 FLAG6 SIGN6 edge_unit
xu7 VDD VSS IBIAS7 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A7 PD_B7 FLAG7 SIGN7 edge_unit
xu8 VDD VSS IBIAS8 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A8 PD_B8 FLAG8 SIGN8 edge_unit
xu9 VDD VSS IBIAS9 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A9 PD_B9 FLAG9 SIGN9 edge_unit
xu10 VDD VSS IBIAS10 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A10 PD_B10 FLAG10 SIGN10 edge_unit
xu11 VDD VSS IBIAS11 VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A11 PD_B11 FLAG11 SIGN11 edge_unit

* SHARED LINE LOADS
* A 0.4 um metal4 line between two neighbours at 1 um pitch extracts (Magic) to 17.5 fF over one unit's
* 103.5 um, most of it to the neighbours; twelve units make 210 fF a line.
cw_ramp RAMP VSS 210f
cw_vref VREF VSS 210f
cw_vrst VRST VSS 210f
cw_pix_rst PIX_RST VSS 210f
cw_shutter SHUTTER VSS 210f
cw_int_rst INT_RST VSS 210f
cw_flag_latch FLAG_LATCH VSS 210f
cw_pd PD VSS 210f
.ends edge_array

.subckt edge_column VDD VSS IBIAS_RAMP VRAMP_LO RAMP_START PD_RAMP VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD
+ IBIAS0 IBIAS1 IBIAS2 IBIAS3 IBIAS4 IBIAS5 IBIAS6 IBIAS7 IBIAS8 IBIAS9 IBIAS10 IBIAS11
+ PD_A0 PD_A1 PD_A2 PD_A3 PD_A4 PD_A5 PD_A6 PD_A7 PD_A8 PD_A9 PD_A10 PD_A11
+ PD_B0 PD_B1 PD_B2 PD_B3 PD_B4 PD_B5 PD_B6 PD_B7 PD_B8 PD_B9 PD_B10 PD_B11
+ FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 FLAG8 FLAG9 FLAG10 FLAG11
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9 SIGN10 SIGN11
* The buffer's feedback input is a port of its own, joined to the line here, so that a bench can break the loop.
xgen VDD VSS IBIAS_RAMP VRAMP_LO RAMP_START PD_RAMP RAMP RAMP ramp_gen
xarray VDD VSS VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD
+ IBIAS0 IBIAS1 IBIAS2 IBIAS3 IBIAS4 IBIAS5 IBIAS6 IBIAS7 IBIAS8 IBIAS9 IBIAS10 IBIAS11
+ PD_A0 PD_A1 PD_A2 PD_A3 PD_A4 PD_A5 PD_A6 PD_A7 PD_A8 PD_A9 PD_A10 PD_A11
+ PD_B0 PD_B1 PD_B2 PD_B3 PD_B4 PD_B5 PD_B6 PD_B7 PD_B8 PD_B9 PD_B10 PD_B11
+ FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 FLAG8 FLAG9 FLAG10 FLAG11
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9 SIGN10 SIGN11
+ edge_array
.ends edge_column

* REST OF THE LINE
* Benches of one unit on ramp_gen load the line with the other eleven units and the wire. Before its
* trips a unit's two comparator inputs draw 6 to 8 nA from a 50 mV/us ramp (0.12 to 0.17 pF, extracted
* unit, four corners), taken here as 0.15 pF, and the line has 210 fF of wire.
.subckt ramp_line_load RAMP VSS
cunits RAMP VSS 1.65p
cwire RAMP VSS 210f
.ends ramp_line_load
