* rc_follower: Y = A through 1 Mohm, so that the load sets a known time constant
.subckt rc_follower A Y VDDL VSS VPB VNB
R1 A Y 1Meg
.ends
