"""Lane measurements: PRBS7, eye, bit compare and energy, on waveforms that ngspice wrote."""

import math
from pathlib import Path

import numpy as np

PHASES_PER_UI = 64


class MeasureError(Exception):
    """A waveform or input that can't give a figure."""


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, first bit first."""
    if not 0 < seed < 128:
        raise MeasureError("a PRBS7 seed is 1 to 127")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time, then one column per vector (wrdata repeats time before each)."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} holds {table.shape[1]} columns, not {2 * len(names)} for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level):
    """Times at which value crosses level, by linear interpolation, and whether each is rising."""
    above = value > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    at = time[idx] + (level - value[idx]) * (time[idx + 1] - time[idx]) / (value[idx + 1] - value[idx])
    return at, value[idx + 1] > value[idx]


def _sample(time, value, at):
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("a sample lies outside the simulated time")
    return np.interp(at, time, value)


def align(time, value, bits, ui, start, latencies, phases=None):
    """The latency (whole UI) and phase (UI) at which the waveform best follows the bits.

    The n-th bit is sought at start + (n + latency + phase) * ui, over the given phases (default: a
    grid across the UI)."""
    signs = 2 * np.asarray(bits) - 1
    best = None
    centre = np.median(value)
    if phases is None:
        phases = np.arange(PHASES_PER_UI) / PHASES_PER_UI
    for latency in latencies:
        for phase in phases:
            at = start + (np.arange(len(bits)) + latency + phase) * ui
            score = float(np.dot(_sample(time, value, at) - centre, signs))
            if best is None or score > best[0]:
                best = (score, latency, phase)
    if best is None:
        raise MeasureError("no latency to search")
    if best[0] <= 0:
        raise MeasureError("the waveform does not follow the bits at any latency")
    return best[1], best[2]


def train_receiver(time, value, start, count, ui):
    """Write training of a DRAM receiver on a balanced clock pattern of `count` bits from `start`.

    VrefDQ is the pattern's mean level, as a filtered reference settles to, and the receiver samples
    half a UI after the pattern's mean crossing of that level. Returns (level, phase), the phase in UI
    after start, modulo 1."""
    stop = start + count * ui
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the training window lies outside the simulated time")
    grid = np.linspace(start, stop, count * PHASES_PER_UI * 4 + 1)
    samples = np.interp(grid, time, value)
    level = float(np.trapezoid(samples, grid) / (stop - start))
    above = samples > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    if len(turns) < count // 2:
        raise MeasureError(f"the training pattern crosses its mean {len(turns)} times in {count} bits")
    crossings = grid[turns] + (level - samples[turns]) * (grid[turns + 1] - grid[turns]) / (samples[turns + 1] - samples[turns])
    angle = 2 * np.pi * (crossings - start) / ui
    mean = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    return level, float((mean + 0.5) % 1.0)


def eye(time, value, bits, ui, start, latency, height_mv=50.0):
    """Inner eye height (V) at its best phase, and the widest rectangle height_mv high at one level:
    its width (UI), the phase at its centre and its level.

    A receiver with one reference level sees that rectangle; a level that moved with the phase would
    report a wider eye than any real receiver has."""
    bits = np.asarray(bits)
    if bits.min() == bits.max():
        raise MeasureError("the bits hold one level only")
    offsets = np.arange(-PHASES_PER_UI // 2, PHASES_PER_UI * 3 // 2) / PHASES_PER_UI
    lows, highs = [], []
    for offset in offsets:
        at = start + (np.arange(len(bits)) + latency + offset) * ui
        samples = _sample(time, value, at)
        lows.append(samples[bits == 0].max())
        highs.append(samples[bits == 1].min())
    lows, highs = np.array(lows), np.array(highs)
    heights = highs - lows
    best = int(np.argmax(heights))
    half = height_mv / 2000
    if heights[best] < 2 * half:
        return heights[best], 0.0, offsets[best], (highs[best] + lows[best]) / 2
    widest = (0, best, best, (highs[best] + lows[best]) / 2)
    for level in np.arange(lows.min() + half, highs.max() - half, 0.0005):
        open_ = (highs >= level + half) & (lows <= level - half)
        run, first = 0, 0
        for index, is_open in enumerate(open_):
            run = run + 1 if is_open else 0
            if run == 1:
                first = index
            if run > widest[0]:
                widest = (run, first, index, level)
    run, left, right, level = widest
    if left == 0 or right == len(offsets) - 1:
        raise MeasureError("the eye is open across the whole window searched, so the bits and waveform do not match")
    return heights[best], (right - left) / PHASES_PER_UI, offsets[(left + right) // 2], float(level)


def clocked_eye(time, value, edges, sent, ui, agree=0.9):
    """Inner eye height (V) of one half-rate phase and its offset (s) from the clock edges: the
    value sampled at every edge plus an offset of up to half a UI, sorted by the bit sent for that
    edge.

    The edges take every other bit of `sent`; where in `sent` they start is the placing whose bits
    agree best with the signs sampled over the window, and at one offset at least `agree` of them
    must."""
    edges = np.asarray(edges)
    sent = np.asarray(sent).astype(bool)
    offsets = np.arange(-PHASES_PER_UI // 2, PHASES_PER_UI // 2 + 1) / PHASES_PER_UI * ui
    samples = np.array([_sample(time, value, edges + offset) for offset in offsets])
    count = len(edges)
    placings = [sent[first:first + 2 * count:2] for first in range(len(sent) - 2 * count + 2)]
    placings = [bits for bits in placings if len(bits) == count]
    if not placings:
        raise MeasureError(f"{count} edges need {2 * count - 1} bits sent, against {len(sent)}")
    # a placing one bit off agrees near the bit boundary too, so the whole window decides
    scores = [((samples > 0) == bits).sum() for bits in placings]
    bits = placings[int(np.argmax(scores))]
    agreeing = ((samples > 0) == bits).sum(axis=1).max()
    if agreeing < agree * count or bits.min() == bits.max():
        raise MeasureError(f"the sampled signs agree with the bits sent at {agreeing} of {count} edges at best")
    heights = samples[:, bits].min(axis=1) - samples[:, ~bits].max(axis=1)
    best = int(np.argmax(heights))
    return float(heights[best]), float(offsets[best])


def decide(time, value, count, ui, start, latency, phase, level):
    """Decisions of a sampler at a fixed phase and level, one a UI."""
    at = start + (np.arange(count) + latency + phase) * ui
    return (_sample(time, value, at) > level).astype(int)


def best_match(received, sent, shifts):
    """(errors, shift) where received[n] is compared with sent[n + shift]; the fewest errors win."""
    received, sent = np.asarray(received), np.asarray(sent)
    best = None
    for shift in shifts:
        if shift < 0 or shift + len(received) > len(sent):
            continue
        errors = int(np.count_nonzero(received != sent[shift:shift + len(received)]))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise MeasureError("no shift lets the received bits lie inside the sent ones")
    return best


def sample_on_edges(time, clock, signals, threshold, delay, rising=True, after=0.0):
    """Each signal sampled `delay` after every clock crossing of the threshold in one direction,
    for crossings after `after`. Returns (edge times, {name: bits})."""
    above = clock > threshold
    turns = np.nonzero(above[1:] != above[:-1])[0]
    turns = turns[above[turns + 1] == rising]
    edges = []
    for index in turns:
        t0, t1, v0, v1 = time[index], time[index + 1], clock[index], clock[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    edges = np.array([edge for edge in edges if edge >= after and edge + delay <= time[-1]])
    if len(edges) < 2:
        raise MeasureError("the clock has fewer than two edges in the window")
    return edges, {name: (np.interp(edges + delay, time, value) > threshold).astype(int) for name, value in signals.items()}


def energy_per_bit(time, powers, start, stop, bits):
    """Energy in pJ per bit of each named power waveform (W) over [start, stop], and their sum."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the energy window lies outside the simulated time")
    if bits <= 0:
        raise MeasureError("an energy per bit needs a positive count of bits")
    grid = np.linspace(start, stop, 20001)
    each = {name: float(np.trapezoid(np.interp(grid, time, power), grid)) / bits * 1e12 for name, power in powers.items()}
    return each, math.fsum(each.values())
