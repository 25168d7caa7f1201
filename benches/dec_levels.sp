output levels of both decoders in the four codes
.param period=500u ramp=10n code_a=0 code_b=0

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

vvdd vdd 0 {vdd}

* bu_dec2to4_1
xdec2to4_da stim_a dec2to4_a drive driver
xdec2to4_db stim_b dec2to4_b drive driver
xdec2to4 dec2to4_a dec2to4_b dec2to4_y0 dec2to4_y1 dec2to4_y2 dec2to4_y3 vdd 0 vdd 0 bu_dec2to4_1
xdec2to4_l0 dec2to4_y0 load load
xdec2to4_l1 dec2to4_y1 load load
xdec2to4_l2 dec2to4_y2 load load
xdec2to4_l3 dec2to4_y3 load load

* bu_dec2to4i_1
xdec2to4i_da stim_a dec2to4i_a drive driver
xdec2to4i_db stim_b dec2to4i_b drive driver
xdec2to4i dec2to4i_a dec2to4i_b dec2to4i_y0 dec2to4i_y1 dec2to4i_y2 dec2to4i_y3 vdd 0 vdd 0 bu_dec2to4i_1
xdec2to4i_l0 dec2to4i_y0 load load
xdec2to4i_l1 dec2to4i_y1 load load
xdec2to4i_l2 dec2to4i_y2 load load
xdec2to4i_l3 dec2to4i_y3 load load

.option method=gear reltol=1e-4
.tran {period/200} {13*period}

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(stim_a) v(stim_b)
+ v(dec2to4_a) v(dec2to4_b) v(dec2to4_y0) v(dec2to4_y1) v(dec2to4_y2) v(dec2to4_y3)
+ v(dec2to4i_a) v(dec2to4i_b) v(dec2to4i_y0) v(dec2to4i_y1) v(dec2to4i_y2) v(dec2to4i_y3)

foreach a 0 1
  foreach b 0 1
    alterparam code_a=$a
    alterparam code_b=$b
    reset
    echo "settled $a$b library"
    op
    print v(dec2to4_y0) v(dec2to4_y1) v(dec2to4_y2) v(dec2to4_y3)
    print v(dec2to4i_y0) v(dec2to4i_y1) v(dec2to4i_y2) v(dec2to4i_y3)
  end
end
.endc
.end
