import importlib.util
import math
from pathlib import Path

import pytest

from bulvgen import spice
from bulvgen.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = "inv_n1x420_p2x630"
NETLIST = CASES / "inverter_sizing_inverter.spice"

spec = importlib.util.spec_from_file_location("inverter_sizing", ROOT / "benches" / "inverter_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def result(switch_ss, delay_tt, delay_ss, area=3.2844, leakage=1e-12):
    return {
        "area": area,
        "tt": {"switch": 0.3, "delay": delay_tt, "leak_mean": leakage},
        "ss": {"switch": switch_ss, "delay": delay_ss, "leak_mean": leakage},
    }


def offered(candidates, order):
    names = list(candidates) if order == "forward" else list(reversed(candidates))
    return {name: candidates[name] for name in names}


# selection rule

@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_delay_limit(corner, order):
    delays = {"tt": 100e-9, "ss": 10e-6}
    past = dict(delays, **{corner: 1.2 * delays[corner] * 1.001})
    inside = dict(delays, **{corner: 1.2 * delays[corner] * 0.999})
    candidates = {
        REFERENCE: result(0.295, delays["tt"], delays["ss"]),
        "past": result(0.250, past["tt"], past["ss"]),
        "inside": result(0.262, inside["tt"], inside["ss"]),
    }
    choice, reason = sizing.choose(offered(candidates, order), REFERENCE)
    assert choice == "inside"
    assert f"past ({corner})" in reason


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_nearest_switching_point(order):
    candidates = {
        REFERENCE: result(0.295, 100e-9, 10e-6),
        "above": result(0.262, 100e-9, 10e-6),
        "below": result(0.244, 100e-9, 10e-6),
    }
    assert sizing.choose(offered(candidates, order), REFERENCE)[0] == "below"


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_tie_on_area_then_leakage(order):
    candidates = {
        REFERENCE: result(0.295, 100e-9, 10e-6),
        "wide": result(0.2505, 100e-9, 10e-6, area=4.3792),
        "narrow": result(0.2512, 100e-9, 10e-6, leakage=2e-12),
        "narrow_low_leakage": result(0.2490, 100e-9, 10e-6, leakage=1e-12),
    }
    assert sizing.choose(offered(candidates, order), REFERENCE)[0] == "narrow_low_leakage"


# parsing and arithmetic

def test_figures_of_a_bench_run():
    figures = sizing.measure((CASES / "inverter_sizing_bench.out").read_text())
    assert figures["switch"] == pytest.approx(0.3122094)
    assert figures["delay"] == pytest.approx((7.112565e-08 + 5.771991e-08) / 2, abs=0)
    assert figures["energy"] == pytest.approx(0.5 * 4.87368e-15, abs=0)
    assert figures["leak_low"] == pytest.approx(0.5 * 2.282931e-13, abs=0)
    assert figures["leak_high"] == pytest.approx(0.5 * 1.413170e-11, abs=0)
    assert figures["leak_mean"] == pytest.approx(0.25 * (2.282931e-13 + 1.413170e-11), abs=0)


@pytest.mark.parametrize("case, message", [
    ("garbled", r"tphl = 7\.112565e-08ns is not a number"),
    ("truncated", r"no value for tplh, tphl, out_high, out_low, charge"),
    ("unsettled", r"output reached only 0\.3544 V"),
])
def test_bad_output_is_refused(case, message):
    text = (CASES / f"inverter_sizing_{case}.out").read_text()
    with pytest.raises(SimulationError, match=message):
        sizing.measure(text, case)


def test_deck_of_a_corner():
    deck = sizing.deck(REFERENCE, NETLIST, "ss")
    assert deck.splitlines()[1:4] == spice.header("ss", sizing.GMIN).splitlines()
    assert not spice.PLACEHOLDER.search(deck)


# figures against hand calculations and a second simulation

@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench_tt")
    return spice.run(sizing.deck(REFERENCE, NETLIST, "tt"), folder, "bench")


def test_switching_point_two_methods(bench_tt):
    raw = spice.figures(bench_tt, ["switch_dc", "switch_op"])
    assert 0.2 < raw["switch_dc"] < 0.35
    assert abs(raw["switch_dc"] - raw["switch_op"]) <= 2e-3


def test_delay_and_energy_of_a_switch_inverter(tmp_path):
    # 200 k pull-up, 100 k pull-down and 10 fF, as drawn in the case netlist
    netlist = CASES / "inverter_sizing_switch.spice"
    header = "\n".join([".temp 25", ".option gmin=1e-15"])
    output = spice.run(sizing.deck("switch_inverter", netlist, "tt", header=header), tmp_path, "bench")
    figures = sizing.measure(output)
    capacitance = 10e-15
    assert figures["tphl"] == pytest.approx(100e3 * capacitance * math.log(2), rel=0.01, abs=0)
    assert figures["tplh"] == pytest.approx(200e3 * capacitance * math.log(2), rel=0.01, abs=0)
    assert figures["energy"] == pytest.approx(capacitance * sizing.VDDL ** 2, rel=0.01, abs=0)


def test_leakage_with_a_high_against_lone_pfets(bench_tt, tmp_path):
    netlist = NETLIST.read_text()
    nets = {"VDDL": "supply", "VPB": "supply", "A": "gate", "Y": "0"}
    devices = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8":
            devices.append(" ".join([words[0]] + [nets[net] for net in words[1:5]] + words[5:]))
    assert len(devices) == 2

    deck = "\n".join([
        "lone pfets of the inverter, gate high",
        spice.header("tt", sizing.GMIN),
        f"vsupply supply 0 {sizing.VDDL}",
        f"vgate gate 0 {sizing.VDDL}",
        *devices,
        ".control",
        "op",
        "let lone_current = -i(vsupply)",
        "print lone_current",
        ".endc",
        ".end",
    ]) + "\n"
    lone = spice.figures(spice.run(deck, tmp_path, "lone"), ["lone_current"])["lone_current"]
    figures = sizing.measure(bench_tt)
    assert figures["leak_high"] == pytest.approx(sizing.VDDL * lone, rel=0.01, abs=0)
