inverter sizing bench, @CELL@
@HEADER@
.include @NETLIST@

vsupply vddl 0 @VDDL@

* switching point, swept and self-biased
vsweep a_sweep 0 0
xsweep a_sweep y_sweep vddl 0 vddl 0 @CELL@
xbias bias bias vddl 0 vddl 0 @CELL@

* leakage, each state on its own supply
vleak_low leak_low 0 @VDDL@
xleak_low 0 y_low leak_low 0 leak_low 0 @CELL@
vleak_high leak_high 0 @VDDL@
xleak_high vddl y_high leak_high 0 leak_high 0 @CELL@

* fan-out-of-four stage, the cell under test on its own supply
vramp ramp 0 pulse(0 @VDDL@ 1n 1n 1n 1m 4m)
xdriver ramp in vddl 0 vddl 0 @CELL@
vdut dut 0 @VDDL@
xdut in out dut 0 dut 0 @CELL@
xload1 out load1 vddl 0 vddl 0 @CELL@
xload2 out load2 vddl 0 vddl 0 @CELL@
xload3 out load3 vddl 0 vddl 0 @CELL@
xload4 out load4 vddl 0 vddl 0 @CELL@

.control
op
let switch_op = v(bias)
let leak_low_current = -i(vleak_low)
let leak_high_current = -i(vleak_high)
print switch_op leak_low_current leak_high_current

dc vsweep 0 @VDDL@ 0.1m
meas dc switch_dc find v(a_sweep) when v(y_sweep)=v(a_sweep)

* first run with 1 ms holds, long enough at either corner, only to size the measured run
tran 1n 2.003m 0 20u
meas tran first_tplh trig v(in) val=@HALF@ fall=1 targ v(out) val=@HALF@ rise=1
meas tran first_tphl trig v(in) val=@HALF@ rise=1 targ v(out) val=@HALF@ fall=1

* measured run: ramps of twice the mean delay, holds of twenty delays of the slower edge, steps of a twentieth of the faster
let spread = abs(first_tplh - first_tphl)
let ramp = first_tplh + first_tphl
let hold = 10 * (first_tplh + first_tphl + spread)
let step = (first_tplh + first_tphl - spread) / 40
let start = ramp
let period = 4 * (ramp + hold)
let fall_at = start + ramp + hold
let cycle_end = start + 2 * ramp + 2 * hold
let stop = cycle_end + ramp

* the values cross to the next plot as strings, since vectors stay with the plot they were made in
set ramp = "$&ramp"
set hold = "$&hold"
set step = "$&step"
set start = "$&start"
set period = "$&period"
set fall_at = "$&fall_at"
set cycle_end = "$&cycle_end"
set stop = "$&stop"

alter @vramp[pulse] = [ 0 @VDDL@ $start $ramp $ramp $hold $period ]
tran $step $stop 0 $step
meas tran tplh trig v(in) val=@HALF@ fall=1 targ v(out) val=@HALF@ rise=1
meas tran tphl trig v(in) val=@HALF@ rise=1 targ v(out) val=@HALF@ fall=1
meas tran out_high find v(out) at=$fall_at
meas tran out_low find v(out) at=$cycle_end
meas tran charge integ i(vdut) from=$start to=$cycle_end
.endc
.end
