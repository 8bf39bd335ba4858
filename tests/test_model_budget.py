"""Known-answer tests of the model's read eye width budget (model/budget.py)."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "model", "budget.py")
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402

UI_PS = 1e12 / 14e9
BASE = {"ui_ps": UI_PS, "rj_ui": 0.02, "dj_ui": 0.05, "noise_mv": 2.0, "dly_step_max_ps": 1.44, "trim_step_ps": 1.4}


def write(folder, name, values, extra=""):
    path = folder / name / "params.txt"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"{key} {value}  # typed\n" for key, value in values.items()) + extra)
    return path


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, "--params", *map(str, paths)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}


def test_known_sum(tmp_path):
    # 10 sigma of sqrt(0.02^2 + (2/300)^2) is 0.210819; half a 1.4 ps trim step 0.0098; half a 1.44 ps step 0.01008
    done = run(write(tmp_path, "tt", BASE))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert float(found["tt.rj_noise_ui"]) == pytest.approx(0.210819, abs=1e-4)
    assert float(found["tt.eye_width_ui"]) == pytest.approx(1 - 0.22 - 0.05 - 0.210819 - 0.0098, abs=1e-4)
    assert float(found["strobe_margin_ui"]) == pytest.approx(0.2546905 - 0.01008 - 0.01 - 0.015, abs=1e-4)


def test_no_jitter_leaves_isi_and_off_centre_terms(tmp_path):
    quiet = BASE | {"rj_ui": 0.0, "dj_ui": 0.0, "noise_mv": 0.0, "trim_step_ps": 0.0002, "dly_step_max_ps": 0.0002}
    width, side, _, _ = budget.margin(quiet)
    assert width == pytest.approx(0.78, abs=1e-4)
    # the off-centre terms come off one side in full, not half of each side
    assert side == pytest.approx(0.39 - 0.025, abs=1e-4)


@pytest.mark.parametrize("order", [("fine", "coarse"), ("coarse", "fine")])
def test_worst_corner_in_either_order(tmp_path, order):
    steps = {"fine": 1.2, "coarse": 3.0}
    paths = [write(tmp_path, name, BASE | {"dly_step_max_ps": steps[name]}) for name in order]
    done = run(*paths)
    found = figures(done.stdout)
    assert found["worst_corner"] == "coarse"
    assert float(found["strobe_margin_ui"]) == pytest.approx(float(found["coarse.margin_ui"]))
    assert float(found["coarse.margin_ui"]) < float(found["fine.margin_ui"])


def test_under_the_row_fails(tmp_path):
    done = run(write(tmp_path, "tt", BASE | {"rj_ui": 0.03}))
    assert done.returncode == 1
    assert "under the row" in done.stderr


def test_missing_figure_fails(tmp_path):
    values = dict(BASE)
    del values["dly_step_max_ps"]
    done = run(write(tmp_path, "tt", values))
    assert done.returncode == 1
    assert "dly_step_max_ps" in done.stderr
    assert "strobe_margin_ui" not in done.stdout


def test_garbled_value_fails(tmp_path):
    done = run(write(tmp_path, "tt", BASE, extra="trim_step_ps 1.4x\n"))
    assert done.returncode == 1
    assert "not a number" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none" / "params.txt")
    assert done.returncode == 1


def test_negative_figure_fails():
    with pytest.raises(budget.BudgetError):
        budget.margin(BASE | {"noise_mv": -2.0})


def test_no_corner_fails():
    with pytest.raises(budget.BudgetError):
        budget.worst({})


def test_random_terms_add_in_quadrature():
    eye, _ = budget.terms(BASE | {"rj_ui": 0.0, "noise_mv": 3.0})
    assert dict(eye)["rj_noise_ui"] == pytest.approx(10 * 3.0 / 300, abs=1e-9)
    eye, _ = budget.terms(BASE | {"rj_ui": 0.03, "noise_mv": 12.0})
    assert dict(eye)["rj_noise_ui"] == pytest.approx(10 * math.hypot(0.03, 0.04), abs=1e-9)
