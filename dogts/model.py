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
GRID = np.arange(-40.0, 125.0 + 2.5, 5.0)
NOISE_BAND = (1.0, 10e3)

# fixture current at 27 C, near the loop's own
BRANCH_CURRENT = 5.14e-6
# rppd sheet resistance of each resistor corner over the typical one
SHEET_SCALE = {"typ": 1.0, "wcs": 260.0 / 285.0, "bcs": 260.0 / 234.0}

# output step for the amplifiers' gain, and the two reading times of each transient
STEP_V = 0.1
STEP_AT_US = 30.0
READ_AT_US = (29.0, 40.0)
READ_STEP_US = 0.1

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


@dataclass
class BlockPoint:
    """What the block runs give at one temperature, at the amplifiers' two output levels."""
    temp: float
    dvbe_equal: float           # Vbe(Q1) - Vbe(Q8 group) at equal currents
    r1_rppd: float
    r1_rsil: float
    r2: float
    current_a: float            # mirror branch into Q1
    current_b: float            # mirror branch into R1 and the Q8 group
    current_out: float          # mirror branch into R2
    vg: float
    core_va: float
    core_vb: float
    core_voutc: float
    force_error: tuple          # V(+) - V(-) of the forcing amplifier at each output level
    force_out: tuple
    buffer_in: tuple
    buffer_out: tuple


@dataclass
class Amplifier:
    """Vout = gain (V+ - V- + offset), fitted through two output levels."""
    gain: float
    offset: float

    @classmethod
    def from_error(cls, errors, outputs):
        gain = (outputs[1] - outputs[0]) / (errors[1] - errors[0])
        if not math.isfinite(gain) or gain <= 0:
            raise ModelError(f"forcing amplifier gain {gain:g} from errors {errors} and outputs {outputs}")
        return cls(gain, outputs[0] / gain - errors[0])

    @classmethod
    def from_follower(cls, inputs, outputs):
        follow = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
        if not math.isfinite(follow) or follow <= 0:
            raise ModelError(f"buffer follows its input by {follow:g}")
        # a follower that tracks to within the solver's accuracy has no measurable error term
        gain = follow / (1.0 - follow) if follow < 1.0 else math.inf
        return cls(gain, outputs[0] / follow - inputs[0])


class Parameters:
    """Block figures at three temperatures, each carried over temperature as a quadratic."""

    def __init__(self, points):
        points = sorted(points, key=lambda point: point.temp)
        temps = [point.temp for point in points]
        if len(points) != 3 or len(set(temps)) != 3:
            raise ModelError(f"three temperatures are needed, got {temps}")
        self.points = points
        self.temps = temps

        def fit(values):
            return quadratic(temps, values)

        # pair: ln(8 s) from the equal-current delta Vbe, s the saturation-current mismatch
        self.pair_log = fit([p.dvbe_equal / (emission(p.temp) * thermal_voltage(p.temp)) for p in points])

        self.r1_rppd = fit([p.r1_rppd for p in points])
        self.r1_rsil = fit([p.r1_rsil for p in points])
        self.r2 = fit([p.r2 for p in points])

        self.ratio_a = fit([p.current_a / p.current_b for p in points])
        self.ratio_out = fit([p.current_out / p.current_b for p in points])
        self.vg = fit([p.vg for p in points])

        force = [Amplifier.from_error(p.force_error, p.force_out) for p in points]
        buffer = [Amplifier.from_follower(p.buffer_in, p.buffer_out) for p in points]
        self.force_offset = fit([a.offset for a in force])
        self.force_inverse_gain = fit([1.0 / a.gain for a in force])
        self.buffer_offset = fit([a.offset for a in buffer])
        self.buffer_inverse_gain = fit([1.0 / a.gain for a in buffer])

    def resistor_coefficients(self, coefficients):
        """R(27 C), tc1 and tc2 of R(T) = R(27 C) (1 + tc1 dT + tc2 dT^2)."""
        return coefficients[0], coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]


class Model:
    """VOUT = Vos_buf + (R2/R1)(T) m(T) (dVbe(T) + Vos_force), with both loops' finite gain."""

    def __init__(self, parameters):
        self.p = parameters

    def delta_vbe(self, celsius):
        p = self.p
        ratio_a = evaluate(p.ratio_a, celsius)
        return emission(celsius) * thermal_voltage(celsius) * (evaluate(p.pair_log, celsius) + np.log(ratio_a))

    def r1(self, celsius):
        return evaluate(self.p.r1_rppd, celsius) + evaluate(self.p.r1_rsil, celsius)

    def force_error(self, celsius):
        """V(+) - V(-) that holds VG: the offset plus VG over the gain."""
        p = self.p
        return evaluate(p.force_inverse_gain, celsius) * evaluate(p.vg, celsius) - evaluate(p.force_offset, celsius)

    def branch_current(self, celsius):
        return (self.delta_vbe(celsius) + self.force_error(celsius)) / self.r1(celsius)

    def voutc(self, celsius):
        return evaluate(self.p.ratio_out, celsius) * self.branch_current(celsius) * evaluate(self.p.r2, celsius)

    def vout(self, celsius):
        p = self.p
        inverse_gain = evaluate(p.buffer_inverse_gain, celsius)
        return (self.voutc(celsius) + evaluate(p.buffer_offset, celsius)) / (1.0 + inverse_gain)

    def errors(self, grid=GRID):
        volts = self.vout(grid)
        return {"trim_error_c": measure.trimmed_error_c(grid, volts),
                "raw_error_c": measure.untrimmed_error_c(grid, volts),
                "raw_27_c": float(measure.reading_c(self.vout(TRIM_C)) - TRIM_C),
                "trim_ends_c": measure.trimmed_error_c(BLOCK_TEMPS, self.vout(np.array(BLOCK_TEMPS)))}


# ---------------------------------------------------------------- block runs

R1_RPPD = (("vb", "xcore.r1a"), ("xcore.r1b", "xcore.r1c"), ("xcore.r1d", "xcore.r1e"), ("xcore.r1f", "xcore.r1g"))
R1_RSIL = (("xcore.r1a", "xcore.r1b"), ("xcore.r1c", "xcore.r1d"), ("xcore.r1e", "xcore.r1f"), ("xcore.r1g", "xcore.nb"))

# one value at each of the two output levels of the dc sweep
MEASURES = {
    "dvbe_equal": "v(va) - v(xcore.nb)",
    "r1_rppd": "(" + " + ".join(f"v({a}) - v({b})" for a, b in R1_RPPD) + ") / v(nref)",
    "r1_rsil": "(" + " + ".join(f"v({a}) - v({b})" for a, b in R1_RSIL) + ") / v(nref)",
    "r2": "v(voutc) / v(nref)",
    "current_a": "i(vma)",
    "current_b": "i(vmb)",
    "current_out": "i(vmo)",
    "vg": "v(vg)",
    "core_va": "v(va)",
    "core_vb": "v(vb)",
    "core_voutc": "v(voutc)",
    "force_error": "v(fp) - v(fn)",
    "force_out": "v(fo)",
    "buffer_in": "v(bp)",
    "buffer_out": "v(bo)",
}
PAIRED = ("force_error", "force_out", "buffer_in", "buffer_out")

BLOCK_DECK = """* DOGTS model parameters from block runs
.include {header}
.include {netlist}

vdda vdda 0 pwl(0 0 5u {{vdd}})
vstep step 0 pwl(0 0 {step_at:g}u 0 {step_done:g}u {step:g})

* branch current, one volt per ampere, PTAT, rising with the supply
bref nref 0 v = {current:.6e}*(temper+273.15)/300.15*v(vdda)/{{vdd}}
rref nref 0 1

* core: the three branch currents forced, the amplifier idle
xcore va vb voutc vgc ibc 0 vdda 0 dogts_core
gia 0 va nref 0 1
gib 0 vb nref 0 1
gio 0 voutc nref 0 1
rvgc vgc 0 1g
rbias ibc 0 1g

* mirror: drains held at the core's voltages, VG from a diode-connected copy of one source
* on the reference current
xmir vg vcasp ma mb mo isu vdda 0 vdda 0 dogts_mirror
vma ma ma1 0
vmb mb mb1 0
vmo mo mo1 0
ema ma1 0 va 0 1
emb mb1 0 vb 0 1
emo mo1 0 voutc 0 1
xpref vg vg vdda vdda sg13_hv_pmos w=25e-6 l=10e-6
gref vg 0 nref 0 1
icasp vcasp 0 1u
isu isu 0 0.25u

* forcing amplifier: inputs at VA, output held at VG (and VG plus the step) by a shifted
* feedback, loaded by the three mirror gates; unloaded, it rang after the step at -40 C
xforce fp fn fo fib vdda vdda 0 dogts_opamp
ifib fib 0 1u
vnf fp fp0 dc 0 ac 0
efp fp0 0 va 0 1
bfn fn 0 v = v(fo) - v(vg) + v(va) - v(step)
cfo fo 0 1p

* buffer: follower with its input at the ideal output (and that plus the step), apart from
* the core, because a follower tied to VOUTC stalled the operating point at -40 C
xbuffer bp bo bo bib vdda vdda 0 dogts_opamp
ibib bib 0 1u
vnb bp bp0 dc 0 ac 0
bbp bp0 0 v = 3.0e-3*(temper+273.15) + v(step)
cload bo 0 10p

* Each temperature is a transient from zero with the supply ramped over 5 us, read before
* and after the step. Newton, gmin and source stepping and the transient op all failed at
* some temperatures: the extracted core's npn devices carry self-heating, and its dummies
* sit at zero current.
.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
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

* mirror on its operating point; the servo on VG holds branch B as the forcing loop does,
* so branch B's noise moves the other two branches
xmir vg vcasp ma mb mo isu vdda 0 vdda 0 dogts_mirror
vma ma va 0
vmb mb vb 0
vmo mo voutc 0
bvg vg 0 v = 'vdd - 1.2 + 1e8*(i(vmb) - {current:.6e})'
icasp vcasp 0 1u
isu isu 0 0.25u
hmo nmo 0 vmo 1
hma nma 0 vma 1

* forcing amplifier with its output near VG, by a fixed shift so that the servo's noise
* stays out of it
xforce fp fn fo fib vdda vdda 0 dogts_opamp
ifib fib 0 1u
vnf fp va dc 0 ac 0
bfn fn 0 v = v(fo) - {shift:.6f}
cfo fo 0 1p

* buffer as a follower at VOUTC
xbuffer bp bo bo bib vdda vdda 0 dogts_opamp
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


def block_deck(header, netlist, sheet="typ"):
    loops = []
    for celsius in BLOCK_TEMPS:
        loops += ["reset", f"set temp = {celsius:g}", f"tran {READ_STEP_US:g}u {READ_AT_US[1]:g}u uic",
                  f"linearize", "unlet value"]
        for name, expression in MEASURES.items():
            for index, read_at in enumerate(READ_AT_US):
                at = round(read_at / READ_STEP_US)
                loops.append("let value = " + re.sub(r"\b([vi]\([\w.]+\))", rf"\1[{at}]", expression))
                loops.append(f'echo "point {celsius:g} {index} {name} = $&value"')
    deck = BLOCK_DECK.format(header=header, netlist=netlist, current=BRANCH_CURRENT * SHEET_SCALE[sheet],
                             loops="\n".join(loops), step=STEP_V, step_at=STEP_AT_US, step_done=STEP_AT_US + 1)
    return deck


POINT_LINE = re.compile(r"^point (\S+) ([01]) (\w+) = (\S+)\s*$")
NOISE_LINE = re.compile(r"^noise (\w+) = (\S+)\s*$")


def parse_points(text):
    values = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line)
        if match:
            celsius, index, name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise ModelError(f"unreadable value in: {line}") from None
            if not math.isfinite(number):
                raise ModelError(f"non-finite value in: {line}")
            values[(float(celsius), int(index), name)] = number

    points = []
    for celsius in BLOCK_TEMPS:
        fields = {}
        for name in MEASURES:
            try:
                pair = tuple(values[(celsius, index, name)] for index in (0, 1))
            except KeyError:
                raise ModelError(f"the block run printed no {name} at {celsius:g} C") from None
            fields[name] = pair if name in PAIRED else pair[0]
        points.append(BlockPoint(temp=celsius, **fields))
    return points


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


def block_run(work, header, netlist, sheet):
    deck = prepared(work, "model_blocks.sp", block_deck(header, netlist, sheet))
    return parse_points(run_ngspice(deck, deck.with_suffix(".log")))


def noise_run(work, header, netlist, point):
    """Integrated noise of the amplifiers and mirror branches at the 27 C block point."""
    text = NOISE_DECK.format(header=header, netlist=netlist, va=point.core_va, vb=point.core_vb,
                             voutc=point.core_voutc, current=point.current_b, shift=point.vg - point.core_va,
                             low=NOISE_BAND[0], high=NOISE_BAND[1])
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


# ---------------------------------------------------------------- benches

def signoff_inputs():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_SEED", ""))
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; the model runs as a sign-off command bench") from None


def model_bench():
    header, netlist, work, sheet, seed = signoff_inputs()
    points = block_run(work, header, netlist, sheet)
    model = Model(Parameters(points))
    figures = model.errors()

    # noise has no mismatch, so only the nominal run takes it
    if not seed:
        point = next(point for point in points if point.temp == TRIM_C)
        noise = output_noise(model, noise_run(work, header, netlist, point))
        figures["noise_uv"] = 1e6 * noise
        figures["noise_c"] = noise / IDEAL_SLOPE
        for part in ("r1_rppd", "r1_rsil", "r2"):
            r27, tc1, _ = model.p.resistor_coefficients(getattr(model.p, part))
            figures[f"{part}_kohm"] = r27 / 1e3
            figures[f"{part}_tc1_ppm"] = tc1 * 1e6
    for celsius in BLOCK_TEMPS:
        figures[f"vout_{measure.point_label(celsius)}_v"] = float(model.vout(celsius))
    return figures


TEMP_BENCH_INCLUDE = re.compile(r"^\.include\s+\$ROOT/circuits/dogts_core\.spice\s*$", re.MULTILINE)


def agreement_bench():
    header, netlist, work, sheet, _ = signoff_inputs()
    work = pathlib.Path(work)
    points = block_run(work / "blocks", header, netlist, sheet)
    model = Model(Parameters(points))

    # the transistors' temp bench, with sign-off's models and cells in place of the deck's own
    source = (ROOT / "benches/temp.sp").read_text()
    if not TEMP_BENCH_INCLUDE.search(source):
        raise ModelError("benches/temp.sp no longer includes the core as expected")
    deck_text = TEMP_BENCH_INCLUDE.sub(f".include {header}\n.include {netlist}", source)
    deck_text = deck_text.replace("$ROOT", str(ROOT))
    deck = prepared(work / "temp", "temp.sp", deck_text)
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
                        help="model: trimmed and untrimmed error of this corner and sample; "
                             "agreement: largest difference from the transistors' temp bench")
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
