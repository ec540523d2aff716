import math
import os
import pathlib

import numpy as np
import pytest

from dogts import measure, model
from dogts.model import BlockPoint, Model, ModelError, Parameters

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
R1_RPPD = 10.5e3
R1_RSIL = 0.6e3
R2 = 180e3
VCTL = 0.92
GAIN = 1e5


def ideal_points(force_offset=0.0, r2_scale=1.0, ratio_a=1.0, buffer_offset=0.0, pair_a=1.0, buffer_current=0.0):
    """Block points of a circuit with exact resistors, a given pair and ideal amplifiers."""
    points = []
    for celsius in model.BLOCK_TEMPS:
        vt = float(model.emission(celsius) * model.thermal_voltage(celsius))
        # Q1 at pair_a times the current of R1, so its Vbe is that much higher
        pair_v = vt * math.log(model.PAIR_RATIO * pair_a)
        # VA - VB that holds the output at VCTL, and a follower at 0.9 V with its offset
        force_error = VCTL / GAIN - force_offset
        buffer_in = 0.9
        buffer_out = buffer_in + buffer_offset
        points.append(BlockPoint(
            temp=celsius, pair_v=pair_v, pair_a=5e-6 * pair_a, pair_b=5e-6,
            r1_rppd=R1_RPPD, r1_rsil=R1_RSIL, r2=R2 * r2_scale,
            current_a=5e-6 * ratio_a, current_b=5e-6, current_out=5e-6, vctl=VCTL,
            core_va=0.8, core_vb=0.8, core_voutc=0.9,
            force_error=force_error, buffer_in=buffer_in, buffer_out=buffer_out, buffer_current=buffer_current))
    return points


def test_output_follows_the_equation():
    sensor = Model(Parameters(ideal_points()))
    for celsius in model.BLOCK_TEMPS:
        vt = float(model.emission(celsius) * model.thermal_voltage(celsius))
        # VA sits VCTL over the gain above VB, which R1 loses
        expected = R2 / (R1_RPPD + R1_RSIL) * (vt * math.log(8) - VCTL / GAIN)
        assert float(sensor.vout(celsius)) == pytest.approx(expected, rel=1e-6)


def test_gain_error_is_removed_by_the_trim():
    nominal = Model(Parameters(ideal_points())).errors()
    scaled = Model(Parameters(ideal_points(r2_scale=1.05))).errors()
    # 5 % of gain is about 15 C at 27 C before the trim
    assert scaled["raw_27_c"] - nominal["raw_27_c"] == pytest.approx(0.05 * 300.15, rel=0.02)
    assert scaled["trim_error_c"] == pytest.approx(nominal["trim_error_c"], abs=1e-6)


@pytest.mark.parametrize("offset", [0.1e-3, -0.1e-3])
def test_forcing_offset_moves_the_output_with_its_sign(offset):
    nominal = Model(Parameters(ideal_points()))
    shifted = Model(Parameters(ideal_points(force_offset=offset)))
    # Vout = A (VA - VB + Vos): a positive offset lets VA sit lower, so R1 takes more
    ratio = float(shifted.vout(27.0) / nominal.vout(27.0))
    assert ratio - 1 == pytest.approx(offset / float(nominal.delta_vbe(27.0) - nominal.force_error(27.0)), rel=1e-3)


def test_mirror_ratio_into_q1_raises_delta_vbe():
    nominal = Model(Parameters(ideal_points()))
    richer = Model(Parameters(ideal_points(ratio_a=1.01)))
    vt = float(model.emission(27.0) * model.thermal_voltage(27.0))
    assert float(richer.delta_vbe(27.0) - nominal.delta_vbe(27.0)) == pytest.approx(vt * math.log(1.01), rel=1e-6)


@pytest.mark.parametrize("pair_a", [1.1, 0.9])
def test_pair_is_taken_back_to_equal_currents(pair_a):
    # the same pair run with Q1 at another current gives the same ln(8 s)
    nominal = Parameters(ideal_points())
    unequal = Parameters(ideal_points(pair_a=pair_a))
    assert unequal.pair_log == pytest.approx(nominal.pair_log, abs=1e-9)
    assert nominal.pair_log[0] == pytest.approx(math.log(8), rel=1e-9)


def test_buffer_offset_adds_to_the_output():
    nominal = Model(Parameters(ideal_points()))
    shifted = Model(Parameters(ideal_points(buffer_offset=0.5e-3)))
    assert float(shifted.vout(125.0) - nominal.vout(125.0)) == pytest.approx(0.5e-3, rel=1e-3)


def test_buffer_input_current_is_taken_from_r2():
    nominal = Model(Parameters(ideal_points()))
    loaded = Model(Parameters(ideal_points(buffer_current=0.5e-9)))
    # 0.5 nA drawn from VOUTC lowers it by 0.5 nA times R2 (90 uV)
    assert float(loaded.voutc(125.0) - nominal.voutc(125.0)) == pytest.approx(-0.5e-9 * R2, rel=1e-6)


@pytest.mark.parametrize("buffer_out, buffer_in", [(0.9002, 0.9), (0.9, 0.9002)])
def test_buffer_error_is_output_less_input(buffer_out, buffer_in):
    points = ideal_points()
    for point in points:
        point.buffer_out, point.buffer_in = buffer_out, buffer_in
    nominal, shifted = Model(Parameters(ideal_points())), Model(Parameters(points))
    expected = buffer_out - buffer_in
    assert float(shifted.vout(27.0) - nominal.vout(27.0)) == pytest.approx(expected, rel=1e-6)


def test_zero_branch_current_fails():
    points = ideal_points()
    points[1].current_b = 0.0
    with pytest.raises(ModelError, match="not positive"):
        Parameters(points)


def test_resistor_coefficients_of_a_known_quadratic():
    temps = np.array(model.BLOCK_TEMPS)
    values = 1000 * (1 + 170e-6 * (temps - 27) + 0.4e-6 * (temps - 27) ** 2)
    r27, tc1, tc2 = Parameters(ideal_points()).resistor_coefficients(model.quadratic(temps, values))
    assert (r27, tc1, tc2) == pytest.approx((1000, 170e-6, 0.4e-6))


def test_ratio_is_read_at_each_temperature():
    points = ideal_points()
    drifting = ideal_points()
    # branch A 0.2 % rich at -40 C, exact at 27 C, 0.1 % lean at 125 C
    for point, ratio in zip(drifting, (1.002, 1.0, 0.999)):
        point.current_a = point.current_b * ratio
    nominal, drift = Model(Parameters(points)), Model(Parameters(drifting))
    vt = model.emission(-40.0) * model.thermal_voltage(-40.0)
    assert float(drift.delta_vbe(-40.0) - nominal.delta_vbe(-40.0)) == pytest.approx(float(vt * math.log(1.002)), rel=1e-6)
    assert float(drift.delta_vbe(27.0)) == pytest.approx(float(nominal.delta_vbe(27.0)), rel=1e-9)
    assert drift.errors()["trim_ends_c"] != pytest.approx(nominal.errors()["trim_ends_c"], abs=0.05)


# ---------------------------------------------------------------- block deck and its output

def block_text(points, run="nominal"):
    lines = []
    for point in points:
        for name in model.MEASURES:
            lines.append(f"{run}_{measure.point_label(point.temp)}_{name} = {getattr(point, name):.12e}")
    return "\n".join(lines)


def test_parse_points_reads_what_the_deck_prints():
    points = ideal_points(force_offset=0.2e-3)
    parsed = model.parse_points(block_text(points))
    assert parsed[2].force_error == pytest.approx(points[2].force_error, rel=1e-9)
    assert parsed[0].r2 == pytest.approx(R2)
    assert [point.temp for point in parsed] == list(model.BLOCK_TEMPS)


def test_parse_points_keeps_the_runs_apart():
    text = block_text(ideal_points()) + "\n" + block_text(ideal_points(r2_scale=1.1), run="rsil")
    assert model.parse_points(text, "rsil")[1].r2 == pytest.approx(1.1 * R2)
    assert model.parse_points(text)[1].r2 == pytest.approx(R2)


def test_parse_points_fails_on_a_missing_value():
    text = block_text(ideal_points()).replace("nominal_125_buffer_out", "nominal_125_buffer_gone")
    with pytest.raises(ModelError, match="buffer_out at 125"):
        model.parse_points(text)


def test_parse_points_fails_on_a_missing_run():
    with pytest.raises(ModelError, match="rppd"):
        model.parse_points(block_text(ideal_points()), "rppd")


@pytest.mark.parametrize("garbage", ["", "abc", "nan"])
def test_parse_points_fails_on_a_garbled_value(garbage):
    text = block_text(ideal_points())
    broken = text.replace(text.splitlines()[3], f"nominal_m40_r1_rppd = {garbage}")
    with pytest.raises(ModelError):
        model.parse_points(broken)


def test_parse_noise_fails_when_a_figure_is_missing():
    with pytest.raises(ModelError, match="mirror_a_a"):
        model.parse_noise("noise force_v = 1e-6\nnoise buffer_v = 1e-6\nnoise mirror_out_a = 1e-10\n")


def test_parse_drawn_reads_one_figure():
    assert model.parse_drawn("x = 1\ndrawn_mv = -2.539240000000e-01\n", "test") == pytest.approx(-0.253924)


@pytest.mark.parametrize("text", ["", "drawn_mv = 1\ndrawn_mv = 1\n", "drawn_mv = one\n"])
def test_parse_drawn_fails_on_none_two_or_garbled(text):
    with pytest.raises(ModelError):
        model.parse_drawn(text, "test")


TOP = """* a top cell
.subckt dogts_top vdda vddd vss en ack vout
xls en enh enhb ackls hold vddd vdda vss dogts_lshift
xcore va vb voutc vctl ib1 enh wellf vdda vss dogts_core
xmir vctl ib3 va vb voutc isu enh enhb vdda vss
+ dogts_mirror
xbuf voutc vout vout ib2 enh wellb vdda vss dogts_opamp ; the buffer
* a comment
xhold vout hold vss vss sg13_hv_nmos w=2e-6 l=0.5e-6
.ends dogts_top
"""


def test_block_lines_keep_the_order_and_move_the_fixture_nets():
    lines = model.block_lines(TOP).splitlines()
    assert [line.split()[0] for line in lines] == ["xls", "xcore", "xmir", "xbuf", "xhold"]
    assert lines[1] == "xcore va vb voutc vctl ib1 enh wellf vdda 0 dogts_core"
    assert lines[2] == "xmir mirror_vctl ib3 mirror_a mirror_b mirror_out isu enh enhb vdda 0 dogts_mirror"
    assert lines[3] == "xbuf buffer_in buffer_out buffer_out ib2 enh wellb vdda 0 dogts_opamp"
    assert lines[4] == "xhold buffer_out hold 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6"


@pytest.mark.parametrize("old, new, message", [
    ("xmir vctl ib3", "xmirror vctl ib3", "no instance xmir"),
    ("xcore va vb voutc vctl", "xcore va vb voutc vg", "not on vctl"),
    ("xhold vout", "mhold vout", "cannot place"),
    ("vdda vddd vss en ack vout\n", "vdda vss en ack vout\n", "ports"),
    (".subckt dogts_top", ".subckt dogts_other", "no subcircuit"),
])
def test_block_lines_fail_on_a_top_they_cannot_follow(old, new, message):
    with pytest.raises(ModelError, match=message):
        model.block_lines(TOP.replace(old, new))


def test_block_deck_places_exactly_dogts_tops_instances_first():
    deck = model.block_deck("header.spice", "cells.spice")
    top = model.top_instances((model.ROOT / "circuits/dogts_top.spice").read_text())
    instances = [line.split()[0] for line in deck.splitlines() if line.lower().startswith("x")]
    assert instances == [name for name, _, _ in top]
    # nothing that draws may come before them
    body = deck.split(".include cells.spice", 1)[1]
    first = body.lower().index("\nxls ")
    assert not [line for line in body[:first].splitlines() if line.strip() and not line.startswith("*")]


def test_block_deck_adds_one_run_per_sheet():
    sheets = {"rsil": {"nominal": 7.0, "shifted": 7.98}, "rppd": {"nominal": 260.0, "shifted": 285.7}}
    deck = model.block_deck("header.spice", "cells.spice", sheets)
    # one transient at each temperature of each run
    assert deck.count("tran ") == 9
    rsil_at = deck.index("alterparam rsh_rsil = 7.98")
    rppd_at = deck.index("alterparam rsh_rppd = 285.7")
    # the rsil sheet is put back before the rppd run
    assert rsil_at < deck.index("alterparam rsh_rsil = 7\n") < rppd_at
    assert "print rppd_125_buffer_out" in deck


# ---------------------------------------------------------------- sheet spread

def header_for(section):
    return f".lib {CASES}/cornerRES.lib {section}\n.param vdd=3.0\n"


def test_sheet_cases_of_a_known_library():
    cases = model.sheet_cases(header_for("res_typ"))
    assert cases["rsil"]["shifted"] == pytest.approx(7.0 * (1 + 3 * 0.0467))
    assert cases["rppd"]["shifted"] == pytest.approx(260.0 * (1 + 3 * 0.033))
    assert cases["rsil"]["nominal"] == 7.0


def test_sheet_cases_follow_the_corner():
    cases = model.sheet_cases(header_for("res_wcs_mismatch"))
    assert cases["rsil"]["nominal"] == 7.98
    assert cases["rppd"]["shifted"] == pytest.approx(286.0 * 1.099)


@pytest.mark.parametrize("header", [header_for("res_bcs"), ".param vdd=3.0\n"])
def test_sheet_cases_fail_without_the_corner(header):
    with pytest.raises(ModelError):
        model.sheet_cases(header)


def test_sheet_cases_of_the_kit():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
    cases = model.sheet_cases(f".lib {kit} res_typ_mismatch\n")
    assert cases["rsil"]["sigma"] == pytest.approx(0.0467)
    assert cases["rppd"]["sigma"] == pytest.approx(0.033)


def test_sheet_shares_of_a_gain_change():
    nominal = Model(Parameters(ideal_points()))
    # R2 1 % high is 1 % of absolute temperature before the trim and nothing after it
    higher = Model(Parameters(ideal_points(r2_scale=1.01)))
    lower = Model(Parameters(ideal_points(r2_scale=0.98)))
    shares = model.sheet_shares(nominal, {"rsil": higher, "rppd": lower})
    assert shares["raw_sheet_rsil_c"] == pytest.approx(0.01 * (125 + 273.15), rel=1e-3)
    assert shares["raw_sheet_rppd_c"] == pytest.approx(-0.02 * (125 + 273.15), rel=1e-3)
    assert shares["raw_sheet_c"] == pytest.approx(math.sqrt(5) * 0.01 * (125 + 273.15), rel=1e-3)
    assert shares["trim_sheet_c"] == pytest.approx(0.0, abs=1e-6)
    swapped = model.sheet_shares(nominal, {"rsil": lower, "rppd": higher})
    assert swapped["raw_sheet_c"] == pytest.approx(shares["raw_sheet_c"])


# ---------------------------------------------------------------- against the transistors

@pytest.mark.parametrize("cold, hot, worst", [(0.6e-3, -0.9e-3, "125"), (-0.9e-3, 0.6e-3, "m40")])
def test_comparison_takes_the_worst_end_with_its_sign(cold, hot, worst):
    sensor = Model(Parameters(ideal_points()))
    temps = np.array(model.BLOCK_TEMPS)
    volts = sensor.vout(temps) + np.array([cold, 0.0, hot])
    figures = model.comparison(sensor, temps, volts)
    gain = measure.trim_gain(temps, volts, span=None)
    # the transistors read high where their output is high, so the model's difference is negative
    assert figures["trim_difference_m40_c"] == pytest.approx(-gain * cold / measure.IDEAL_SLOPE, rel=1e-6)
    assert figures["trim_difference_125_c"] == pytest.approx(-gain * hot / measure.IDEAL_SLOPE, rel=1e-6)
    assert figures["trim_difference_c"] == figures[f"trim_difference_{worst}_c"]


def test_comparison_of_the_same_output_is_zero():
    sensor = Model(Parameters(ideal_points()))
    temps = np.array(model.BLOCK_TEMPS)
    assert model.comparison(sensor, temps, sensor.vout(temps))["trim_difference_c"] == pytest.approx(0.0, abs=1e-9)


def stub_runs(monkeypatch, tmp_path, drawn_blocks, drawn_circuit, offset=0.0):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    points = ideal_points()
    temps = np.array(model.BLOCK_TEMPS)
    volts = Model(Parameters(points)).vout(temps) + np.array([0.0, 0.0, offset])
    monkeypatch.setattr(model, "block_run", lambda *args: ({"nominal": points}, drawn_blocks))
    monkeypatch.setattr(model, "circuit_run", lambda *args: (temps, volts, drawn_circuit))


def test_model_bench_compares_the_same_sample(monkeypatch, tmp_path):
    stub_runs(monkeypatch, tmp_path, 0.25, 0.25, offset=1.5e-3)
    figures = model.model_bench()
    assert figures["drawn_blocks_mv"] == figures["drawn_circuit_mv"] == 0.25
    assert figures["trim_difference_c"] == pytest.approx(figures["trim_difference_125_c"])
    assert figures["trim_difference_125_c"] < -0.4
    assert figures["trimmed_error_c"] - figures["trim_ends_c"] == pytest.approx(-figures["trim_difference_c"], abs=1e-6)


def test_model_bench_fails_on_different_draws(monkeypatch, tmp_path):
    stub_runs(monkeypatch, tmp_path, 0.25, -0.31)
    with pytest.raises(ModelError, match="not the same sample"):
        model.model_bench()


def test_model_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_HEADER"):
        model.model_bench()
