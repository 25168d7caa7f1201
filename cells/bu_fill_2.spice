* bu_fill_2: rails and wells with no device
.subckt bu_fill_2 VDDL VSS VPB VNB
.ends
