12T LP decoder of the 12T paper against its truth table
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

* Two inverters make the complements. Each output is a pfet that passes a data input while its control input is low
* and an nfet that pulls the output down while it is high. Outputs are numbered by code, where the paper counts from 1.
.subckt lp12 a b y0 y1 y2 y3 vdd
xna a an vdd 0 vdd 0 bu_inv_1
xnb b bn vdd 0 vdd 0 bu_inv_1
xp0 y0 a bn vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.167 as=0.167 pd=1.79 ps=1.79
xn0 y0 a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.111 as=0.111 pd=1.37 ps=1.37
xp1 y1 bn an vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.167 as=0.167 pd=1.79 ps=1.79
xn1 y1 bn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.111 as=0.111 pd=1.37 ps=1.37
xp2 y2 b a vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.167 as=0.167 pd=1.79 ps=1.79
xn2 y2 b 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.111 as=0.111 pd=1.37 ps=1.37
xp3 y3 an b vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.167 as=0.167 pd=1.79 ps=1.79
xn3 y3 an 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.111 as=0.111 pd=1.37 ps=1.37
.ends

vvdd vdd 0 {vdd}

* 12T LP decoder
xlp12_da stim_a lp12_a drive driver
xlp12_db stim_b lp12_b drive driver
xlp12 lp12_a lp12_b lp12_y0 lp12_y1 lp12_y2 lp12_y3 vdd lp12
xlp12_l0 lp12_y0 load load
xlp12_l1 lp12_y1 load load
xlp12_l2 lp12_y2 load load
xlp12_l3 lp12_y3 load load

* bu_dec2to4_1, whose delay sets the window
xdec2to4_da stim_a dec2to4_a drive driver
xdec2to4_db stim_b dec2to4_b drive driver
xdec2to4 dec2to4_a dec2to4_b dec2to4_y0 dec2to4_y1 dec2to4_y2 dec2to4_y3 vdd 0 vdd 0 bu_dec2to4_1
xdec2to4_l0 dec2to4_y0 load load
xdec2to4_l1 dec2to4_y1 load load
xdec2to4_l2 dec2to4_y2 load load
xdec2to4_l3 dec2to4_y3 load load

.option method=gear reltol=1e-4
.tran {period/200} {13*period}

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(stim_a) v(stim_b)
+ v(lp12_a) v(lp12_b) v(lp12_y0) v(lp12_y1) v(lp12_y2) v(lp12_y3)
+ v(dec2to4_a) v(dec2to4_b) v(dec2to4_y0) v(dec2to4_y1) v(dec2to4_y2) v(dec2to4_y3)

foreach a 0 1
  foreach b 0 1
    alterparam code_a=$a
    alterparam code_b=$b
    reset
    echo "settled $a$b library"
    op
    print v(lp12_y0) v(lp12_y1) v(lp12_y2) v(lp12_y3)
    print v(dec2to4_y0) v(dec2to4_y1) v(dec2to4_y2) v(dec2to4_y3)
  end
end
.endc
.end
