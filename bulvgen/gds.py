import os
import tempfile
from pathlib import Path

import gdstk

from bulvgen.template import LAYERS


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    for layer, rect in cell.shapes:
        number, datatype = LAYERS[layer]
        top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                layer=number, datatype=datatype))
    for label in cell.labels:
        number, datatype = LAYERS[label.layer]
        top.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000), layer=number, texttype=datatype))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell.name}.gds"

    # write beside the target and rename, so a failed run leaves no partial GDS
    handle, scratch = tempfile.mkstemp(suffix=".gds", dir=folder)
    os.close(handle)
    try:
        library.write_gds(scratch)
        os.replace(scratch, target)
    finally:
        if os.path.exists(scratch):
            os.unlink(scratch)
    return target
