from bulvgen.errors import InputError
from bulvgen.geometry import Rect
from bulvgen.template import GRID, RULES

# each cut needs one of its landings wholly under it and its cover wholly over it
CUTS = {
    "licon": {"landings": (("diff", "tap"), ("poly",)), "cover": ("li1",)},
    "mcon": {"landings": (("li1",),), "cover": ("met1",)},
}

IMPLANT_RULES = {"nsdm": "nsd.5a", "psdm": "psd.5a"}

PIN_DRAWINGS = {"li1.pin": "li1", "met1.pin": "met1", "nwell.pin": "nwell"}

LABEL_PINS = {"li1.label": "li1.pin", "met1.label": "met1.pin", "nwell.label": "nwell.pin", "pwell.label": "pwell.pin"}


def overlaps(rect, other):
    return rect.x0 < other.x1 and other.x0 < rect.x1 and rect.y0 < other.y1 and other.y0 < rect.y1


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


def in_nwell(cell, layer, rect):
    wells = cell.on("nwell")
    if covered(rect, wells):
        return True
    if any(overlaps(rect, well) for well in wells):
        x, y = rect.centre
        raise InputError(f"{cell.name}: {layer} at ({x}, {y}) nm straddles the nwell edge")
    return False


def check_implants(cell):
    """Refuse any tap or diffusion that the cell's own implant of its type does not enclose by the rule.

    A neighbour's implant never counts, since the cell must stay legal beside a gap or a cell of any kind."""
    for layer in ("tap", "diff"):
        for rect in cell.on(layer):
            # a tap in the nwell and a diffusion outside it are n type
            implant = "nsdm" if in_nwell(cell, layer, rect) == (layer == "tap") else "psdm"
            implants = cell.on(implant)
            enclosure = RULES[IMPLANT_RULES[implant]]
            if covered(rect.grown(enclosure), implants):
                continue
            x, y = rect.centre
            enclosures = [step for step in range(0, enclosure, GRID) if covered(rect.grown(step), implants)]
            if not enclosures:
                raise InputError(f"{cell.name}: {layer} at ({x}, {y}) nm is not wholly inside {implant}")
            raise InputError(f"{cell.name}: {implant} encloses the {layer} at ({x}, {y}) nm by {max(enclosures)} nm, "
                             f"under the {enclosure} nm of {IMPLANT_RULES[implant]}")


def check_pin_shapes(cell):
    """Refuse any pin-purpose shape off its drawing layer, and a pwell.pin that reaches into the nwell.

    Magic reads a pin shape as the layer it marks, so a stray strip would be judged as metal or well that no mask
    prints."""
    for layer, rect in cell.shapes:
        if not layer.endswith(".pin"):
            continue
        x, y = rect.centre
        if layer == "pwell.pin":
            if any(overlaps(rect, well) for well in cell.on("nwell")):
                raise InputError(f"{cell.name}: pwell.pin at ({x}, {y}) nm reaches into the nwell")
        elif layer not in PIN_DRAWINGS:
            raise InputError(f"{cell.name}: {layer} at ({x}, {y}) nm has no drawing layer to be checked against")
        elif not covered(rect, cell.on(PIN_DRAWINGS[layer])):
            raise InputError(f"{cell.name}: {layer} at ({x}, {y}) nm is not wholly on {PIN_DRAWINGS[layer]}")


def holds(rect, label):
    return rect.x0 <= label.x <= rect.x1 and rect.y0 <= label.y <= rect.y1


def check_pin_labels(cell):
    """Refuse a label that sits on no pin shape of its own layer, and a pin shape that holds no label or more than one.

    Magic makes a port of a label only where a pin shape of its layer lies under it.  A label on the edge of its pin
    shape counts, since Magic still makes a port of it there."""
    for label in cell.labels:
        where = f"{label.layer} {label.text} at ({label.x}, {label.y}) nm"
        if label.layer not in LABEL_PINS:
            raise InputError(f"{cell.name}: {where} has no pin layer to be checked against")
        if not any(holds(rect, label) for rect in cell.on(LABEL_PINS[label.layer])):
            raise InputError(f"{cell.name}: {where} is not on a {LABEL_PINS[label.layer]} shape")

    label_layers = {pin: label for label, pin in LABEL_PINS.items()}
    for layer, rect in cell.shapes:
        if not layer.endswith(".pin"):
            continue
        x, y = rect.centre
        if layer not in label_layers:
            raise InputError(f"{cell.name}: {layer} at ({x}, {y}) nm has no label layer to be checked against")
        texts = [label.text for label in cell.labels if label.layer == label_layers[layer] and holds(rect, label)]
        if not texts:
            raise InputError(f"{cell.name}: {layer} at ({x}, {y}) nm holds no {label_layers[layer]}")
        if len(texts) > 1:
            raise InputError(f"{cell.name}: {layer} at ({x}, {y}) nm holds {len(texts)} labels, {' and '.join(texts)}")
