"""Known-answer tests of the channel bench's post script.

Runs under pytest or as a plain script: python3 tests/test_channel_pulse.py
"""

import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "channel_pulse.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import channel_pulse  # noqa: E402

STEP_F = 100e6
FREQ = np.arange(1501) * STEP_F
TIME = np.arange(40001) * 0.25e-12
EDGE = 15e-12
START = 20e-12
WIDTH = 71.4e-12


def ramp(t):
    return np.maximum(t, 0)


def trapezoid(t):
    """the bench's pulse: 15 ps edges, 71.4 ps between the 50% points"""
    fall = START + WIDTH
    return (ramp(t - START) - ramp(t - START - EDGE) - ramp(t - fall) + ramp(t - fall - EDGE)) / EDGE


def rc_ramp(t, tau):
    t = np.maximum(t, 0)
    return t - tau * (1 - np.exp(-t / tau))


def rc_trapezoid(t, tau):
    """exact response of a one-pole low-pass to the trapezoid"""
    fall = START + WIDTH
    return (rc_ramp(t - START, tau) - rc_ramp(t - START - EDGE, tau)
            - rc_ramp(t - fall, tau) + rc_ramp(t - fall - EDGE, tau)) / EDGE


def one_pole(tau, gain=0.5):
    return gain / (1 + 2j * np.pi * FREQ * tau)


def write_bench(folder, responses, outputs):
    """responses and outputs keyed by channel ('9', '3', '11'), as the deck writes them"""
    with open(os.path.join(folder, "channel_ac.txt"), "w") as fh:
        names = ["frequency"] + [f"v(b{k})" for k in ("9", "3", "11") for _ in (0, 1)]
        fh.write(" ".join(names) + "\n")
        for i, f in enumerate(FREQ):
            row = [f]
            for k in ("9", "3", "11"):
                row += [responses[k][i].real, responses[k][i].imag]
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")
    with open(os.path.join(folder, "channel_tran.txt"), "w") as fh:
        fh.write("time v(src) v(b9) v(b3) v(b11)\n")
        source = trapezoid(TIME)
        for i, t in enumerate(TIME):
            row = [t, source[i]] + [outputs[k][i] for k in ("9", "3", "11")]
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def run_script(folder):
    done = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return done.returncode, figures


def matched_bench(folder, tau=20e-12):
    response = one_pole(tau)
    output = 0.5 * rc_trapezoid(TIME, tau)
    write_bench(folder, {k: response for k in "9 3 11".split()}, {k: output for k in "9 3 11".split()})


def error_of(response, output):
    return channel_pulse.pulse_error_pct(FREQ, response, TIME, trapezoid(TIME), output)


def test_one_pole_known_answer():
    tau = 20e-12
    assert error_of(one_pole(tau), 0.5 * rc_trapezoid(TIME, tau)) < 0.2


def test_delayed_pole_known_answer():
    delay, tau = 300e-12, 20e-12
    response = one_pole(tau) * np.exp(-2j * np.pi * FREQ * delay)
    assert error_of(response, 0.5 * rc_trapezoid(TIME - delay, tau)) < 0.2


def test_factor_of_two_is_caught():
    tau = 20e-12
    error = error_of(one_pole(tau), 2 * 0.5 * rc_trapezoid(TIME, tau))
    assert abs(error - 100) < 1


def test_half_output_reads_fifty_percent():
    tau = 20e-12
    error = error_of(one_pole(tau), 0.5 * 0.5 * rc_trapezoid(TIME, tau))
    assert abs(error - 50) < 1


def test_swapped_phase_sign_is_caught():
    delay, tau = 300e-12, 20e-12
    response = np.conj(one_pole(tau) * np.exp(-2j * np.pi * FREQ * delay))
    assert error_of(response, 0.5 * rc_trapezoid(TIME - delay, tau)) > 90


def test_inverted_output_is_caught():
    tau = 20e-12
    assert abs(error_of(one_pole(tau), -0.5 * rc_trapezoid(TIME, tau)) - 200) < 2


def test_wrong_pole_is_caught():
    assert error_of(one_pole(20e-12), 0.5 * rc_trapezoid(TIME, 40e-12)) > 10


def test_insertion_loss_known_answers():
    assert abs(channel_pulse.insertion_loss_db(FREQ, np.full(len(FREQ), 0.5))) < 1e-9
    assert abs(channel_pulse.insertion_loss_db(FREQ, np.full(len(FREQ), 0.25j)) - 6.0206) < 1e-3
    response = np.ones(len(FREQ), complex)
    response[FREQ == 7e9] = 0.5 * 10 ** (-9.5 / 20)
    assert abs(channel_pulse.insertion_loss_db(FREQ, response) - 9.5) < 1e-9


def test_script_prints_all_figures():
    with tempfile.TemporaryDirectory() as folder:
        matched_bench(folder)
        code, figures = run_script(folder)
    assert code == 0
    assert set(figures) == {"loss9_db", "loss3_db", "loss11_db", "pulse_error_pct"}
    expected = -20 * np.log10(abs(2 * one_pole(20e-12)[FREQ == 7e9][0]))
    assert abs(figures["loss9_db"] - expected) < 1e-3
    assert figures["pulse_error_pct"] < 0.2


def test_worst_channel_in_both_orders():
    tau = 20e-12
    good = 0.5 * rc_trapezoid(TIME, tau)
    response = {k: one_pole(tau) for k in "9 3 11".split()}
    results = []
    for bad, scale in (("3", 1.3), ("11", 1.1)):
        outputs = {k: good for k in "9 3 11".split()}
        outputs[bad] = scale * good
        outputs["9"] = 1.05 * good
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder, response, outputs)
            code, figures = run_script(folder)
        assert code == 0
        results.append(figures["pulse_error_pct"])
    assert abs(results[0] - 30) < 0.5
    assert abs(results[1] - 10) < 0.5


def test_missing_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        matched_bench(folder)
        os.remove(os.path.join(folder, "channel_tran.txt"))
        code, figures = run_script(folder)
    assert code != 0
    assert "pulse_error_pct" not in figures


def test_garbled_files_fail():
    garbles = [
        ("channel_ac.txt", lambda text: text.replace("e+", "x+", 1)),
        ("channel_tran.txt", lambda text: text[: len(text) // 2] + "1.0 2.0\n"),
        ("channel_tran.txt", lambda text: text[: len(text) // 3]),
        ("channel_ac.txt", lambda text: text.replace("v(b3)", "v(b5)")),
        ("channel_ac.txt", lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[2:])),
        ("channel_tran.txt", lambda text: text.replace("0.0000000000e+00", "nan", 3)),
        ("channel_ac.txt", lambda text: ""),
    ]
    for name, garble in garbles:
        with tempfile.TemporaryDirectory() as folder:
            matched_bench(folder)
            path = os.path.join(folder, name)
            with open(path) as fh:
                text = fh.read()
            with open(path, "w") as fh:
                fh.write(garble(text))
            code, figures = run_script(folder)
        assert code != 0, f"{name} garbled was accepted"
        assert "pulse_error_pct" not in figures


if __name__ == "__main__":
    tests = [value for key, value in sorted(globals().items()) if key.startswith("test_")]
    for test in tests:
        test()
        print(f"passed {test.__name__}")
