* ideal switch inverter, unequal pull-up and pull-down into 10 fF
.subckt switch_inverter A Y VDDL VSS VPB VNB
* a floor of 1 pS in each switch gives both states a leakage, which the bench requires to be positive
bup VDDL Y i = v(VDDL, Y) * ((0.5 - 0.5 * tanh((v(A, VSS) - v(VDDL, VSS) / 2) / 1m)) / 200k + 1p)
bdown Y VSS i = v(Y, VSS) * ((0.5 + 0.5 * tanh((v(A, VSS) - v(VDDL, VSS) / 2) / 1m)) / 100k + 1p)
cload Y VSS 10f
.ends
