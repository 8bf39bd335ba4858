"""The block decks of model/blocks.py: what they are wired to, and how run_decks orders them."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

PORTS = {
    "tx_drv": "main post ffe0 ffe1 oe odt_en pad vdd vddq vss",
    "pad": "pad vss",
    "vref_dac": "code0 code1 code2 code3 code4 code5 vref vddq vss",
    "ctle": "inp vref outp outn boost0 boost1 cal_en nb vdd vddq vss",
    "dfe_sum": "inp inn fbp fbn outp outn tap0 tap1 tap2 tap3 tap4 nb vdd vss",
    "sa_slicer": "inp inn clk q qb thr0 thr1 thr2 thr3 thr4 thr5 vdd vss",
    "strobe_rx": "dqsp dqsn out nb vdd vss",
    "dly_line": "in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss",
    "ck_split": "in clk_e clk_o swap trim0 trim1 trim2 vdd vss",
    "rx_div": "clk rst ck2 ck4 ld rck vdd vss",
    "deser4": "d err clk ckw ld q0 q1 q2 q3 qe vdd vss",
    "INVx2_ASAP7_75t_R": "VSS VDD A Y",
    "INVx3_ASAP7_75t_R": "VSS VDD A Y",
}
FIGURES = {"dfe": {"summer_cm_v": 0.6, "ctle_cm_v": 0.48},
           "threshold": {"threshold_a_v": 0.001, "threshold_d_v": -0.001},
           "strobe_op": {"vdd": 0.7, "iref": 0.394468, "xck.gcm": 0.31, "xck.s2": 0.0, "dly6": 0.7, "xdl.a": 0.7,
                         "de": 0.094}}


@pytest.fixture()
def cells():
    cells = blocks.Cells.__new__(blocks.Cells)
    cells.ports = {name: ports.split() for name, ports in PORTS.items()}
    cells.text = (".subckt dfe_sum inp inn outp outn vdd vss\nR1 vdd outp {450*rs}\n.ends\n"
                  ".subckt dly_line in out vdd vss\nNap a in vdd vdd pmos_lvt\nNan a in vss vss nmos_lvt\n"
                  "Nbp out a vdd vdd pmos_lvt\nNbn out a vss vss nmos_lvt\n.ends\n")
    return cells


def instances(body, cell):
    """{instance: {port: net}} of every instance of a cell at the deck's top level"""
    out = {}
    for line in body.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[-1] == cell:
            out[words[0]] = dict(zip(PORTS[cell].split(), words[1:-1]))
    return out


@pytest.mark.parametrize("name", list(blocks.DECKS))
def test_no_deck_has_a_device_on_one_node_or_a_gate_load_stand_in(cells, name):
    body = blocks.deck_body(cells, name, {"vdd": 0.7, "vddq": 0.7}, FIGURES)
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "nN" and len(words) > 5:
            drain, gate, source, bulk = words[1:5]
            assert drain != source, line
            assert not (drain == source == bulk == "0"), line


@pytest.mark.parametrize("name", ["strobe_duty", *blocks.CODE_GROUPS])
def test_strobe_decks_load_ck_split_as_rx_path_does(cells, name):
    body = blocks.deck_body(cells, name, {"vdd": 0.7, "vddq": 0.7}, FIGURES)
    slicers = instances(body, "sa_slicer")
    assert sorted(s["clk"] for s in slicers.values()) == ["clk_e", "clk_e", "clk_o", "clk_o"]
    assert all(s["inp"] != s["inn"] for s in slicers.values())
    assert [d["clk"] for d in instances(body, "rx_div").values()] == ["clk_e"]
    deser = sorted((d["clk"], d["ckw"]) for d in instances(body, "deser4").values())
    assert deser == [("clk_e", "clk_e"), ("clk_o", "clk_e")]
    # the dram's pin capacitance and the ip's pad cell on each strobe leg
    assert sorted(p["pad"] for p in instances(body, "pad").values()) == ["dqsn", "dqsp"]
    pins = [line.split() for line in body.splitlines() if line.startswith(("cpadp ", "cpadn "))]
    assert [words[3] for words in pins] == ["200f", "200f"]


def test_a_failed_deck_leaves_out_the_decks_that_wait_for_it(monkeypatch, tmp_path, cells):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n.param vddq=0.7\n")
    ran = []

    def run_deck(folder, deck, header, netlist, body):
        ran.append(deck)
        if deck.startswith("dfe"):
            raise blocks.MeasureError("no operating point")
        return {"x": 1.0}

    monkeypatch.setattr(blocks, "run_deck", run_deck)
    monkeypatch.setattr(blocks, "Cells", lambda netlist, rebuild: cells)
    results = blocks.run_decks(header, tmp_path / "cells.spice", [25.0], tmp_path, jobs=2, keep_going=True)[25.0]
    waiting = [name for name, first in blocks.DECKS.items() if "dfe" in first]
    assert sorted(ran) == sorted(f"{name}_25" for name in blocks.DECKS if name not in waiting)
    assert all("not run" in str(results[name]) for name in waiting)
    assert results["tx"] == {"x": 1.0}
    with pytest.raises(blocks.MeasureError, match="no operating point"):
        blocks.run_decks(header, tmp_path / "cells.spice", [25.0], tmp_path, jobs=2)


def test_the_code_decks_time_every_code_once(cells):
    timed = []
    for name in blocks.CODE_GROUPS:
        body = blocks.deck_body(cells, name, {"vdd": 0.7, "vddq": 0.7}, FIGURES)
        timed += [int(line.split()[-1]) for line in body.splitlines() if line.startswith("alterparam code = ")]
    assert sorted(timed) == blocks.DLY_CODES


def test_the_code_decks_start_from_the_operating_point_but_not_on_what_they_set(cells):
    body = blocks.deck_body(cells, "strobe_codes1", {"vdd": 0.7, "vddq": 0.7}, FIGURES)
    starts = " ".join(line for line in body.splitlines() if line.startswith(".nodeset "))
    assert "v(iref)=0.394468" in starts and "v(xck.gcm)=0.31" in starts
    # the slicers' own nodesets lie far from the operating point, so the later ones replace them
    assert body.rindex("v(de)=0.094") > body.rindex("v(de)={vdd}")
    # ck_split's initial conditions, the line's and the code's own nets stay as the code sets them
    assert "v(xck.s2)=" not in starts and "v(xdl.a)=" not in starts and "v(dly6)=" not in starts
    assert "noopiter" not in body
    assert "noopiter" in blocks.deck_body(cells, "strobe_op", {"vdd": 0.7, "vddq": 0.7}, FIGURES)


def test_an_operating_point_is_read_from_the_log():
    point = blocks.operating_point(ROOT / "tests" / "cases" / "initial_solution.log")
    assert point["vdd"] == 0.7 and point["xbias.enb_tx"] == 0.699999 and point["xck.gcm"] == 0.670346
    assert not any(name.endswith("#branch") for name in point)
    assert len(point) == 120


def test_a_log_without_a_whole_operating_point_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "initial_solution.log").read_text()
    cut = tmp_path / "cut.log"
    cut.write_text(text.replace("Initial Transient Solution", "Transient"))
    with pytest.raises(blocks.MeasureError, match="initial transient solutions"):
        blocks.operating_point(cut)
    damaged = tmp_path / "damaged.log"
    damaged.write_text(text.replace("0.394468", "nan"))
    with pytest.raises(blocks.MeasureError, match="iref"):
        blocks.operating_point(damaged)
