* sides of known energy, leakage and delay behind the stimulus, drivers and loads of the compare_cmos bench

* capacitors on both pins, a resistor on pin A and one across the supply
xpins_da stim_a pins_da drive driver
xpins_db stim_b pins_db drive driver
vpins_a pins_da pins_a 0
vpins_b pins_db pins_b 0
vpins_vdd pins_vdd 0 {vdd}
cpins_a pins_a 0 20f
cpins_b pins_b 0 20f
rpins_a pins_a 0 10g
rpins_vdd pins_vdd 0 10g
epins_y0 pins_y0 0 pins_a 0 1
epins_y1 pins_y1 0 pins_b 0 1
epins_y2 pins_y2 0 pins_a 0 1
epins_y3 pins_y3 0 pins_b 0 1

* pin B charges a capacitor through a transmission gate that is always on
xgate_da stim_a gate_da drive driver
xgate_db stim_b gate_db drive driver
vgate_a gate_da gate_a 0
vgate_b gate_db gate_b 0
vgate_vdd gate_vdd 0 {vdd}
xgate_n gate_b gate_vdd gate_out 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xgate_p gate_b 0 gate_out gate_vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
cgate_out gate_out 0 20f
egate_y0 gate_y0 0 gate_a 0 1
egate_y1 gate_y1 0 gate_out 0 1
egate_y2 gate_y2 0 gate_a 0 1
egate_y3 gate_y3 0 gate_b 0 1

* the side's supply charges a capacitor through an inverter on pin A
xsupply_da stim_a supply_da drive driver
xsupply_db stim_b supply_db drive driver
vsupply_a supply_da supply_a 0
vsupply_b supply_db supply_b 0
vsupply_vdd supply_vdd 0 {vdd}
xsupply_inverter supply_a supply_out supply_vdd 0 supply_vdd 0 bu_inv_1
csupply_out supply_out 0 50f
esupply_y0 supply_y0 0 supply_a 0 1
esupply_y1 supply_y1 0 supply_b 0 1
esupply_y2 supply_y2 0 supply_a 0 1
esupply_y3 supply_y3 0 supply_b 0 1

* the stimulus itself drives an RC stage on each output
vrc_a stim_a rc_a 0
vrc_b stim_b rc_b 0
vrc_vdd rc_vdd 0 {vdd}
rrc_0 rc_a rc_y0 100k
crc_0 rc_y0 0 1p
rrc_1 rc_b rc_y1 100k
crc_1 rc_y1 0 1p
rrc_2 rc_a rc_y2 100k
crc_2 rc_y2 0 1p
rrc_3 rc_b rc_y3 100k
crc_3 rc_y3 0 1p

.option method=gear reltol=1e-4
.tran {period/200} {13*period}

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(stim_a) v(stim_b)
+ v(pins_a) v(pins_b) i(vpins_a) i(vpins_b) i(vpins_vdd) v(pins_y0) v(pins_y1) v(pins_y2) v(pins_y3)
+ v(gate_a) v(gate_b) i(vgate_a) i(vgate_b) i(vgate_vdd) v(gate_y0) v(gate_y1) v(gate_y2) v(gate_y3)
+ v(supply_a) v(supply_b) i(vsupply_a) i(vsupply_b) i(vsupply_vdd) v(supply_y0) v(supply_y1) v(supply_y2) v(supply_y3)
+ v(rc_a) v(rc_b) i(vrc_a) i(vrc_b) i(vrc_vdd) v(rc_y0) v(rc_y1) v(rc_y2) v(rc_y3)

foreach a 0 1
  foreach b 0 1
    alterparam code_a=$a
    alterparam code_b=$b
    reset
    echo "settled $a$b library"
    op
    print i(vpins_vdd) i(vpins_a) i(vpins_b) i(vgate_vdd) i(vgate_a) i(vgate_b)
    print i(vsupply_vdd) i(vsupply_a) i(vsupply_b) i(vrc_vdd) i(vrc_a) i(vrc_b)
    print v(rc_y0) v(rc_y1) v(rc_y2) v(rc_y3)
  end
end
.endc
.end
