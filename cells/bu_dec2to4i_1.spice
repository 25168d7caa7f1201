* bu_dec2to4i_1: I0 = A|B, I1 = A|!B, I2 = !A|B, I3 = !A|!B, 14T mixed-logic decoder with inverted outputs
.subckt bu_dec2to4i_1 A B I0 I1 I2 I3 VDDL VSS VPB VNB
* inverter on A
XMNI AN A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPI AN A VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* I0 and I2: TGL OR, B propagates through a transmission gate and a pfet pulls high otherwise
XMN0T I0 AN B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP0T I0 A B VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP0 I0 AN VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN2T I2 A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP2T I2 AN B VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP2 I2 A VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* I1 and I3: DVL OR, B passes A or !A, and pfets restore the high
XMN1 I1 B A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP1 I1 B VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP1R I1 AN VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN3 I3 B AN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP3 I3 B VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP3R I3 A VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
