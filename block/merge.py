import sys
from pathlib import Path

import pya


def shape_counts(layout, cell):
    return {(layout.get_info(index).layer, layout.get_info(index).datatype): cell.shapes(index).size()
            for index in layout.layer_indexes() if cell.shapes(index).size()}


drawn = pya.Layout()
for path in gds_files.split():
    drawn.read(path)

options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = str(Path(layer_map).resolve())
config.lef_files = [str(Path(path).resolve()) for path in lef_files.split()]
config.read_lef_with_def = False
config.macro_resolution_mode = 2
config.macro_layouts = [drawn]
config.produce_cell_outlines = False
options.lefdef_config = config

block = pya.Layout()
block.read(def_file, options)
top = block.top_cell()

# each placed cell must arrive as drawn, never as an empty or LEF stand-in
wrong = []
for cell in block.each_cell():
    if cell.cell_index() == top.cell_index() or cell.name.startswith("VIA_"):
        continue
    source = drawn.cell(cell.name)
    if source is None or shape_counts(block, cell) != shape_counts(drawn, source):
        wrong.append(cell.name)
if wrong:
    print(f"merge: the routed GDS would not hold the drawn {', '.join(sorted(wrong))}", file=sys.stderr)
    sys.exit(1)

block.write(gds_out)
print(gds_out)
