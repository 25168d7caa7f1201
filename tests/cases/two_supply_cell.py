from bulvgen.cells import Cell, Port, Rails, Supply

# an up-shifter with wells tapped inside the cell, so it has no VPB and its VDDL has no bias pin
TWO_SUPPLY = Cell(
    builder=None,
    ports=(Port("A", "INPUT"), Port("X", "OUTPUT"), Port("VDDL", "INOUT", "POWER"), Port("VDDH", "INOUT", "POWER"),
           Port("VSS", "INOUT", "GROUND"), Port("VNB", "INOUT", "GROUND")),
    functions={"X": "A"},
    supplies=(Supply("VDDL", "primary_power", "VDDL", "vdd"),),
    rails={"X": Rails(power="VDDH", feeds=("VDDL", "VDDH"))},
)
