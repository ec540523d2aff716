import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from pytest import approx

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
SCRIPT = os.path.join(ROOT, "scripts", "datasheet.py")

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


def case_run(run_folder=os.path.join(CASE, "run")):
    config = datasheet.load_config(os.path.join(CASE, "sensor.toml"))
    pending = datasheet.read_pending(os.path.join(CASE, "pending"))
    return datasheet.Run(config, run_folder, pending)


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(os.path.join(CASE, "run"), folder)
    return folder


def write_raw(path, temperature_c, volts):
    """An ascii .dc temp plot as ngspice writes it."""
    lines = ["Title: * sweep", "Date: none", "Plotname: DC transfer characteristic",
             "Flags: real", "No. Variables: 2", f"No. Points: {len(volts)}", "Variables:",
             "\t0\ttemp-sweep\ttemp-sweep", "\t1\tvout\tvoltage", "Values:"]
    for point, (celsius, value) in enumerate(zip(temperature_c, volts)):
        lines += [f" {point}\t{celsius:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


# rows, corners and sources

def test_corner_and_source_carried_through():
    run = case_run()
    slope = run.result("temp.slope_mv_per_c")
    assert slope.status == "met"
    assert slope.source == "core extracted"
    assert [(value.corner, value.value) for value in slope.values] == [
        ("tt", 3.006), ("ss_cold", 2.9975), ("ff_hot", 3.018)]
    assert datasheet.spread(slope) == ("2.998 (ss_cold)", "3.006", "3.018 (ff_hot)")

    # least and greatest the other way round, on a schematic bench
    margin = run.result("loop_force.pm_deg")
    assert margin.source == "schematic"
    assert datasheet.spread(margin) == ("77.92 (ff_hot)", "83.38", "84 (ss_cold)")


def test_samples_keep_their_corner():
    trimmed = case_run().result("model.trimmed_error_c")
    assert [value.sample for value in trimmed.values] == [1, 2, 3]
    count, mean, sigma, span, worst = datasheet.sample_stats(trimmed, "tt")
    assert (count, span, worst) == ("3", "-1.2 to 0.8", "-1.2")
    assert float(mean) == approx(0.1 / 3, rel=1e-3)
    assert float(sigma) == approx(np.std([0.5, -1.2, 0.8], ddof=1), rel=1e-3)
    assert datasheet.sample_stats(trimmed, "ff_hot") is None


@pytest.mark.parametrize("samples, worst", [([-0.4, 1.1, 0.2], "1.1"), ([0.4, -1.1, 0.2], "-1.1")])
def test_worst_sample_either_sign(samples, worst):
    values = [datasheet.Value(f"tt sample {index}", value) for index, value in enumerate(samples, 1)]
    result = datasheet.Result("error", "model.trimmed_error_c", "sensor", None, "met", values,
                              "", "C")
    assert datasheet.sample_stats(result, "tt")[4] == worst


def test_nominal_row_beside_sampled_rows_leaves_the_samples(tmp_path):
    # a row without samples on the figure of the sampled trimmed_error row
    own = open(os.path.join(CASE, "sensor.toml"), encoding="utf-8").read()
    nominal = ('\n[[spec]]\nname = "trimmed_error_nominal"\nfigure = "model.trim_error_c"\n'
               'min = -3.0\nmax = 3.0\nunit = "C"\nabout = "no mismatch"\n')
    path = tmp_path / "sensor.toml"
    path.write_text(own + nominal)
    config = datasheet.load_config(str(path))
    run = datasheet.Run(config, os.path.join(CASE, "run"), datasheet.read_pending(os.path.join(CASE, "pending")))
    trimmed = run.result("model.trim_error_c")
    assert trimmed.row.name == "trimmed_error"
    assert run.result("model.trim_error_c", row="trimmed_error_nominal").row.name == "trimmed_error_nominal"


def test_missing_row_is_listed_as_missing():
    run = case_run()
    agreement = run.result("agreement.max_c")
    assert agreement.status == "not in the last run"
    assert agreement.values == []
    cells = datasheet.characteristics_rows([agreement])[0]
    assert cells[1:4] == ["", "", ""]
    assert cells[6] == "not in the last run"
    assert ["agreement", "not in the last run"] in [
        [result.row.name, result.status] for result in run.all_results()]

    # a figure with no row that no kept run printed
    assert run.result("temp.offset_c").status == "not in the last run"


def test_pending_reason_and_stretch():
    run = case_run()
    model = run.result("model.trim_error_c")
    assert model.status == "not measured"
    assert model.pending == "the model is not built yet"
    assert model.status_text() == "not measured, pending: the model is not built yet"
    assert run.result("noise.out_rms_c").status_text() == "met (stretch)"
    assert run.result("temp.slope_mv_per_c").pending is None


def test_printed_figure_only_from_kept_runs():
    extra = case_run().result("temp.extra_c", unit="C")
    assert extra.status == "no limit"
    assert [(value.where, value.value) for value in extra.values] == [("tt", 0.25)]


# broken inputs

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(run_copy, name):
    os.remove(run_copy / "spec" / name)
    with pytest.raises(DatasheetError, match=name):
        case_run(str(run_copy))


def test_garbled_value_fails(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("3.018", "3.0x8"))
    with pytest.raises(DatasheetError, match="line 4"):
        case_run(str(run_copy))


def test_truncated_table_fails(run_copy):
    path = run_copy / "spec" / "table.md"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit("|", 2)[0] + "|"]) + "\n")
    with pytest.raises(DatasheetError, match="cells"):
        case_run(str(run_copy))


def test_met_row_without_values_fails(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("margin,")))
    with pytest.raises(DatasheetError, match="margin"):
        case_run(str(run_copy))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1 2 1 3\n2 4 2 5\n")
    frequency, (gain, phase) = datasheet.wrdata_columns(path, 2)
    assert list(phase) == [3.0, 5.0]
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.wrdata_columns(path, 5)


def test_command_fails_without_a_run(tmp_path):
    out = tmp_path / "datasheet.rst"
    result = subprocess.run([sys.executable, SCRIPT, "--runs", str(tmp_path), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "table.md is missing" in result.stderr
    assert not out.exists()


# trim and the cosim deck

@pytest.mark.parametrize("reverse", [False, True])
def test_trim_example_known_answer(reverse):
    temperature = np.arange(-40.0, 125.1, 5.0)
    ideal = 3.0e-3 * (temperature + 273.15)
    if reverse:
        temperature, ideal = temperature[::-1], ideal[::-1]

    # a pure gain error trims away exactly
    volts, gain, ends = datasheet.trim_example((temperature, 1.02 * ideal))
    assert gain == approx(1 / 1.02)
    assert volts == approx(1.02 * 3.0e-3 * 300.15)
    assert ends[-40.0] == approx(0, abs=1e-9) and ends[125.0] == approx(0, abs=1e-9)

    # a 1 K offset leaves a reading low when hot and high when cold
    _, gain, ends = datasheet.trim_example((temperature, ideal + 3e-3))
    assert gain == approx(300.15 / 301.15)
    assert ends[125.0] == approx(300.15 * 399.15 / 301.15 - 273.15 - 125, abs=1e-6)
    assert ends[-40.0] == approx(300.15 * 234.15 / 301.15 - 273.15 + 40, abs=1e-6)
    assert ends[125.0] < 0 < ends[-40.0]


def test_cosim_ramp_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* cosim\n.param period=1.6u ramp=100u start=0\n.param t_req={ramp + 5u}\n")
    assert datasheet.cosim_ramp(deck) == (approx(100e-6), approx(5e-6))
    assert datasheet.spice_number("1m") == approx(1e-3)
    assert datasheet.spice_number("2meg") == approx(2e6)
    deck.write_text("* cosim\n.param period=1.6u\n")
    with pytest.raises(DatasheetError, match="ramp"):
        datasheet.cosim_ramp(deck)


# a whole datasheet from a run that left little

def sparse_run(tmp_path, config=""):
    """The three runs, with a slope and a temp curve at tt in the main one alone."""
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    limits = open(os.path.join(CASE, "sensor.limits.toml")).read()
    (signoff / "dogts.toml").write_text(limits + '\n[[bench]]\nname = "temp"\ndeck = "x.sp"\n'
                                        + config)
    for name in ("dogts_core", "dogts_crossings"):
        (signoff / f"{name}.toml").write_text('kind = "models"\n')
    (signoff / "pending").write_text("dogts:spec:agreement   the model is not built yet\n")

    runs = tmp_path / "runs"
    header = "| " + " | ".join(datasheet.TABLE_HEADER) + " |\n|" + "---|" * 8 + "\n"
    for name in ("dogts", "dogts_core", "dogts_crossings"):
        (runs / name / "spec").mkdir(parents=True)
        (runs / name / "spec" / "table.md").write_text(header)
        (runs / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    spec_folder = runs / "dogts" / "spec"
    (spec_folder / "table.md").write_text(
        header + "| output slope of the best-fit line | at least 2.88, at most 3.12 | 3 | mV/C "
                 "| tt | 3 | 3 | met |\n")
    (spec_folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                            "slope,tt,3.0,mV/C,schematic\n")
    (spec_folder / "temp" / "tt").mkdir(parents=True)
    temperature = np.arange(-40.0, 125.1, 5.0)
    write_raw(spec_folder / "temp" / "tt" / "temp.raw", temperature,
              3.0e-3 * (temperature + 273.15))
    return signoff, runs, spec_folder


def with_psrr(tmp_path):
    """The sparse run with the fixture's supply rejection rows, values and curves."""
    signoff, runs, spec_folder = sparse_run(tmp_path, open(os.path.join(CASE, "psrr.toml")).read())
    case = os.path.join(CASE, "run", "spec")
    shutil.copytree(os.path.join(case, "psrr"), spec_folder / "psrr")
    for name, marker in (("table.md", "| rejection of VDDA"), ("values.csv", "psrr_")):
        lines = [line for line in open(os.path.join(case, name)) if line.startswith(marker)]
        with open(spec_folder / name, "a") as handle:
            handle.writelines(lines)
    return signoff, runs, spec_folder


def test_sparse_run_renders(tmp_path):
    signoff, runs, spec_folder = sparse_run(tmp_path)
    text, sheet = datasheet.build(str(signoff), str(runs), str(tmp_path))
    assert text.startswith(".. Generated by scripts/datasheet.py")
    assert "from 0.699 V at -40 C to 1.194 V at 125 C" in text
    assert "1.00000" in text
    assert sorted(sheet.plots) == ["vout"]
    assert ("No curve of settling after enable: the settle bench gave no value in the last run."
            in text)
    assert "not in the last run, pending: the model is not built yet" in text
    assert " nan" not in text.lower()

    # no psrr bench, so its curve is missing with the reason
    assert "No curve of supply rejection: the psrr bench is not in the last run." in text

    # VOUT's highest value: the settled curve at tt, every other state missing
    table = text[text.index("VOUT's highest value\n"):text.index("VOUT without VDDD")]
    assert ("   * - Enabled and settled, -40 to 125 C\n     - 1.194\n"
            "     - not in the last run\n     - not in the last run\n     - temp\n") in table
    assert table.count("not in the last run") == 6 * 3 + 2
    assert ("The highest of the values shown is 1.194 V (tt, Enabled and settled, -40 to 125 C), "
            "and the missing states may be higher.") in table

    # the run kept a value of temp, so its raw file must be there
    os.remove(spec_folder / "temp" / "tt" / "temp.raw")
    with pytest.raises(DatasheetError, match="temp.raw is missing"):
        datasheet.build(str(signoff), str(runs), str(tmp_path))


# supply rejection

def test_rejection_curve_known_answer():
    run = case_run()
    curves = {where: datasheet.rejection_curve(path)
              for where, path in datasheet.bench_files(run, "psrr", "psrr.txt").items()}
    assert sorted(curves) == ["ff_hot", "ss_cold", "tt"]
    frequency, rejection = curves["tt"]
    assert list(frequency) == approx([10.0 ** decade for decade in range(1, 9)])
    assert list(rejection) == approx([80.0, 79.5, 72.0, 62.5, 47.0, 33.0, 26.0, 31.0])

    # each curve passes through its corner's row values
    for figure, hertz in (("psrr.psrr_10k_db", 1e4), ("psrr.psrr_10meg_db", 1e7)):
        for value in run.result(figure).values:
            frequency, rejection = curves[value.corner]
            assert np.interp(hertz, frequency, rejection) == approx(value.value)


def test_psrr_plot_and_section(tmp_path):
    signoff, runs, _ = with_psrr(tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "ripple_sweep.csv").write_text(
        "corner,frequency,status,ripple_mvpp,shift_mv\n"
        "tt,1meg,ran,0.5096,-0.0047\n"
        "tt,10k,ran,0.0306,0\n"
        "ff_hot,1meg,failed,,\n")
    text, sheet = datasheet.build(str(signoff), str(runs), str(tmp_path))

    plot = sheet.plots["psrr"]
    assert plot.startswith(b"\x89PNG") and len(plot) <= datasheet.PLOT_BYTES
    assert (".. figure:: plots/datasheet_psrr.png\n\n   Rejection of VDDA at VOUT against "
            "frequency") in text
    assert "(psrr bench, ``signoff run signoff/dogts.toml``, schematic)." in text

    # rows with their limits and worst corner, printed figures where a corner printed them
    section = text[text.index("Supply rejection\n"):text.index("Timing\n")]
    assert ("   * - Rejection of VDDA at VOUT, 10 MHz\n     - 18.5 (ff_hot)\n     - 26\n"
            "     - 48.5 (ss_cold)\n     - dB\n     - at least 20\n     - missed\n") in section
    assert ("   * - Ripple on the 10 pF, 50 mV at 1 MHz on VDDA\n     - 0.51 (tt)\n     - 0.51\n"
            "     - 0.8 (ff_hot)\n     - mVpp\n     - \n     - no limit\n") in section
    assert ("   * - Rejection of VDDA at VOUT, 100 kHz\n     - \n     - \n     - \n     - \n"
            "     - \n     - not in the last run\n") in section

    # make ripple's sweep outside sign-off is not printed, though its file exists
    assert "Ripple sweep" not in text and "ripple_sweep" not in text
    assert " nan" not in text.lower()


def test_missing_psrr_file_fails(tmp_path):
    signoff, runs, spec_folder = with_psrr(tmp_path)
    os.remove(spec_folder / "psrr" / "ff_hot" / "psrr.txt")
    with pytest.raises(DatasheetError, match="ff_hot/psrr.txt is missing"):
        datasheet.build(str(signoff), str(runs), str(tmp_path))


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:3] + [lines[3].replace("6.25", "6.2x")] + lines[4:], "psrr.txt"),
    (lambda lines: lines[:3] + [lines[3].split()[0]] + lines[4:], "psrr.txt"),
    (lambda lines: [line + " 0.0" for line in lines], "columns"),
    (lambda lines: lines[:2] + [lines[2].replace("7.2000000000e+01", "nan")] + lines[3:], "NaN"),
    (lambda lines: lines[1:2] + lines[:1] + lines[2:], "frequencies"),
    (lambda lines: lines[:1], "lines"),
])
def test_garbled_psrr_file_fails(tmp_path, garble, message):
    signoff, runs, spec_folder = with_psrr(tmp_path)
    path = spec_folder / "psrr" / "tt" / "psrr.txt"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.build(str(signoff), str(runs), str(tmp_path))


@pytest.mark.parametrize("period, hertz", [("25.0", 40e6), ("10", 100e6)])
def test_clock_from_the_flow_constraints(tmp_path, period, hertz):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(f"# clock\ncreate_clock -name clk -period {period} [get_ports clk]\n")
    assert datasheet.clock_hz(str(sdc)) == approx(hertz)


@pytest.mark.parametrize("text", ["", "create_clock -name clk [get_ports clk]\n",
                                  "create_clock -name clk -period 0 [get_ports clk]\n"])
def test_constraints_without_a_clock_fail(tmp_path, text):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(text)
    with pytest.raises(DatasheetError, match="no create_clock"):
        datasheet.clock_hz(str(sdc))


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.clock_hz(str(tmp_path / "constraint.sdc"))
