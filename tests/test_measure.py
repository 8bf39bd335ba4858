import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

UI = 71.4e-12


def nrz(bits, ui=UI, low=0.3, high=0.7, ramp=0.4, start=0.0, lead=4, step=0.25e-12):
    """An NRZ waveform with linear edges of `ramp` UI centred on the bit boundaries."""
    time = np.arange(start - lead * ui, start + (len(bits) + lead) * ui, step)
    levels = np.concatenate([[bits[0]] * lead, bits, [bits[-1]] * lead]).astype(float)
    edges = start + (np.arange(-lead, len(bits) + lead)) * ui
    value = np.full_like(time, levels[0])
    for index in range(1, len(levels)):
        change = levels[index] - levels[index - 1]
        if change:
            value += change * np.clip((time - edges[index]) / (ramp * ui) + 0.5, 0, 1)
    return time, low + (high - low) * value


def test_prbs7_period_and_recurrence():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, seed=0)


def test_eye_known_trapezoid():
    bits = measure.prbs7(127)
    time, value = nrz(bits, start=2 * UI, lead=8)
    latency, phase = measure.align(time, value, bits, UI, 0.0, range(0, 5))
    assert latency in (1, 2)
    height, width, centre, level = measure.eye(time, value, bits, UI, 2 * UI, 0)
    assert height == pytest.approx(0.4, abs=0.005)
    # 50 mV is reached 0.0625 of the 0.4 UI ramp past each boundary: 1 - 2 * 0.025 UI
    assert width == pytest.approx(0.95, abs=2 / measure.PHASES_PER_UI)
    assert centre == pytest.approx(0.5, abs=2 / measure.PHASES_PER_UI)
    assert level == pytest.approx(0.5, abs=0.01)
    decisions = measure.decide(time, value, len(bits), UI, 2 * UI, 0, centre, level)
    assert np.array_equal(decisions, bits)


def test_eye_half_swing_halves_height():
    bits = measure.prbs7(127)
    time, value = nrz(bits, low=0.4, high=0.6, start=2 * UI, lead=8)
    height, _, _, _ = measure.eye(time, value, bits, UI, 2 * UI, 0)
    assert height == pytest.approx(0.2, abs=0.005)


def test_inverted_waveform_has_no_eye():
    bits = measure.prbs7(127)
    time, value = nrz(1 - bits, start=2 * UI, lead=8)
    height, width, _, _ = measure.eye(time, value, bits, UI, 2 * UI, 0)
    assert height < 0 and width == 0


def test_eye_of_one_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.eye(np.arange(0, 1e-9, 1e-12), np.zeros(1000), np.ones(8, int), UI, 0, 0)


def test_best_match_counts_errors_both_orders():
    sent = measure.prbs7(200)
    received = sent[13:113].copy()
    received[[5, 50]] ^= 1
    assert measure.best_match(received, sent, range(0, 60)) == (2, 13)
    assert measure.best_match(received, sent, range(59, -1, -1)) == (2, 13)
    with pytest.raises(measure.MeasureError):
        measure.best_match(sent, sent[:10], range(3))


def test_sample_on_edges():
    time = np.arange(0, 3950) * 1e-12
    clock = np.where((np.arange(3950) % 1000) < 500, 0.7, 0.0)
    data = np.where(time < 2.2e-9, 0.0, 0.7)
    edges, sampled = measure.sample_on_edges(time, clock, {"d": data}, 0.35, 0.1e-9, rising=False)
    assert np.allclose(edges, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=2e-12)
    assert list(sampled["d"]) == [0, 0, 1, 1]
    rising, _ = measure.sample_on_edges(time, clock, {"d": data}, 0.35, 0.0, rising=True)
    assert np.allclose(rising, [1e-9, 2e-9, 3e-9], atol=2e-12)


def test_energy_per_bit():
    time = np.linspace(0, 2e-9, 101)
    each, total = measure.energy_per_bit(time, {"a": np.full(101, 1e-3), "b": np.full(101, 2e-3)}, 0.5e-9, 1.5e-9, 14)
    assert each["a"] == pytest.approx(1e-3 * 1e-9 / 14 * 1e12)
    assert total == pytest.approx(3e-3 * 1e-9 / 14 * 1e12)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, {"a": np.ones(101)}, 0, 3e-9, 14)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v"])
    garbled = tmp_path / "bad.txt"
    garbled.write_text("0 1\n1e-12 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["v"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["v"])
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n")
    time, columns = measure.read_wrdata(good, ["a", "b"])
    assert list(columns["b"]) == [2, 2.5]


def test_tilted_eye_width_is_taken_at_one_level():
    # a sawtooth of 0.6 V a UI tilts the eye: each phase alone is open 0.95 UI wide, but one level
    # holds a 50 mV rectangle only over (0.4 - 0.05) / 0.6 UI
    bits = measure.prbs7(127)
    time, value = nrz(bits, start=2 * UI, lead=8)
    value = value + 0.6 * (((time - 2 * UI) / UI) % 1.0 - 0.5)
    height, width, centre, level = measure.eye(time, value, bits, UI, 2 * UI, 0)
    assert height == pytest.approx(0.4, abs=0.01)
    assert width == pytest.approx(0.35 / 0.6, abs=2 / measure.PHASES_PER_UI)
    assert centre == pytest.approx(0.5, abs=2 / measure.PHASES_PER_UI)
    assert level == pytest.approx(0.5, abs=0.01)
    # the same eye untilted is wider, so the tilt is what narrowed it
    _, flat_width, _, _ = measure.eye(*nrz(bits, start=2 * UI, lead=8), bits, UI, 2 * UI, 0)
    assert flat_width > width + 0.3


def test_receiver_trains_on_a_delayed_clock_pattern():
    pattern = np.tile([1, 0], 16)
    for delay in (0.1, 0.35):
        time, value = nrz(pattern, low=0.28, high=0.7, start=(2 + delay) * UI, lead=8)
        level, phase = measure.train_receiver(time, value, 2 * UI, len(pattern), UI)
        assert level == pytest.approx(0.49, abs=0.005)
        assert phase == pytest.approx(delay + 0.5, abs=0.01)
    time, value = nrz(pattern, start=2 * UI, lead=8)
    with pytest.raises(measure.MeasureError):
        measure.train_receiver(time, value, 2 * UI, 64, UI)
    with pytest.raises(measure.MeasureError):
        measure.train_receiver(time, np.full_like(time, 0.5), 2 * UI, len(pattern), UI)


def test_align_at_a_fixed_phase():
    bits = measure.prbs7(127)
    time, value = nrz(bits, start=5.3 * UI, lead=8)
    latency, phase = measure.align(time, value, bits, UI, 0.0, range(0, 9), phases=[0.8])
    assert (latency, phase) == (5, 0.8)
    with pytest.raises(measure.MeasureError):
        measure.align(time, value, bits, UI, 0.0, range(0, 9), phases=[])


def test_clocked_eye_of_one_phase():
    # a waveform centred on 0 V whose bits start 3 UI in; the even clock's edges sit 5 ps before the
    # centres of bits 10, 12, ..., so they carry every other bit from bit 10 of the sequence
    bits = measure.prbs7(127)
    time, value = nrz(bits, low=-0.2, high=0.2, ramp=0.4, start=3 * UI, lead=8)
    edges = 3 * UI + (np.arange(10, 110, 2) + 0.5) * UI - 5e-12
    height, offset = measure.clocked_eye(time, value, edges, bits, UI)
    assert height == pytest.approx(0.4, abs=1e-3)
    assert abs(offset - 5e-12) <= 0.3 * UI
    # an odd clock takes the other half of the bits at the same height
    height_odd, _ = measure.clocked_eye(time, value, edges + UI, bits, UI)
    assert height_odd == pytest.approx(0.4, abs=1e-3)
    # half the swing halves the height
    half, _ = measure.clocked_eye(time, value / 2, edges, bits, UI)
    assert half == pytest.approx(0.2, abs=1e-3)


def test_clocked_eye_of_a_closed_eye_or_foreign_bits():
    bits = measure.prbs7(127)
    time, value = nrz(bits, low=-0.2, high=0.2, start=3 * UI, lead=8)
    edges = 3 * UI + (np.arange(10, 110, 2) + 0.5) * UI
    # a waveform whose signs no placing of the bits matches is refused
    with pytest.raises(measure.MeasureError, match="agree"):
        measure.clocked_eye(time, -value, edges, bits, UI)
    with pytest.raises(measure.MeasureError, match="bits sent"):
        measure.clocked_eye(time, value, edges, bits[:60], UI)
