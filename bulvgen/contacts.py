from bulvgen.errors import InputError
from bulvgen.geometry import Rect

# each cut needs one of its landings wholly under it and its cover wholly over it
CUTS = {
    "licon": {"landings": (("diff", "tap"), ("poly",)), "cover": ("li1",)},
    "mcon": {"landings": (("li1",),), "cover": ("met1",)},
}


def subtract(rect, cut):
    """The parts of rect outside cut, as up to four rectangles."""
    if cut.x1 <= rect.x0 or rect.x1 <= cut.x0 or cut.y1 <= rect.y0 or rect.y1 <= cut.y0:
        return [rect]
    parts = []
    if rect.y0 < cut.y0:
        parts.append(Rect(rect.x0, rect.y0, rect.x1, cut.y0))
    if cut.y1 < rect.y1:
        parts.append(Rect(rect.x0, cut.y1, rect.x1, rect.y1))
    middle_bottom, middle_top = max(rect.y0, cut.y0), min(rect.y1, cut.y1)
    if rect.x0 < cut.x0:
        parts.append(Rect(rect.x0, middle_bottom, cut.x0, middle_top))
    if cut.x1 < rect.x1:
        parts.append(Rect(cut.x1, middle_bottom, rect.x1, middle_top))
    return parts


def covered(rect, covers):
    pieces = [rect]
    for cover in covers:
        pieces = [part for piece in pieces for part in subtract(piece, cover)]
        if not pieces:
            return True
    return False


def check_landing(cell):
    """Refuse any licon or mcon of the cell that does not land on a layer below it and under one above it."""
    for cut, rule in CUTS.items():
        for rect in cell.on(cut):
            x, y = rect.centre
            if not any(covered(rect, [r for layer in layers for r in cell.on(layer)]) for layers in rule["landings"]):
                raise InputError(f"{cell.name}: {cut} at ({x}, {y}) nm does not land on {either(sum(rule['landings'], ()))}")
            if not covered(rect, [r for layer in rule["cover"] for r in cell.on(layer)]):
                raise InputError(f"{cell.name}: {cut} at ({x}, {y}) nm is not under {either(rule['cover'])}")


def either(layers):
    return layers[0] if len(layers) == 1 else ", ".join(layers[:-1]) + " or " + layers[-1]
