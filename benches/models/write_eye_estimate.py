#!/usr/bin/env python3
"""Linear write eye of each channel with an ideal 40 ohm driver and k of 12 post-tap slices.

python3 benches/models/write_eye_estimate.py [WORK_FOLDER]
Runs one ngspice .ac of the driver, pad, channel and DRAM pin network at the PRBS7 period's
harmonics, then builds the periodic PRBS7 response.  An estimate, not a signoff figure.
"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
UI = 1 / 14e9
BITS = 127
OVERSAMPLE = 64
VDDQ = 0.7
EDGE = 15e-12
HEIGHT = 0.05
CHANNELS = ("3", "9", "11")
SLICES = 12


def deck():
    lines = ["write path, linear", "vs src 0 dc 0 ac 1"]
    for key in CHANNELS:
        lines += [f".include {ROOT}/benches/models/channel{key}.spice",
                  f"rdrv{key} src p{key} 40", f"cpad{key} p{key} 0 150f",
                  f"xch{key} p{key} f{key} 0 channel{key}",
                  f"rodt{key} f{key} 0 60", f"cdram{key} f{key} 0 200f"]
    step = 1 / (BITS * UI)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1001 0 {1000 * step:.6e}",
              "wrdata write_eye_ac.txt " + " ".join(f"v(f{key})" for key in CHANNELS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def prbs7():
    state = [1] * 7
    bits = []
    for _ in range(BITS):
        bits.append(state[6])
        state = [state[6] ^ state[5]] + state[:6]
    return np.array(bits)


def eye(response, bits, post):
    """inner height at the best phase and width at HEIGHT, over one PRBS7 period"""
    n = BITS * OVERSAMPLE
    level = (1 - post) * bits + post * (1 - np.roll(bits, 1))
    drive = np.repeat(level, OVERSAMPLE) * VDDQ
    box = np.zeros(n)
    box[: int(round(EDGE / UI * OVERSAMPLE))] = 1
    box /= box.sum()
    spectrum = np.fft.rfft(drive) * np.fft.rfft(box)
    shaped = np.zeros_like(spectrum)
    count = min(len(spectrum), len(response))
    shaped[:count] = spectrum[:count] * response[:count]
    wave = np.fft.irfft(shaped, n)
    opening = openings(wave, bits)
    # centre the eye in the sampled UI so that its width is not split across two latencies
    wave = np.roll(wave, OVERSAMPLE // 2 - int(np.argmax(opening)))
    opening = openings(wave, bits)
    return opening.max(), (opening >= HEIGHT).sum() / OVERSAMPLE


def openings(wave, bits):
    """inner opening at each phase of the UI, for the latency that opens it most"""
    best = None
    for latency in range(BITS):
        sent = np.roll(bits, latency)
        opening = np.array([wave[phase::OVERSAMPLE][sent == 1].min() - wave[phase::OVERSAMPLE][sent == 0].max()
                            for phase in range(OVERSAMPLE)])
        if best is None or opening.max() > best.max():
            best = opening
    return best


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "write_eye")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    with open(os.path.join(folder, "write_eye.sp"), "w") as fh:
        fh.write(deck())
    run = subprocess.run(["ngspice", "-b", "write_eye.sp"], cwd=folder, capture_output=True, text=True)
    path = os.path.join(folder, "write_eye_ac.txt")
    if run.returncode != 0 or "rror" in run.stdout + run.stderr or not os.path.isfile(path):
        sys.exit("write_eye_estimate: ngspice failed, see " + folder)
    data = np.loadtxt(path, skiprows=1)
    bits = prbs7()
    print("channel  post  height_mv  width_ui")
    for index, key in enumerate(CHANNELS):
        response = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        for slices in range(4):
            height, width = eye(response, bits, slices / SLICES)
            print(f"{key:>7}  {slices}/{SLICES}  {height * 1e3:9.0f}  {width:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
