#!/usr/bin/env python3
"""Channel insertion loss at 7 GHz and pulse response check, from the channel bench's files.

The reference pulse response is the inverse FFT of each channel's transfer
function (from the .ac sweep) times the spectrum of the very source pulse of
the transient.  The .ac step sets the FFT window, so the sweep must start at
0 Hz with a step of 1 / window.
"""

import os
import sys

import numpy as np

CHANNELS = {"9": "loss9_db", "3": "loss3_db", "11": "loss11_db"}
F_LOSS = 7e9
SAMPLE = 0.25e-12


class BenchDataError(Exception):
    pass


def read_table(path):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
            rows = [line.split() for line in fh if line.strip()]
    except OSError as err:
        raise BenchDataError(f"cannot read {path}: {err.strerror}")
    if not names or not rows:
        raise BenchDataError(f"{path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BenchDataError(f"{path} holds a row that is not numbers")
    if data.ndim != 2 or not np.isfinite(data).all():
        raise BenchDataError(f"{path} has ragged rows or values that are not finite")
    return names, data


def read_ac(path):
    """Frequencies and complex transfer function of each channel, v(bN) over the source."""
    names, data = read_table(path)
    expected = ["frequency"] + [f"v(b{key})" for key in CHANNELS for _ in (0, 1)]
    if names != expected or data.shape[1] != len(expected):
        raise BenchDataError(f"{path}: columns {names}, expected {expected}")
    freq = data[:, 0]
    step = freq[1] - freq[0] if len(freq) > 1 else 0.0
    if freq[0] != 0 or step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise BenchDataError(f"{path}: the sweep must be linear from 0 Hz")
    if freq[-1] < F_LOSS:
        raise BenchDataError(f"{path}: the sweep stops below 7 GHz")
    response = {key: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, key in enumerate(CHANNELS)}
    return freq, response


def read_tran(path):
    names, data = read_table(path)
    expected = ["time", "v(src)"] + [f"v(b{key})" for key in CHANNELS]
    if names != expected or data.shape[1] != len(expected):
        raise BenchDataError(f"{path}: columns {names}, expected {expected}")
    time = data[:, 0]
    if (np.diff(time) <= 0).any():
        raise BenchDataError(f"{path}: time does not increase")
    return time, data[:, 1], {key: data[:, 2 + i] for i, key in enumerate(CHANNELS)}


def insertion_loss_db(freq, response, at=F_LOSS):
    """-20 log10 |s21| with both ports in z0; s21 = 2 v(b) / v(src)."""
    k = int(np.argmin(np.abs(freq - at)))
    if abs(freq[k] - at) > 1e-6 * at:
        raise BenchDataError(f"no sweep point at {at / 1e9:g} GHz")
    return -20 * np.log10(2 * abs(response[k]))


def reference_pulse(freq, response, source, sample):
    """Inverse FFT of the transfer function times the source spectrum, over one window."""
    window = 1 / (freq[1] - freq[0])
    n = int(round(window / sample))
    spectrum = np.fft.rfft(source[:n])
    bins = min(len(freq), len(spectrum))
    shaped = np.zeros_like(spectrum)
    shaped[:bins] = spectrum[:bins] * response[:bins]
    return np.fft.irfft(shaped, n)


def pulse_error_pct(freq, response, time, source, output, sample=SAMPLE):
    """Largest sample difference between transient and reference, in percent of the reference peak."""
    window = 1 / (freq[1] - freq[0])
    if time[0] > 0 or time[-1] < window - 2 * sample:
        raise BenchDataError("the transient does not cover the FFT window")
    grid = np.arange(int(round(window / sample))) * sample
    source_grid = np.interp(grid, time, source)
    output_grid = np.interp(grid, time, output)
    reference = reference_pulse(freq, response, source_grid, sample)
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise BenchDataError("the reference pulse is zero")
    return 100 * np.max(np.abs(output_grid - reference)) / peak


def measure(folder):
    freq, response = read_ac(os.path.join(folder, "channel_ac.txt"))
    time, source, outputs = read_tran(os.path.join(folder, "channel_tran.txt"))
    losses = {key: insertion_loss_db(freq, response[key]) for key in CHANNELS}
    errors = {key: pulse_error_pct(freq, response[key], time, source, outputs[key]) for key in CHANNELS}
    return losses, errors


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_pulse: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        losses, errors = measure(folder)
    except BenchDataError as err:
        print(f"channel_pulse: {err}", file=sys.stderr)
        return 1
    for key, name in CHANNELS.items():
        print(f"{name} = {losses[key]:.4f}")
    for key in CHANNELS:
        print(f"channel{key} pulse error {errors[key]:.3f} % of its peak")
    worst = max(errors, key=errors.get)
    print(f"pulse_error_pct = {errors[worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
