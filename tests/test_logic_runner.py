import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

PASSING = """\
train_9db: trained 1 in 96261 cycles
case train_9db: pass (48 words, 0 wrong)
case ffe_9db: pass (ffe 3)
failures = 0
cases = 2
"""

FAILING = """\
case slip_03: FAIL (not trained after 600000 cycles, status 000f)
case ffe_3db: pass (ffe 1)
failures = 1
cases = 2
"""


def test_counts_and_results():
    results, excused = run.parse(PASSING)
    assert results == [("train_9db", True, "48 words, 0 wrong"), ("ffe_9db", True, "ffe 3")]
    assert excused == 0


def test_fail_line():
    results, _ = run.parse(FAILING)
    assert results[0] == ("slip_03", False, "not trained after 600000 cycles, status 000f")
    assert sum(not ok for _, ok, _ in results) == 1


def test_missing_failures_line():
    with pytest.raises(run.BenchError, match="before its counts"):
        run.parse(PASSING.replace("failures = 0\n", ""))


def test_unparsed_case_line():
    with pytest.raises(run.BenchError, match="unparsed"):
        run.parse(PASSING.replace("case ffe_9db: pass (ffe 3)", "case ffe_9db passed"))


def test_run_ending_early():
    with pytest.raises(run.BenchError, match="before its counts"):
        run.parse("case train_9db: pass (48 words, 0 wrong)\n")


def test_counts_disagreeing_with_lines():
    with pytest.raises(run.BenchError, match="disagree"):
        run.parse(PASSING.replace("failures = 0", "failures = 1"))


def test_model_assertion_fails_the_run():
    text = "[237772102000] %Error: afe_model.sv:184: Assertion failed in logic_tb.afe: afe_model: read with odt_en 0, oe 0\n"
    with pytest.raises(run.BenchError, match="model assertion"):
        run.parse(text + PASSING)


def test_rck_period_at_a_swap_is_excused_and_elsewhere_is_not():
    error = ("[2834782000] %Error: deserialiser.sv:53: Assertion failed in logic_tb.afe.deserialiser: "
             "deserialiser: rck period 644.252000 ps\n")
    _, excused = run.parse(error + "swap at 2834857000 fs\n" + PASSING)
    assert excused == 1
    with pytest.raises(run.BenchError, match="rck period"):
        run.parse(error + "swap at 9834857000 fs\n" + PASSING)


def test_fatal_fails_the_run():
    text = "[227714000] %Fatal: channel.sv:74: Assertion failed in logic_tb.afe.read_channel: channel: more than 512\n"
    with pytest.raises(run.BenchError, match="simulator error"):
        run.parse(text + PASSING)
