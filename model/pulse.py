#!/usr/bin/env python3
"""Step responses of the bench channels with the drivers and terminations of one corner.

python3 model/pulse.py --params build/model/tt/params.txt --out build/model/tt

One ngspice .ac of each network (source resistance, pads, the committed ladder, termination) gives
its transfer function; the step response follows from an inverse FFT with the source's own edge.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

# the model folder holds sources only, so no bytecode is written beside them
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import params as model_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LADDERS = ROOT / "benches" / "models"
UI = 1 / 14e9
PER_UI = 64
WINDOW_UI = 512
TABLE_UI = 128
LEAD_UI = 2
F_STOP = 160e9
CHANNELS = ("9", "3")
STROBE_DUTIES = np.round(np.arange(0.44, 0.5601, 0.01), 2)


class PulseError(Exception):
    pass


def deck(p, folder, ladders=LADDERS):
    """write (IP driver to the DRAM pad), read (DRAM driver to the IP pad) and one strobe leg, per channel"""
    for key in CHANNELS:
        if not (Path(ladders) / f"channel{key}.spice").is_file():
            raise PulseError(f"no ladder {Path(ladders) / f'channel{key}.spice'}")
    cs = p["cs"]
    pad = p["pad_c_ff"] * cs + p["ctle_in_c_ff"]
    lines = ["pilmux model channels, linear", "vs src 0 dc 0 ac 1"]
    for key in CHANNELS:
        lines += [f".include {Path(ladders) / f'channel{key}.spice'}",
                  f"rw{key} src wp{key} {p['tx_r_ohm']}", f"cw{key} wp{key} 0 {pad}f",
                  f"xw{key} wp{key} wf{key} 0 channel{key}",
                  f"rwt{key} wf{key} 0 {p['dram_term_ohm']}", f"cwt{key} wf{key} 0 {p['dram_c_ff']}f",
                  f"rr{key} src rd{key} {p['dram_r_ohm']}", f"crd{key} rd{key} 0 {p['dram_c_ff']}f",
                  f"xr{key} rd{key} rp{key} 0 channel{key}",
                  f"rrt{key} rp{key} 0 {p['odt_r_ohm']}", f"crt{key} rp{key} 0 {pad}f",
                  f"rs{key} src sd{key} {p['strobe_r_ohm']}",
                  f"xs{key} sd{key} sp{key} 0 channel{key}", f"rst{key} sp{key} 0 {p['strobe_term_ohm']}"]
    step = 1 / (WINDOW_UI * UI)
    points = int(F_STOP / step) + 1
    names = [f"v({kind}{key})" for key in CHANNELS for kind in ("wf", "rp", "sp")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {points} 0 {(points - 1) * step:.9e}", "wrdata channels_ac.txt " + " ".join(names),
              "quit", ".endc", ".end"]
    (folder / "channels.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return names


def run_ac(p, folder, ladders=LADDERS):
    names = deck(p, folder, ladders)
    path = folder / "channels_ac.txt"
    path.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "channels.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise PulseError(f"cannot run ngspice: {error.strerror}") from None
    log = done.stdout + done.stderr
    (folder / "channels.log").write_text(log)
    if done.returncode or "rror" in log or not path.is_file():
        raise PulseError(f"ngspice failed, see {folder / 'channels.log'}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 1 + 2 * len(names) or not np.isfinite(table).all():
        raise PulseError(f"{path} holds {table.shape[1]} columns, not {1 + 2 * len(names)}")
    freq = table[:, 0]
    return freq, {name: table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i] for i, name in enumerate(names)}


def two_pole_edge(f, tau):
    return 1 / (1 + 2j * np.pi * f * tau) ** 2


def ramp_edge(f, width):
    return np.sinc(f * width)


def step_response(freq, response, edge):
    """Response to a unit step of the source with the given edge spectrum, centred on t = 0,
    from LEAD_UI before it, PER_UI samples a UI over TABLE_UI."""
    n = WINDOW_UI * PER_UI
    dt = UI / PER_UI
    bins = np.fft.rfftfreq(n, dt)
    if not np.allclose(freq, bins[:len(freq)], rtol=1e-6, atol=1.0):
        raise PulseError("the sweep does not fall on the FFT's bins")
    w = 2j * np.pi * bins[:len(freq)]
    # a one-UI pulse, whose running sum over whole UIs is the step
    with np.errstate(divide="ignore", invalid="ignore"):
        shape = np.where(w == 0, UI, (1 - np.exp(-w * UI)) / np.where(w == 0, 1, w))
    spectrum = np.zeros(len(bins), complex)
    spectrum[:len(freq)] = response * edge(bins[:len(freq)]) * shape
    pulse = np.fft.irfft(spectrum, n) / dt
    pulse = np.roll(pulse, LEAD_UI * PER_UI)[: (TABLE_UI + LEAD_UI) * PER_UI]
    step = pulse.reshape(-1, PER_UI).cumsum(axis=0).reshape(-1)
    return step, float(response[0].real)


def crossing_delays(freq, response, edge, duty):
    """Differential crossing times (s) of a strobe leg's rising and falling edges after the source's,
    in the periodic steady state of a 7 GHz clock of the given duty."""
    n = WINDOW_UI * PER_UI
    dt = UI / PER_UI
    period = 2 * UI
    bins = np.fft.rfftfreq(n, dt)
    w = 2j * np.pi * bins[:len(freq)]
    high = duty * period
    with np.errstate(divide="ignore", invalid="ignore"):
        one = np.where(w == 0, high, (1 - np.exp(-w * high)) / np.where(w == 0, 1, w))
    # one period's pulse repeated every period is a comb on the period's harmonics
    comb = np.zeros(len(freq))
    harmonic = np.round(bins[:len(freq)] * period, 9)
    comb[np.isclose(harmonic, np.round(harmonic))] = 1 / period
    spectrum = np.zeros(len(bins), complex)
    spectrum[:len(freq)] = response * edge(bins[:len(freq)]) * one * comb
    wave = np.fft.irfft(spectrum, n) * n
    settled = float(response[0].real)
    mid = settled / 2
    t = np.arange(n) * dt
    cycle = int(round(period / dt))
    last = wave[-cycle * 4:]
    times = t[-cycle * 4:]
    rises, falls = [], []
    for i in range(len(last) - 1):
        a, b = last[i] - mid, last[i + 1] - mid
        if a < 0 <= b:
            rises.append(times[i] + dt * a / (a - b))
        elif a >= 0 > b:
            falls.append(times[i] + dt * a / (a - b))
    if not rises or not falls:
        raise PulseError("the strobe leg never crosses its mid level")
    # the steady state knows the delay only modulo a period; a lone edge's crossing places it
    step, final = step_response(freq, response, edge)
    lone = (np.argmax(step > final / 2) / PER_UI - LEAD_UI) * UI
    rise = rises[-1] % period
    fall = (falls[-1] - high) % period
    rise += round((lone - rise) / period) * period
    fall += round((lone - fall) / period) * period
    return rise, fall


def write_table(path, kind, key, p, step, final, rest):
    lines = [f"# {kind} step response, channel{key}, {p['corner']} {int(p['temp'])} C: volts at the receiving pad",
             "# per volt of source step; ngspice .ac of the ladder and terminations, inverse FFT",
             f"per_ui {PER_UI}", f"lead_ui {LEAD_UI}", f"final {final:.9g}", f"rest_v {rest:.9g}",
             f"count {len(step)}", "values"]
    lines += [f"{value:.9g}" for value in step]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", default="tt", help="named in the tables' headers")
    args = parser.parse_args()
    try:
        p = model_params.read(args.params)
        p["corner"] = args.corner
        args.out.mkdir(parents=True, exist_ok=True)
        freq, responses = run_ac(p, args.out)
        vddq = p["vddq"]
        write_ramp = lambda f: ramp_edge(f, p["tx_edge_ps"] * 1e-12 / 0.6)  # noqa: E731
        read_edge = lambda f: two_pole_edge(f, p["dram_edge_tau_ps"] * 1e-12)  # noqa: E731
        strobe_ramp = lambda f: ramp_edge(f, p["strobe_edge_ps"] * 1e-12)  # noqa: E731
        for key in CHANNELS:
            for kind, name, edge in (("write", f"v(wf{key})", write_ramp), ("read", f"v(rp{key})", read_edge)):
                step, final = step_response(freq, responses[name], edge)
                if abs(step[-1] - final) > 0.01 * final:
                    raise PulseError(f"{kind}{key}: the step ends at {step[-1]:.4f}, not settled to {final:.4f}")
                # both ends terminate to VDDQ, so the pad sits at VDDQ (1 - final) with the source at 0 V
                write_table(args.out / f"{kind}{key}.txt", kind, key, p, step, final, vddq * (1 - final))
            rows = [f"# strobe leg, channel{key}, {p['corner']} {int(p['temp'])} C: crossing delays after the source's (ps)",
                    "# duty rise_ps fall_ps"]
            for duty in STROBE_DUTIES:
                rise, fall = crossing_delays(freq, responses[f"v(sp{key})"], strobe_ramp, duty)
                rows.append(f"{duty:.2f} {rise * 1e12:.4f} {fall * 1e12:.4f}")
            (args.out / f"strobe{key}.txt").write_text("\n".join(rows) + "\n")
    except (PulseError, model_params.ParamsError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
