from dataclasses import dataclass
from pathlib import Path

from bulvgen import paths, power

PENDING = Path("signoff/pending")

# a listed figure may move this much before its test fails
PIN = 0.005


@dataclass(frozen=True)
class Figure:
    """A ratio of the tool's figure to the simulation's, and the stage and measure it was taken at."""
    ratio: float
    where: str

    def text(self):
        return f"{self.ratio:.3f} ({self.where})"


@dataclass(frozen=True)
class Miss:
    """A figure that stays outside its bounds: how many of the figures judged lie outside, and the least and greatest
    of them where they are outside."""
    count: int
    judged: int
    least: Figure = None
    greatest: Figure = None
    bounds: tuple = (1 - paths.OPTIMISM, 1 + paths.PESSIMISM)

    def reason(self):
        parts = [f"{self.count} of {self.judged} figures outside {self.bounds[0]:.2f} to {self.bounds[1]:.2f}"]
        parts += [f"{name} {figure.text()}" for name, figure in (("least", self.least), ("greatest", self.greatest))
                  if figure]
        return "; ".join(parts)


def pinned(miss, count, least, greatest):
    """The differences between a listed miss and the figures found, as lines; none when it is unchanged.

    least and greatest are (ratio, where) of the figures found, and a side that the miss does not list must lie
    within its bound."""
    low, high = miss.bounds
    found = []
    if count != miss.count:
        found.append(f"{count} figures outside, listed {miss.count}")
    for name, listed, (ratio, where) in (("least", miss.least, least), ("greatest", miss.greatest, greatest)):
        inside = ratio >= low if name == "least" else ratio <= high
        if listed is None:
            if not inside:
                found.append(f"{name} {ratio:.4f} at the {where} lies outside, listed within")
            continue
        if inside:
            found.append(f"{name} {ratio:.4f} at the {where} lies within {low:.2f} to {high:.2f}, listed outside")
        if abs(ratio - listed.ratio) > PIN:
            found.append(f"{name} {ratio:.4f}, listed {listed.ratio:.3f}")
        if where != listed.where:
            found.append(f"{name} at the {where}, listed at the {listed.where}")
    return found


def pending_rows(path=PENDING):
    """Rows of the pending list, as {key: reason}."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key in rows:
            raise AssertionError(f"{path}: row {key} stands twice")
        rows[key] = reason.strip()
    return rows


# whole paths through each pass device under the library's method, by (cell, output, corner)
MATRIX = {
    ("bu_dec2to4_1", "D1", "tt"): Miss(32, 150, least=Figure(0.948, "driver stage arrival"),
                                       greatest=Figure(1.935, "receiver stage delay")),
    ("bu_dec2to4_1", "D1", "ss"): Miss(36, 150, least=Figure(0.913, "receiver stage delay"),
                                       greatest=Figure(1.724, "pass stage delay")),
    ("bu_dec2to4_1", "D3", "tt"): Miss(14, 150, least=Figure(0.945, "receiver stage delay"),
                                       greatest=Figure(1.896, "receiver stage delay")),
    ("bu_dec2to4_1", "D3", "ss"): Miss(28, 150, least=Figure(0.887, "receiver stage delay"),
                                       greatest=Figure(1.363, "pass stage delay")),
    ("bu_dec2to4_1", "D2", "tt"): Miss(53, 150, least=Figure(0.769, "receiver stage delay"),
                                       greatest=Figure(1.939, "receiver stage delay")),
    ("bu_dec2to4_1", "D2", "ss"): Miss(68, 150, least=Figure(0.691, "receiver stage delay"),
                                       greatest=Figure(1.799, "receiver stage delay")),
    ("bu_dec2to4i_1", "I0", "tt"): Miss(11, 150, least=Figure(0.947, "driver stage arrival"),
                                        greatest=Figure(1.910, "receiver stage delay")),
    ("bu_dec2to4i_1", "I0", "ss"): Miss(22, 150, least=Figure(0.909, "receiver stage delay"),
                                        greatest=Figure(1.361, "pass stage delay")),
    ("bu_dec2to4i_1", "I2", "tt"): Miss(24, 150, least=Figure(0.947, "receiver stage delay"),
                                        greatest=Figure(1.849, "receiver stage delay")),
    ("bu_dec2to4i_1", "I2", "ss"): Miss(24, 150, least=Figure(0.884, "receiver stage delay"),
                                        greatest=Figure(1.488, "pass stage delay")),
    ("bu_dec2to4i_1", "I1", "tt"): Miss(46, 150, least=Figure(0.875, "receiver stage delay"),
                                        greatest=Figure(2.719, "receiver stage delay")),
    ("bu_dec2to4i_1", "I1", "ss"): Miss(66, 150, least=Figure(0.817, "pass stage delay"),
                                        greatest=Figure(1.894, "receiver stage delay")),
}

# arcs beside a pass device at the middle slew without any method, by (cell, input, output, corner)
BESIDE = {
    ("bu_dec2to4_1", "B", "D0", "tt"): Miss(24, 50, least=Figure(0.710, "receiver stage delay")),
    ("bu_dec2to4_1", "B", "D0", "ss"): Miss(25, 50, least=Figure(0.642, "receiver stage delay")),
    ("bu_dec2to4_1", "B", "D2", "tt"): Miss(19, 30, least=Figure(0.738, "pass stage delay"),
                                            greatest=Figure(1.515, "receiver stage delay")),
    ("bu_dec2to4_1", "B", "D2", "ss"): Miss(19, 30, least=Figure(0.698, "pass stage delay"),
                                            greatest=Figure(1.345, "receiver stage delay")),
    ("bu_dec2to4_1", "A", "D0", "tt"): Miss(23, 50, least=Figure(0.637, "receiver stage delay")),
    ("bu_dec2to4_1", "A", "D0", "ss"): Miss(24, 50, least=Figure(0.567, "receiver stage delay")),
    ("bu_dec2to4i_1", "B", "I1", "tt"): Miss(16, 30, least=Figure(0.729, "receiver stage delay")),
    ("bu_dec2to4i_1", "B", "I1", "ss"): Miss(17, 30, least=Figure(0.651, "receiver stage delay")),
    ("bu_dec2to4i_1", "B", "I3", "tt"): Miss(33, 50, least=Figure(0.745, "receiver stage delay")),
    ("bu_dec2to4i_1", "B", "I3", "ss"): Miss(35, 50, least=Figure(0.711, "receiver stage delay")),
    ("bu_dec2to4i_1", "A", "I3", "tt"): Miss(32, 50, least=Figure(0.713, "receiver stage delay")),
    ("bu_dec2to4i_1", "A", "I3", "ss"): Miss(34, 50, least=Figure(0.685, "receiver stage delay")),
}

# arcs whose input feeds no pass device, at the middle slew, by (cell, input, output, corner)
REFERENCE = {
    ("bu_inv_1", "A", "Y", "tt"): Miss(15, 50, least=Figure(0.867, "receiver stage delay")),
    ("bu_inv_1", "A", "Y", "ss"): Miss(17, 50, least=Figure(0.835, "receiver stage delay")),
    ("bu_dec2to4_1", "A", "D3", "tt"): Miss(4, 30, least=Figure(0.879, "receiver stage delay")),
    ("bu_dec2to4_1", "A", "D3", "ss"): Miss(6, 30, least=Figure(0.849, "receiver stage delay")),
    ("bu_dec2to4i_1", "A", "I0", "tt"): Miss(6, 30, least=Figure(0.857, "receiver stage delay"),
                                             greatest=Figure(1.324, "receiver stage delay")),
    ("bu_dec2to4i_1", "A", "I0", "ss"): Miss(8, 30, least=Figure(0.840, "receiver stage delay")),
}

# the rising slew of I3 of bu_dec2to4i_1 at 4 fF beside the DVL device of I1, by corner
SLEW = {
    ("tt",): Miss(1, 1, least=Figure(0.805, "pass stage slew")),
    ("ss",): Miss(1, 1, least=Figure(0.792, "pass stage slew")),
}

# energy per period of the power bench, OpenSTA over ngspice within 5%
POWER = {
    ("decoder_energy",): Miss(1, 1, greatest=Figure(1.703, "decoder's own total energy"),
                              bounds=(1 - power.LIMIT, 1 + power.LIMIT)),
}

ROWS = {
    **{f"library:paths:{cell}_{output}_{corner}": miss for (cell, output, corner), miss in MATRIX.items()},
    **{f"library:paths:beside_{'_'.join(key)}": miss for key, miss in BESIDE.items()},
    **{f"library:paths:edge_shape_{'_'.join(key)}": miss for key, miss in REFERENCE.items()},
    **{f"library:paths:i3_rising_slew_{corner}": miss for (corner,), miss in SLEW.items()},
    **{f"library:power:{name}": miss for (name,), miss in POWER.items()},
}

# rows of the same lists that carry no figure
OTHER_ROWS = ("library:paths:bu_buf_2_driver", "library:paths:method_columns")
