mixed-logic decoders against CMOS decoders of kit cells
.param period=500u ramp=10n code_a=0 code_b=0 kit=1

* codes of A and B in turn, 00 01 00 10 00 11 01 10 01 11 10 11 00, one every period
* the dc values set the code of each operating point
vstim_a stim_a 0 dc {code_a*vdd} pwl(0 0 {3*period} 0 {3*period+ramp} {vdd} {4*period} {vdd} {4*period+ramp} 0
+ {5*period} 0 {5*period+ramp} {vdd} {6*period} {vdd} {6*period+ramp} 0 {7*period} 0 {7*period+ramp} {vdd}
+ {8*period} {vdd} {8*period+ramp} 0 {9*period} 0 {9*period+ramp} {vdd} {12*period} {vdd} {12*period+ramp} 0)
vstim_b stim_b 0 dc {code_b*vdd} pwl(0 0 {1*period} 0 {1*period+ramp} {vdd} {2*period} {vdd} {2*period+ramp} 0
+ {5*period} 0 {5*period+ramp} {vdd} {7*period} {vdd} {7*period+ramp} 0 {8*period} 0 {8*period+ramp} {vdd}
+ {10*period} {vdd} {10*period+ramp} 0 {11*period} 0 {11*period+ramp} {vdd} {12*period} {vdd} {12*period+ramp} 0)

* drivers and loads on supplies of their own
vdrive drive 0 {vdd}
vload load 0 {vdd}

.subckt driver in out vdd
x1 in middle vdd 0 vdd 0 bu_inv_1
x2 middle out vdd 0 vdd 0 bu_inv_1
.ends

.subckt load in vdd
x1 in out vdd 0 vdd 0 bu_inv_1
.ends

* inputs pass 0 V sources, and each decoder has a supply of its own
.subckt kit_nor a b y0 y1 y2 y3 vdd
xa a 0 0 vdd vdd an sky130_fd_sc_hd__inv_1
xb b 0 0 vdd vdd bn sky130_fd_sc_hd__inv_1
x0 a b 0 0 vdd vdd y0 sky130_fd_sc_hd__nor2_1
x1 a bn 0 0 vdd vdd y1 sky130_fd_sc_hd__nor2_1
x2 an b 0 0 vdd vdd y2 sky130_fd_sc_hd__nor2_1
x3 an bn 0 0 vdd vdd y3 sky130_fd_sc_hd__nor2_1
.ends

.subckt kit_nand a b y0 y1 y2 y3 vdd
xa a 0 0 vdd vdd an sky130_fd_sc_hd__inv_1
xb b 0 0 vdd vdd bn sky130_fd_sc_hd__inv_1
x0 an bn 0 0 vdd vdd y0 sky130_fd_sc_hd__nand2_1
x1 an b 0 0 vdd vdd y1 sky130_fd_sc_hd__nand2_1
x2 a bn 0 0 vdd vdd y2 sky130_fd_sc_hd__nand2_1
x3 a b 0 0 vdd vdd y3 sky130_fd_sc_hd__nand2_1
.ends

vdec2to4_vdd dec2to4_vdd 0 {vdd}
vdec2to4i_vdd dec2to4i_vdd 0 {vdd}
vkitnor_vdd kitnor_vdd 0 {kit*vdd}
vkitnand_vdd kitnand_vdd 0 {kit*vdd}

* bu_dec2to4_1
xdec2to4_da stim_a dec2to4_da drive driver
xdec2to4_db stim_b dec2to4_db drive driver
vdec2to4_a dec2to4_da dec2to4_a 0
vdec2to4_b dec2to4_db dec2to4_b 0
xdec2to4 dec2to4_a dec2to4_b dec2to4_y0 dec2to4_y1 dec2to4_y2 dec2to4_y3 dec2to4_vdd 0 dec2to4_vdd 0 bu_dec2to4_1
xdec2to4_l0 dec2to4_y0 load load
xdec2to4_l1 dec2to4_y1 load load
xdec2to4_l2 dec2to4_y2 load load
xdec2to4_l3 dec2to4_y3 load load

* inv_1 and nor2_1 of the kit
xkitnor_da stim_a kitnor_da drive driver
xkitnor_db stim_b kitnor_db drive driver
vkitnor_a kitnor_da kitnor_a 0
vkitnor_b kitnor_db kitnor_b 0
xkitnor kitnor_a kitnor_b kitnor_y0 kitnor_y1 kitnor_y2 kitnor_y3 kitnor_vdd kit_nor
xkitnor_l0 kitnor_y0 load load
xkitnor_l1 kitnor_y1 load load
xkitnor_l2 kitnor_y2 load load
xkitnor_l3 kitnor_y3 load load

* bu_dec2to4i_1
xdec2to4i_da stim_a dec2to4i_da drive driver
xdec2to4i_db stim_b dec2to4i_db drive driver
vdec2to4i_a dec2to4i_da dec2to4i_a 0
vdec2to4i_b dec2to4i_db dec2to4i_b 0
xdec2to4i dec2to4i_a dec2to4i_b dec2to4i_y0 dec2to4i_y1 dec2to4i_y2 dec2to4i_y3 dec2to4i_vdd 0 dec2to4i_vdd 0 bu_dec2to4i_1
xdec2to4i_l0 dec2to4i_y0 load load
xdec2to4i_l1 dec2to4i_y1 load load
xdec2to4i_l2 dec2to4i_y2 load load
xdec2to4i_l3 dec2to4i_y3 load load

* inv_1 and nand2_1 of the kit
xkitnand_da stim_a kitnand_da drive driver
xkitnand_db stim_b kitnand_db drive driver
vkitnand_a kitnand_da kitnand_a 0
vkitnand_b kitnand_db kitnand_b 0
xkitnand kitnand_a kitnand_b kitnand_y0 kitnand_y1 kitnand_y2 kitnand_y3 kitnand_vdd kit_nand
xkitnand_l0 kitnand_y0 load load
xkitnand_l1 kitnand_y1 load load
xkitnand_l2 kitnand_y2 load load
xkitnand_l3 kitnand_y3 load load

.option method=gear reltol=1e-4
.tran {period/200} {13*period}

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(stim_a) v(stim_b)
+ v(dec2to4_a) v(dec2to4_b) i(vdec2to4_a) i(vdec2to4_b) i(vdec2to4_vdd) v(dec2to4_y0) v(dec2to4_y1) v(dec2to4_y2) v(dec2to4_y3)
+ v(kitnor_a) v(kitnor_b) i(vkitnor_a) i(vkitnor_b) i(vkitnor_vdd) v(kitnor_y0) v(kitnor_y1) v(kitnor_y2) v(kitnor_y3)
+ v(dec2to4i_a) v(dec2to4i_b) i(vdec2to4i_a) i(vdec2to4i_b) i(vdec2to4i_vdd) v(dec2to4i_y0) v(dec2to4i_y1) v(dec2to4i_y2) v(dec2to4i_y3)
+ v(kitnand_a) v(kitnand_b) i(vkitnand_a) i(vkitnand_b) i(vkitnand_vdd) v(kitnand_y0) v(kitnand_y1) v(kitnand_y2) v(kitnand_y3)

* ngspice finds no operating point of the kit's decoders at ss, so the library's decoders are solved first with the
* kit's supplies at 0 V
foreach a 0 1
  foreach b 0 1
    alterparam code_a=$a
    alterparam code_b=$b
    alterparam kit=0
    reset
    echo "settled $a$b library"
    op
    print i(vdec2to4_vdd) i(vdec2to4_a) i(vdec2to4_b) i(vdec2to4i_vdd) i(vdec2to4i_a) i(vdec2to4i_b)
    alterparam kit=1
    reset
    echo "settled $a$b kit"
    op
    print i(vkitnor_vdd) i(vkitnor_a) i(vkitnor_b) i(vkitnand_vdd) i(vkitnand_a) i(vkitnand_b)
  end
end
.endc
.end
