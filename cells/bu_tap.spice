* bu_tap: nwell tap to VDDL and substrate tap to VSS, no devices
.subckt bu_tap VDDL VSS
.ends
