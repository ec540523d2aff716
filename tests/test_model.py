import math

import numpy as np
import pytest

from dogts import model
from dogts.model import BlockPoint, Model, ModelError, Parameters

R1_RPPD = 10.5e3
R1_RSIL = 0.6e3
R2 = 180e3


def ideal_points(force_offset=0.0, r2_scale=1.0, ratio_a=1.0, buffer_offset=0.0):
    """Block points of a circuit with exact resistors, a given pair and ideal amplifiers."""
    points = []
    for celsius in model.BLOCK_TEMPS:
        vt = float(model.emission(celsius) * model.thermal_voltage(celsius))
        dvbe = vt * math.log(model.PAIR_RATIO)
        vg = 1.9
        gain = 1e5
        # V+ - V- that holds the output at vg and at vg + step
        force_error = tuple((out / gain - force_offset) for out in (vg, vg + model.STEP_V))
        buffer_in = (0.9, 0.9 + model.STEP_V)
        follow = gain / (1 + gain)
        buffer_out = tuple(follow * (vin + buffer_offset) for vin in buffer_in)
        points.append(BlockPoint(
            temp=celsius, dvbe_equal=dvbe, r1_rppd=R1_RPPD, r1_rsil=R1_RSIL, r2=R2 * r2_scale,
            current_a=5e-6 * ratio_a, current_b=5e-6, current_out=5e-6, vg=vg,
            core_va=0.8, core_vb=0.8, core_voutc=0.9,
            force_error=force_error, force_out=(vg, vg + model.STEP_V),
            buffer_in=buffer_in, buffer_out=buffer_out))
    return points


def test_output_follows_the_equation():
    sensor = Model(Parameters(ideal_points()))
    for celsius in model.BLOCK_TEMPS:
        vt = float(model.emission(celsius) * model.thermal_voltage(celsius))
        # the forcing amplifier needs VG over its gain across its inputs
        expected = R2 / (R1_RPPD + R1_RSIL) * (vt * math.log(8) + 1.9 / 1e5) * (1e5 / (1 + 1e5))
        assert float(sensor.vout(celsius)) == pytest.approx(expected, rel=1e-5)


def test_gain_error_is_removed_by_the_trim():
    nominal = Model(Parameters(ideal_points())).errors()
    scaled = Model(Parameters(ideal_points(r2_scale=1.05))).errors()
    # 5 % of gain is about 15 C at 27 C before the trim
    assert scaled["raw_27_c"] - nominal["raw_27_c"] == pytest.approx(0.05 * 300.15, rel=0.02)
    assert scaled["trim_error_c"] == pytest.approx(nominal["trim_error_c"], abs=1e-6)


def test_forcing_offset_raises_the_output():
    nominal = Model(Parameters(ideal_points()))
    shifted = Model(Parameters(ideal_points(force_offset=-0.1e-3)))
    # V+ - V- grows by 0.1 mV, so the branch current and VOUT rise by 0.1 mV over delta Vbe
    ratio = float(shifted.vout(27.0) / nominal.vout(27.0))
    assert ratio - 1 == pytest.approx(0.1e-3 / float(nominal.delta_vbe(27.0)), rel=1e-3)


def test_mirror_ratio_into_q1_raises_delta_vbe():
    nominal = Model(Parameters(ideal_points()))
    richer = Model(Parameters(ideal_points(ratio_a=1.01)))
    vt = float(model.emission(27.0) * model.thermal_voltage(27.0))
    assert float(richer.delta_vbe(27.0) - nominal.delta_vbe(27.0)) == pytest.approx(vt * math.log(1.01), rel=1e-6)


def test_buffer_offset_adds_to_the_output():
    nominal = Model(Parameters(ideal_points()))
    shifted = Model(Parameters(ideal_points(buffer_offset=0.5e-3)))
    assert float(shifted.vout(125.0) - nominal.vout(125.0)) == pytest.approx(0.5e-3, rel=1e-3)


def test_amplifier_fit_does_not_depend_on_point_order():
    forward = model.Amplifier.from_error((1.0e-5, 2.0e-5), (1.9, 2.0))
    backward = model.Amplifier.from_error((2.0e-5, 1.0e-5), (2.0, 1.9))
    assert forward.gain == pytest.approx(1e4)
    assert backward.gain == pytest.approx(forward.gain)
    assert backward.offset == pytest.approx(forward.offset)


def test_amplifier_with_a_wrong_sign_fails():
    with pytest.raises(ModelError):
        model.Amplifier.from_error((2.0e-5, 1.0e-5), (1.9, 2.0))


def test_resistor_coefficients_of_a_known_quadratic():
    temps = np.array(model.BLOCK_TEMPS)
    values = 1000 * (1 + 170e-6 * (temps - 27) + 0.4e-6 * (temps - 27) ** 2)
    r27, tc1, tc2 = Parameters(ideal_points()).resistor_coefficients(model.quadratic(temps, values))
    assert (r27, tc1, tc2) == pytest.approx((1000, 170e-6, 0.4e-6))


def block_text(points):
    lines = []
    for point in points:
        for name in model.MEASURES:
            value = getattr(point, name)
            pair = value if name in model.PAIRED else (value, value)
            for index in (0, 1):
                lines.append(f"point {point.temp:g} {index} {name} = {pair[index]:.9e}")
    return "\n".join(lines)


def test_parse_points_reads_what_the_deck_prints():
    points = ideal_points(force_offset=0.2e-3)
    parsed = model.parse_points(block_text(points))
    assert parsed[2].force_error == pytest.approx(points[2].force_error)
    assert parsed[0].r2 == pytest.approx(R2)


def test_parse_points_fails_on_a_missing_value():
    text = block_text(ideal_points()).replace("point 125 1 buffer_out", "point 125 1 buffer_gone")
    with pytest.raises(ModelError, match="buffer_out at 125"):
        model.parse_points(text)


def test_parse_points_fails_on_an_empty_value():
    text = block_text(ideal_points())
    broken = text.replace(text.splitlines()[3], "point -40 1 r1_rppd = ")
    with pytest.raises(ModelError):
        model.parse_points(broken)


def test_parse_noise_fails_when_a_figure_is_missing():
    with pytest.raises(ModelError, match="mirror_a_a"):
        model.parse_noise("noise force_v = 1e-6\nnoise buffer_v = 1e-6\nnoise mirror_out_a = 1e-10\n")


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
