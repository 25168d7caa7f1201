* bu_inv_1: Y = !A, equal pull-up and pull-down widths, sized for the switching point at 0.5 V
.subckt bu_inv_1 A Y VDDL VSS VPB VNB
XMN Y A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2
XMP Y A VDDL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2
.ends
