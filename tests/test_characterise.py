import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bulvgen import cells, characterise, conditions, logic, spice
from bulvgen.characterise import Job, Measured, Point
from bulvgen.errors import InputError
from bulvgen.spice import SimulationError
from conftest import ramp_response

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path("build/extracted")


def job(cell, corner, folder, options=None, netlist=None, lef=None, functions=None):
    return Job(cell, conditions.corners()[corner], functions or cells.CELLS[cell].functions,
               Path(netlist or EXTRACTED / f"{cell}.spice"), Path(lef or f"build/lef/{cell}.lef"), Path(folder),
               options or conditions.options())


def built(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract before the tests")
    return path


# netlist and LEF

def test_missing_netlist(tmp_path):
    with pytest.raises(InputError, match="no extracted netlist"):
        job("bu_inv_1", "tt", tmp_path, netlist=tmp_path / "bu_inv_1.spice")


def test_netlist_without_the_cell():
    with pytest.raises(InputError, match="no subcircuit bu_inv_1"):
        characterise.ports(CASES / "rc_follower.spice", "bu_inv_1")


def test_function_names_a_missing_port(tmp_path):
    with pytest.raises(InputError, match="no port B"):
        job("rc_follower", "tt", tmp_path, netlist=CASES / "rc_follower.spice", functions={"Y": "A&B"})


def test_area_from_lef():
    assert characterise.area(CASES / "rc_follower.lef", "rc_follower") == pytest.approx(0.92 * 2.38)


def test_area_of_a_missing_macro():
    with pytest.raises(InputError, match="no SIZE for bu_inv_1"):
        characterise.area(CASES / "rc_follower.lef", "bu_inv_1")


# deck header

def test_header_of_the_configured_options(tmp_path):
    assert rc_job(tmp_path, corner="ss").header().splitlines() == [
        "characterisation of rc_follower at ss",
        f".lib {spice.models()} ss",
        ".temp -40",
        f".option {conditions.options()}",
        f".option {characterise.ACCURACY}",
        f".include {(CASES / 'rc_follower.spice').resolve()}",
    ]


def test_header_keeps_the_other_options(tmp_path):
    rc = job("rc_follower", "tt", tmp_path, options="abstol=1e-15 gmin=1e-18 vntol=1e-7",
             netlist=CASES / "rc_follower.spice", functions={"Y": "A"})
    lines = rc.header().splitlines()
    assert [line for line in lines if line.startswith(".option")] == [
        ".option gmin=1e-18", ".option abstol=1e-15 vntol=1e-7", f".option {characterise.ACCURACY}"]


def test_header_without_gmin(tmp_path):
    rc = job("rc_follower", "tt", tmp_path, options="abstol=1e-15", netlist=CASES / "rc_follower.spice",
             functions={"Y": "A"})
    with pytest.raises(InputError, match="set no gmin"):
        rc.header()


def test_header_takes_the_temperature_of_the_corner(tmp_path):
    corner = conditions.Corner("tt", "tt", 0.5, 85.0, conditions.TABLE["tt"])
    rc = Job("rc_follower", corner, {"Y": "A"}, CASES / "rc_follower.spice", CASES / "rc_follower.lef", tmp_path,
             conditions.options())
    assert rc.header().splitlines()[1:3] == [f".lib {spice.models()} tt", ".temp 85"]


# events

def test_decoder_events():
    found = characterise.events(["A", "B"], cells.CELLS["bu_dec2to4_1"].functions)
    assert len(found) == 8
    assert all(len(event.outputs) == 2 for event in found)
    event = next(event for event in found if event.pin == "A" and event.edge == "rise" and event.side == (("B", 0),))
    assert sorted(event.outputs) == [("D0", "fall"), ("D2", "rise")]
    assert event.levels(False) == {"A": 0, "B": 0} and event.levels(True) == {"A": 1, "B": 0}


def test_inverter_events():
    found = characterise.events(["A"], {"Y": "!A"})
    assert [(event.edge, event.outputs) for event in found] == [("rise", (("Y", "fall"),)), ("fall", (("Y", "rise"),))]


# reading ngspice output

def names(kind):
    return lambda index: ["current_vvddl"] if kind == "state" else ["input", "y_middle"]


def test_read_good_output():
    text = (CASES / "characterise_good.out").read_text()
    points = characterise.read_blocks(text, "good", "point", names("point"), 2)
    assert points[1] == {"input": 2.5e-08, "y_middle": 4.4e-08}


@pytest.mark.parametrize("case, message", [
    ("characterise_garbled.out", "point 0: y_middle"),
    ("characterise_failed_measure.out", "point 1: Error: measure"),
    ("characterise_truncated.out", "no output for point 1"),
    ("characterise_model_error.out", "before the first state"),
])
def test_read_bad_output(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(SimulationError, match=message):
        characterise.read_blocks(text, case, "point", names("point"), 2)


# choices

@pytest.mark.parametrize("delays, expected", [({"B=0": 2e-9, "B=1": 3e-9}, "B=1"), ({"B=0": 3e-9, "B=1": 2e-9}, "B=0")])
def test_slowest_in_both_orders(delays, expected):
    assert characterise.slowest(delays) == expected


def test_slowest_of_nothing():
    with pytest.raises(InputError):
        characterise.slowest({})


def rc_job(tmp_path, functions=None, corner="tt"):
    return job("rc_follower", corner, tmp_path, netlist=CASES / "rc_follower.spice", lef=CASES / "rc_follower.lef",
               functions=functions or {"Y": "A"})


@pytest.mark.parametrize("share, late", [(0.0099, []), (0.0101, ["Y"])])
def test_unsettled_just_past_the_limit(tmp_path, share, late):
    rc = rc_job(tmp_path)
    event = characterise.events(["A"], {"Y": "A"})[0]
    point = Point(event, 5, 0.001, 1e-6)
    result = Measured(ends={"Y": 0.5 * (1 - share)})
    assert characterise.unsettled(rc, point, result) == late


def delivered(vddl, vin_a):
    return Measured(delivered={"vvddl": vddl, "vvss": 0.0, "vvpb": 0.0, "vvnb": 0.0, "vin_a": vin_a})


@pytest.mark.parametrize("vddl_growth, input_growth, rising, expected", [
    (0.5, 0.0, 1, 1),
    (0.0, 0.5, 1, 0),
    (1.0, 0.0, 1, 1),
    (1.0, 0.0, 2, 2),
    (0.2, 0.3, 1, 0),
])
def test_outputs_that_the_supplies_charge(tmp_path, vddl_growth, input_growth, rising, expected):
    rc = rc_job(tmp_path)
    span = 20e-15
    row = [(0.0005, delivered(1e-15, 2e-15)), (0.0205, delivered(1e-15 + vddl_growth * span, 2e-15 + input_growth * span))]
    assert characterise.supplied(rc, row, rising) == expected


def test_tables_take_the_slowest_state_in_both_orders(tmp_path):
    xor = {"Y": "(A&!B)|(!A&B)"}
    netlist = tmp_path / "xor.spice"
    netlist.write_text(".subckt xor A B Y VDDL VSS VPB VNB\nR1 A Y 1Meg\n.ends\n")
    cell = job("xor", "tt", tmp_path, netlist=netlist, functions=xor)
    cell.slews, cell.loads = (5, 20), (0.0005, 0.002)
    points = [Point(event, slew, load, 1e-6) for event in characterise.events(cell.inputs, xor)
              for slew in cell.slews for load in cell.loads]

    # B=1 is slower at the first slew and B=0 at the second, for both output edges
    measured = {}
    for index, point in enumerate(points):
        side = dict(point.event.side)
        slower = (side.get("B") == 1) == (point.slew == 5) if point.event.pin == "A" else False
        delay = (3e-9 if slower else 2e-9) * (1 + point.load * 100)
        measured[index] = Measured(delay={"Y": delay}, slew={"Y": delay / 2},
                                   delivered={source: 0.0 for source in cell.sources()})
    leak = {key: 0.0 for key in [(0, 0), (0, 1), (1, 0), (1, 1)]}
    arcs = characterise.tables(cell, points, measured, leak)
    arc = next(arc for arc in arcs if arc.pin == "A")
    assert arc.sense == "non_unate"
    for edge in ("rise", "fall"):
        assert arc.chosen[edge] == [["B", "B"], ["!B", "!B"]]
        assert arc.delay[edge][0] == pytest.approx([3e-9 * 1.05, 3e-9 * 1.2], rel=1e-9, abs=0)
        assert arc.delay[edge][1] == pytest.approx([3e-9 * 1.05, 3e-9 * 1.2], rel=1e-9, abs=0)


def test_energy_is_shared_among_the_outputs_that_an_edge_switches(tmp_path):
    pair = {"Y": "A", "Z": "A&B"}
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pair A B Y Z VDDL VSS VPB VNB\nR1 A Y 1Meg\nR2 B Z 1Meg\n.ends\n")
    cell = job("pair", "tt", tmp_path, netlist=netlist, functions=pair)
    cell.slews, cell.loads = (5,), (0.0005, 0.002)
    points = [Point(event, slew, load, 1e-6) for event in characterise.events(cell.inputs, pair)
              for slew in cell.slews for load in cell.loads]

    # each edge draws its own charge from VDDL at every load, so the supplies charge no output
    charge = {}
    measured = {}
    for index, point in enumerate(points):
        event = point.event
        key = (event.pin, event.edge, event.side)
        charge.setdefault(key, (len(charge) + 1) * 1e-15)
        delay = 3e-9 if dict(event.side).get("B") == 1 else 2e-9
        measured[index] = Measured(delay={output: delay for output, _ in event.outputs},
                                   slew={output: delay for output, _ in event.outputs},
                                   delivered={**{source: 0.0 for source in cell.sources()}, "vvddl": charge[key]})
    leak = {key: 0.0 for key in [(0, 0), (0, 1), (1, 0), (1, 1)]}
    arcs = {(arc.pin, arc.output): arc for arc in characterise.tables(cell, points, measured, leak)}

    # A with B high switches Y and Z, A with B low switches Y alone, and B with A high switches Z alone
    for edge, output_edge in (("rise", "rise"), ("fall", "fall")):
        both = 0.5 * charge[("A", edge, (("B", 1),))]
        assert arcs[("A", "Y")].energy[output_edge][0] == pytest.approx([both / 2] * 2, rel=1e-9, abs=0)
        assert arcs[("A", "Z")].energy[output_edge][0] == pytest.approx([both / 2] * 2, rel=1e-9, abs=0)
        assert arcs[("B", "Z")].energy[output_edge][0] == pytest.approx(
            [0.5 * charge[("B", edge, (("A", 1),))]] * 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", [(3e-15, 2e-15), (2e-15, 3e-15)])
def test_pin_capacitance_of_each_edge(rise, fall):
    found = characterise.pin_capacitance({"rise": [rise, rise], "fall": [fall]}, 0.5)
    assert found["rise"] == pytest.approx(rise / 0.5, rel=1e-12, abs=0)
    assert found["fall"] == pytest.approx(fall / 0.5, rel=1e-12, abs=0)
    assert found["both"] == pytest.approx((2 * rise + fall) / 3 / 0.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("charges", [{"rise": [1e-15]}, {"rise": [1e-15], "fall": []}, {}])
def test_pin_capacitance_without_an_edge(charges):
    with pytest.raises(InputError, match="edge to take the pin capacitance from"):
        characterise.pin_capacitance(charges, 0.5)


# figures against a second calculation

def test_rc_delay_and_slew_against_the_closed_form(tmp_path):
    rc = rc_job(tmp_path)
    result = characterise.run(rc)
    (arc,) = result.arcs
    assert arc.sense == "positive_unate"
    for row, slew in enumerate(rc.slews):
        ramp = slew * 1e-9 / (rc.table.slew_high - rc.table.slew_low)
        for column, load in enumerate(rc.loads):
            tau = 1e6 * load * 1e-12
            delay = ramp_response(0.5, ramp, tau) - ramp / 2
            slew_out = ramp_response(0.8, ramp, tau) - ramp_response(0.2, ramp, tau)
            for edge in ("rise", "fall"):
                assert arc.delay[edge][row][column] == pytest.approx(delay, rel=0.02, abs=0)
                assert arc.transition[edge][row][column] == pytest.approx(slew_out, rel=0.02, abs=0)

    # the input charges the lightest load through the resistor, and the supplies give nothing
    for edge in ("both", "rise", "fall"):
        assert result.capacitance["A"][edge] == pytest.approx(rc.loads[0] * 1e-12, rel=0.02, abs=0)
    assert max(abs(value) for edge in ("rise", "fall") for line in arc.energy[edge] for value in line) < 1e-19


def test_energy_of_a_known_capacitor(tmp_path):
    inverter = job("bu_inv_1", "tt", tmp_path, netlist=built("bu_inv_1"))
    light, heavy = inverter.loads[0], inverter.loads[-1]
    points = [Point(event, inverter.slews[0], load, characterise.settle_time(inverter.corner, load))
              for event in characterise.events(inverter.inputs, inverter.functions) for load in (light, heavy)]
    _, raw = characterise.simulate(inverter, [], points, "energy")
    measured = [characterise.measure(inverter, point, entry) for point, entry in zip(points, raw)]

    # supplies' energy against C V2 of the load difference, for the edge where they charge Y and the one where they do not
    expected = (heavy - light) * 1e-12 * 0.5 ** 2
    drawn = [characterise.energy(inverter, point, result, 0.0) for point, result in zip(points, measured)]
    by_edge = {points[k].event.outputs[0][1]: drawn[k + 1] - drawn[k] for k in (0, 2)}
    assert by_edge["rise"] == pytest.approx(expected, rel=0.03, abs=0)
    assert abs(by_edge["fall"]) < 0.03 * expected
    rows = {points[k].event.outputs[0][1]: [(light, measured[k]), (heavy, measured[k + 1])] for k in (0, 2)}
    assert characterise.supplied(inverter, rows["rise"], 1) == 1
    assert characterise.supplied(inverter, rows["fall"], 0) == 0


def lowered(options, factor=1000):
    gmin = float(re.search(r"gmin=(\S+)", options).group(1))
    return re.sub(r"gmin=\S+", f"gmin={gmin / factor:g}", options)


def leakage_at(tmp_path, options):
    """Leakage of every state of bu_dec2to4_1 at ss under each named set of options, one ngspice run each."""
    built("bu_dec2to4_1")

    def leakage(name):
        decoder = job("bu_dec2to4_1", "ss", tmp_path / name, options=options[name])
        states = logic.states(decoder.inputs)
        raw, _ = characterise.simulate(decoder, states, [], "leakage")
        return [characterise.state_power(decoder, values, entry)[1] for values, entry in zip(states, raw)]

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(leakage, options))


def test_leakage_holds_at_a_thousandth_of_gmin(tmp_path):
    configured, lower = leakage_at(tmp_path, {"configured": conditions.options(),
                                              "lower": lowered(conditions.options())})
    assert configured == pytest.approx(lower, rel=0.10, abs=0)


@pytest.mark.xfail(strict=True, reason="at gmin 1e-15 S the floor is several times the leakage of every decoder "
                                       "state at ss, which is why the [spice] options and the characteriser use 1e-18 S")
def test_leakage_at_the_former_floor(tmp_path):
    former, lower = leakage_at(tmp_path, {"former": "gmin=1e-15", "lower": "gmin=1e-18"})
    assert former == pytest.approx(lower, rel=0.10, abs=0)


@pytest.mark.parametrize("cell, side, through_gate", [("bu_dec2to4_1", ("A", 0), "D1"), ("bu_dec2to4i_1", ("A", 1), "I2")])
def test_transmission_gate_load_is_paid_by_the_input(tmp_path, cell, side, through_gate):
    decoder = job(cell, "tt", tmp_path, netlist=built(cell))
    light, heavy = decoder.loads[0], decoder.loads[-1]
    chosen = [event for event in characterise.events(decoder.inputs, decoder.functions)
              if event.pin == "B" and event.side == (side,)]
    points = [Point(event, decoder.slews[0], load, characterise.settle_time(decoder.corner, load))
              for event in chosen for load in (light, heavy)]
    _, raw = characterise.simulate(decoder, [], points, "pass")
    measured = [characterise.measure(decoder, point, entry) for point, entry in zip(points, raw)]

    # the output that rises through the gate takes its charge from B, the other from the supplies, and the
    # output behind the gate gives its charge back to B as B falls
    for k in (0, 2):
        event = points[k].event
        rising = [output for output, edge in event.outputs if edge == "rise"]
        row = [(light, measured[k]), (heavy, measured[k + 1])]
        growth = (measured[k + 1].delivered["vin_b"] - measured[k].delivered["vin_b"]) / ((heavy - light) * 1e-12 * 0.5)
        if rising == [through_gate]:
            assert characterise.supplied(decoder, row, 1) == 0
            assert growth == pytest.approx(1, rel=0.05)
        else:
            assert characterise.supplied(decoder, row, 1) == 1
            assert growth == pytest.approx(-1, rel=0.05)
