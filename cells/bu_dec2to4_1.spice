* bu_dec2to4_1: D0 = !A&!B, D1 = !A&B, D2 = A&!B, D3 = A&B, 14T mixed-logic decoder
.subckt bu_dec2to4_1 A B D0 D1 D2 D3 VDDL VSS VPB VNB
* inverter on A
XMNI AN A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPI AN A VDDL VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15

* D0 and D2: DVL AND, B controls and !A or A propagates
XMP0 D0 B AN VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN0 D0 B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN0R D0 A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP2 D2 B A VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN2 D2 B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN2R D2 AN VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* D1 and D3: TGL AND, B propagates through a transmission gate
XMN1T D1 AN B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP1T D1 A B VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN1 D1 A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN3T D3 A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP3T D3 AN B VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN3 D3 AN VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
