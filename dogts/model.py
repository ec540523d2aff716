"""DOGTS sensor model: output, reading error before and after the 27 C gain trim, and noise."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from dogts import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = measure.ZERO_CELSIUS
IDEAL_SLOPE = measure.IDEAL_SLOPE
TRIM_C = measure.TRIM_C

# npn13G2 emission coefficient and its temperature coefficient (VBIC nf, tnf, tnom)
NPN_NF = 1.018
NPN_TNF = 150e-6
NPN_TNOM = 27.0
PAIR_RATIO = 8

BLOCK_TEMPS = (-40.0, 27.0, 125.0)
ENDS = (-40.0, 125.0)
GRID = np.arange(-40.0, 125.0 + 2.5, 5.0)
NOISE_BAND = (1.0, 10e3)

# Each block transient follows benches/mismatch.sp (enabled at 4 us, read at 16 us)
READ_AT_US = 16.0
READ_STEP_US = 0.1
# largest time step: the steps that ran at every corner and sample (Design failures,
# Self-heating NaN at the enable); benches/mismatch.sp takes 20 ns
MAX_STEP_NS = 25

ROOT = pathlib.Path(__file__).resolve().parent.parent


class ModelError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, dtype=float) + ZERO_CELSIUS) / CHARGE


def emission(celsius):
    """The kit's nf(T)."""
    return NPN_NF * (1.0 + NPN_TNF * (np.asarray(celsius, dtype=float) - NPN_TNOM))


def quadratic(temps, values):
    """Coefficients (c0, c1, c2) of c0 + c1 dT + c2 dT^2 through three points, dT from 27 C."""
    dt = np.asarray(temps, dtype=float) - TRIM_C
    return np.linalg.solve(np.vander(dt, 3, increasing=True), np.asarray(values, dtype=float))


def evaluate(coefficients, celsius):
    dt = np.asarray(celsius, dtype=float) - TRIM_C
    return coefficients[0] + coefficients[1] * dt + coefficients[2] * dt ** 2


def trimmed_errors(temps, volts):
    """Reading error at each point after the one-point gain trim at 27 C."""
    temps = np.asarray(temps, dtype=float)
    gain = measure.trim_gain(temps, volts, span=None)
    return measure.reading_c(gain * np.asarray(volts, dtype=float)) - temps


@dataclass
class BlockPoint:
    """What the block run gives at one temperature."""
    temp: float
    pair_v: float               # Vbe(Q1) - Vbe(Q8 group) at the pair's own currents
    pair_a: float               # current into Q1
    pair_b: float               # current into R1 and the Q8 group
    r1_rppd: float
    r1_rsil: float
    r2: float
    current_a: float            # mirror branch into VA
    current_b: float            # mirror branch into VB
    current_out: float          # mirror branch into VOUTC
    vctl: float                 # the transconductor's gate, the forcing amplifier's output
    core_va: float
    core_vb: float
    core_voutc: float
    force_error: float          # V(+) - V(-) of the forcing amplifier, VA - VB, at its operating point
    buffer_in: float
    buffer_out: float
    buffer_current: float       # the buffer's input current, drawn from VOUTC


class Parameters:
    """Block figures at three temperatures, each carried over temperature as a quadratic."""

    def __init__(self, points):
        points = sorted(points, key=lambda point: point.temp)
        temps = [point.temp for point in points]
        if len(points) != 3 or len(set(temps)) != 3:
            raise ModelError(f"three temperatures are needed, got {temps}")
        for point in points:
            currents = (point.pair_a, point.pair_b, point.current_a, point.current_b, point.current_out)
            if min(currents) <= 0:
                raise ModelError(f"a branch current at {point.temp:g} C is not positive: {currents}")
        self.points = points
        self.temps = temps

        def fit(values):
            return quadratic(temps, values)

        # pair: ln(8 s) at equal currents, s the saturation-current mismatch
        self.pair_log = fit([p.pair_v / (emission(p.temp) * thermal_voltage(p.temp)) - math.log(p.pair_a / p.pair_b)
                             for p in points])

        self.r1_rppd = fit([p.r1_rppd for p in points])
        self.r1_rsil = fit([p.r1_rsil for p in points])
        self.r2 = fit([p.r2 for p in points])

        self.ratio_a = fit([p.current_a / p.current_b for p in points])
        self.ratio_out = fit([p.current_out / p.current_b for p in points])
        self.vctl = fit([p.vctl for p in points])

        # Each amplifier runs at its own operating point in the block run, so its input error
        # there (offset plus output over gain) is read directly.
        self.force_error = fit([p.force_error for p in points])
        self.buffer_error = fit([p.buffer_out - p.buffer_in for p in points])
        self.buffer_current = fit([p.buffer_current for p in points])

    def resistor_coefficients(self, coefficients):
        """R(27 C), tc1 and tc2 of R(T) = R(27 C) (1 + tc1 dT + tc2 dT^2)."""
        return coefficients[0], coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]


class Model:
    """VOUT = R2(T) (m(T) (dVbe(T) - e_force(T)) / R1(T) - I_buf(T)) + e_buf(T)."""

    def __init__(self, parameters):
        self.p = parameters

    def delta_vbe(self, celsius):
        p = self.p
        ratio_a = evaluate(p.ratio_a, celsius)
        return emission(celsius) * thermal_voltage(celsius) * (evaluate(p.pair_log, celsius) + np.log(ratio_a))

    def r1(self, celsius):
        return evaluate(self.p.r1_rppd, celsius) + evaluate(self.p.r1_rsil, celsius)

    def force_error(self, celsius):
        """VA - VB that holds the transconductor's gate."""
        return evaluate(self.p.force_error, celsius)

    def branch_current(self, celsius):
        return (self.delta_vbe(celsius) - self.force_error(celsius)) / self.r1(celsius)

    def voutc(self, celsius):
        p = self.p
        current = evaluate(p.ratio_out, celsius) * self.branch_current(celsius) - evaluate(p.buffer_current, celsius)
        return current * evaluate(p.r2, celsius)

    def vout(self, celsius):
        return self.voutc(celsius) + evaluate(self.p.buffer_error, celsius)

    def errors(self, grid=GRID):
        volts = self.vout(grid)
        return {"trim_error_c": measure.trimmed_error_c(grid, volts),
                "raw_error_c": measure.untrimmed_error_c(grid, volts),
                "raw_27_c": float(measure.reading_c(self.vout(TRIM_C)) - TRIM_C),
                "trim_ends_c": measure.trimmed_error_c(BLOCK_TEMPS, self.vout(np.array(BLOCK_TEMPS)))}

    def error_curves(self, grid=GRID):
        """Reading error over the grid after and before the trim."""
        volts = self.vout(grid)
        return trimmed_errors(grid, volts), measure.reading_c(volts) - grid


# ---------------------------------------------------------------- block runs

# Each block's nets in the fixtures where they differ from dogts_top's own
FIXTURE_NETS = {
    "xmir": {"vctl": "mirror_vctl", "va": "mirror_a", "vb": "mirror_b", "voutc": "mirror_out"},
    "xbuf": {"voutc": "buffer_in", "vout": "buffer_out"},
}
COMMON_NETS = {"vout": "buffer_out", "vss": "0"}
FIXTURE_PORTS = {"xcore": ("va", "vb", "voutc", "vctl"), "xmir": ("vctl", "va", "vb", "voutc"),
                 "xbuf": ("voutc", "vout")}
TOP_PORTS = ("vdda", "vddd", "vss", "en", "ack", "vout")

# the mirror's branch A source, drawn after the core in dogts_top's order
DRAWN_DEVICE = "n.xmir.xpa.nsg13_hv_pmos"

R1_RPPD = (("vb", "xcore.r1a"), ("xcore.r1b", "xcore.r1c"), ("xcore.r1d", "xcore.r1e"), ("xcore.r1f", "xcore.r1g"))
R1_RSIL = (("xcore.r1a", "xcore.r1b"), ("xcore.r1c", "xcore.r1d"), ("xcore.r1e", "xcore.r1f"), ("xcore.r1g", "xcore.nb"))

MEASURES = {
    "pair_v": "v(va) - v(xcore.nb)",
    "pair_a": "i(vqa)",
    "pair_b": "i(vqb)",
    "r1_rppd": "(" + " + ".join(f"v({a}) - v({b})" for a, b in R1_RPPD) + ") / i(vqb)",
    "r1_rsil": "(" + " + ".join(f"v({a}) - v({b})" for a, b in R1_RSIL) + ") / i(vqb)",
    "r2": "v(voutc) / i(vqo)",
    "current_a": "i(vma)",
    "current_b": "i(vmb)",
    "current_out": "i(vmo)",
    "vctl": "v(vctl)",
    "core_va": "v(va)",
    "core_vb": "v(vb)",
    "core_voutc": "v(voutc)",
    "force_error": "v(va) - v(vb)",
    "buffer_in": "v(buffer_in)",
    "buffer_out": "v(buffer_out)",
    "buffer_current": "i(vbi)",
}

BLOCK_DECK = """* DOGTS model parameters from block runs
.include {header}
.include {netlist}

* Every instance of dogts_top in its order, and nothing ahead of them that draws, so that
* this run draws exactly the mismatch of the whole circuit in the same sample.
{blocks}

vdda vdda 0 pwl(0 0 2u {{vdd}})
vddd vddd 0 pwl(0 0 1u {{vddd}})
ven enp 0 pwl(0 0 4u 0 4.001u {{vddd}})
ren enp en 2k

* mirror: drains held at the core's voltages, its control the forcing amplifier's output,
* which it loads as in the whole circuit
vma mirror_a ma1 0
vmb mirror_b mb1 0
vmo mirror_out mo1 0
ema ma1 0 va 0 1
emb mb1 0 vb 0 1
emo mo1 0 voutc 0 1
vctl vctl mirror_vctl 0

* core: each branch current copied in, so the pair, R1, R2 and the forcing amplifier sit
* at the loop's own current
fqa 0 qa vma 1
fqb 0 qb vmb 1
fqo 0 qo vmo 1
vqa qa va 0
vqb qb vb 0
vqo qo voutc 0

* buffer: a follower at VOUTC into the ADC's input
ebp buffer_drive 0 voutc 0 1
vbi buffer_drive buffer_in 0
rsw buffer_out vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
set numdgt=12
let drawn_mv = 1000*@{drawn}[delvto]
print drawn_mv
{loops}
.endc
.end
"""

NOISE_DECK = """* DOGTS model noise of the blocks at 27 C
.include {header}
.include {netlist}

vdda vdda 0 {{vdd}}
vva va 0 {va:.6f}
vvb vb 0 {vb:.6f}
vvo voutc 0 {voutc:.6f}

* mirror on its operating point; the servo on its control holds branch B as the forcing
* loop does, so branch B's noise moves the other two branches
xmir vctl vcasp ma mb mo isu vdda 0 vdda 0 dogts_mirror
vma ma va 0
vmb mb vb 0
vmo mo voutc 0
bvc vctl 0 v = '{vctl:.6f} - 1e8*(i(vmb) - {current:.6e})'
icasp vcasp 0 1u
isu isu 0 0.25u
hmo nmo 0 vmo 1
hma nma 0 vma 1

* forcing amplifier with its output near its own level, by a fixed shift so that the
* servo's noise stays out of it
xforce fp fn fo fib vdda vdda vdda 0 dogts_opamp
ifib fib 0 1u
vnf fp va dc 0 ac 0
bfn fn 0 v = v(fo) - {shift:.6f}
cfo fo 0 1p

* buffer as a follower at VOUTC
xbuffer bp bo bo bib vdda vdda vdda 0 dogts_opamp
ibib bib 0 1u
vnb bp 0 dc {voutc:.6f} ac 0

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
set temp = 27
noise v(fo) vnf dec 10 {low:g} {high:g}
echo "noise force_v = $&onoise_total"
noise v(bo) vnb dec 10 {low:g} {high:g}
echo "noise buffer_v = $&onoise_total"
noise v(nmo) vnf dec 10 {low:g} {high:g}
echo "noise mirror_out_a = $&onoise_total"
noise v(nma) vnf dec 10 {low:g} {high:g}
echo "noise mirror_a_a = $&onoise_total"
.endc
.end
"""


def top_instances(text):
    """dogts_top's instance lines in netlist order, as (name, nets, rest)."""
    match = re.search(r"^\.subckt\s+dogts_top\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError("circuits/dogts_top.spice holds no subcircuit dogts_top")
    if tuple(match.group(1).split()) != TOP_PORTS:
        raise ModelError(f"dogts_top's ports are {match.group(1).split()}, the fixtures expect {list(TOP_PORTS)}")

    lines = []
    for line in match.group(2).splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    instances = []
    for line in lines:
        if not line.lower().startswith("x"):
            raise ModelError(f"dogts_top holds a line that the fixtures cannot place: {line}")
        tokens = line.split()
        plain = [token for token in tokens[1:] if "=" not in token]
        keywords = [token for token in tokens[1:] if "=" in token]
        if len(plain) < 2:
            raise ModelError(f"dogts_top: cannot read the instance {line}")
        instances.append((tokens[0].lower(), [net.lower() for net in plain[:-1]], " ".join([plain[-1]] + keywords)))
    return instances


def block_lines(text):
    """dogts_top's instances with the fixtures' nets, in dogts_top's order."""
    instances = top_instances(text)
    names = [name for name, _, _ in instances]
    for name, ports in FIXTURE_PORTS.items():
        if name not in names:
            raise ModelError(f"dogts_top has no instance {name}")
        nets = instances[names.index(name)][1]
        missing = [port for port in ports if port not in nets]
        if missing:
            raise ModelError(f"{name} in dogts_top is not on {', '.join(missing)}")
    lines = []
    for name, nets, rest in instances:
        renames = dict(COMMON_NETS, **FIXTURE_NETS.get(name, {}))
        lines.append(" ".join([name] + [renames.get(net, net) for net in nets] + [rest]))
    return "\n".join(lines)


def sheet_cases(header):
    """alterparam lines of each resistor sheet at its 3 sigma value, from the kit's libraries."""
    match = re.search(r"^\.lib\s+(\S*cornerRES\.lib)\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError("the header names no resistor corner (cornerRES.lib)")
    corner_lib = pathlib.Path(match.group(1))
    section = re.search(rf"^\.lib\s+{re.escape(match.group(2))}\s*$(.*?)^\.endl", corner_lib.read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise ModelError(f"{corner_lib} has no section {match.group(2)}")
    stat = (corner_lib.parent / "resistors_stat.lib").read_text()
    sigmas_at = re.search(r"^\.param\s+num_sigmas\s*=\s*(\S+)", stat, re.MULTILINE)
    if not sigmas_at:
        raise ModelError("resistors_stat.lib sets no num_sigmas")

    cases = {}
    for sheet in ("rsil", "rppd"):
        value = re.search(rf"^\s*\.param\s+rsh_{sheet}\s*=\s*(\S+)", section.group(1), re.MULTILINE)
        spread = re.search(rf"mc_rsh_{sheet}\s*=\s*'gauss\(\w+,\s*([0-9.eE+-]+),\s*num_sigmas\)'", stat)
        if not value or not spread:
            raise ModelError(f"no sheet resistance or spread of {sheet} in the kit's libraries")
        sheet_value = float(value.group(1))
        sigma = float(spread.group(1)) / float(sigmas_at.group(1))
        cases[sheet] = {"nominal": sheet_value, "shifted": sheet_value * (1 + 3 * sigma), "sigma": sigma}
    return cases


def block_deck(header, netlist, sheets=None):
    """The block deck; sheets adds the runs with each sheet resistance at 3 sigma."""
    runs = [("nominal", [])]
    if sheets:
        for sheet, case in sheets.items():
            others = [f"alterparam rsh_{other} = {value['nominal']:.6g}" for other, value in sheets.items()
                      if other != sheet]
            runs.append((sheet, others + [f"alterparam rsh_{sheet} = {case['shifted']:.6g}"]))

    loops = []
    at = round(READ_AT_US / READ_STEP_US)
    for run, alterations in runs:
        loops += alterations
        for celsius in BLOCK_TEMPS:
            loops += ["reset", f"set temp = {celsius:g}",
                      f"tran {READ_STEP_US:g}u {READ_AT_US:g}u 0 {MAX_STEP_NS:g}n uic", "linearize"]
            for name, expression in MEASURES.items():
                vector = f"{run}_{measure.point_label(celsius)}_{name}"
                loops.append(f"let {vector} = " + re.sub(r"\b([vi]\([\w.]+\))", rf"\1[{at}]", expression))
                loops.append(f"print {vector}")
    blocks = block_lines((ROOT / "circuits/dogts_top.spice").read_text())
    return BLOCK_DECK.format(header=header, netlist=netlist, blocks=blocks, drawn=DRAWN_DEVICE,
                             loops="\n".join(loops))


POINT_LINE = re.compile(r"^([a-z]+)_(m?\d+)_(\w+) = (\S+)\s*$")
NOISE_LINE = re.compile(r"^noise (\w+) = (\S+)\s*$")
DRAWN_LINE = re.compile(r"^drawn_mv = (\S+)\s*$", re.MULTILINE)
LABELS = {measure.point_label(celsius): celsius for celsius in BLOCK_TEMPS}


def parse_points(text, run="nominal"):
    values = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line)
        if match and match.group(1) == run and match.group(2) in LABELS:
            _, label, name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise ModelError(f"unreadable value in: {line}") from None
            if not math.isfinite(number):
                raise ModelError(f"non-finite value in: {line}")
            values[(LABELS[label], name)] = number

    points = []
    for celsius in BLOCK_TEMPS:
        fields = {}
        for name in MEASURES:
            try:
                fields[name] = values[(celsius, name)]
            except KeyError:
                raise ModelError(f"the block run printed no {name} at {celsius:g} C ({run})") from None
        points.append(BlockPoint(temp=celsius, **fields))
    return points


def parse_drawn(text, where):
    """The drawn threshold shift of DRAWN_DEVICE in mV, as a run printed it."""
    found = DRAWN_LINE.findall(text)
    if len(found) != 1:
        raise ModelError(f"the {where} printed {len(found)} drawn figures, one is expected")
    try:
        return float(found[0])
    except ValueError:
        raise ModelError(f"the {where} printed an unreadable drawn figure: {found[0]}") from None


def parse_noise(text):
    noise = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line)
        if match:
            noise[match.group(1)] = float(match.group(2))
    missing = {"force_v", "buffer_v", "mirror_out_a", "mirror_a_a"} - set(noise)
    if missing:
        raise ModelError(f"the noise run printed no {', '.join(sorted(missing))}")
    return noise


def run_ngspice(deck_path, log_path):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, env=environment,
                            capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode}; see {log_path}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"^Error|timestep too small", line, re.IGNORECASE):
            raise ModelError(f"ngspice: {line.strip()}; see {log_path}")
    return result.stdout


def prepared(work, name, text):
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if spiceinit.exists():
        (work / ".spiceinit").write_text(spiceinit.read_text())
    deck = work / name
    deck.write_text(text)
    return deck


def block_run(work, header, netlist, sheets=None):
    """Block points of each run and the drawn figure of DRAWN_DEVICE."""
    deck = prepared(work, "model_blocks.sp", block_deck(header, netlist, sheets))
    text = run_ngspice(deck, deck.with_suffix(".log"))
    runs = {run: parse_points(text, run) for run in ["nominal"] + list(sheets or {})}
    return runs, parse_drawn(text, "block run")


def noise_run(work, header, netlist, point):
    """Integrated noise of the amplifiers and mirror branches at the 27 C block point."""
    text = NOISE_DECK.format(header=header, netlist=netlist, va=point.core_va, vb=point.core_vb,
                             voutc=point.core_voutc, vctl=point.vctl, current=point.current_b,
                             shift=point.vctl - point.core_va, low=NOISE_BAND[0], high=NOISE_BAND[1])
    deck = prepared(work, "model_noise.sp", text)
    return parse_noise(run_ngspice(deck, deck.with_suffix(".log")))


# ---------------------------------------------------------------- noise

def output_noise(model, noise, celsius=TRIM_C):
    """Output noise (V rms) over NOISE_BAND from the blocks' integrated noise.

    The forcing loop holds branch B, so the mirror's noise shows in the other two
    branches: branch A moves delta Vbe, the output branch drives R2 directly.
    """
    kt4 = 4 * BOLTZMANN * (celsius + ZERO_CELSIUS)
    band = NOISE_BAND[1] - NOISE_BAND[0]
    p = model.p
    r1 = float(model.r1(celsius))
    r2 = float(evaluate(p.r2, celsius))
    current = float(model.branch_current(celsius))
    gain = float(evaluate(p.ratio_out, celsius)) * r2 / r1
    vt = float(emission(celsius) * thermal_voltage(celsius))

    pair_shot = vt * math.sqrt(2 * CHARGE * band / current) * math.sqrt(2)
    core_input = math.sqrt(noise["force_v"] ** 2 + kt4 * r1 * band + pair_shot ** 2
                           + (vt / current * noise["mirror_a_a"]) ** 2)
    return math.sqrt((gain * core_input) ** 2 + (r2 * noise["mirror_out_a"]) ** 2
                     + kt4 * r2 * band + noise["buffer_v"] ** 2)


# ---------------------------------------------------------------- whole circuit

CORE_INCLUDE = re.compile(r"^\.include\s+\$ROOT/circuits/dogts_core\.spice\s*$", re.MULTILINE)


def with_signoff_cells(path, header, netlist):
    """A bench deck with sign-off's models and cells in place of its own core."""
    source = path.read_text()
    if not CORE_INCLUDE.search(source):
        raise ModelError(f"{path.relative_to(ROOT)} no longer includes the core as expected")
    text = CORE_INCLUDE.sub(f".include {header}\n.include {netlist}", source)
    return text.replace("$ROOT", str(ROOT))


def circuit_run(work, header, netlist):
    """The whole circuit of benches/mismatch.sp: its figures and its drawn figure."""
    deck = prepared(work, "mismatch.sp", with_signoff_cells(ROOT / "benches/mismatch.sp", header, netlist))
    text = run_ngspice(deck, deck.with_suffix(".log"))
    temperature, volts = measure.temperature_sweep(deck.parent / "mismatch.raw", "vout")
    temperature, volts = measure.checked_sweep(temperature, volts)
    if not np.allclose(temperature, BLOCK_TEMPS):
        raise ModelError(f"benches/mismatch.sp reads {list(temperature)} C, the model compares at {BLOCK_TEMPS}")
    return temperature, volts, parse_drawn(text, "whole circuit")


def comparison(model, temperature, volts):
    """The model's trimmed error at -40 and 125 C less the transistors', at each end."""
    ours = trimmed_errors(temperature, model.vout(temperature))
    theirs = trimmed_errors(temperature, volts)
    figures = {}
    for celsius in ENDS:
        index = int(np.flatnonzero(temperature == celsius)[0])
        figures[f"trim_difference_{measure.point_label(celsius)}_c"] = float(ours[index] - theirs[index])
    figures["trim_difference_c"] = float(measure.worst(list(figures.values())))
    return figures


def sheet_shares(nominal, shifted):
    """Change of the reading error over the grid for each sheet at 3 sigma, and both drawn apart."""
    trim_nominal, raw_nominal = nominal.error_curves()
    figures, trim_changes, raw_changes = {}, [], []
    for sheet, model in shifted.items():
        trim, raw = model.error_curves()
        trim_changes.append(trim - trim_nominal)
        raw_changes.append(raw - raw_nominal)
        figures[f"trim_sheet_{sheet}_c"] = float(measure.worst(trim_changes[-1]))
        figures[f"raw_sheet_{sheet}_c"] = float(measure.worst(raw_changes[-1]))
    # the kit draws the two sheets independently, so their 3 sigma add as squares
    figures["trim_sheet_c"] = float(np.max(np.sqrt(np.sum(np.square(trim_changes), axis=0))))
    figures["raw_sheet_c"] = float(np.max(np.sqrt(np.sum(np.square(raw_changes), axis=0))))
    return figures


# ---------------------------------------------------------------- benches

def signoff_inputs():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                os.environ.get("SIGNOFF_SEED", ""))
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; the model runs as a sign-off command bench") from None


def model_bench():
    header, netlist, work, seed = signoff_inputs()
    work = pathlib.Path(work)

    # the sheet spread and the noise have no mismatch, so only the nominal run takes them
    sheets = None if seed else sheet_cases(pathlib.Path(header).read_text())
    runs, drawn_blocks = block_run(work / "blocks", header, netlist, sheets)
    model = Model(Parameters(runs["nominal"]))
    figures = model.errors()
    if sheets:
        figures.update(sheet_shares(model, {sheet: Model(Parameters(runs[sheet])) for sheet in sheets}))
        point = next(point for point in runs["nominal"] if point.temp == TRIM_C)
        noise = output_noise(model, noise_run(work / "noise", header, netlist, point))
        figures["noise_uv"] = 1e6 * noise
        figures["noise_c"] = noise / IDEAL_SLOPE
        for part in ("r1_rppd", "r1_rsil", "r2"):
            r27, tc1, _ = model.p.resistor_coefficients(getattr(model.p, part))
            figures[f"{part}_kohm"] = r27 / 1e3
            figures[f"{part}_tc1_ppm"] = tc1 * 1e6
    for celsius in BLOCK_TEMPS:
        figures[f"vout_{measure.point_label(celsius)}_v"] = float(model.vout(celsius))

    # the whole circuit of the same sample
    temperature, volts, drawn_circuit = circuit_run(work / "circuit", header, netlist)
    figures["drawn_blocks_mv"] = drawn_blocks
    figures["drawn_circuit_mv"] = drawn_circuit
    if abs(drawn_blocks - drawn_circuit) > 1e-6:
        raise ModelError(f"the block run drew {drawn_blocks} mV and the whole circuit {drawn_circuit} mV "
                         f"for {DRAWN_DEVICE}; the two runs are not the same sample")
    figures["trimmed_error_c"] = float(measure.trimmed_error_c(temperature, volts))
    figures["untrimmed_error_c"] = float(measure.error_at_c(temperature, volts))
    figures.update(comparison(model, temperature, volts))
    return figures


def agreement_bench():
    header, netlist, work, _ = signoff_inputs()
    work = pathlib.Path(work)
    runs, _ = block_run(work / "blocks", header, netlist)
    model = Model(Parameters(runs["nominal"]))

    # the transistors' temp bench, with sign-off's models and cells in place of the deck's own
    deck = prepared(work / "temp", "temp.sp", with_signoff_cells(ROOT / "benches/temp.sp", header, netlist))
    run_ngspice(deck, deck.with_suffix(".log"))
    temperature, volts = measure.temperature_sweep(deck.parent / "temp.raw", "vout")
    temperature, volts = measure.checked_sweep(temperature, volts)

    difference = (model.vout(temperature) - volts) / IDEAL_SLOPE
    worst = int(np.argmax(np.abs(difference)))
    return {"max_c": float(np.abs(difference[worst])), "worst_at_c": float(temperature[worst]),
            "mean_c": float(np.mean(difference))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dogts.model", description=__doc__)
    parser.add_argument("bench", choices=("model", "agreement"),
                        help="model: the model's errors of this corner and sample, the whole circuit's "
                             "and their difference; agreement: largest difference from the transistors' "
                             "temp bench")
    args = parser.parse_args(argv)
    try:
        figures = model_bench() if args.bench == "model" else agreement_bench()
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"dogts.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
