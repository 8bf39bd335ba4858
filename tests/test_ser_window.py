"""The ser_window bench's scan and judgement, on made-up probes: which offset a wrong bit fails, and
where the window's edges fall."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ser_window  # noqa: E402


def probe(word, kind, offset_ps, fail):
    return {"word": word, "kind": kind, "offset": offset_ps * 1e-12, "wrong": [0] * 8, "fail": fail}


def test_schedule_puts_each_late_probe_before_an_early_one():
    offsets, kinds = ser_window.schedule([1, 2], [10, 20])
    assert offsets == [10, 1, 20, 2] and kinds == ["late", "early", "late", "early"]
    with pytest.raises(measure.MeasureError):
        ser_window.schedule([1], [10, 20])


def test_every_bit_changes_at_every_word():
    words = ser_window.words(4)
    for before, after in zip(words, words[1:]):
        assert all(a != b for a, b in zip(before, after))


def test_edges_are_the_passing_probes_next_to_the_failing_ones():
    probes = [probe(2, "late", 300, False), probe(3, "early", -20, True), probe(4, "late", 320, False),
              probe(5, "early", -10, True), probe(6, "late", 340, True), probe(7, "early", 0, False),
              probe(8, "late", 360, True), probe(9, "early", 10, False)]
    found = ser_window.edges(probes)
    assert found["txd_early_ps"] == pytest.approx(0) and found["txd_early_fail_ps"] == pytest.approx(-10)
    assert found["txd_late_ps"] == pytest.approx(320) and found["txd_late_fail_ps"] == pytest.approx(340)


def test_a_pass_beyond_a_failure_does_not_widen_the_window():
    probes = [probe(2, "late", 300, False), probe(3, "early", -20, False), probe(4, "late", 320, True),
              probe(5, "early", -10, True), probe(6, "late", 340, False), probe(7, "early", 0, False)]
    found = ser_window.edges(probes)
    assert found["txd_early_ps"] == pytest.approx(0) and found["txd_late_ps"] == pytest.approx(300)


def test_a_scan_that_never_enters_the_window_fails():
    probes = [probe(2, "late", 300, True), probe(3, "early", -20, True)]
    with pytest.raises(measure.MeasureError):
        ser_window.edges(probes)
