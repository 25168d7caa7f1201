* bu_fill_1: rails and wells with no device
.subckt bu_fill_1 VDDL VSS VPB VNB
.ends
