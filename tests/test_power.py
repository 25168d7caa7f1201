from pathlib import Path

import pytest

import misses
from bulvgen import power
from bulvgen.__main__ import main
from bulvgen.errors import InputError
from bulvgen.power import CORNER, DESIGN, INSTANCES, LOADS, OUTPUTS, PERIOD, Design, Instance, PowerError, Run

CASES = Path(__file__).parent / "cases"
stimulus = power.bench_stimulus


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return power.run_bench(tmp_path_factory.mktemp("power"))


# what OpenSTA was given

def test_activity_is_the_one_set(bench):
    pins = ["in_a", "in_b", "decoder/A", "decoder/B"] + OUTPUTS
    activity = power.read_activity(bench.report, pins)
    density = 2 / PERIOD
    assert activity["in_a"] == (0.0, 1.0)
    assert activity["in_b"] == pytest.approx((density, 0.5), rel=power.ROUNDING)
    assert activity["decoder/A"] == (0.0, 0.0)
    assert activity["decoder/B"] == pytest.approx((density, 0.5), rel=power.ROUNDING)
    assert [activity[pin][0] for pin in OUTPUTS] == pytest.approx([density, density, 0, 0], rel=power.ROUNDING)


def test_switching_of_the_output_nets(bench):
    # the outputs have no pin capacitance, so each output net holds the load alone
    _, rows = power.read_report(bench.report, INSTANCES)
    activity = power.read_activity(bench.report, OUTPUTS)
    expected = sum(0.5 * LOADS[0] * stimulus().vdd ** 2 * activity[pin][0] for pin in OUTPUTS)
    assert rows["decoder"].switching == pytest.approx(expected, rel=power.ROUNDING)


def test_design_total_is_the_sum_of_the_instances(bench):
    # so OpenSTA counts nothing for the nets of in_a and in_b, which no instance drives
    whole, rows = power.read_report(bench.report, INSTANCES)
    assert whole.total == pytest.approx(sum(row.total for row in rows.values()), rel=power.ROUNDING)


# what the simulation measured

def test_every_period_settled(bench):
    assert [power.unsettled(run, stimulus().corner) for run in bench.simulation.runs] == [[], []]


def test_each_supply_charges_the_outputs_it_drives(bench):
    # D0 rises from AN, which the decoder's VDDL holds up, and D1 rises through the transmission gate from B
    counts = {name: power.outputs_charged(bench.simulation, name) for name in INSTANCES}
    assert counts == {"a_driver": 0, "b_driver": 1, "decoder": 1}


# the Liberty against the simulation

def test_decoder_internal_energy(bench):
    # power.decoder_internal_figure says what each side counts
    figure = power.decoder_internal_figure(bench)
    power.ratio(figure.opensta, figure.ngspice, figure.what)


def test_design_energy(bench):
    # power.design_figure says what each side counts
    figure = power.design_figure(bench)
    power.ratio(figure.opensta, figure.ngspice, figure.what)


@pytest.mark.xfail(strict=True, raises=PowerError, reason=misses.POWER[("decoder_energy",)].reason())
def test_decoder_energy(bench):
    figure = power.decoder_figure(bench)
    power.ratio(figure.opensta, figure.ngspice, figure.what)


def test_listed_energy_miss_keeps_its_figure(bench):
    share = power.decoder_figure(bench).share()
    found = (share, "decoder's own total energy")
    assert misses.pinned(misses.POWER[("decoder_energy",)], int(abs(share - 1) > power.LIMIT), found, found) == []


# the step that prints the figures

def test_power_step_prints_a_row_for_each_figure(tmp_path, capsys):
    for folder in ("lib", "extracted"):
        (tmp_path / folder).symlink_to(Path("build", folder).resolve())
    assert main(["power", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["figure", "OpenSTA", "(fJ)", "ngspice", "(fJ)", "ratio"]
    assert [line.rsplit(None, 3)[0] for line in lines[1:]] == ["decoder internal", "whole design", "decoder own total"]


def test_power_step_without_liberty_fails(tmp_path, capsys):
    assert main(["power", "--out", str(tmp_path)]) == 2
    library = tmp_path / "lib" / CORNER / "bu_inv_1.lib"
    assert capsys.readouterr().err == f"bulvgen: {library}: no Liberty for bu_inv_1; run make first\n"
    assert not (tmp_path / "power").exists()


# reading OpenSTA reports

def test_read_report():
    whole, rows = power.read_report((CASES / "power_report.txt").read_text(), INSTANCES)
    assert whole == power.Power(1.004176e-10, 4.993378e-10, 8.299627e-12, 6.080551e-10)
    assert rows["decoder"] == power.Power(5.517979e-11, 2.5e-10, 3.876147e-12, 3.090559e-10)
    assert rows["a_driver"].internal == 0.0


@pytest.mark.parametrize("case, message", [
    ("power_report_garbled.txt", "instance decoder switching = 2.5OOOOOe-10 is not a number"),
    ("power_report_cut.txt", "0 design Total rows"),
    ("power_report_no_decoder.txt", "no row for instance decoder"),
    ("power_report_short_row.txt", "instance b_driver has 2 figures"),
    ("power_report_sum.txt", "parts of instance b_driver add up"),
])
def test_read_bad_report(case, message):
    with pytest.raises(InputError, match=message):
        power.read_report((CASES / case).read_text(), INSTANCES, case)


def test_read_activity():
    activity = power.read_activity((CASES / "power_report.txt").read_text(), ["in_b", "decoder/D2"])
    assert activity == {"in_b": (2.5e5, 0.5), "decoder/D2": (0.0, 0.0)}


@pytest.mark.parametrize("case, message", [
    ("power_report_garbled.txt", "density of decoder/B = 2.5OOOOe"),
    ("power_report_cut.txt", "no activity for in_b, decoder/B"),
])
def test_read_bad_activity(case, message):
    with pytest.raises(InputError, match=message):
        power.read_activity((CASES / case).read_text(), ["in_b", "decoder/B"], case)


def test_sta_error_fails(tmp_path):
    with pytest.raises(PowerError, match="sta exited with status 1"):
        power.run_sta(f"read_liberty {tmp_path / 'nothing.lib'}\n", tmp_path)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PowerError, match="sta is not on the PATH"):
        power.run_sta("exit\n", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PowerError, match="ngspice is not on the PATH"):
        power.simulate("* nothing\n.end\n", tmp_path)


# reading ngspice output

def test_read_simulation():
    text = (CASES / "power_spice.out").read_text()
    simulation = power.read_simulation(text, DESIGN, stimulus(), LOADS)
    light, heavy = simulation.runs
    assert light.delivered["vvddl_decoder"] == 2.91548e-15
    assert heavy.end["d1"] == 4.999899e-01
    assert simulation.leakage["decoder"] == pytest.approx([3.64745e-12, 3.43794e-13], rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("power_spice_missing.out", "point 1: no value for charge_vvddl_decoder"),
    ("power_spice_truncated.out", "no output for point 1"),
    ("power_spice_garbled.out", "end_d1 = 4.99989g-01 is not a number"),
])
def test_read_bad_simulation(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(InputError, match=message):
        power.read_simulation(text, DESIGN, stimulus(), LOADS, case)


# netlist and deck

def test_verilog_of_the_bench():
    assert power.verilog(DESIGN).splitlines() == [
        "module power_decoder (in_a, in_b, d0, d1, d2, d3);",
        "  input in_a, in_b;",
        "  output d0, d1, d2, d3;",
        "  wire a, b;",
        "  bu_inv_1 a_driver (.A(in_a), .Y(a));",
        "  bu_inv_1 b_driver (.A(in_b), .Y(b));",
        "  bu_dec2to4_1 decoder (.A(a), .B(b), .D0(d0), .D1(d1), .D2(d2), .D3(d3));",
        "endmodule",
    ]


def test_unconnected_port():
    decoder = DESIGN.instances[2]
    pins = {pin: net for pin, net in decoder.pins.items() if pin != "D3"}
    instances = DESIGN.instances[:2] + (Instance("decoder", decoder.master, pins),)
    design = Design(DESIGN.top, DESIGN.inputs, DESIGN.outputs, instances)
    netlists = power.netlists_of("build/extracted")
    with pytest.raises(PowerError, match="port D3 of bu_dec2to4_1 is not connected"):
        power.circuit(design, netlists, stimulus())


def test_toggled_input_rests_half_the_period_at_each_level():
    start, stop = stimulus().window()
    rise, fall = stimulus().edges()
    assert stop - start == PERIOD
    assert (rise - start) + (stop - fall) == pytest.approx(fall - rise, rel=1e-12)
    assert fall + stimulus().ramp() < stop


# figures and limits

@pytest.mark.parametrize("value, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_ratio_just_past_the_limit(value, passes):
    if passes:
        assert power.ratio(value, 1.0, "case") == pytest.approx(value)
        assert power.ratio(1.0, 1 / value, "case") == pytest.approx(value)
    else:
        with pytest.raises(PowerError, match="outside 5%"):
            power.ratio(value, 1.0, "case")
        with pytest.raises(PowerError, match="outside 5%"):
            power.ratio(1.0, 1 / value, "case")


@pytest.mark.parametrize("value, reference", [
    (float("nan"), 1.0), (1.0, float("nan")), (None, 1.0), ("1.0", 1.0), (1.0, 0.0), (0.0, 1.0), (-1.0, -1.0),
])
def test_ratio_of_a_figure_that_is_not_a_positive_number(value, reference):
    with pytest.raises(PowerError):
        power.ratio(value, reference, "case")


@pytest.mark.parametrize("outputs, expected", [(0.81, 1), (0.79, None), (1.19, 1), (1.21, None), (-0.19, 0),
                                               (-0.21, None), (2.0, 2)])
def test_charged_outputs_just_past_a_whole_number(outputs, expected):
    span, vdd = 6e-15, 0.5
    heavy = 1e-15 + outputs * span * vdd
    if expected is None:
        with pytest.raises(PowerError, match="not a whole number"):
            power.charged(1e-15, heavy, span, vdd)
    else:
        assert power.charged(1e-15, heavy, span, vdd) == expected


def test_charged_needs_a_heavier_second_load():
    with pytest.raises(PowerError, match="heavier"):
        power.charged(1e-15, 2e-15, 0.0, 0.5)


@pytest.mark.parametrize("start, end, late", [
    (0.0049, 0.0049, []), (0.0051, 0.0051, ["y"]), (0.4951, 0.4951, []), (0.4949, 0.4949, ["y"]),
    (0.0, 0.0049, []), (0.0049, -0.0049, ["y"]),
])
def test_unsettled_just_past_the_limit(start, end, late):
    run = Run(LOADS[0], start={"y": start}, end={"y": end})
    assert power.unsettled(run, stimulus().corner) == late


def test_internal_energy_leaves_out_leakage_and_load():
    assert power.internal_energy(1.45e-15, 0.016e-15, 1, 4e-15, 0.5) == pytest.approx(0.434e-15, rel=1e-12)
