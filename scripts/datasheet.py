#!/usr/bin/env python3
"""DOGTS datasheet from the last sign-off runs."""

import argparse
import csv
import fnmatch
import glob
import io
import json
import os
import re
import sys
import tomllib
from dataclasses import dataclass

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dogts import measure  # noqa: E402

MAIN = "dogts"
CORE = "dogts_core"
CROSSINGS = "dogts_crossings"
CONFIGS = (MAIN, CORE, CROSSINGS)

# Firmware waits out the VDDA ramp before it raises req. These are the ramp and the
# req delay of the cosim bench, and the script stops if the run's deck has others.
VDDA_RAMP_US = 100.0
REQ_AFTER_RAMP_US = 5.0

PLOT_BYTES = 60_000
PLOT_NAMES = ("vout", "trim", "settle", "loops", "psrr", "sample")
PLOT_TITLES = {"vout": "VOUT against temperature", "trim": "the error after trim over the samples",
               "settle": "settling after enable", "loops": "loop gain",
               "psrr": "supply rejection", "sample": "a sample onto 10 pF"}

# rejection rows of the psrr bench, at their frequencies
REJECTION_HZ = {"psrr.psrr_10k_db": 10e3, "psrr.psrr_100k_db": 100e3, "psrr.psrr_1meg_db": 1e6,
                "psrr.psrr_10meg_db": 10e6}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|not measured)\b")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted\b", re.MULTILINE)
LOGS = ("run.log", "post.log", "command.log")

# benches whose figures do not come from a transistor deck
KINDS = {"model": "model", "agreement": "model against transistors",
         "seq_bench": "RTL in Icarus", "seq_reset": "RTL in Icarus", "seq_flow": "routed sequencer"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float = None
    high: float = None
    statistic: str = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        if self.low is not None and self.low == self.high:
            text = f"exactly {number(self.low)}"
        elif self.low is not None and self.high is not None:
            text = f"{number(self.low)} to {number(self.high)}"
        elif self.high is not None:
            text = f"at most {number(self.high)}"
        elif self.low is not None:
            text = f"at least {number(self.low)}"
        else:
            text = ""
        if self.statistic:
            text += f" ({self.statistic})"
        return text


@dataclass
class Config:
    name: str
    path: str
    rows: dict
    corners: list
    benches: dict

    @property
    def command(self):
        return f"signoff run signoff/{self.name}.toml"


@dataclass
class Value:
    where: str
    value: float
    unit: str = ""
    netlist: str = ""

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def sample(self):
        found = re.search(r" sample (\d+)$", self.where)
        return int(found.group(1)) if found else None


@dataclass
class Result:
    label: str
    figure: str
    config: str
    row: Row
    status: str
    values: list
    source: str
    unit: str
    pending: str = None

    @property
    def measured(self):
        return bool(self.values)

    def status_text(self):
        text = self.status
        if self.row is not None and self.row.stretch:
            text += " (stretch)"
        if self.pending and not self.status.startswith("met"):
            text += f", pending: {self.pending}"
        return text

    def at(self, corner):
        return [value for value in self.values if value.corner == corner]


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


# ---------------------------------------------------------------- inputs

def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Rows, corners and benches of a sign-off configuration and the files it includes."""
    own = read_toml(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [read_toml(os.path.join(root, include)) for include in includes] + [own]

    rows, corners, benches = {}, [], {}
    for part in parts:
        corners += part.get("corner", [])
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for spec in part.get("spec", []):
            try:
                name, figure = spec["name"], spec["figure"]
            except KeyError as missing:
                raise DatasheetError(f"{path}: a [[spec]] row has no {missing.args[0]}") from None
            rows[name] = Row(name, figure, spec.get("about", name), spec.get("unit", ""),
                             spec.get("min"), spec.get("max"), spec.get("statistic"),
                             bool(spec.get("stretch", False)), tuple(spec.get("corners", ())),
                             int(spec.get("samples", 0)))
    name = own.get("name", os.path.splitext(os.path.basename(path))[0])
    return Config(name, path, rows, corners, benches)


def read_table(path):
    """(about, status) of every row of a sign-off table.md, in its order."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; run sign-off first")
    lines = [line.strip() for line in open(path, encoding="utf-8") if line.strip()]
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the sign-off table header")
    entries = []
    for index, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(cells)} cells, "
                                 f"{len(TABLE_HEADER)} expected")
        entries.append((cells[0], cells[-1]))
    return entries


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path):
    """Every value of a sign-off values.csv, by row name."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; run sign-off first")
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        for line, cells in enumerate(reader, start=2):
            if len(cells) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}, line {line}: {len(cells)} fields, 5 expected")
            row, where, text, unit, netlist = cells
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: {text!r} is not a number") from None
            if not np.isfinite(value):
                raise DatasheetError(f"{path}, line {line}: the value of {row} is {text}")
            values.setdefault(row, []).append(Value(where, value, unit, netlist))
    return values


def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    entries = []
    for line in open(path, encoding="utf-8"):
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            entries.append((key, reason.strip()))
    return entries


def printed_figures(folder):
    """The figures a run printed as 'name = number'; the last one of a name counts."""
    figures = {}
    for log in LOGS:
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            for line in open(path, encoding="utf-8", errors="replace"):
                found = PRINTED.match(line)
                if found:
                    figures[found.group(1)] = float(found.group(2))
    return figures


def folder_name(where):
    return re.sub(r"[ =]+", "_", where.strip())


class Run:
    """What one `signoff run` left in build/signoff/NAME."""

    def __init__(self, config, folder, pending=()):
        self.config = config
        self.spec = os.path.join(folder, "spec")
        self.pending = list(pending)
        self.notes = []
        self.statuses = self.match(read_table(os.path.join(self.spec, "table.md")))
        self.values = read_values(os.path.join(self.spec, "values.csv"))

        for name, status in self.statuses.items():
            if status.startswith(("met", "missed")) and not self.values.get(name):
                raise DatasheetError(f"{self.spec}: table.md says {name} is {status}, "
                                     f"but values.csv holds no value of it")
        for name in self.values:
            if name not in self.config.rows:
                self.notes.append(f"{self.spec}/values.csv: row {name} is not in "
                                  f"{self.config.path}")

    def match(self, entries):
        """Status of each configuration row, paired with the table in order."""
        statuses, remaining = {}, list(self.config.rows.values())
        for about, status in entries:
            row = next((row for row in remaining if about in (row.about, row.name)), None)
            if row is None:
                self.notes.append(f"{self.spec}/table.md: a row of the run is not in "
                                  f"{self.config.path}: {about}")
                continue
            remaining.remove(row)
            statuses[row.name] = status
        return statuses

    def pending_reason(self, row_name):
        key = f"{self.config.name}:spec:{row_name}"
        reasons = [reason for pattern, reason in self.pending if fnmatch.fnmatchcase(key, pattern)]
        return reasons[0] if reasons else None

    def folders(self, bench):
        """Run folders of a bench whose values sign-off kept."""
        wheres = []
        for row in self.config.rows.values():
            if row.bench == bench:
                for value in self.values.get(row.name, []):
                    if value.where not in wheres:
                        wheres.append(value.where)
        found = []
        for where in wheres:
            path = os.path.join(self.spec, bench, folder_name(where))
            if os.path.isdir(path):
                found.append((where, path))
        return found

    def printed(self, bench, figure):
        return [Value(where, figures[figure]) for where, path in self.folders(bench)
                for figures in [printed_figures(path)] if figure in figures]

    def source(self, bench):
        kind = KINDS.get(bench)
        if kind in ("RTL in Icarus", "routed sequencer", "model"):
            return kind
        return ", ".join(part for part in (kind, self.netlist(bench)) if part)

    def netlist(self, bench):
        """The netlist a bench's runs took: schematic, or which cells were extracted."""
        cells = glob.glob(os.path.join(self.spec, bench, "*", "cells.spice"))
        if cells:
            extracted = set()
            for path in cells:
                extracted |= set(EXTRACTED.findall(open(path, encoding="utf-8").read()))
            if extracted == {CORE}:
                netlist = "core extracted"
            elif extracted:
                netlist = "extracted " + ", ".join(sorted(extracted))
            else:
                netlist = "schematic"
        else:
            netlists = {value.netlist for row in self.config.rows.values() if row.bench == bench
                        for value in self.values.get(row.name, [])}
            netlist = ("extracted layout" if "layout" in netlists
                       else "schematic" if "schematic" in netlists else "")
        return netlist

    def merged(self, rows, figure, label, source):
        """One figure held by rows at different corners (a row a corner): their values together."""
        # sign-off takes the samples of a row with no corners at the typical corner alone
        typical = tuple(corner["name"] for corner in self.config.corners if corner.get("process") == "tt")[:1]
        by_corners = {}
        for entry in rows:
            corners = entry.corners or (typical if entry.samples else ())
            by_corners.setdefault(tuple(corners), entry)
        if () in by_corners or sum(map(len, by_corners)) != len({c for key in by_corners for c in key}):
            raise DatasheetError(f"{self.config.path}: {figure} is held by rows "
                                 f"{', '.join(entry.name for entry in rows)} at overlapping corners")
        values, statuses = [], []
        for entry in by_corners.values():
            if entry.name not in self.statuses:
                statuses.append("not in the last run")
                continue
            status = STATUS.match(self.statuses[entry.name])
            statuses.append(status.group(1) if status else self.statuses[entry.name])
            values += self.values.get(entry.name, [])
        order = ("missed", "not measured", "not in the last run", "met")
        status = min(statuses, key=lambda text: order.index(text) if text in order else 0)
        first = next(iter(by_corners.values()))
        return Result(label or first.about, figure, self.config.name, first, status, values, source,
                      first.unit, self.pending_reason(first.name))

    def result(self, figure, label=None, unit="", row=None):
        """A figure of the run: its row's values and status, or what its bench printed."""
        rows = [entry for entry in self.config.rows.values()
                if entry.figure == figure and (row is None or entry.name == row)]
        bench, _, name = figure.partition(".")
        source = self.source(bench)
        # a row without samples beside sampled rows of the same figure reads the bench's run
        # without mismatch; it has its own line in the rows table, and the figure is the samples'
        sampled = [entry for entry in rows if entry.samples]
        if row is None and sampled and len(sampled) < len(rows):
            rows = sampled
        if len(rows) > 1:
            return self.merged(rows, figure, label, source)

        if rows:
            held = rows[0]
            pending = self.pending_reason(held.name)
            if held.name not in self.statuses:
                return Result(label or held.about, figure, self.config.name, held,
                              "not in the last run", [], source, held.unit, pending)
            status = STATUS.match(self.statuses[held.name])
            return Result(label or held.about, figure, self.config.name, held,
                          status.group(1) if status else self.statuses[held.name],
                          self.values.get(held.name, []), source, held.unit, pending)
        if row is not None:
            return Result(label or row, figure, self.config.name, None, "not in the last run",
                          [], source, unit)

        values = self.printed(bench, name)
        return Result(label or figure, figure, self.config.name, None,
                      "no limit" if values else "not in the last run", values, source, unit)

    def all_results(self):
        return [self.result(row.figure, row=row.name) for row in self.config.rows.values()]


# ---------------------------------------------------------------- waveforms

def bench_files(run, bench, filename):
    """One file that a bench wrote in each of its kept run folders, by corner."""
    files = {}
    for where, folder in run.folders(bench):
        path = os.path.join(folder, filename)
        if not os.path.isfile(path):
            raise DatasheetError(f"{path} is missing, though sign-off kept the run's values")
        files[where] = path
    return files


def wrdata_columns(path, count):
    """wrdata writes a scale and value pair for every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or len(table) < 2:
        raise DatasheetError(f"{path}: {table.shape[1]} columns and {len(table)} lines, "
                             f"{2 * count} columns expected")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: NaN or infinite values")
    return table[:, 0], [table[:, 1 + 2 * index] for index in range(count)]


def rejection_curve(path):
    """Frequency and rejection in dB from the psrr bench's psrr.txt."""
    frequency, (rejection,) = wrdata_columns(path, 1)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: the frequencies do not rise from above 0 Hz")
    return frequency, rejection


def temperature_curve(path):
    try:
        return measure.checked_sweep(*measure.temperature_sweep(path, "vout"))
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def vout_at(curve, celsius):
    temperature, volts = measure.checked_sweep(*curve)
    return float(np.interp(celsius, temperature, volts))


def trim_example(curve):
    """Gain coefficient from VOUT at 27 C, and the trimmed reading error at both ends."""
    gain = measure.trim_gain(*curve)
    ends = {}
    for celsius in measure.SPAN_C:
        ends[celsius] = float(measure.reading_c(gain * vout_at(curve, celsius)) - celsius)
    return vout_at(curve, measure.TRIM_C), gain, ends


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*",
                         text.strip().lower())
    if not found:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def cosim_ramp(deck):
    """The VDDA ramp and the req delay after it, from the cosim run's deck (seconds)."""
    text = open(deck, encoding="utf-8").read()
    ramp = re.search(r"^\.param\b.*\bramp=(\S+)", text, re.MULTILINE)
    delay = re.search(r"^\.param\s+t_req=\{ramp\s*\+\s*([^}\s]+)\}", text, re.MULTILINE)
    if not (ramp and delay):
        raise DatasheetError(f"{deck}: no .param ramp= or t_req={{ramp + ...}} line")
    return spice_number(ramp.group(1)), spice_number(delay.group(1))


def clock_hz(path=os.path.join(ROOT, "flow", "dogts_seq", "constraint.sdc")):
    """The sequencer's clock, the one its flow times it at."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    found = re.search(r"^create_clock\b.*-period\s+([0-9.]+)", open(path).read(), re.MULTILINE)
    if not found or float(found.group(1)) <= 0:
        raise DatasheetError(f"{path}: no create_clock with a period")
    return 1e9 / float(found.group(1))


def settle_cycles(path=os.path.join(ROOT, "rtl", "dogts_seq.sv")):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    found = re.search(r"parameter\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)", open(path).read())
    if not found:
        raise DatasheetError(f"{path}: no SETTLE_CYCLES default")
    return int(found.group(1))


# ---------------------------------------------------------------- plots

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def png(figure):
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=72)
    plt.close(figure)
    return buffer.getvalue()


def corner_of(where):
    return Value(where, 0.0).corner


def vout_plot(curves, note):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for where, curve in curves.items():
        temperature, volts = curve
        gain = measure.trim_gain(temperature, volts)
        colour = COLOURS.get(corner_of(where))
        top.plot(temperature, volts, color=colour, label=where)
        bottom.plot(temperature, measure.reading_c(gain * volts) - temperature, color=colour,
                    label=where)
    top.plot(temperature, measure.ideal_volts(temperature), "k:", lw=1, label="3.0 mV/K")
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("error after 27 C trim (C)")
    bottom.set_xlabel("temperature (C)")
    top.set_title(f"VOUT against temperature ({note})", fontsize=9)
    top.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    return png(figure)


def trim_plot(transistors, model, corners, note):
    figure, axes = plt.subplots(1, len(corners), figsize=(8, 3), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for result, style, label in ((transistors, "o-", "transistors"), (model, "s--", "model")):
            samples = sorted(value.value for value in result.at(corner) if value.sample is not None)
            if samples:
                axis.plot(range(1, len(samples) + 1), samples, style, ms=3, lw=1, label=label)
        if not axis.lines:
            axis.text(0.5, 0.5, "not in the last run", ha="center", va="center",
                      transform=axis.transAxes, fontsize=9)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("sample, sorted")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("error after trim (C)")
    labels = {}
    for axis in axes[0]:
        for line in axis.lines:
            labels.setdefault(line.get_label(), line)
    axes[0][0].legend(list(labels.values()), list(labels.keys()), fontsize=8)
    figure.suptitle(f"Worst error at -40 and 125 C after the 27 C trim ({note})", fontsize=9)
    return png(figure)


def settle_plot(waves, note):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for where, (time, vout, final) in waves.items():
        colour = COLOURS.get(corner_of(where))
        shown = time <= 40e-6
        top.plot(1e6 * time[shown], vout[shown], color=colour, label=where)
        bottom.semilogy(1e6 * time[shown], np.maximum(1e3 * np.abs(vout[shown] - final), 1e-4),
                        color=colour, label=where)
    bottom.axhline(0.4, color="k", lw=0.8, ls=":")
    bottom.axvline(21, color="k", lw=0.8, ls=":")
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("distance from final (mV)")
    bottom.set_xlabel("time (us), enable at 1 us")
    bottom.set_ylim(bottom=1e-3)
    top.set_title(f"Enable at 1 us, 10 pF behind 500 ohm ({note})", fontsize=9)
    top.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    return png(figure)


def loop_plot(loops, notes):
    figure, axes = plt.subplots(2, len(loops), figsize=(8, 5), sharex="col", squeeze=False)
    for column, (title, waves) in enumerate(loops.items()):
        for where, (frequency, gain, phase) in waves.items():
            colour = COLOURS.get(corner_of(where))
            axes[0][column].semilogx(frequency, gain, color=colour, label=where)
            axes[1][column].semilogx(frequency, phase, color=colour, label=where)
        axes[0][column].axhline(0, color="k", lw=0.6)
        axes[0][column].set_title(f"{title} ({notes[title]})", fontsize=9)
        axes[0][column].set_ylabel("loop gain (dB)")
        axes[1][column].set_ylabel("phase (deg)")
        axes[1][column].set_xlabel("frequency (Hz)")
        axes[0][column].legend(fontsize=8)
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    return png(figure)


def psrr_plot(curves, limits, note):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for where, (frequency, rejection) in curves.items():
        axis.semilogx(frequency, rejection, color=COLOURS.get(corner_of(where)), label=where)
    if limits:
        axis.plot(*zip(*limits), ls="none", marker="_", ms=14, mew=1.5, color="k",
                  label="row minimum")
    axis.set_xlim(10, 100e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, VDDA to VOUT (dB)")
    axis.set_title(f"Supply rejection, 10 pF behind 500 ohm ({note})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    return png(figure)


def sample_plot(waves, note):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for where, (time, vout, adc) in waves.items():
        colour = COLOURS.get(corner_of(where))
        shown = (time >= 48e-6) & (time <= 60e-6)
        axis.plot(1e6 * time[shown], vout[shown], color=colour, label=f"VOUT {where}")
        axis.plot(1e6 * time[shown], adc[shown], color=colour, ls="--", label=f"10 pF {where}")
    axis.set_xlabel("time (us), switch closes at 50 us")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"Sample onto 10 pF from 0 V ({note})", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    return png(figure)


# ---------------------------------------------------------------- text

def literal(text):
    return "``" + text + "``"


def list_table(header, rows, title=""):
    if not rows:
        return f"{title or 'This table'} has no rows in the last run.\n".lstrip()
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell or "").strip())
    return "\n".join(lines) + "\n"


def hertz(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{number(value / scale)} {prefix}Hz"
    return f"{number(value)} Hz"


def where_of(value):
    return f"{number(value.value)} ({value.where})"


def spread(result):
    """Least, typical and greatest value of a result as table cells."""
    if not result.values:
        return "", "", ""
    least = min(result.values, key=lambda value: value.value)
    greatest = max(result.values, key=lambda value: value.value)
    typical = sorted({number(value.value) for value in result.at("tt")}, key=float)
    typical = " to ".join([typical[0], typical[-1]] if len(typical) > 1 else typical)
    if len({number(value.value) for value in result.values}) == 1 and len(result.values) > 1:
        return "", typical or number(least.value), ""
    if len(result.values) == 1:
        return "", where_of(least) if least.corner != "tt" else number(least.value), ""
    return where_of(least), typical, where_of(greatest)


def characteristics_rows(results):
    rows = []
    for result in results:
        least, typical, greatest = spread(result)
        rows.append([result.label, least, typical, greatest, result.unit,
                     result.row.limit if result.row else "", result.status_text(), result.source])
    return rows


def range_rows(results):
    rows = []
    for result in results:
        text = ""
        if result.values:
            least = min(result.values, key=lambda value: value.value)
            greatest = max(result.values, key=lambda value: value.value)
            text = where_of(least)
            if number(greatest.value) != number(least.value):
                text += f" to {where_of(greatest)}"
        rows.append([result.label, text, result.unit, result.row.limit if result.row else "",
                     result.status_text(), result.source])
    return rows


def sample_stats(result, corner):
    samples = [value.value for value in result.at(corner) if value.sample is not None]
    if samples:
        worst = max(samples, key=abs)
        return [str(len(samples)), number(np.mean(samples)),
                number(np.std(samples, ddof=1)) if len(samples) > 1 else "",
                f"{number(min(samples))} to {number(max(samples))}", number(worst)]
    statistics = result.at(corner)
    if not statistics:
        return None
    described = statistics[0].where.partition(",")[2].strip()
    if not described:
        return ["", "", "", "", number(max(statistics, key=lambda value: abs(value.value)).value)]
    ordered = sorted(statistics, key=lambda value: value.value)
    text = " to ".join(number(value.value) for value in ordered)
    return [described, "", "", text, ""]


def accuracy_rows(results, corners):
    rows = []
    for result in results:
        tail = [result.row.limit if result.row else "", result.status_text(), result.source]
        shown = False
        for corner in corners:
            stats = sample_stats(result, corner)
            if stats:
                rows.append([result.label, corner] + stats + tail)
                shown = True
        if not shown:
            rows.append([result.label, "", "", "", "", "", ""] + tail)
    return rows


def corner_rows(config):
    rows = []
    for corner in config.corners:
        params = corner.get("params", {})
        passives = corner.get("res", "typical")
        rows.append([corner["name"], corner.get("process", ""), passives,
                     number(corner["vdd"]), number(params["vddd"]) if "vddd" in params else "",
                     number(corner["temp"])])
    return rows


def figure_block(name, caption):
    return f".. figure:: plots/datasheet_{name}.png\n\n   {caption}\n"


BLOCK_DIAGRAM = """\
::

      VDDD                   :  VDDA
                             :
          +-----------+  EN  :  +--------+  ENH  +------+  IB  +-------------------+
 clk ---->|           |-------->|        |------>| bias |----->| forcing amplifier |
 req ---->| dogts_seq |  ACK  :  | lshift |       +------+      | drives VCTL so    |
 ready <--|           |<--------|        |<--+                 | that VA equals VB |
          +-----------+      :  +--------+   | good            +---------+---------+
                             :           +--------+                      | VCTL
                             :           |  vdet  |                      v
                             :           +--------+      +-------------------------------+
                             :                           | NMOS into a PMOS diode (VG),  |
                             :                           |  mirror: three PTAT sources   |
                             :                           +-----+-----------+---------+---+
                             :                                 | IA        | IB      | IO
                             :                                 v           v         v
                             :                             VA: Q1      VB: R1,    VOUTC: R2
                             :                             (1 x npn)   Q2 (8 x npn)    |
                             :                                 |           |           v
                             :                                 +--- Re ----+      +--------+
                             :                                                    | buffer |
                             :                                                    +---+----+
                             :                                                        |
                             :                                     VOUT to the 10 pF ADC input
"""


class Datasheet:
    def __init__(self, runs, pending, root=ROOT):
        self.runs = runs
        self.main = runs[MAIN]
        if not self.main.config.corners:
            raise DatasheetError(f"{self.main.config.path}: no [[corner]] in it or its includes")
        self.pending = pending
        self.root = root
        self.plots = {}
        self.absent = {}

    # figures of the main run
    def get(self, figure, label=None, unit="", row=None):
        return self.main.result(figure, label, unit, row)

    def origin(self, bench):
        return f"{literal(self.main.config.command)}, {self.main.source(bench)}"

    def curves(self):
        main = self.main
        corners = [corner["name"] for corner in main.config.corners]

        # VOUT against temperature
        temp = bench_files(main, "temp", "temp.raw")
        self.temp_curves = {where: temperature_curve(path) for where, path in temp.items()}
        if self.temp_curves:
            self.plots["vout"] = vout_plot(self.temp_curves, f"signoff run, {main.source('temp')}")
        else:
            self.absent["vout"] = "the temp bench is not in the last run"

        # trimmed error, model against transistors
        self.transistor_trim = self.get("model.trimmed_error_c", "Error after trim, transistors",
                                        "C")
        # The model's rows at -40 and 125 C are statistics, so its samples come from row
        # trimmed_error (worst of -40 to 125 C in 5 C steps), which lies within a few mC of them.
        self.model_trim = self.get("model.trim_error_c", "Error after trim, -40 to 125 C, model",
                                   "C")
        if self.transistor_trim.measured or self.model_trim.measured:
            self.plots["trim"] = trim_plot(self.transistor_trim, self.model_trim, corners,
                                           "signoff run")
        else:
            self.absent["trim"] = "neither the mismatch nor the model samples are in the last run"

        # settling after enable
        waves = {}
        for where, path in bench_files(main, "settle", "settle.txt").items():
            time, (vout, *_) = wrdata_columns(path, 5)

            # the deck reads its final value over 55 to 60 us, just before it disables
            window = (time >= 55e-6) & (time <= 60e-6)
            if not np.any(window):
                raise DatasheetError(f"{path}: no points between 55 and 60 us")
            waves[where] = (time, vout, float(np.mean(vout[window])))
        if waves:
            self.plots["settle"] = settle_plot(waves, f"signoff run, {main.source('settle')}")
        else:
            self.absent["settle"] = "the settle bench gave no value in the last run"

        # both loops
        loops, notes = {}, {}
        for bench, title in (("loop_force", "forcing loop"), ("loop_buffer", "buffer loop")):
            waves = {}
            for where, path in bench_files(main, bench, f"{bench}.txt").items():
                frequency, (gain, phase) = wrdata_columns(path, 2)
                waves[where] = (frequency, gain, phase)
            if waves:
                loops[title] = waves
                notes[title] = main.source(bench)
        if loops:
            self.plots["loops"] = loop_plot(loops, notes)
        else:
            self.absent["loops"] = "neither loop bench is in the last run"

        # supply rejection
        curves = {where: rejection_curve(path)
                  for where, path in bench_files(main, "psrr", "psrr.txt").items()}
        if curves:
            limits = sorted((REJECTION_HZ[row.figure], row.low) for row in main.config.rows.values()
                            if row.figure in REJECTION_HZ and row.low is not None)
            self.plots["psrr"] = psrr_plot(curves, limits, f"signoff run, {main.source('psrr')}")
        else:
            self.absent["psrr"] = "the psrr bench is not in the last run"

        # a sample onto 10 pF, if the bench writes its waveform
        waves = {}
        for where, folder in main.folders("sample"):
            path = os.path.join(folder, "sample.txt")
            deck = os.path.join(folder, "run.sp")
            writes = os.path.isfile(deck) and "sample.txt" in open(deck, encoding="utf-8").read()
            if writes or os.path.isfile(path):
                # VOUT, the sampled node and the buffer's well rail, of which the plot
                # shows the first two
                time, (vout, adc, _well) = wrdata_columns(path, 3)
                waves[where] = (time, vout, adc)
        if waves:
            self.plots["sample"] = sample_plot(waves, f"signoff run, {main.source('sample')}")
        elif main.folders("sample"):
            self.absent["sample"] = "the sample bench writes no waveform"
        else:
            self.absent["sample"] = "the sample bench is not in the last run"

    # ------------------------------------------------------------ sections

    def render(self):
        self.curves()
        parts = [
            ".. Generated by scripts/datasheet.py (make datasheet) from the sign-off runs in "
            "build/signoff. Edit the script, not this file.\n",
            "DOGTS temperature sensor\n========================\n",
            self.introduction(),
            self.pins(),
            self.characteristics(),
            self.timing(),
            self.sequencer(),
            self.curve_section(),
            self.application(),
            self.core_and_crossings(),
            self.open_items(),
            self.run_list(),
        ]
        return "\n".join(part.rstrip("\n") + "\n" for part in parts)

    def introduction(self):
        main = self.main
        supplies = [corner["vdd"] for corner in main.config.corners]
        logic = [corner["params"]["vddd"] for corner in main.config.corners
                 if "vddd" in corner.get("params", {})]
        temps = [corner["temp"] for corner in main.config.corners]
        text = (
            f"DOGTS is a PTAT temperature sensor macro on IHP SG13G2. Its output VOUT rises by "
            f"{1e3 * measure.IDEAL_SLOPE:.1f} mV/K and drives the 10 pF sampling input of a "
            f"radio transceiver's auxiliary ADC from {number(min(temps))} to "
            f"{number(max(temps))} C. The analog side runs from VDDA ({number(min(supplies))} to "
            f"{number(max(supplies))} V) "
            f"on sg13_hv devices only. The enable and the sequencer dogts_seq run from VDDD "
            f"({number(min(logic))} to {number(max(logic))} V). Firmware stores one gain "
            f"coefficient at a 27 C test and reads the temperature from the ADC.\n\n")
        if getattr(self, "temp_curves", None) and "tt" in self.temp_curves:
            curve = self.temp_curves["tt"]
            text += (f"At tt VOUT runs from {vout_at(curve, -40):.3f} V at -40 C to "
                     f"{vout_at(curve, 125):.3f} V at 125 C (temp bench, "
                     f"{main.source('temp')}).\n\n")
        text += (
            "A forcing amplifier holds the delta Vbe of a 1:8 npn13G2 pair across R1. It drives "
            "an NMOS transconductor into a PMOS diode whose gate VG sets a cascoded PMOS mirror, "
            "so VG follows VDDA and ripple on VDDA leaves the mirror's current, and the "
            "amplifiers' input pairs sit in wells on filtered rails. The mirror copies the branch "
            "current into R2, and a unity-gain buffer of the same "
            "op-amp cell drives VOUT. A small rsil share of R1 cancels the curvature of the kit's "
            "npn13G2. dogts_seq raises EN when firmware asserts req and counts from ACK, which "
            "the VDDA detector gates, before it asserts ready.\n\n")
        text += BLOCK_DIAGRAM + "\n"
        text += (
            "Every figure below comes from the sign-off runs listed at the end, unless it names "
            "another document, and names its source. *core extracted* means the whole circuit "
            "on transistors, with the drawn core simulated from its extracted layout and the "
            "other blocks from their schematics. *schematic* means transistors from the "
            "schematics only, and *model* the Python model with its parameters from block runs "
            "at the same corner and sample.\n")
        return text

    def pins(self):
        supplies = [corner["vdd"] for corner in self.main.config.corners]
        logic = [corner["params"]["vddd"] for corner in self.main.config.corners
                 if "vddd" in corner.get("params", {})]
        macro = [
            ["VDDA", "supply", f"{number(min(supplies))} to {number(max(supplies))} V",
             "analog supply"],
            ["VDDD", "supply", f"{number(min(logic))} to {number(max(logic))} V" if logic else "",
             "logic supply of the enable, ACK and the VOUT hold switch"],
            ["VSS", "ground", "", "ground and substrate"],
            ["EN", "input", "VDDD", "enables the analog side"],
            ["ACK", "output", "VDDD", "high while the analog side is enabled and VDDA is above "
                                      "the detector's trip. On a VDDA ramp from 0 V, ACK can pulse "
                                      "high while VDDA is below 1.7 V, so logic reads it through "
                                      "dogts_seq's count"],
            ["VOUT", "output", "VDDA", "3.0 mV/K into 10 pF, held at VSS while disabled"],
        ]
        sequencer = [
            ["clk", "input", "VDDD", "sequencer clock"],
            ["rst_n", "input", "VDDD", "asynchronous reset, active low"],
            ["req", "input", "VDDD",
             "firmware request, and low clears en, ready and the count at once"],
            ["ack", "input", "VDDD", "the macro's ACK"],
            ["en", "output", "VDDD", "to the macro's EN"],
            ["ready", "output", "VDDD", f"high once ack has been high for SETTLE_CYCLES clock "
                                        f"cycles (default {settle_cycles()})"],
        ]
        header = ["Pin", "Direction", "Domain", "Function"]
        return ("Pins\n----\n\n"
                + list_table(header, macro, "dogts_top") + "\n"
                + list_table(header, sequencer, "dogts_seq"))

    def characteristics(self):
        main = self.main
        corners = [corner["name"] for corner in main.config.corners]
        text = ("Electrical characteristics\n--------------------------\n\n"
                f"The run is {literal(main.config.command)} at the corners below. The "
                "temperature benches sweep -40 to 125 C whatever the corner's temperature.\n\n")
        text += list_table(["Corner", "Process", "Passives", "VDDA (V)", "VDDD (V)",
                            "Temperature (C)"], corner_rows(main.config)) + "\n"

        results = [
            self.get("temp.slope_mv_per_c", "Output slope, best-fit line"),
            self.get("temp.residual_c", "Deviation from the best-fit line"),
            self.get("temp.error_c", "Untrimmed error, no mismatch, typical",
                     row="function_typical"),
            self.get("temp.error_c", "Untrimmed error, no mismatch", row="function_corners"),
        ]
        if getattr(self, "temp_curves", None):
            for celsius in (-40, 27, 125):
                values = [Value(where, vout_at(curve, celsius))
                          for where, curve in self.temp_curves.items()]
                results.append(Result(f"VOUT at {celsius} C", "temp.raw", MAIN, None, "no limit",
                                      values, main.source("temp"), "V"))
        results += [
            self.get("line.delta_mv", "Output change, VDDA 2.5 to 3.6 V, 27 C"),
            self.get("settle.idd_ua", "Supply current, enabled"),
            self.get("vdet.idd_off_na", "Supply current, disabled"),
            self.get("noise.out_rms_c", "Output noise, 1 Hz to 10 kHz (estimate from .noise)"),
            self.get("startup.vout_ratio", "Output 50 us after a 10 us supply ramp, over ideal"),
            self.get("startup.fast_ratio", "Output 50 us after a 1 us supply ramp, over ideal"),
            self.get("startup.ramp_recovery_mv",
                     "Distance from final 20 us after a 100 us supply ramp ends"),
            self.get("startup.well_forward_mv",
                     "Input pair sources above their wells during supply ramps", "mV"),
            self.get("loop_force.pm_deg", "Phase margin, forcing loop"),
            self.get("loop_buffer.pm_deg", "Phase margin, buffer with 10 pF"),
            self.get("offset.force_mv", "Op-amp input offset"),
            self.get("vdet.trip_rise_v", "VDDA detector, rising trip"),
            self.get("vdet.trip_fall_v", "VDDA detector, falling trip"),
            self.get("vdet.hysteresis_mv", "VDDA detector, hysteresis"),
        ]
        self.shown = {result.row.name for result in results if result.row}
        text += list_table(["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status",
                            "Source"], characteristics_rows(results)) + "\n"
        text += ("Min and Max are the least and greatest value over the corners, with the corner "
                 "where each occurs. Rows held at tt alone show only Typ.\n\n")

        # accuracy over mismatch
        accuracy = [
            self.transistor_trim,
            self.model_trim,
            self.get("model.trim_error_c", "Error after trim, -40 to 125 C, model"),
            self.get("model.untrimmed_error_c", "Untrimmed error at 27 C, transistors"),
            self.get("model.trim_difference_c", "Model less transistors, error after trim"),
            self.get("model.raw_error_c", "Untrimmed error, -40 to 125 C, model"),
            self.get("agreement.max_c", "Largest difference, model against transistors"),
        ]
        self.shown |= {result.row.name for result in accuracy if result.row}
        text += ("Accuracy over mismatch\n~~~~~~~~~~~~~~~~~~~~~~\n\n"
                 "The error after trim is the reading after the firmware's gain trim at 27 C less "
                 "the true temperature, and its worst is taken at -40 and 125 C on transistors "
                 "and in the model's trim_ends_c. Each corner has its own fixed-seed samples. The "
                 "model's block runs draw the same mismatch as the whole circuit in each sample, "
                 "so the two compare sample by sample.\n\n")
        text += list_table(["Figure", "Corner", "Samples", "Mean", "Sigma", "Range", "Worst",
                            "Limit", "Status", "Source"], accuracy_rows(accuracy, corners)) + "\n"
        text += self.supply_rejection()
        return text

    def supply_rejection(self):
        results = [self.get(figure, f"Rejection of VDDA at VOUT, {hertz(frequency)}")
                   for figure, frequency in REJECTION_HZ.items()]
        results += [
            self.get("psrr.psrr_worst_db", "Worst rejection, 10 Hz to 100 MHz", "dB"),
            self.get("psrr.psrr_worst_hz", "Frequency of the worst rejection", "Hz"),
            self.get("psrr.ripple_1meg_mvpp", "Ripple on the 10 pF, 50 mV at 1 MHz on VDDA",
                     "mVpp"),
            self.get("psrr.shift_1meg_mv", "Shift of the mean on the 10 pF, same ripple", "mV"),
            self.get("psrr.shift_1meg_abs_mv", "Shift of the mean, magnitude", "mV"),
        ]
        self.shown |= {result.row.name for result in results if result.row}
        text = ("Supply rejection\n~~~~~~~~~~~~~~~~\n\n"
                f"The psrr bench ({self.origin('psrr')}) starts from the operating point that a "
                "40 us power-up leaves, with 10 pF behind 500 ohm on VOUT. An AC analysis gives "
                "the rejection from VDDA to VOUT, and a transient run then puts 50 mV of ripple "
                "at 1 MHz on VDDA and compares the mean on the 10 pF over its last ten periods "
                "with the mean before the ripple. The rejection against frequency is plotted "
                "under Curves.\n\n")
        text += list_table(["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status",
                            "Source"], characteristics_rows(results)) + "\n"
        return text

    def timing(self):
        main = self.main
        settle_time = self.get("settle.settle_us", "Settling to 0.4 mV after enable, worst start",
                               "us")
        rows = [
            [self.get("settle.error_mv", "Distance from final, 20 us after enable"), MAIN],
            [settle_time, MAIN],
            [self.get("sample.acquisition_us", "Acquisition of a 10 pF sample from 0 V"), MAIN],
            [self.get("sample.vout_dip_v", "VOUT dip when the sample switch closes", "V"), MAIN],
            [self.get("sample.overshoot_mv", "VOUT overshoot after the sample", "mV"), MAIN],
        ]
        crossings = self.runs[CROSSINGS]
        rows += [
            [crossings.result("lshift.delay_enh_up_ns", "EN rising to ENH rising"), CROSSINGS],
            [crossings.result("lshift.delay_ack_up_ns", "EN rising to ACK rising"), CROSSINGS],
            [crossings.result("lshift.delay_enh_dn_ns", "EN falling to ENH falling"), CROSSINGS],
        ]
        self.shown |= {result.row.name for result, config in rows
                       if result.row and config == MAIN}
        table = []
        for result, config in rows:
            least, typical, greatest = spread(result)
            table.append([result.label, least, typical, greatest, result.unit,
                          result.row.limit if result.row else "", result.status_text(),
                          result.source, literal(self.runs[config].config.command)])

        cycles = settle_cycles()
        clock = clock_hz()
        text = ("Timing\n------\n\n"
                "After EN rises the bias and the core start by themselves and VOUT settles on the "
                "buffer's slew and bandwidth. The settle bench enables the macro from three "
                "disabled states (ngspice's ordinary and transient operating points, and rest "
                "after a transient) with the ADC switch open and closed.\n\n")
        text += list_table(["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status",
                            "Source", "Run"], table) + "\n"
        text += (f"dogts_seq raises ready {cycles} clock cycles (parameter SETTLE_CYCLES) after "
                 f"ack has passed its two-flop synchroniser, which is "
                 f"{number(1e6 * cycles / clock)} us at a {number(clock / 1e6)} MHz clock, "
                 f"the fastest clock it is timed for (Sequencer). "
                 f"Counted from req, the two synchronisers add four cycles "
                 f"({number(1e6 * 4 / clock)} us).")
        worst = max((value.value for value in settle_time.values), default=None)
        if worst is not None:
            text += (f" The slowest settling above is {number(worst)} us, so ready comes "
                     f"{number(1e6 * cycles / clock - worst)} us after VOUT is within 0.4 mV.")
        text += "\n"
        return text

    def sequencer(self):
        results = [
            self.get("seq_bench.failures", "Failed checks in the self-checking RTL bench"),
            self.get("seq_reset.unknowns", "Unknown output bits after reset"),
            self.get("seq_flow.setup_slack_ns", "Worst setup slack, slow and fast, 5% derate"),
            self.get("seq_flow.hold_slack_ns", "Worst hold slack, slow and fast, 5% derate"),
            self.get("seq_flow.violations", "Routing and DRC violations"),
            self.get("cosim.ready_us", "req to ready, whole circuit", "us"),
            self.get("cosim.error_ready_mv", "VOUT distance from final when ready rises", "mV"),
            self.get("cosim.ready_dip_v", "ready during a 20 us dip of VDDA to 1.5 V", "V"),
            self.get("cosim.error_return_mv", "VOUT distance from final when ready returns", "mV"),
            self.get("cosim.ready_rises", "Rising edges of ready over the run"),
            self.get("cosim.error_early_mv", "VOUT distance from final at ready, req high "
                                             "during the ramp", "mV"),
            self.get("cosim.early_settle_us", "VOUT within 0.4 mV after that ramp ends", "us"),
        ]
        self.shown |= {result.row.name for result in results if result.row}
        text = ("Sequencer\n---------\n\n"
                "The sequencer's RTL runs in Icarus against a model of the macro, and its netlist "
                "goes through the kit's stock OpenROAD flow. In the whole-circuit run (cosim) it "
                "runs in ngspice's d_cosim with every analog block as transistors, at a slower "
                "clock with the count scaled to the same time.\n\n"
                f"dogts_seq is timed for a clock of at most {number(clock_hz() / 1e6)} MHz, the "
                "flow's only clock, and SETTLE_CYCLES times the clock period must be at least the "
                "specification's 20 us. A faster clock is not timed, and the default count then "
                f"ends sooner: at 200 MHz it ends {number(1e6 * settle_cycles() / 200e6)} us after "
                "ack, before VOUT has settled (Timing).\n\n")
        text += list_table(["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status",
                            "Source"], characteristics_rows(results))
        return text

    def curve_section(self):
        main = self.main
        text = "Curves\n------\n\n"
        captions = {
            "vout": "VOUT and the error after the 27 C gain trim against temperature, no "
                    f"mismatch (temp bench, {self.origin('temp')}).",
            "trim": "Worst error after the trim, every sample sorted: transistors at -40 and 125 C "
                    f"(the mismatch deck that the model bench runs, {main.netlist('model')}) "
                    "against the model over -40 to "
                    f"125 C in 5 C steps (model bench), from {literal(main.config.command)}.",
            "settle": "Settling after enable, ADC switch closed; the dotted lines mark 0.4 mV and "
                      f"20 us after enable (settle bench, {self.origin('settle')}).",
            "loops": "Loop gain and phase of the forcing loop and of the buffer with 10 pF, by "
                     f"Tian's method (loop_force bench, {main.source('loop_force')}, and "
                     f"loop_buffer bench, {main.source('loop_buffer')}, from "
                     f"{literal(main.config.command)}).",
            "psrr": "Rejection of VDDA at VOUT against frequency with 10 pF behind 500 ohm. The "
                    "black marks are the rows' minimums (psrr bench, "
                    f"{self.origin('psrr')}).",
            "sample": "A kit NMOS switch closes onto 10 pF held at 0 V (sample bench, "
                      f"{self.origin('sample')}).",
        }
        for name in PLOT_NAMES:
            if name in self.plots:
                if name == "trim" and not self.model_trim.measured:
                    captions[name] += " The model's samples are not in the last run."
                text += figure_block(name, captions[name]) + "\n"
            else:
                text += f"No curve of {PLOT_TITLES[name]}: {self.absent[name]}.\n\n"
        text += (".. figure:: plots/layout_core.png\n\n"
                 f"   The drawn core, as {literal('make layout')} draws it.\n")
        return text

    def application(self):
        main = self.main
        text = ("Application notes\n-----------------\n\n"
                "Firmware trim\n~~~~~~~~~~~~~\n\n"
                "The output is meant to be proportional to absolute temperature, so one gain "
                "coefficient k, stored at a 27 C test, trims it:\n\n"
                "::\n\n"
                "   k = 3.0 mV/K x 300.15 K / VOUT(27 C)\n"
                "   T = k x VOUT / 3.0 mV/K - 273.15\n\n")
        curves = getattr(self, "temp_curves", {})
        if curves:
            rows = []
            for where, curve in curves.items():
                volts, gain, ends = trim_example(curve)
                rows.append([where, f"{volts:.4f}", f"{gain:.5f}", number(ends[-40.0]),
                             number(ends[125.0])])
            text += ("For example, with the nominal curves of the temp bench "
                     f"({self.origin('temp')}), no mismatch:\n\n")
            text += list_table(["Corner", "VOUT(27 C) (V)", "k", "error at -40 C (C)",
                                "error at 125 C (C)"], rows) + "\n"
        text += ("A constant ratio error (npn area, R2/R1) is proportional to the output and "
                 "the trim removes it. What remains is offset, mirror mismatch that moves with "
                 "temperature, and curvature, which the accuracy table above gives.\n\n")

        acquisition = self.get("sample.acquisition_us")
        text += "ADC acquisition\n~~~~~~~~~~~~~~~\n\n"
        if acquisition.measured:
            worst = max(acquisition.values, key=lambda value: value.value)
            text += (f"VOUT alone holds only a few picofarads, so a 10 pF sample that starts at "
                     f"0 V pulls it down and the buffer recovers by slewing. The ADC must allow an "
                     f"acquisition time of at least {number(worst.value)} us ({worst.where}, "
                     f"sample bench, {self.origin('sample')}) for the sample to come within "
                     f"0.4 mV.")
            dip = self.get("sample.vout_dip_v")
            overshoot = self.get("sample.overshoot_mv")
            if dip.measured and overshoot.measured:
                text += (f" On the way VOUT dips to {number(min(v.value for v in dip.values))} V "
                         f"and overshoots by up to "
                         f"{number(max(v.value for v in overshoot.values))} mV.")
            text += "\n\n"
        else:
            text += (f"The acquisition row is {acquisition.status_text()}, so no acquisition time "
                     f"can be given yet.\n\n")

        text += self.simulation()
        text += self.power_sequencing()
        text += self.vout_highest()

        without = self.runs[CROSSINGS].result("lshift.absent_enh_v")
        text += ("VOUT without VDDD\n~~~~~~~~~~~~~~~~~\n\n"
                 "With VDDA up and VDDD absent the level shifter settles to disabled, so the macro "
                 "draws only leakage")
        if without.measured:
            worst = max(without.values, key=lambda value: value.value)
            text += (f" (ENH at most {number(worst.value)} V, {worst.where}, "
                     f"{literal(self.runs[CROSSINGS].config.command)}, {without.source})")
        else:
            text += f" (row lshift_without_vddd {without.status_text()})"
        text += (". VOUT is not held then, because the hold switch is driven from VDDD, and it "
                 "floats at a few hundred millivolts (0.27 to 0.41 V in runs of an earlier "
                 "version of the circuit, DOGTS plan review, section Review of the first landing, "
                 "finding 13). No sign-off row covers this case. Firmware must not read VOUT "
                 "unless ready is high.\n")
        return text

    def simulation(self):
        crossings = self.runs[CROSSINGS]
        text = ("Simulating the macro\n~~~~~~~~~~~~~~~~~~~~\n\n"
                "The macro is a set of ngspice subcircuits on the kit's models, with no node "
                "shunts, and it takes the kit's npn13G2 with their self-heating. Disabled, its "
                "ordinary operating point converges. Enabled, with EN tied high, ngspice's "
                "ordinary operating point with ngspice's own options")
        parts = []
        for runs, row in ((self.main, "op_enabled"), (crossings, "crossing_op_enabled")):
            # Sign-off keeps no value of a row when one of its runs gives none, so the
            # figures come from what each corner's run printed.
            result = runs.result("op_enabled.error_mv", row=row)
            errors, failed, absent = {}, [], []
            for corner in runs.config.corners:
                folder = os.path.join(runs.spec, "op_enabled", folder_name(corner["name"]))
                if not os.path.isdir(folder):
                    absent.append(corner["name"])
                    continue
                error = printed_figures(folder).get("error_mv")
                if error is None:
                    failed.append(corner["name"])
                else:
                    errors[corner["name"]] = error
            found = []
            if errors:
                found.append(f"within {number(max(errors.values()))} mV at {', '.join(errors)}")
            if failed:
                found.append(f"no operating point at {', '.join(failed)}")
            if absent:
                found.append(f"not run at {', '.join(absent)}")
            parts.append(f"{literal(runs.config.command)}: {'; '.join(found)} (each run's log), "
                         f"row {row} {result.status}"
                         f"{', in the pending list' if result.pending else ''}")
        text += (" gives a VOUT close to the settled value where it converges (" +
                 "; ".join(parts) + "). It converges by gmin stepping, and that stepping can "
                 "fail on the way, after a not-a-number value of the npn13G2's self-heating "
                 "node, in a way that depends on the netlist around the macro. For an .op, .ac or "
                 ".noise with the sensor on, take the operating point from a transient of 40 us:"
                 "\n\n::\n\n   optran 0 0 0 10n 40u 0\n\n")
        drift = self.get("op_transient.drift_mv", unit="mV")
        if drift.measured:
            text += (f"VOUT then moves by at most {number(max(v.value for v in drift.values))} mV "
                     f"over the next 20 us (row op_transient_settled, op_transient bench, "
                     f"{self.origin('op_transient')}), and the psrr, loop and noise benches take "
                     f"their operating points this way. ")
        unpowered = self.get("op_unpowered.vddd_current_na", unit="nA")
        crossing = crossings.result("op_unpowered.vddd_current_na",
                                    row="crossing_unpowered_vddd_current")
        text += ("A transient that ramps VDDA from zero with VDDD up starts from the macro with "
                 "VDDA at 0 V")
        if unpowered.measured:
            text += (f", where VDDD draws at most "
                     f"{number(max(v.value for v in unpowered.values))} nA (row "
                     f"unpowered_vddd_current, EN low and high)")
        text += (". At sf and ff, 3.6 V and -40 C ngspice's ordinary operating point of that "
                 f"state fails (row crossing_unpowered_vddd_current {crossing.status}"
                 f"{', in the pending list' if crossing.pending else ''}); "
                 "start such a transient with a transient operating point "
                 "(``optran 0 0 0 10n 10u 0``) or with uic.\n\n")
        return text

    def power_sequencing(self):
        main = self.main
        text = ("Power sequencing\n~~~~~~~~~~~~~~~~\n\n"
                "VOUT is valid only while ready is high. On the vdet bench's 1 ms supply ramp "
                "ACK rises when VDDA crosses the detector's trip")
        trip = self.get("vdet.trip_rise_v")
        if trip.measured:
            low = min(value.value for value in trip.values)
            high = max(value.value for value in trip.values)
            text += f" ({number(low)} to {number(high)} V, {self.origin('vdet')})"
        text += (", before the ramp ends, and the ramping supply couples millivolts into "
                 "VOUT")
        coupling = self.get("vdet.vout_at_ack_mv", unit="mV")
        if coupling.measured:
            low = min(value.value for value in coupling.values)
            high = max(value.value for value in coupling.values)
            text += (f" ({number(low)} to {number(high)} mV from the final value when ACK rises "
                     f"on that ramp)")
        text += (".\n\nFirmware must therefore raise req only once VDDA has reached its final "
                 f"value, and at least {number(REQ_AFTER_RAMP_US)} us later. Where firmware cannot "
                 "see the supply, the system states the supply's rise time and firmware waits that "
                 f"long plus {number(REQ_AFTER_RAMP_US)} us from the start of the rise (for a "
                 f"{number(VDDA_RAMP_US)} us ramp, {number(VDDA_RAMP_US + REQ_AFTER_RAMP_US)} us). "
                 f"Sign-off checks this case with req raised {number(REQ_AFTER_RAMP_US)} us after "
                 f"the end of a {number(VDDA_RAMP_US)} us ramp")

        folders = main.folders("cosim")
        if not folders:
            text += (" in the whole-circuit run with the sequencer, which is not in the last "
                     "run.\n\n")
            return text

        for where, folder in folders:
            deck = os.path.join(folder, "run.sp")
            if not os.path.isfile(deck):
                raise DatasheetError(f"{deck} is missing, though sign-off kept the run's values")
            ramp, delay = cosim_ramp(deck)
            if abs(1e6 * ramp - VDDA_RAMP_US) > 1e-6 or abs(1e6 * delay - REQ_AFTER_RAMP_US) > 1e-6:
                raise DatasheetError(
                    f"{deck}: the cosim run ramps VDDA in {number(1e6 * ramp)} us and raises req "
                    f"{number(1e6 * delay)} us later, but scripts/datasheet.py states "
                    f"{number(VDDA_RAMP_US)} and {number(REQ_AFTER_RAMP_US)} us; set "
                    f"VDDA_RAMP_US and REQ_AFTER_RAMP_US to the run's values")

        error = self.get("cosim.error_ready_mv", unit="mV")
        early = self.get("cosim.error_early_mv", unit="mV")
        settle = self.get("cosim.early_settle_us", unit="us")
        text += f" (cosim bench, {self.origin('cosim')})"
        if error.measured:
            text += (f". When ready rises there, VOUT is at most "
                     f"{number(max(v.value for v in error.values))} mV from its final value")
            if error.row:
                text += f" (the row allows {error.row.limit} mV)"
        text += "."
        if early.measured:
            worst = max(early.values, key=lambda value: value.value)
            text += (f"\n\nThe same run also raises req while VDDA still ramps. ready then rises "
                     f"with VOUT up to {number(worst.value)} mV off ({worst.where})")
            if settle.measured:
                text += (f", and VOUT needs up to {number(max(v.value for v in settle.values))} us "
                         f"after the ramp ends to come within 0.4 mV")
            text += ", which is why firmware must wait."
        text += "\n\n"
        return text

    def vout_highest(self):
        main = self.main
        corners = [corner["name"] for corner in main.config.corners]
        curves = getattr(self, "temp_curves", {})
        settled = Result("Enabled and settled, -40 to 125 C", "temp.raw", MAIN, None,
                         "no limit" if curves else "not in the last run",
                         [Value(where, float(np.max(curve[1]))) for where, curve in curves.items()],
                         main.source("temp"), "V")
        results = [
            self.get("vdet.vout_max_disabled_v", "Disabled"),
            self.get("settle.vout_max_enable_v", "Enabled from disabled, every initial state"),
            settled,
            self.get("startup.vout_peak_v", "VDDA ramp of 10 us, EN high"),
            self.get("vdet.vout_max_ramp_v", "VDDA ramp of 1 ms, EN high"),
            self.get("vdet.vout_max_dip_v",
                     "VDDA dips of 20 us to 1.5 and 1.0 V and back, EN high"),
            self.get("vdet.vout_max_fall_v", "Slow VDDA fall to 1.9 V and back, EN high"),
        ]
        rows = []
        for result in results:
            cells = []
            for corner in corners:
                found = result.at(corner)
                cells.append(number(max(value.value for value in found)) if found
                             else "not in the last run")
            rows.append([result.label] + cells + [result.figure.split(".")[0], result.source])

        text = ("VOUT's highest value\n~~~~~~~~~~~~~~~~~~~~\n\n"
                "Firmware reads VOUT only while ready is high, but the ADC's input sees VOUT in "
                "every state. The table gives the highest VOUT in each state at every corner "
                f"(V, from {literal(main.config.command)}).\n\n")
        text += list_table(["State"] + corners + ["Bench", "Source"], rows) + "\n"
        shown = [(value, result.label) for result in results for value in result.values
                 if value.corner in corners]
        if shown:
            value, label = max(shown, key=lambda pair: pair[0].value)
            complete = all(result.at(corner) for result in results for corner in corners)
            text += (f"The highest of {'all' if complete else 'the values shown'} is "
                     f"{number(value.value)} V ({value.corner}, {label})")
            text += ".\n\n" if complete else ", and the missing states may be higher.\n\n"
        return text

    def core_and_crossings(self):
        core = self.runs[CORE]
        crossings = self.runs[CROSSINGS]
        text = ("Drawn core\n----------\n\n"
                "The core (the npn13G2 array, R1, R2, Re and the forcing amplifier) is drawn by "
                "a gdstk script over the kit's PCells, and its own configuration judges DRC, LVS "
                "and the slope of its output with the rest of the sensor as schematic.\n\n")
        text += self.core_checks(core)
        text += list_table(["Row", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status", "Source"],
                           characteristics_rows(core.all_results()),
                           literal(core.config.command)) + "\n"
        text += ("Crossings\n---------\n\n"
                 "Outside the three sign-off corners the whole circuit and the level shifter are "
                 "held at the crossings of process, supply and temperature where a case once "
                 "failed (schematic).\n\n")
        text += list_table(["Corner", "Process", "Passives", "VDDA (V)", "VDDD (V)",
                            "Temperature (C)"], corner_rows(crossings.config)) + "\n"
        text += list_table(["Row", "Values", "Unit", "Limit", "Status", "Source"],
                           range_rows(crossings.all_results()),
                           literal(crossings.config.command)) + "\n"

        others = [result for result in self.main.all_results()
                  if result.row.name not in self.shown]
        if others:
            text += ("Further rows of the main run\n----------------------------\n\n")
            text += list_table(["Row", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status",
                                "Source"],
                               characteristics_rows(others), literal(self.main.config.command))
        return text

    def core_checks(self, core):
        """DRC, LVS and area of the drawn core, from the run's report."""
        path = os.path.join(os.path.dirname(core.spec), "report.json")
        if not os.path.isfile(path):
            return f"The DRC, LVS and area of the core are not in the last run ({path}).\n\n"
        try:
            with open(path, encoding="utf-8") as handle:
                report = json.load(handle)
            checks = report["checks"]
            figures = report["figures"]
        except (ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        words = {"pass": "passed", "fail": "failed", "error": "could not run"}
        found = []
        for name in ("drc", "lvs"):
            if name in checks:
                status = checks[name].get("status")
                found.append(f"{name.upper()} {words.get(status, status)}")
        text = f"In {literal(core.config.command)} "
        text += " and ".join(found) if found else "no DRC or LVS check ran"
        area = figures.get(f"{CORE}.area_um2")
        if area is not None:
            text += f", and the core measures {area:,.0f} um2"
        return text + ".\n\n"

    def open_items(self):
        unmet = []
        for name, run in self.runs.items():
            for result in run.all_results():
                if not result.status.startswith("met"):
                    unmet.append([f"{literal(result.row.name)} ({name})", result.status_text()])
        text = "Unmet and pending\n-----------------\n\n"
        if unmet:
            text += ("These rows are not met in the last runs. A row that is pending carries the "
                     "reason from the pending list.\n\n")
            text += list_table(["Row", "Status"], unmet) + "\n"
        else:
            text += "Every row of the last runs is met.\n\n"
        if self.pending:
            text += "The pending list holds:\n\n"
            text += list_table(["Item", "Reason"], [[literal(key), reason]
                                                    for key, reason in self.pending])
        return text

    def run_list(self):
        rows = [[literal(run.config.command), literal(os.path.relpath(run.spec, self.root))]
                for run in self.runs.values()]
        text = "Sign-off runs\n-------------\n\n"
        text += list_table(["Run", "Read from"], rows)
        return text


# ---------------------------------------------------------------- main

def build(signoff_dir, runs_dir, root=ROOT):
    pending = read_pending(os.path.join(signoff_dir, "pending"))
    runs = {}
    for name in CONFIGS:
        config = load_config(os.path.join(signoff_dir, f"{name}.toml"), root)
        runs[name] = Run(config, os.path.join(runs_dir, name), pending)
    sheet = Datasheet(runs, pending, root)
    text = sheet.render()
    return text, sheet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=os.path.join(ROOT, "signoff"),
                        help="folder of the configurations and the pending list")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder of the sign-off runs")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    args = parser.parse_args(argv)

    try:
        text, sheet = build(args.signoff, args.runs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for run in sheet.runs.values():
        for note in run.notes:
            print(f"datasheet: note: {note}", file=sys.stderr)

    plots = os.path.join(os.path.dirname(os.path.abspath(args.out)), "plots")
    layout = os.path.join(plots, "layout_core.png")
    if not os.path.isfile(layout):
        print(f"datasheet: {layout} is missing; python3 scripts/layout_core.py --png draws it",
              file=sys.stderr)
        return 1
    for name in PLOT_NAMES:
        path = os.path.join(plots, f"datasheet_{name}.png")
        if name in sheet.plots:
            with open(path, "wb") as handle:
                handle.write(sheet.plots[name])
            if len(sheet.plots[name]) > PLOT_BYTES:
                print(f"datasheet: note: {path} is {len(sheet.plots[name])} bytes", file=sys.stderr)
        elif os.path.exists(path):
            os.remove(path)
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(args.out)} and {len(sheet.plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
