#!/usr/bin/env python3
"""Read eye width budget and strobe margin, in UI, from the model's parameter files.

python3 model/budget.py --params build/model/tt/params.txt [build/model/ss/params.txt ...]

Each corner's margin is printed; the worst one is held to the strobe margin row, and the script
exits 1 when it is missed or an input is missing or garbled.
"""

import argparse
import math
import sys
from pathlib import Path

# the model folder holds sources only, so no bytecode is written beside them
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import params as model_params  # noqa: E402

# allowances of the plan that no block figure gives
ISI_UI = 0.22
EDGE_MV_PER_UI = 300.0
SIGMAS = 5.0
CENTRING_UI = 0.01
DRIFT_UI = 0.015
ROW_UI = 0.20

NEEDED = ("ui_ps", "rj_ui", "dj_ui", "noise_mv", "dly_step_max_ps", "trim_step_ps")


class BudgetError(Exception):
    pass


def terms(p):
    """(eye terms, off-centre terms): each a list of (name, UI)"""
    missing = [name for name in NEEDED if name not in p]
    if missing:
        raise BudgetError(f"no {', '.join(missing)}")
    for name in NEEDED:
        if p[name] < 0 or (name in ("ui_ps", "dly_step_max_ps", "trim_step_ps") and p[name] <= 0):
            raise BudgetError(f"{name} = {p[name]} is out of range")
    ui = p["ui_ps"]
    random = math.hypot(p["rj_ui"], p["noise_mv"] / EDGE_MV_PER_UI)
    eye = [("residual_isi_ui", ISI_UI),
           ("dj_ui", p["dj_ui"]),
           ("rj_noise_ui", 2 * SIGMAS * random),
           # clk_o trim leaves at most half a trim step of duty and skew
           ("duty_skew_ui", p["trim_step_ps"] / 2 / ui)]
    # these move the strobe off the centre, so each comes off one side in full
    off_centre = [("quantisation_ui", p["dly_step_max_ps"] / 2 / ui),
                  ("centring_ui", CENTRING_UI),
                  ("drift_ui", DRIFT_UI)]
    return eye, off_centre


def margin(p):
    eye, off_centre = terms(p)
    width = 1 - math.fsum(value for _, value in eye)
    return width, width / 2 - math.fsum(value for _, value in off_centre), eye, off_centre


def worst(results):
    """the (name, margin) with the smallest margin"""
    if not results:
        raise BudgetError("no corner to judge")
    return min(results.items(), key=lambda item: item[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", type=Path, nargs="+", required=True)
    args = parser.parse_args()
    results = {}
    try:
        for path in args.params:
            p = model_params.read(path)
            width, side, eye, off_centre = margin(p)
            name = path.parent.name or str(path)
            print(f"# {path}")
            for term, value in eye + off_centre:
                print(f"{name}.{term} = {value:.4f}")
            print(f"{name}.eye_width_ui = {width:.4f}")
            print(f"{name}.margin_ui = {side:.4f}")
            results[name] = side
        name, value = worst(results)
    except (BudgetError, model_params.ParamsError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"worst_corner = {name}")
    print(f"strobe_margin_ui = {value:.4f}")
    if value < ROW_UI:
        print(f"budget: strobe margin {value:.4f} UI at {name} is under the row's {ROW_UI} UI", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
