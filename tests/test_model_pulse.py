"""Known-answer tests of the model's channel tables (model/pulse.py)."""

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "model"))
import params as model_params  # noqa: E402
import pulse  # noqa: E402

TAU = 20e-12


def rc_response():
    """an RC low pass on the sweep's own grid, 0 to 160 GHz"""
    step = 1 / (pulse.WINDOW_UI * pulse.UI)
    freq = np.arange(int(pulse.F_STOP / step) + 1) * step
    return freq, 1 / (1 + 2j * np.pi * freq * TAU)


def sample_times():
    count = (pulse.TABLE_UI + pulse.LEAD_UI) * pulse.PER_UI
    return (np.arange(count) / pulse.PER_UI - pulse.LEAD_UI) * pulse.UI


def test_rc_step_with_an_ideal_edge():
    freq, response = rc_response()
    step, final = pulse.step_response(freq, response, lambda f: np.ones_like(f))
    t = sample_times()
    expected = np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / TAU), 0.0)
    later = t > 3e-12
    assert final == pytest.approx(1.0, abs=1e-9)
    assert np.max(np.abs(step[later] - expected[later])) < 0.005
    # half way up at tau ln 2, not at twice or half of it
    assert np.interp(0.5, step[later], t[later]) == pytest.approx(TAU * np.log(2), abs=0.5e-12)


def test_rc_step_with_a_ramp_edge_is_centred_on_zero():
    freq, response = rc_response()
    width = 20e-12
    step, _ = pulse.step_response(freq, response, lambda f: pulse.ramp_edge(f, width))
    t = sample_times()

    # the rc's response to a unit ramp from -width/2 to +width/2
    def integral(u):
        u = np.clip(u, 0, None)
        return u - TAU * (1 - np.exp(-u / TAU))

    expected = (integral(t + width / 2) - integral(t - width / 2)) / width
    assert np.max(np.abs(step - expected)) < 0.005


def test_falling_response_is_not_a_rising_one():
    freq, response = rc_response()
    step, _ = pulse.step_response(freq, -response, lambda f: np.ones_like(f))
    assert step[-1] == pytest.approx(-1.0, abs=0.01)


def test_missing_ladder_fails(tmp_path):
    ladders = tmp_path / "ladders"
    ladders.mkdir()
    shutil.copy(os.path.join(ROOT, "benches", "models", "channel9.spice"), ladders / "channel9.spice")
    with pytest.raises(pulse.PulseError, match="no ladder"):
        pulse.deck(typed_figures(), tmp_path, ladders)


def test_garbled_ladder_fails(tmp_path):
    ladders = tmp_path / "ladders"
    ladders.mkdir()
    (ladders / "channel9.spice").write_text(".subckt channel9 a b vss\nr1 a b\n.ends\n")
    (ladders / "channel3.spice").write_text("this is not a ladder\n")
    with pytest.raises(pulse.PulseError):
        pulse.run_ac(typed_figures(), tmp_path, ladders)


def typed_figures():
    return {name: entry["value"] for name, entry in model_params.build("tt", 25).items()}
