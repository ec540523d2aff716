import os
import subprocess
import sys

import numpy as np
import pytest
from pytest import approx

from dogts import measure, rawfile
from dogts.measure import MeasureError, ideal_volts

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SWEEP = np.arange(-40.0, 125.1, 5.0)
FINE_SWEEP = np.arange(-40.0, 125.1, 1.0)
FIGURES = ["slope_mv_per_c", "residual_c", "error_c"]
IDEAL = 3.0e-3


@pytest.fixture(scope="session")
def ngspice_cases(tmp_path_factory):
    """Raw files that ngspice writes from tests/cases/ptat_resistor.sp."""
    folder = tmp_path_factory.mktemp("ngspice")
    result = subprocess.run(["ngspice", "-b", os.path.join(CASES, "ptat_resistor.sp")],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def write_raw(path, temperature_c, vectors, binary=True, scale="temp-sweep"):
    """A real .dc temp plot laid out as ngspice writes it."""
    names = [scale] + list(vectors)
    table = np.column_stack([temperature_c] + list(vectors.values())).astype(float)
    lines = ["Title: * synthetic sweep", "Date: none", "Plotname: DC transfer characteristic",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'temp-sweep' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    header = "\n".join(lines) + "\n"

    if binary:
        content = (header + "Binary:\n").encode() + table.astype("<f8").tobytes()
    else:
        rows = [f" {point}" + "".join(f"\t{value:.15e}\n" for value in row) + "\n"
                for point, row in enumerate(table)]
        content = (header + "Values:\n" + "".join(rows)).encode()
    path.write_bytes(content)
    return path


def run_cli(path, vector=None):
    command = [sys.executable, "-m", "dogts.measure", "temp", str(path)]
    if vector:
        command += ["--vector", vector]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in pairs] == FIGURES
    return {name: float(value) for name, value in pairs}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("dogts.measure: ")


# known lines through a raw file

@pytest.mark.parametrize("binary", [True, False])
def test_ideal_line(tmp_path, binary):
    path = write_raw(tmp_path / "temp.raw", SWEEP, {"v(vout)": ideal_volts(SWEEP)}, binary)
    assert figures(run_cli(path)) == approx(dict(zip(FIGURES, [3.0, 0.0, 0.0])), abs=2e-6)


def test_gathered_temperature_plot(tmp_path):
    volts = 1.01 * ideal_volts(SWEEP)
    path = write_raw(tmp_path / "temp.raw", SWEEP, {"vout": volts}, scale="temperature")
    assert figures(run_cli(path, "vout"))["error_c"] == approx(3.9815, abs=1e-5)
    assert_fails(run_cli(write_raw(tmp_path / "other.raw", SWEEP, {"vout": volts},
                                   scale="frequency"), "vout"))


def test_line_one_percent_steep(tmp_path):
    # 1% of gain reads 1% of the absolute temperature high, 3.9815 C at 125 C
    volts = 1.01 * ideal_volts(SWEEP)
    path = write_raw(tmp_path / "temp.raw", SWEEP, {"v(vout)": volts})
    assert figures(run_cli(path)) == approx(dict(zip(FIGURES, [3.03, 0.0, 3.9815])), abs=2e-6)
    assert measure.untrimmed_error_c(SWEEP, volts) == approx(3.9815)
    assert measure.trimmed_error_c(SWEEP, volts) == approx(0.0, abs=1e-9)


def test_reversed_sweep(tmp_path):
    volts = 0.7 + 3.1e-3 * (SWEEP + 40) + 2e-6 * (SWEEP - 10) ** 2
    rising = run_cli(write_raw(tmp_path / "rising.raw", SWEEP, {"v(vout)": volts}))
    falling = run_cli(write_raw(tmp_path / "falling.raw", SWEEP[::-1], {"v(vout)": volts[::-1]}))
    assert figures(rising) and rising.stdout == falling.stdout

    shuffle = np.random.default_rng(1).permutation(len(SWEEP))
    for function in (measure.fit_line, measure.trimmed_error_c, measure.untrimmed_error_c):
        assert function(SWEEP[shuffle], volts[shuffle]) == approx(function(SWEEP, volts), rel=1e-12)


def test_parabola_residual():
    # about the sweep centre, a (T - 42.5)^2 leaves the slope alone, and the line takes up the
    # mean 2406.25 C^2 of the 5 C grid, so the ends sit 6806.25 - 2406.25 = 4400 a above it
    a = 1e-6
    volts = ideal_volts(SWEEP) + a * (SWEEP - 42.5) ** 2
    assert measure.slope_mv_per_c(SWEEP, volts) == approx(3.0)
    assert measure.residual_c(SWEEP, volts) == approx(4400 * a / 3.0e-3)


# worst values at either end

def bent_error(cold, hot):
    return np.where(FINE_SWEEP < 27, cold * (27 - FINE_SWEEP) / 67, hot * (FINE_SWEEP - 27) / 98)


@pytest.mark.parametrize("cold, hot, worst", [(4.0, -1.0, 4.0), (1.0, -4.0, -4.0),
                                              (-4.0, 1.0, -4.0), (-1.0, 4.0, 4.0)])
def test_worst_error_either_end(cold, hot, worst):
    # the output is ideal at 27 C, so the trim leaves the error as it is
    volts = ideal_volts(FINE_SWEEP + bent_error(cold, hot))
    assert measure.untrimmed_error_c(FINE_SWEEP, volts) == approx(worst)
    assert measure.error_c(FINE_SWEEP, volts) == approx(abs(worst))
    assert measure.trimmed_error_c(FINE_SWEEP, volts) == approx(worst)


@pytest.mark.parametrize("cold, hot", [(2e-3, -1e-3), (-1e-3, 2e-3), (-2e-3, 1e-3), (1e-3, -2e-3)])
def test_worst_residual_either_end(cold, hot):
    volts = ideal_volts(SWEEP)
    volts[1] += cold
    volts[-2] += hot
    slope, intercept = np.polyfit(SWEEP, volts, 1)
    deviation = volts - (slope * SWEEP + intercept)
    big = 1 if abs(cold) > abs(hot) else -2
    assert abs(deviation[big]) == approx(np.max(np.abs(deviation)))
    assert measure.residual_c(SWEEP, volts) == approx(abs(deviation[big]) / slope)


@pytest.mark.parametrize("sweep", [SWEEP, FINE_SWEEP], ids=["27C_between_points", "27C_on_point"])
def test_trim_of_offset_line(sweep):
    # 9 mV of offset reads 3 C high, and the trim turns it into (T - 27) (300.15 / 303.15 - 1)
    volts = ideal_volts(sweep) + 9e-3
    assert measure.untrimmed_error_c(sweep, volts) == approx(3.0)
    assert measure.trim_gain(sweep, volts) == approx(300.15 / 303.15)
    assert measure.trimmed_error_c(sweep, volts) == approx(98 * (300.15 / 303.15 - 1))


# input checks

BAD_SWEEPS = {"two_points": [-40.0, 125.0],
              "short_of_hot": np.arange(-40.0, 100.1, 5.0),
              "short_of_cold": np.arange(-39.0, 125.1, 1.0),
              "repeated": [-40.0, 0.0, 0.0, 125.0],
              "nan": [-40.0, np.nan, 125.0]}


@pytest.mark.parametrize("function", [measure.fit_line, measure.slope_mv_per_c,
                                      measure.residual_c, measure.error_c,
                                      measure.trimmed_error_c])
@pytest.mark.parametrize("sweep", BAD_SWEEPS.values(), ids=BAD_SWEEPS.keys())
def test_bad_sweep_fails(function, sweep):
    with pytest.raises(MeasureError):
        function(np.asarray(sweep), ideal_volts(np.nan_to_num(sweep)))


def test_sweep_checks():
    volts = ideal_volts(SWEEP)
    volts[3] = np.nan
    with pytest.raises(MeasureError):
        measure.residual_c(SWEEP, volts)

    inside = np.linspace(-39.6, 124.6, 20)
    assert measure.slope_mv_per_c(inside, ideal_volts(inside)) == approx(3.0)
    outside = np.linspace(-39.4, 125.0, 20)
    with pytest.raises(MeasureError):
        measure.slope_mv_per_c(outside, ideal_volts(outside))

    narrow = np.arange(0.0, 50.1, 5.0)
    assert measure.slope_mv_per_c(narrow, ideal_volts(narrow), span=None) == approx(3.0)


# damaged and missing input

def damage(content, kind, binary):
    if kind == "truncated":
        return content[:-12] if binary else content[:content.rfind(b"\t", 0, -40)]
    if kind == "header_only":
        return content[:content.find(b"Variables:")]
    if kind == "more_points_declared":
        return content.replace(b"No. Points: 34", b"No. Points: 35")
    if kind == "fewer_points_declared":
        return content.replace(b"No. Points: 34", b"No. Points: 33")
    if kind == "garbled_count":
        return content.replace(b"No. Variables: 2", b"No. Variables: 2x")
    if kind == "garbled_flags":
        return content.replace(b"Flags: real", b"Flags: rael")
    if kind == "garbled_header":
        return content.replace(b"Plotname:", b"\x93\x01tname:")
    if kind == "garbled_data":
        if binary:
            start = content.find(b"Binary:\n") + 8
            return content[:start + 100] + b"\n\n" + content[start + 100:]
        return content.replace(b"e-01\n", b"e-0l\n", 1)
    raise ValueError(kind)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("kind", ["truncated", "header_only", "more_points_declared",
                                  "fewer_points_declared", "garbled_count", "garbled_flags",
                                  "garbled_header", "garbled_data"])
def test_damaged_file_fails(tmp_path, binary, kind):
    path = write_raw(tmp_path / "temp.raw", SWEEP, {"v(vout)": ideal_volts(SWEEP)}, binary)
    content = path.read_bytes()
    damaged = damage(content, kind, binary)
    assert damaged != content
    path.write_bytes(damaged)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    assert_fails(run_cli(path))


def test_missing_input_fails(tmp_path, ngspice_cases):
    path = write_raw(tmp_path / "temp.raw", SWEEP, {"v(vout)": ideal_volts(SWEEP)})
    assert_fails(run_cli(path, "v(voutc)"))
    assert_fails(run_cli(tmp_path / "absent.raw"))
    assert_fails(run_cli(ngspice_cases / "ptat_resistor_ac.raw", "v(low)"))


def test_nan_output_fails(tmp_path):
    volts = ideal_volts(SWEEP)
    volts[5] = np.nan
    assert_fails(run_cli(write_raw(tmp_path / "temp.raw", SWEEP, {"v(vout)": volts})))


# files written by ngspice

@pytest.mark.parametrize("name", ["ptat_resistor.raw", "ptat_resistor_ascii.raw"])
def test_ngspice_files(name, ngspice_cases):
    path = ngspice_cases / name
    assert figures(run_cli(path, "v(ptat)")) == approx(dict(zip(FIGURES, [3.0, 0.0, 0.0])), abs=2e-6)

    # 900.45 ohm, 1 mA and tc2 = 1e-6 make a = 0.90045 uV/C^2 about 27 C
    a = 0.90045e-6
    slope = 3.0e-3 + 2 * a * (42.5 - 27)
    expected = [1e3 * slope, 4400 * a / slope, a * 98 ** 2 / 3.0e-3]
    assert figures(run_cli(path, "v(bow)")) == approx(dict(zip(FIGURES, expected)), abs=2e-6)


def test_ngspice_binary_matches_ascii(ngspice_cases):
    binary = rawfile.read_plot(ngspice_cases / "ptat_resistor.raw")
    ascii = rawfile.read_plot(ngspice_cases / "ptat_resistor_ascii.raw")
    assert binary.names == ascii.names == ["temp-sweep", "v(ptat)", "v(bow)"]
    for name in binary.names:
        assert binary[name] == approx(ascii[name], rel=1e-14)


def test_ngspice_truncated_file_fails(tmp_path, ngspice_cases):
    content = open(ngspice_cases / "ptat_resistor.raw", "rb").read()
    path = tmp_path / "temp.raw"
    path.write_bytes(content[:-8])
    assert_fails(run_cli(path, "v(ptat)"))


def test_ngspice_complex_and_two_plots(tmp_path, ngspice_cases):
    ac = rawfile.read_plot(ngspice_cases / "ptat_resistor_ac.raw")
    assert ac.complex
    assert ac.scale == approx([1e2, 1e3, 1e4])
    assert ac["v(low)"][1] == approx(0.5 - 0.5j, abs=1e-6)

    # the temperature plot is found behind another one
    path = tmp_path / "both.raw"
    path.write_bytes(open(ngspice_cases / "ptat_resistor_ac.raw", "rb").read()
                     + open(ngspice_cases / "ptat_resistor.raw", "rb").read())
    assert [plot.name for plot in rawfile.read(path)] == ["AC Analysis", "DC transfer characteristic"]
    assert figures(run_cli(path, "v(ptat)"))["slope_mv_per_c"] == approx(3.0, abs=2e-6)


# mismatch bench: three points, one-point gain trim at 27 C

THREE = np.array([-40.0, 27.0, 125.0])


def run_mismatch(path):
    return subprocess.run([sys.executable, "-m", "dogts.measure", "mismatch", str(path)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=ROOT))


def mismatch_figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("offset_mv, untrimmed", [(9.0, 3.0), (-9.0, -3.0)])
def test_mismatch_offset(tmp_path, offset_mv, untrimmed):
    # an offset reads (offset / 3 mV) high at 27 C, and after the trim the hot end is worst
    volts = ideal_volts(THREE) + 1e-3 * offset_mv
    path = write_raw(tmp_path / "mismatch.raw", THREE, {"v(vout)": volts}, scale="temperature")
    result = mismatch_figures(run_mismatch(path))
    gain = 300.15 / (300.15 + untrimmed)
    assert result["untrimmed_error_c"] == approx(untrimmed)
    assert result["trimmed_error_c"] == approx(98 * (gain - 1))
    assert result["vout_m40_v"] == approx(volts[0], abs=1e-6)
    assert result["vout_27_v"] == approx(volts[1], abs=1e-6)
    assert result["vout_125_v"] == approx(volts[2], abs=1e-6)


def test_mismatch_gain_error_trims_away(tmp_path):
    volts = 1.02 * ideal_volts(THREE)
    path = write_raw(tmp_path / "mismatch.raw", THREE[::-1], {"v(vout)": volts[::-1]})
    result = mismatch_figures(run_mismatch(path))
    assert result["untrimmed_error_c"] == approx(0.02 * 300.15)
    assert result["trimmed_error_c"] == approx(0.0, abs=1e-9)


@pytest.mark.parametrize("cold, hot", [(0.6, -0.3), (-0.3, 0.6)])
def test_mismatch_worst_end_either_order(cold, hot):
    # errors in C at the two ends after the trim, with an exact reading at 27 C
    volts = ideal_volts(THREE) + IDEAL * np.array([cold, 0.0, hot])
    assert measure.trimmed_error_c(THREE, volts) == approx(cold if abs(cold) > abs(hot) else hot)


@pytest.mark.parametrize("sweep", [[-40.0, 125.0], [-40.0, 25.0, 125.0], [-40.0, 27.0, 100.0]],
                         ids=["two_points", "no_27C", "short_of_hot"])
def test_mismatch_bad_sweep_fails(tmp_path, sweep):
    sweep = np.asarray(sweep)
    path = write_raw(tmp_path / "mismatch.raw", sweep, {"v(vout)": ideal_volts(sweep)})
    assert_fails(run_mismatch(path))


def test_mismatch_damaged_file_fails(tmp_path):
    path = write_raw(tmp_path / "mismatch.raw", THREE, {"v(vout)": ideal_volts(THREE)})
    path.write_bytes(path.read_bytes()[:-12])
    assert_fails(run_mismatch(path))
    assert_fails(run_mismatch(tmp_path / "missing.raw"))
