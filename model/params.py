#!/usr/bin/env python3
"""Parameter file of the real-number model at one corner and temperature.

python3 model/params.py --corner tt --temp 25 --out build/model/tt_25/params.txt
python3 model/params.py --corner tt --temp 0 --measured build/model/tt/measured_0.txt --out ...

Every figure is measured (from model/blocks.py at the corner and temperature), typed from a
project datasheet, stated by the specification, or assumed where no bench measures it yet, and the
file says which beside each value. Figures derived from others (the CTLE's poles and zeros) name
what they were fitted to.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CORNERS = {"tt": 25, "ss": 110, "ff": 0}
UI_PS = 1e12 / 14e9

README = "README, Results"
CTLE_FIGURES = "docs/ctle.md, Figures"
CTLE_CIRCUIT = "docs/ctle.md, Circuit"
CTLE_LIMITS = "docs/ctle.md, Limits of use"
DFE_FIGURES = "docs/dfe.md, Figures"
DFE_OPEN = "docs/dfe.md, Not met and open"
TX_FIGURES = "docs/tx_backend.md, Figures"
STROBE_FIGURES = "docs/strobe.md, Figures"
LANE_TRAINING = "docs/lane.md, Trained codes"
CHANNELS = "docs/channels.md, DRAM pin"
SOURCES = "docs/channels.md, Sources"
CONVENTIONS = "docs/conventions.md, Corners and parameters"
SPECIFICATION = "the specification's model row"


class ParamsError(Exception):
    pass


def figure(value, kind, source, note=""):
    return {"value": value, "kind": kind, "source": source, "note": note}


# per corner: {name: {temperature or None: (value, source)}}; None holds at every temperature
TYPED = {
    "vddq": {"tt": {None: (0.70, CONVENTIONS)}, "ss": {None: (0.665, CONVENTIONS)}, "ff": {None: (0.735, CONVENTIONS)}},
    "rs": {"tt": {None: (1.0, CONVENTIONS)}, "ss": {None: (1.2, CONVENTIONS)}, "ff": {None: (0.8, CONVENTIONS)}},
    "cs": {"tt": {None: (1.0, CONVENTIONS)}, "ss": {None: (1.2, CONVENTIONS)}, "ff": {None: (0.8, CONVENTIONS)}},

    # transmit back end (txdrv bench)
    "tx_r_ohm": {"tt": {25: (40.0, TX_FIGURES)}, "ss": {110: (50.6, TX_FIGURES)}, "ff": {0: (31.8, TX_FIGURES)}},
    "tx_edge_ps": {"tt": {25: (8.25, TX_FIGURES)}, "ss": {110: (12.35, TX_FIGURES)}, "ff": {0: (5.65, TX_FIGURES)}},
    "ffe_step1_pct": {"tt": {25: (8.0, TX_FIGURES)}, "ss": {110: (8.0, TX_FIGURES)}, "ff": {0: (7.9, TX_FIGURES)}},
    "ffe_step2_pct": {"tt": {25: (16.1, TX_FIGURES)}, "ss": {110: (16.1, TX_FIGURES)}, "ff": {0: (16.0, TX_FIGURES)}},
    "ffe_step3_pct": {"tt": {25: (24.3, TX_FIGURES)}, "ss": {110: (24.3, TX_FIGURES)}, "ff": {0: (24.2, TX_FIGURES)}},
    "odt_r_ohm": {"tt": {25: (61.0, TX_FIGURES)}, "ss": {110: (78.7, TX_FIGURES)}, "ff": {0: (47.9, TX_FIGURES)}},

    # ctle (ctle bench; boost_top and boost_low at 0.15 fF from the results table)
    "ctle_gain0_db": {"tt": {25: (2.10, CTLE_FIGURES)}, "ss": {110: (1.10, CTLE_FIGURES)}, "ff": {0: (2.37, CTLE_FIGURES)}},
    "ctle_gain1_db": {"tt": {25: (0.01, CTLE_FIGURES)}, "ss": {110: (-0.80, CTLE_FIGURES)}, "ff": {0: (0.20, CTLE_FIGURES)}},
    "ctle_gain2_db": {"tt": {25: (-3.85, CTLE_FIGURES)}, "ss": {110: (-4.05, CTLE_FIGURES)}, "ff": {0: (-3.88, CTLE_FIGURES)}},
    "ctle_boost0_db": {"tt": {25: (-0.27, README)}, "ss": {110: (-0.43, README)}, "ff": {0: (-0.16, README)}},
    "ctle_boost1_db": {"tt": {25: (4.28, CTLE_FIGURES)}, "ss": {110: (3.40, CTLE_FIGURES)}, "ff": {0: (5.01, CTLE_FIGURES)}},
    "ctle_boost2_db": {"tt": {25: (8.42, README), 0: (8.68, CTLE_FIGURES), 110: (7.74, CTLE_FIGURES)},
                       "ss": {110: (6.85, README), 0: (7.68, CTLE_FIGURES)},
                       "ff": {0: (9.44, README), 110: (8.39, CTLE_FIGURES)}},
    "ctle_peak2_db": {"tt": {25: (10.2, CTLE_FIGURES)}, "ss": {110: (8.1, CTLE_FIGURES)}, "ff": {0: (11.4, CTLE_FIGURES)}},
    "ctle_peak2_ghz": {"tt": {25: (14.2, CTLE_FIGURES)}, "ss": {110: (12.6, CTLE_FIGURES)}, "ff": {0: (15.9, CTLE_FIGURES)}},
    "ctle_limit_v": {"tt": {None: (0.36, CTLE_LIMITS)}, "ss": {None: (0.36, CTLE_LIMITS)}, "ff": {None: (0.36, CTLE_LIMITS)}},
    "ctle_in_c_ff": {"tt": {None: (3.7, "docs/ctle.md, Ports")}, "ss": {None: (3.7, "docs/ctle.md, Ports")},
                     "ff": {None: (3.7, "docs/ctle.md, Ports")}},
    "vref_low_of_vddq": {"tt": {25: (0.5519, CTLE_FIGURES)}, "ss": {110: (0.5522, CTLE_FIGURES)}, "ff": {0: (0.5519, CTLE_FIGURES)}},
    "vref_high_of_vddq": {"tt": {25: (0.8492, CTLE_FIGURES)}, "ss": {110: (0.8490, CTLE_FIGURES)}, "ff": {0: (0.8493, CTLE_FIGURES)}},

    # dfe_sum and sa_slicer
    "tap_range_mv": {"tt": {110: (67.3, README), 0: (70.7, DFE_FIGURES)},
                     "ss": {110: (60.5, README), 0: (64.0, DFE_FIGURES)},
                     "ff": {110: (72.1, README), 0: (75.4, DFE_FIGURES)}},
    "tap_residual_pct": {"tt": {110: (1.12, DFE_FIGURES), 0: (0.97, DFE_FIGURES)},
                         "ss": {110: (-0.25, DFE_FIGURES), 0: (0.42, DFE_FIGURES)},
                         "ff": {0: (1.33, DFE_FIGURES), 110: (1.01, DFE_FIGURES)}},
    "tap_settle_ps": {"tt": {25: (35.9, DFE_FIGURES), 110: (38.0, DFE_FIGURES), 0: (35.4, DFE_FIGURES)},
                      "ss": {110: (49.0, DFE_FIGURES), 0: (45.3, DFE_FIGURES)},
                      "ff": {0: (29.4, DFE_FIGURES), 110: (31.6, DFE_FIGURES)}},
    "summer_gain": {"tt": {25: (1.285, LANE_TRAINING)}, "ss": {110: (1.064, LANE_TRAINING)}, "ff": {0: (1.379, LANE_TRAINING)}},
    "rx_delay_ps": {"tt": {25: (1.85, LANE_TRAINING)}, "ss": {110: (4.77, LANE_TRAINING)}, "ff": {0: (0.42, LANE_TRAINING)}},
    "slicer_resolve_ps": {"tt": {110: (24.1, DFE_FIGURES), 0: (21.6, DFE_FIGURES)},
                          "ss": {110: (29.2, DFE_FIGURES), 0: (26.5, DFE_FIGURES)},
                          "ff": {110: (20.5, DFE_FIGURES), 0: (18.1, DFE_FIGURES)}},
    "slicer_offset_sigma_mv": {"tt": {None: (5.0, DFE_OPEN)}, "ss": {None: (5.0, DFE_OPEN)}, "ff": {None: (5.0, DFE_OPEN)}},

    # strobe path (dly bench, whole chain; cksplit bench at tt)
    "dly_range_ps": {"tt": {25: (155.8, STROBE_FIGURES)}, "ss": {110: (173.9, STROBE_FIGURES)}, "ff": {0: (152.1, README)}},
    "dly_step_max_ps": {"tt": {25: (1.33, STROBE_FIGURES)}, "ss": {110: (1.44, STROBE_FIGURES)}, "ff": {0: (1.40, README)}},
    "dly_base_ps": {"tt": {25: (284.8, STROBE_FIGURES)}, "ss": {110: (380.1, STROBE_FIGURES)}},
    "trim_range_ps": {"tt": {25: (9.7, STROBE_FIGURES)}},
    "trim_skew0_ps": {"tt": {25: (-6.6, STROBE_FIGURES)}},
}

# figures that no bench measures yet, each with the reason for its value
ASSUMED = {
    "slicer_thr_step_mv": (2.0, "docs/dfe.md leaves the threshold DAC's step unmeasured; 31 steps then cover a 15 mV 3-sigma offset and a data level up to 62 mV"),
    "slicer_tau_ps": (4.0, "regeneration time constant of the StrongARM latch, not measured"),
    "tx_latency_ui": (14.0, "ser8 and driver latency from the tck rise that launches a word to its first bit at the pad, not measured"),
    "slicer_offset_mv": (0.0, "systematic offset at threshold code 32, zero without mismatch"),
}

# what model/blocks.py gives; in the measured mode every one must be there
MEASURED = ("tx_r_ohm", "odt_r_ohm", "tx_edge_ps", "ffe_step1_pct", "ffe_step2_pct", "ffe_step3_pct",
            "ctle_gain0_db", "ctle_gain1_db", "ctle_gain2_db", "ctle_boost0_db", "ctle_boost1_db", "ctle_boost2_db",
            "ctle_peak2_db", "ctle_peak2_ghz", "vref_low_of_vddq", "vref_high_of_vddq",
            "summer_gain", "tap_range_mv", "slicer_offset_mv", "slicer_thr_step_mv", "slicer_resolve_ps", "slicer_tau_ps",
            "trim_skew0_ps", "trim_step_ps", "strobe_duty_pins", "strobe_duty_rx", "rx_delay_ps")
LINE_STEP = 16
LINE_CODES = tuple(range(0, 128, LINE_STEP)) + (127,)
MEASURED += tuple(f"dly_code{code}_ps" for code in LINE_CODES)

BENCH = {
    "dram_r_ohm": (40.0, CHANNELS),
    "dram_c_ff": (200.0, CHANNELS),
    "dram_term_ohm": (60.0, CHANNELS),
    "dram_edge_tau_ps": (6.0, CHANNELS),
    "strobe_r_ohm": (40.0, SOURCES),
    "strobe_edge_ps": (21.0, SOURCES),
    "strobe_term_ohm": (50.0, "docs/strobe.md, strobe_rx"),
    "pad_c_ff": (150.0, "cells/pad.sch, 150 fF times cs"),
    "rj_ui": (0.02, SPECIFICATION),
    "dj_ui": (0.05, SPECIFICATION),
    "noise_mv": (2.0, SPECIFICATION),
}


def typed(name, corner, temp):
    """(value, kind, source): the figure at this temperature, else the corner's own, else the nearest end"""
    table = TYPED[name].get(corner)
    if not table:
        return None
    if None in table:
        return table[None][0], "typed", table[None][1]
    if temp in table:
        return table[temp][0], "typed", f"{table[temp][1]}, {corner} {temp} C"
    stand_in = CORNERS[corner] if CORNERS[corner] in table else min(table, key=lambda end: abs(end - temp))
    value, source = table[stand_in]
    return value, "typed", f"{source}, {corner} {stand_in} C standing in for {temp} C"


def typed_or_tt(name, corner, temp):
    found = typed(name, corner, temp)
    if found:
        return found
    value, kind, source = typed(name, "tt", 25)
    return value, kind, f"{source}; the tt figure stands in, {corner} not measured"


def ctle_response(f, gain_db, zero, pole1, pole2):
    s = 1j * np.asarray(f, float)
    h = 10 ** (gain_db / 20) / (1 + s / pole2)
    if zero:
        h = h * (1 + s / zero) / (1 + s / pole1)
    return h


def over_dc_db(f, zero, pole1, pole2):
    return 20 * np.log10(np.abs(ctle_response(f, 0.0, zero, pole1, pole2)))


def fit_ctle(boost0, boost1, boost2, peak2_db, peak2_ghz):
    """Poles and zeros (GHz) of H = G (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) for the three codes.

    The output pole comes from code 0, which has no degeneration capacitor. Code 2's zero and first
    pole are fitted to its boost at 7 GHz and its peak. Code 1 shares that first pole, because for a
    large gm R it is set by gm and the degeneration capacitor alone, and its zero is fitted to its boost."""
    if boost0 >= 0:
        raise ParamsError("the flat code's boost must be below 0 dB for an output pole to fit")
    pole2 = 7.0 / math.sqrt(10 ** (-boost0 / 10) - 1)
    grid = np.linspace(1.0, 60.0, 400)
    best = None
    for zero in np.geomspace(0.3, 10, 300):
        for pole1 in np.geomspace(zero * 1.01, 80, 300):
            boost = over_dc_db(7.0, zero, pole1, pole2)[()]
            peak_curve = over_dc_db(grid, zero, pole1, pole2)
            k = int(np.argmax(peak_curve))
            cost = (boost - boost2) ** 2 + (peak_curve[k] - peak2_db) ** 2 + 0.01 * (grid[k] - peak2_ghz) ** 2
            if best is None or cost < best[0]:
                best = (cost, zero, pole1)
    cost, zero2, pole1 = best
    if cost > 0.1:
        raise ParamsError(f"the top code's boost and peak do not fit one zero and two poles (cost {cost:.3f})")
    low, high = 0.01, pole1 * 0.999
    for _ in range(80):
        mid = math.sqrt(low * high)
        if over_dc_db(7.0, mid, pole1, pole2)[()] > boost1:
            low = mid
        else:
            high = mid
    zero1 = math.sqrt(low * high)
    if abs(over_dc_db(7.0, zero1, pole1, pole2)[()] - boost1) > 0.05:
        raise ParamsError("the mid code's boost is out of reach of the top code's first pole")
    return pole2, (None, zero1, zero2), pole1


def build(corner, temp, measured=None):
    """every figure of the model at one corner and temperature; measured, {name: (value, source)},
    replaces the typed figure of each name it holds and must hold every name of MEASURED"""
    if corner not in CORNERS:
        raise ParamsError(f"unknown corner {corner!r}")
    if measured is not None:
        missing = [name for name in MEASURED if name not in measured]
        if missing:
            raise ParamsError(f"the measured figures hold no {', '.join(missing)}")
    out = {"corner": figure(corner, "run", "command line"), "temp": figure(temp, "run", "command line"),
           "ui_ps": figure(UI_PS, "run", "14 Gb/s")}
    for name in TYPED:
        found = typed(name, corner, temp)
        if found is None and name in ("dly_base_ps", "trim_range_ps", "trim_skew0_ps"):
            found = typed_or_tt(name, corner, temp)
        if found is None:
            continue
        out[name] = figure(*found)
    for name, (value, reason) in ASSUMED.items():
        if name not in out:
            out[name] = figure(value, "assumed", reason)
    for name, (value, source) in BENCH.items():
        out[name] = figure(value, "bench" if name.startswith(("dram", "strobe", "pad")) else "specification", source)
    for name, (value, source) in (measured or {}).items():
        if not math.isfinite(value):
            raise ParamsError(f"measured {name} is {value}")
        out[name] = figure(value, "measured", source)

    # derived
    value = {name: entry["value"] for name, entry in out.items()}
    pole2, zeros, pole1 = fit_ctle(value["ctle_boost0_db"], value["ctle_boost1_db"], value["ctle_boost2_db"],
                                   value["ctle_peak2_db"], value["ctle_peak2_ghz"])
    fitted = "fitted to ctle_boost0_db, ctle_boost1_db, ctle_boost2_db and ctle_peak2_db"
    out["ctle_pole2_ghz"] = figure(pole2, "derived", "output pole from ctle_boost0_db")
    out["ctle_pole1_ghz"] = figure(pole1, "derived", fitted)
    out["ctle_zero1_ghz"] = figure(zeros[1], "derived", fitted)
    out["ctle_zero2_ghz"] = figure(zeros[2], "derived", fitted)
    out["tap_step_mv"] = figure(value["tap_range_mv"] / 31, "derived", "tap_range_mv over 31 steps")
    if measured is None:
        out["dly_step_ps"] = figure(value["dly_range_ps"] / 127, "derived", "dly_range_ps over 127 steps")
        out["trim_step_ps"] = figure(value["trim_range_ps"] / 7, "derived", "trim_range_ps over 7 steps")
        for code in LINE_CODES:
            out[f"dly_code{code}_ps"] = figure(value["dly_base_ps"] + code * out["dly_step_ps"]["value"], "derived",
                                               "dly_base_ps and dly_step_ps")
    else:
        line = [value[f"dly_code{code}_ps"] for code in LINE_CODES]
        steps = [(b - a) / (k - j) for a, b, j, k in zip(line, line[1:], LINE_CODES, LINE_CODES[1:])]
        if min(steps) <= 0:
            raise ParamsError(f"the measured line delay falls between codes: {line}")
        table = f"dly_code0_ps to dly_code127_ps"
        out["dly_base_ps"] = figure(line[0], "derived", "dly_code0_ps")
        out["dly_step_ps"] = figure((line[-1] - line[0]) / 127, "derived", f"{table} over 127 steps")
        out["dly_range_ps"] = figure(line[-1] - line[0], "derived", table)
        out["dly_step_max_ps"] = figure(max(steps), "derived", f"largest mean step between the codes of {table}")
        out["trim_range_ps"] = figure(7 * value["trim_step_ps"], "derived", "trim_step_ps times 7")
    return out


def read_measured(path):
    """{name: (value, source)} of a file that model/blocks.py wrote; a garbled line fails"""
    out = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        body, _, note = line.partition("#")
        words = body.split()
        if not words:
            continue
        if len(words) != 2 or not note.strip().startswith("measured:"):
            raise ParamsError(f"{path}:{number}: expected `name value  # measured: source`")
        try:
            value = float(words[1])
        except ValueError:
            raise ParamsError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ParamsError(f"{path}:{number}: {words[0]} is not finite")
        out[words[0]] = (value, note.strip()[len("measured:"):].strip())
    return out


def write(params, path):
    lines = [f"# pilmux model parameters, {params['corner']['value']} {params['temp']['value']} C"]
    for name, entry in params.items():
        if name in ("corner",):
            continue
        value = entry["value"]
        text = f"{value:.6g}" if isinstance(value, float) else str(value)
        lines.append(f"{name} {text}  # {entry['kind']}: {entry['source']}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """{name: value} of a parameter file; any line that is not `name number` fails"""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].split()
        if not body:
            continue
        if len(body) != 2:
            raise ParamsError(f"{path}:{number}: expected `name value`")
        try:
            values[body[0]] = float(body[1])
        except ValueError:
            raise ParamsError(f"{path}:{number}: {body[1]!r} is not a number") from None
        if not math.isfinite(values[body[0]]):
            raise ParamsError(f"{path}:{number}: {body[0]} is not finite")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--temp", type=float, help="C; the corner's own temperature by default")
    parser.add_argument("--measured", type=Path, help="measured_T.txt of model/blocks.py at this temperature")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    temp = int(args.temp) if args.temp is not None else CORNERS[args.corner]
    try:
        measured = read_measured(args.measured) if args.measured else None
        write(build(args.corner, temp, measured), args.out)
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
