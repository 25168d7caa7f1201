* one nfet finger of 0.42 um and two pfet fingers of 0.63 um, with junction areas and small wiring loads
.subckt inv_n1x420_p2x630 A Y VDDL VSS VPB VNB
XP1 VDDL A Y VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.16695 as=0.0882 pd=1.79 ps=0.91
XP2 Y A VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.0882 as=0.16695 pd=0.91 ps=1.79
XN Y A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
CA A VSS 0.5f
CY Y VSS 0.5f
.ends
