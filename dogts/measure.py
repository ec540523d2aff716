"""Slope, linearity and reading error of the sensor output over a temperature sweep."""

import argparse
import sys

import numpy as np

from dogts import rawfile

IDEAL_SLOPE = 3.0e-3
ZERO_CELSIUS = 273.15
TRIM_C = 27.0
SPAN_C = (-40.0, 125.0)
SPAN_TOLERANCE_C = 0.5
# a .dc temp sweep, or the plot that the temp bench gathers from its operating points
SWEEPS = ("temp-sweep", "temperature")


class MeasureError(ValueError):
    pass


def checked_sweep(temperature_c, volts, span=SPAN_C):
    """The sweep sorted by rising temperature, after the input checks."""
    temperature_c = np.asarray(temperature_c, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temperature_c.ndim != 1 or temperature_c.shape != volts.shape:
        raise MeasureError(f"temperature and voltage differ in shape "
                           f"({temperature_c.shape} and {volts.shape})")
    if len(temperature_c) < 3:
        raise MeasureError(f"{len(temperature_c)} points, at least 3 are needed")
    if not (np.all(np.isfinite(temperature_c)) and np.all(np.isfinite(volts))):
        raise MeasureError("the sweep contains NaN or infinite values")

    order = np.argsort(temperature_c, kind="stable")
    temperature_c, volts = temperature_c[order], volts[order]
    if np.any(np.diff(temperature_c) == 0):
        raise MeasureError("a temperature appears twice in the sweep")
    if span is not None:
        low, high = span
        if temperature_c[0] > low + SPAN_TOLERANCE_C or temperature_c[-1] < high - SPAN_TOLERANCE_C:
            raise MeasureError(f"the sweep runs from {temperature_c[0]:g} to "
                               f"{temperature_c[-1]:g} C and must cover {low:g} to {high:g} C")
    return temperature_c, volts


def fit_line(temperature_c, volts, span=SPAN_C):
    """Least-squares slope (V/C) and intercept (V at 0 C)."""
    t, v = checked_sweep(temperature_c, volts, span)
    t_mean, v_mean = t.mean(), v.mean()
    slope = np.sum((t - t_mean) * (v - v_mean)) / np.sum((t - t_mean) ** 2)
    intercept = v_mean - slope * t_mean
    return slope, intercept


def slope_mv_per_c(temperature_c, volts, span=SPAN_C):
    slope, _ = fit_line(temperature_c, volts, span)
    return 1e3 * slope


def residual_c(temperature_c, volts, span=SPAN_C):
    """Largest deviation from the best-fit line, in C."""
    t, v = checked_sweep(temperature_c, volts, span)
    slope, intercept = fit_line(t, v, span)
    if slope == 0:
        raise MeasureError("the output does not move with temperature")
    deviation = v - (slope * t + intercept)
    return np.max(np.abs(deviation)) / abs(slope)


def ideal_volts(temperature_c):
    return IDEAL_SLOPE * (np.asarray(temperature_c, dtype=float) + ZERO_CELSIUS)


def reading_c(volts):
    return np.asarray(volts, dtype=float) / IDEAL_SLOPE - ZERO_CELSIUS


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return values[np.argmax(np.abs(values))]


def untrimmed_error_c(temperature_c, volts, span=SPAN_C):
    """Signed worst of T_read - T against an ideal 3.0 mV/K output."""
    t, v = checked_sweep(temperature_c, volts, span)
    return worst(reading_c(v) - t)


def error_c(temperature_c, volts, span=SPAN_C):
    return abs(untrimmed_error_c(temperature_c, volts, span))


def trim_gain(temperature_c, volts, trim_c=TRIM_C, span=SPAN_C):
    """Gain that makes the reading exact at trim_c, from a linear interpolation."""
    t, v = checked_sweep(temperature_c, volts, span)
    if not t[0] <= trim_c <= t[-1]:
        raise MeasureError(f"the trim temperature {trim_c:g} C lies outside the sweep")
    volts_at_trim = np.interp(trim_c, t, v)
    if volts_at_trim <= 0:
        raise MeasureError(f"the output at {trim_c:g} C is {volts_at_trim:g} V")
    return ideal_volts(trim_c) / volts_at_trim


def trimmed_error_c(temperature_c, volts, trim_c=TRIM_C, span=SPAN_C):
    """Signed worst of T_read - T after a one-point gain trim at trim_c."""
    t, v = checked_sweep(temperature_c, volts, span)
    gain = trim_gain(t, v, trim_c, span)
    return worst(reading_c(gain * v) - t)


def error_at_c(temperature_c, volts, at_c=TRIM_C, span=SPAN_C):
    """T_read - T at one temperature of the sweep, before any trim."""
    t, v = checked_sweep(temperature_c, volts, span)
    matches = np.flatnonzero(np.abs(t - at_c) < 1e-6)
    if len(matches) != 1:
        raise MeasureError(f"the sweep has no point at {at_c:g} C")
    return float(reading_c(v[matches[0]]) - at_c)


def temperature_sweep(path, vector):
    for plot in rawfile.read(path):
        if plot.names[0] in SWEEPS:
            if plot.complex:
                raise MeasureError(f"{path}: the temperature sweep holds complex data")
            return plot.scale, plot.vector(vector)
    raise MeasureError(f"{path}: no plot has a temperature scale ({' or '.join(SWEEPS)})")


def temp_figures(path, vector):
    temperature_c, volts = temperature_sweep(path, vector)
    return {"slope_mv_per_c": slope_mv_per_c(temperature_c, volts),
            "residual_c": residual_c(temperature_c, volts),
            "error_c": error_c(temperature_c, volts)}


def point_label(celsius):
    """A temperature as part of a figure name: m40 for -40 C, 125 for 125 C."""
    return f"m{-celsius:g}" if celsius < 0 else f"{celsius:g}"


def mismatch_figures(path, vector):
    """Trimmed and untrimmed error of one mismatch sample, and its output at each point."""
    temperature_c, volts = temperature_sweep(path, vector)
    figures = {"trimmed_error_c": trimmed_error_c(temperature_c, volts),
               "untrimmed_error_c": error_at_c(temperature_c, volts)}
    for celsius, value in sorted(zip(temperature_c, volts)):
        figures[f"vout_{point_label(celsius)}_v"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dogts.measure", description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True)
    temp = benches.add_parser("temp", help="figures of a .dc temp sweep in an ngspice raw file")
    temp.add_argument("raw", help="raw file written by the temp bench")
    temp.add_argument("--vector", default="v(vout)", help="output vector (default v(vout))")
    mismatch = benches.add_parser("mismatch", help="trimmed and untrimmed error of a few points")
    mismatch.add_argument("raw", help="raw file written by the mismatch bench")
    mismatch.add_argument("--vector", default="v(vout)", help="output vector (default v(vout))")
    args = parser.parse_args(argv)
    measures = {"temp": temp_figures, "mismatch": mismatch_figures}

    # RawFileError and MeasureError are both ValueErrors
    try:
        figures = measures[args.bench](args.raw, args.vector)
    except (OSError, ValueError) as error:
        print(f"dogts.measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
