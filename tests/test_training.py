"""The lane's training: what it takes from the logic's run and the lane's header."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import training  # noqa: E402

RUN = """lane_train: trained 1 in 89093 cycles, status 381a, boost 2 tap 7 ffe 3 thr 32 33 50 49 dly 38 swap 1 trim 6 slip 14 exchange 0
case lane_train: pass (48 words, 0 wrong; PRBS7 20185 bits, 0 errors)
lane_train: model eyes: read 257.2399 mV at 457.59 ps, write 149.5903 mV at 453.12 ps
failures = 0
cases = 1
"""


def test_codes_eyes_and_cycles_of_a_run():
    codes, eyes, cycles = training.logic_codes(RUN, "logic.txt")
    assert codes == {"boost": 2, "tap": 7, "ffe": 3, "thr_de": 32, "thr_do": 33, "thr_ee": 50, "thr_eo": 49,
                     "dly": 38, "swap": 1, "trim": 6, "vref": 32}
    assert eyes == {"read_eye_mv": pytest.approx(257.2399), "write_eye_mv": pytest.approx(149.5903)}
    assert cycles == 89093


def test_a_run_that_did_not_train_or_lost_a_line_fails():
    untrained = RUN.replace("trained 1 in", "trained 0 in").replace(": pass (", ": FAIL (").replace("failures = 0", "failures = 1")
    with pytest.raises(training.TrainingError, match="did not train"):
        training.logic_codes(untrained, "logic.txt")
    with pytest.raises(training.TrainingError, match="0 lines of the model's eyes"):
        training.logic_codes(RUN.replace("model eyes", "eyes"), "logic.txt")
    with pytest.raises(training.TrainingError, match="0 training results"):
        training.logic_codes(RUN.replace("dly 38 swap", "dly 38  swap"), "logic.txt")
    with pytest.raises(training.TrainingError, match="ended before its counts"):
        training.logic_codes(RUN.replace("cases = 1\n", ""), "logic.txt")


def test_the_header_sets_one_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models\n.temp 110\n.param vdd=0.665\n")
    assert training.header_temperature(header) == 110.0
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(training.TrainingError, match="0 times"):
        training.header_temperature(header)


def test_a_trim_at_an_end_of_its_range_is_named():
    codes, _, _ = training.logic_codes(RUN, "logic.txt")
    assert training.codes_at_ends(codes) == []
    assert training.codes_at_ends(codes | {"trim": 7, "thr_ee": 0}) == ["thr_ee", "trim"]
