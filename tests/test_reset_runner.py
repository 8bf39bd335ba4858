import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "reset"))
import run  # noqa: E402

CORE = """module core (
    input  logic       clk,
    output logic [3:0] count,
    output logic       ready
);
endmodule
"""


def test_outputs_of_core():
    assert run.core_outputs(CORE) == ["count", "ready"]


def test_known_answer_counts_x_and_z():
    stdout = "output count = 01x0\noutput ready = z\nreset bench done\n"
    assert run.unknown_outputs(stdout, ["count", "ready"]) == ["count", "ready"]
    stdout = "output count = 0100\noutput ready = 1\nreset bench done\n"
    assert run.unknown_outputs(stdout, ["count", "ready"]) == []


def test_missing_output_fails():
    with pytest.raises(run.ResetError):
        run.unknown_outputs("output count = 0000\nreset bench done\n", ["count", "ready"])


def test_garbled_line_fails():
    with pytest.raises(run.ResetError):
        run.unknown_outputs("output count = 00?0\noutput ready = 1\nreset bench done\n", ["count", "ready"])


def test_unfinished_run_fails():
    with pytest.raises(run.ResetError):
        run.unknown_outputs("output count = 0000\noutput ready = 1\n", ["count", "ready"])


def test_core_without_outputs_fails():
    with pytest.raises(run.ResetError):
        run.core_outputs("module core (\n    input logic clk\n);\nendmodule\n")
