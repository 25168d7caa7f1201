import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bulvgen import conditions, spice, studies
from bulvgen.studies import BenchError, Change, Settled, Side, Waves
from conftest import ramp_response, ramp_share

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "compare_cmos.sp"
VDD = 0.5
PERIOD = 5e-6
RAMP = 10e-9

# the order of codes that every bench steps through, A then B
SEQUENCE = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)


def follows_pins(code):
    return (code >> 1, code & 1, code >> 1, code & 1)


KNOWN = {name: Side(name, name, follows_pins) for name in ("pins", "gate", "supply", "rc")}


# runs of the known sides through the bench's stimulus and drivers

def bench_front(period="5u"):
    """The bench from its title to its decoders: parameters, stimulus, drivers and loads."""
    text = BENCH.read_text()
    front = text[:text.index("* inputs pass 0 V sources")]
    assert "period=500u" in front
    return front.replace("period=500u", f"period={period}", 1)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    lines = bench_front().splitlines()
    deck = "\n".join([lines[0], spice.header("tt", conditions.floor(conditions.options())), f".param vdd={VDD}",
                      f".include {ROOT / 'cells' / 'bu_inv_1.spice'}"] + lines[1:]) + "\n"
    deck += (CASES / "compare_cmos_known.sp").read_text()
    spice.run(deck, folder, "known")
    waves = studies.read_waves(folder / "waves.txt")
    names = studies.side_currents(KNOWN.values()) + studies.side_levels([KNOWN["rc"]])
    settled = studies.read_settled(folder / "known.log", names)
    return waves, settled, studies.changes(waves, studies.STIMULUS, VDD)


def measured(known, name):
    waves, settled, found = known
    figures = studies.measure_side(waves, settled, KNOWN[name], found, VDD)
    assert not figures.failure
    return figures


def test_the_stimulus_makes_the_twelve_changes(known):
    _, _, found = known
    assert [(change.before, change.after) for change in found] == list(zip(SEQUENCE, SEQUENCE[1:]))
    assert [change.start for change in found] == pytest.approx([(index + 1) * PERIOD + RAMP / 2 for index in range(12)],
                                                               rel=1e-4, abs=0)


def test_energy_of_capacitors_on_the_pins(known):
    # each pin rises in four of the twelve changes and draws C V squared each time
    figures = measured(known, "pins")
    assert figures.energy == pytest.approx(8 * 20e-15 * VDD ** 2 / 12, rel=0.02, abs=0)
    assert abs(figures.supply_energy) < 0.01 * figures.pin_energy

    # the supply resistor always counts, the one on pin A only in the two codes with A high
    assert figures.leakage == pytest.approx(VDD ** 2 / 10e9 * (1 + 2 / 4), rel=0.02, abs=0)


def test_energy_through_a_transmission_gate(known):
    # Charge that the gate returns to a falling pin goes to VSS, so the rises count in full. Signed pin energy
    # would net nearly zero here.
    assert measured(known, "gate").energy == pytest.approx(4 * 20e-15 * VDD ** 2 / 12, rel=0.1, abs=0)


def test_energy_of_a_capacitor_charged_by_the_supply(known):
    # the inverter's output rises in the four changes where A falls
    figures = measured(known, "supply")
    assert figures.supply_energy == pytest.approx(4 * 50e-15 * VDD ** 2 / 12, rel=0.05, abs=0)
    assert 0 < figures.pin_energy < 0.05 * figures.supply_energy


def test_delay_of_a_known_rc(known):
    waves, _, found = known
    tau = 100e3 * 1e-12
    delay = studies.worst_delay(waves, KNOWN["rc"], found, VDD)
    assert delay == pytest.approx(ramp_response(0.5, RAMP, tau) - RAMP / 2, rel=0.02, abs=0)


def test_window_level_of_a_known_rc(known):
    waves, _, found = known
    tau = 100e3 * 1e-12
    delay = 20e-9
    levels = studies.window_levels(waves, KNOWN["rc"], found, delay, VDD)
    rest = 1 - ramp_share(RAMP / 2 + studies.SETTLE_DELAYS * delay, RAMP, tau)
    assert levels[(0, "y0")] == pytest.approx(VDD * rest, rel=0.05, abs=0)
    assert levels[(3, "y1")] == pytest.approx(VDD * (1 - rest), rel=0.01, abs=0)


def test_window_past_the_change(known):
    waves, _, found = known
    with pytest.raises(BenchError, match="ends before 10 delays"):
        studies.window_levels(waves, KNOWN["rc"], found, PERIOD / 10, VDD)


def test_settled_levels_of_a_known_rc(known):
    _, settled, _ = known
    levels = studies.dc_levels(settled, KNOWN["rc"])
    assert levels[(2, "y0")] == pytest.approx(VDD, rel=1e-6, abs=0)
    assert levels[(2, "y1")] == pytest.approx(0, abs=1e-9)


# synthetic waveforms

def stimulus_waves(outputs=None, late=None, period=1e-6, ramp=1e-9, points=1000, lag=5e-9, skew=0.0):
    """Waves of the bench's sequence on one side named dut, whose pins follow the stimulus after lag and whose
    outputs follow the pins after the delay that late gives for each window. B moves skew after A."""
    outputs = outputs or follows_pins
    late = late or {}
    names = list(studies.STIMULUS) + [f"v(dut_{part})" for part in ("a", "b") + studies.OUTPUTS]
    time, columns = [], {name: [] for name in names}

    def moved(at, start):
        return min(max((at - start) / ramp, 0.0), 1.0)

    def levels(at):
        index = min(int(at // period), len(SEQUENCE) - 1)
        previous, code = SEQUENCE[max(index - 1, 0)], SEQUENCE[index]
        start = index * period
        values = []
        for delay in (0.0, lag):
            share_a, share_b = moved(at, start + delay), moved(at, start + delay + skew)
            values += [((previous >> 1) + ((code >> 1) - (previous >> 1)) * share_a) * VDD,
                       ((previous & 1) + ((code & 1) - (previous & 1)) * share_b) * VDD]
        share = moved(at, start + lag + skew + late.get(index, 0.0))
        return values + [(old + (new - old) * share) * VDD for old, new in zip(outputs(previous), outputs(code))]

    for index in range(len(SEQUENCE)):
        for step in range(points):
            at = index * period + step * period / points
            time.append(at)
            for name, value in zip(names, levels(at)):
                columns[name].append(value)
    return Waves("synthetic", time, columns)


DUT = Side("dut", "a test side", follows_pins)


def test_worst_delay_in_both_orders():
    # the slow change is the first in one run and the last in the other
    for index in (1, 12):
        waves = stimulus_waves(late={index: 200e-9})
        found = studies.changes(waves, studies.STIMULUS, VDD)
        assert studies.worst_delay(waves, DUT, found, VDD) == pytest.approx(200e-9, rel=0.01, abs=0)


def test_an_output_that_never_switches():
    waves = stimulus_waves(outputs=lambda code: (code >> 1, 0, code >> 1, code & 1))
    found = studies.changes(waves, studies.STIMULUS, VDD)
    with pytest.raises(BenchError, match="y1 ends the change 00 to 01"):
        studies.worst_delay(waves, DUT, found, VDD)


def test_missing_change():
    waves = stimulus_waves()
    cut = waves.time.index(next(at for at in waves.time if at >= 12e-6))
    short = Waves("short", waves.time[:cut], {name: values[:cut] for name, values in waves.columns.items()})
    with pytest.raises(BenchError, match="missing 11 to 00"):
        studies.changes(short, studies.STIMULUS, VDD)


@pytest.mark.parametrize("share, merged", [(0.0009, True), (0.0011, False)])
def test_inputs_that_change_together(share, merged):
    # A and B of a double change are one change only while they lie within the merging share of the run
    span = len(SEQUENCE) * 1e-6
    waves = stimulus_waves(skew=share * span)
    if merged:
        assert len(studies.changes(waves, studies.STIMULUS, VDD)) == 12
    else:
        with pytest.raises(BenchError, match="twelve changes"):
            studies.changes(waves, studies.STIMULUS, VDD)


@pytest.mark.parametrize("delay, fits", [(99e-9, True), (100e-9, False)])
def test_window_just_inside_and_past_the_change(delay, fits):
    # the pins switch 5.5 ns into each window of 1 us, so ten delays fit up to 99.45 ns
    waves = stimulus_waves()
    found = studies.changes(waves, studies.STIMULUS, VDD)
    if fits:
        assert studies.window_levels(waves, DUT, found, delay, VDD)
    else:
        with pytest.raises(BenchError, match="ends before 10 delays"):
            studies.window_levels(waves, DUT, found, delay, VDD)


def test_stimulus_off_its_rails():
    waves = stimulus_waves()
    waves.columns["v(stim_b)"] = [value * 0.7 + 0.1 for value in waves.columns["v(stim_b)"]]
    with pytest.raises(BenchError, match="on neither rail"):
        studies.changes(waves, studies.STIMULUS, VDD)


# level figures

def all_levels(function, changed=None):
    levels = {(code, output): function(code)[index] * VDD for code in studies.CODES
              for index, output in enumerate(studies.OUTPUTS)}
    levels.update(changed or {})
    return levels


@pytest.mark.parametrize("level, passing", [(0.0499, 4), (0.0501, 3)])
def test_code_count_at_the_low_limit(level, passing):
    levels = all_levels(studies.decoder, {(1, "y3"): level})
    assert studies.codes_passing(levels, studies.decoder, VDD) == passing


@pytest.mark.parametrize("level, passing", [(0.4501, 4), (0.4499, 3)])
def test_code_count_at_the_high_limit(level, passing):
    levels = all_levels(studies.decoder, {(2, "y2"): level})
    assert studies.codes_passing(levels, studies.decoder, VDD) == passing


@pytest.mark.parametrize("first, second", [((0.46, 0.48), (0.02, 0.01)), ((0.48, 0.46), (0.01, 0.02))])
def test_worst_levels_in_both_orders(first, second):
    levels = all_levels(studies.decoder, {(0, "y0"): first[0], (3, "y3"): first[1],
                                          (0, "y1"): second[0], (3, "y2"): second[1]})
    assert studies.worst_levels(levels, studies.decoder) == (0.46, 0.02)


def test_worst_levels_of_an_inverting_decoder():
    levels = all_levels(studies.inverting_decoder, {(0, "y0"): 0.03, (0, "y1"): 0.44})
    assert studies.worst_levels(levels, studies.inverting_decoder) == (0.44, 0.03)


@pytest.mark.parametrize("order", ["late first", "late last"])
def test_window_level_keeps_the_worst_change(order):
    # code 01 is reached three times; in one of them y1 arrives late and is read short of its rail
    late_change = 1 if order == "late first" else 8
    waves = stimulus_waves(late={late_change: 400e-9})
    found = studies.changes(waves, studies.STIMULUS, VDD)
    levels = studies.window_levels(waves, DUT, found, 39e-9, VDD)
    assert levels[(1, "y1")] < 0.45
    assert levels[(2, "y0")] == pytest.approx(VDD, abs=1e-9)


# ratios

def settled_zero(sides):
    return Settled({code: {name: 0.0 for name in studies.side_currents(sides)} for code in studies.CODES}, set())


@pytest.mark.parametrize("fast, slow, ratio", [("ours", "theirs", "below"), ("theirs", "ours", "above")])
def test_delay_ratio_in_both_senses(fast, slow, ratio):
    sides = {}
    for name in ("ours", "theirs"):
        late = 100e-9 if name == slow else 20e-9
        sides[name] = stimulus_waves(late={index: late for index in range(1, 13)})
    columns = {}
    for name, waves in sides.items():
        for key, values in waves.columns.items():
            columns[key.replace("dut", name)] = values
        for part in ("a", "b"):
            columns[f"i(v{name}_{part})"] = [0.0] * len(waves.time)
        columns[f"i(v{name}_vdd)"] = [-2e-12] * len(waves.time)
    waves = Waves("two sides", sides["ours"].time, columns)
    pair = (Side("ours", "ours", follows_pins), Side("theirs", "theirs", follows_pins, own=False))
    settled = settled_zero(pair)
    for code in studies.CODES:
        settled.values[code].update({"i(vours_vdd)": -1e-12, "i(vtheirs_vdd)": -1e-12})
    lines = studies.compare(waves, settled, VDD, pair, (("", "ours", "theirs"),))
    value = float(next(line for line in lines if line.startswith("delay_ratio_kit")).split("=")[1])
    assert (value < 1) == (ratio == "below")
    assert value == pytest.approx(0.2 if ratio == "below" else 5, rel=0.05, abs=0)


def test_a_kit_decoder_that_does_not_switch_is_printed():
    good = stimulus_waves()
    stuck = stimulus_waves(outputs=lambda code: (0, 0, 0, 0))
    columns = dict(good.columns)
    for key, values in stuck.columns.items():
        columns[key.replace("dut", "kit")] = values
    for name in ("dut", "kit"):
        for part in ("a", "b", "vdd"):
            columns[f"i(v{name}_{part})"] = [0.0] * len(good.time)
    waves = Waves("stuck", good.time, columns)
    pair = (DUT, Side("kit", "the kit's decoder", follows_pins, own=False))
    lines = studies.compare(waves, settled_zero(pair), VDD, pair, (("", "dut", "kit"),))
    assert any(line.startswith("# the kit's decoder does not work") for line in lines)
    assert not any("ratio" in line and "=" in line for line in lines)

    own_stuck = (Side("kit", "a library decoder", follows_pins), DUT)
    with pytest.raises(BenchError, match="kit: y1 ends the change 00 to 01"):
        studies.compare(waves, settled_zero(own_stuck), VDD, own_stuck, (("", "kit", "dut"),))


# garbled and missing output

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(a) v(b)\n1 2\n", "time column"),
    ("time v(a)\n0 0.1\n1e-9\n", "1 values for 2 columns"),
    ("time v(a)\n0 0.1\n1e-9 0.2x\n", "not a row of numbers"),
    ("time v(a)\n0 0.1\n1e-9 nan\n", "not finite"),
    ("time v(a)\n0 0.1\n0 0.2\n", "time does not increase"),
    ("time v(a) v(a)\n0 0.1 0.1\n1 0.1 0.1\n", "named twice"),
    ("time v(a)\n0 0.1\n", "fewer than two"),
])
def test_garbled_waves(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        studies.read_waves(path)


def test_missing_waves(tmp_path):
    with pytest.raises(BenchError, match="no waveforms"):
        studies.read_waves(tmp_path / "waves.txt")


def test_missing_column():
    with pytest.raises(BenchError, match="no column v"):
        stimulus_waves().column("v(nothing)")


LOG = """settled 00 library
i(vdut_vdd) = -1.0e-12
settled 01 library
i(vdut_vdd) = -2.0e-12
settled 10 library
i(vdut_vdd) = -3.0e-12
settled 11 library
i(vdut_vdd) = -4.0e-12
"""


def test_settled_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    settled = studies.read_settled(path, ["i(vdut_vdd)"])
    assert [settled.values[code]["i(vdut_vdd)"] for code in studies.CODES] == [-1e-12, -2e-12, -3e-12, -4e-12]
    assert not settled.unsolved


@pytest.mark.parametrize("text, message", [
    (LOG.replace("-3.0e-12", "-3.0e-1x"), "is not a number"),
    (LOG.replace("-3.0e-12", "inf"), "not finite"),
    (LOG.replace("settled 11 library\ni(vdut_vdd) = -4.0e-12\n", ""), "no settled value for i\\(vdut_vdd\\) in 11"),
    (LOG + "settled 11 library\n", "printed twice"),
    (LOG + "settled 11 kit\ni(vdut_vdd) = -4.0e-12\n", "printed twice in the code 11"),
])
def test_garbled_settled_values(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        studies.read_settled(path, ["i(vdut_vdd)"])


@pytest.mark.parametrize("failure", ["Note: Transient op started\n", "Error: no convergence\n"
                                     "doAnalyses: TRAN:  Timestep too small\nop simulation(s) aborted\n"])
def test_failed_operating_point(tmp_path, failure):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("settled 01 library\n", "settled 01 library\nWarning: source stepping failed\n" + failure))
    settled = studies.read_settled(path, ["i(vdut_vdd)"])
    assert settled.unsolved == {(1, "i(vdut_vdd)")}


def test_gmin_stepping_that_fails_before_source_stepping_solves(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("settled 01 library\n", "settled 01 library\nWarning: Dynamic gmin stepping failed\n"
                                                        "Warning: True gmin stepping failed\n"
                                                        "Note: Starting source stepping\n"))
    assert not studies.read_settled(path, ["i(vdut_vdd)"]).unsolved


def test_unsolved_operating_point(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("settled 10 library\n", "settled 10 library\nWarning: source stepping failed\n"
                                                        "Note: Transient op started\n"))
    names = studies.side_currents([DUT])
    text = path.read_text()
    for code in ("00", "01", "10", "11"):
        text = text.replace(f"settled {code} library\n", f"settled {code} library\ni(vdut_a) = 0\ni(vdut_b) = 0\n")
    path.write_text(text)
    settled = studies.read_settled(path, names)
    assert settled.unsolved == {(2, name) for name in names}
    assert studies.static_power(settled, DUT, 0, VDD) == pytest.approx((0.5e-12, 0.0), rel=1e-9, abs=0)
    with pytest.raises(BenchError, match="no operating point in the code 10"):
        studies.static_power(settled, DUT, 2, VDD)


def test_missing_log(tmp_path):
    with pytest.raises(BenchError, match="no bench output"):
        studies.read_settled(tmp_path / "run.log", ["i(vdut_vdd)"])


def test_post_script_without_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bulvgen.studies", "lp12"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_post_script_on_garbled_output(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(stim_a)\n0 0\n1e-9 zero\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.5")
    result = subprocess.run([sys.executable, "-m", "bulvgen.studies", "dec_levels"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a row of numbers" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("late, settle", [({}, 0.9e-9), ({5: 300e-9}, 300.9e-9), ({11: 300e-9}, 300.9e-9),
                                          ({5: 300e-9, 11: 100e-9}, 300.9e-9), ({5: 100e-9, 11: 300e-9}, 300.9e-9)])
def test_settle_time_of_a_late_output(late, settle):
    # code 11 is reached three times, and the output that arrives latest sets its time
    waves = stimulus_waves(late=late)
    found = studies.changes(waves, studies.STIMULUS, VDD)
    times = studies.settle_times(waves, DUT, found, VDD)
    assert times[3] == pytest.approx(settle, abs=2e-9)
    assert times[0] == pytest.approx(0.9e-9, abs=2e-9)


def test_settle_time_of_an_output_that_never_arrives():
    waves = stimulus_waves(outputs=lambda code: (code >> 1, code & 1, code >> 1, 0))
    found = studies.changes(waves, studies.STIMULUS, VDD)
    times = studies.settle_times(waves, DUT, found, VDD)
    assert times[3] is None and times[1] is None
    assert times[0] is not None and times[2] is not None


def shared_part(path):
    """Stimulus, drivers and loads of a bench, which the three decoder benches must share."""
    text = path.read_text()
    timing = re.findall(r"\b(?:period|ramp)=\S+", text.splitlines()[1])
    start = text.index("* codes of A and B in turn")
    stop = text.index(".ends", text.index(".subckt load")) + len(".ends")
    return timing, text[start:stop]


@pytest.mark.parametrize("bench", ["dec_levels.sp", "lp12.sp"])
def test_benches_share_the_stimulus(bench):
    assert shared_part(ROOT / "benches" / bench) == shared_part(BENCH)
