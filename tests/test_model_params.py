"""Tests of the model's parameter files (model/params.py), block measurements (model/blocks.py)
and the model bench's row figures (model/bench.py)."""

import glob
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import params as model_params  # noqa: E402

UI = 1 / 14e9
PERIOD = 2 * UI


def names_the_model_reads():
    names = set()
    for path in glob.glob(os.path.join(ROOT, "model", "*.sv")):
        text = open(path).read()
        names |= set(re.findall(r'figure(?:_hot)?\("(\w+)"\)', text))
        if "ffe_step%0d_pct" in text:
            names |= {f"ffe_step{code}_pct" for code in (1, 2, 3)}
        if "dly_code%0d_ps" in text:
            names |= {f"dly_code{code}_ps" for code in model_params.LINE_CODES}
    assert len(names) >= 40
    return names


def measured_figures():
    """a full measured set: the typed tt figures where they exist, a straight line for the strobe"""
    typed = {name: entry["value"] for name, entry in model_params.build("tt", 25).items()}
    extra = {"slicer_offset_mv": -1.2, "slicer_thr_step_mv": 2.7, "slicer_tau_ps": 4.9, "trim_step_ps": 1.17,
             "trim_skew0_ps": -6.7, "strobe_duty_pins": 0.471, "strobe_duty_rx": 0.474, "summer_gain": 1.26}
    out = {}
    for name in model_params.MEASURED:
        if name.startswith("dly_code"):
            value = 280.0 + 1.2 * int(name[len("dly_code"):-len("_ps")])
        else:
            value = extra.get(name, typed.get(name))
        out[name] = (value, "test")
    return out


# parameter files

def test_typed_mode_writes_every_name_the_model_reads(tmp_path):
    path = tmp_path / "params.txt"
    model_params.write(model_params.build("ss", 110), path)
    missing = names_the_model_reads() - set(model_params.read(path))
    assert not missing


def test_measured_mode_writes_every_name_the_model_reads(tmp_path):
    path = tmp_path / "params.txt"
    model_params.write(model_params.build("tt", 0, measured_figures()), path)
    written = model_params.read(path)
    assert not names_the_model_reads() - set(written)
    text = path.read_text()
    assert re.search(r"(?m)^summer_gain 1\.26  # measured: test$", text)
    assert re.search(r"(?m)^slicer_offset_sigma_mv 5  # typed: ", text)
    assert written["dly_step_ps"] == pytest.approx(1.2, rel=1e-6)
    assert written["dly_base_ps"] == pytest.approx(280.0)


def test_a_missing_measurement_fails():
    figures = measured_figures()
    del figures["slicer_tau_ps"]
    with pytest.raises(model_params.ParamsError, match="slicer_tau_ps"):
        model_params.build("tt", 0, figures)


def test_a_line_delay_that_falls_fails():
    figures = measured_figures()
    figures["dly_code64_ps"] = (figures["dly_code48_ps"][0] - 1.0, "test")
    with pytest.raises(model_params.ParamsError, match="falls"):
        model_params.build("tt", 0, figures)


def test_measured_file_round_trip_and_garbled_line(tmp_path):
    path = tmp_path / "measured_0.txt"
    blocks.write({"summer_gain": (1.26, "deck dfe_0, 0 C")}, path, "tt", 0)
    assert model_params.read_measured(path) == {"summer_gain": (1.26, "deck dfe_0, 0 C")}
    path.write_text("summer_gain 1.26  # typed: somewhere\n")
    with pytest.raises(model_params.ParamsError):
        model_params.read_measured(path)
    path.write_text("summer_gain nan  # measured: deck\n")
    with pytest.raises(model_params.ParamsError):
        model_params.read_measured(path)
    with pytest.raises(model_params.ParamsError):
        model_params.read_measured(tmp_path / "absent.txt")


# measurements

def test_a_deck_that_prints_nothing_fails():
    with pytest.raises(blocks.MeasureError, match="printed no tx_rup_ohm"):
        blocks.need({"tx_rdown_ohm": 40.0}, ["tx_rdown_ohm", "tx_rup_ohm"], "tx")


def test_a_failed_measure_fails_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* test\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    body = "v1 a 0 pulse(0 1 10p 10p 10p 50p 100p)\nr1 a 0 1k\n.control\ntran 1p 200p\n" \
           "meas tran x when v(a)=2 rise=1\necho \"figure x $&x\"\n.endc\n"
    with pytest.raises(blocks.MeasureError, match="failed"):
        blocks.run_deck(tmp_path, "deck", header, netlist, body)


def test_a_deck_figure_is_read(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* test\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    body = "v1 a 0 dc 0.25\nr1 a 0 1k\n.control\nop\nlet x = v(a)*4\necho \"figure x $&x\"\n.endc\n"
    assert blocks.run_deck(tmp_path, "deck", header, netlist, body) == {"x": pytest.approx(1.0)}


def test_header_temperature_is_replaced_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.temp 25\n.param vdd=0.7\n.param vddq=0.7\n")
    text = blocks.header_at(header, 110)
    assert ".temp 110" in text and ".temp 25" not in text
    assert blocks.supplies(text) == {"vdd": 0.7, "vddq": 0.7}
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(blocks.MeasureError):
        blocks.header_at(header, 0)


def test_instance_ports_by_name():
    cells = blocks.Cells.__new__(blocks.Cells)
    cells.ports = {"pad": ["pad", "vss"]}
    assert cells.instance("xpad", "pad", vss="0", pad="p") == "xpad p 0 pad"
    with pytest.raises(blocks.MeasureError):
        cells.instance("xpad", "pad", pad="p")
    with pytest.raises(blocks.MeasureError):
        cells.instance("xpad", "pad", pad="p", vss="0", extra="x")


def test_inverter_levels_follow_the_chain():
    cells = blocks.Cells.__new__(blocks.Cells)
    cells.text = (".subckt line in out c vdd vss\nNap a in vdd vdd pmos_lvt\nNan a in vss vss nmos_lvt\n"
                  "Nbp out a vdd vdd pmos_lvt\nNbn out a vss vss nmos_lvt\nNcp cb c vdd vdd pmos_lvt\n"
                  "Ncn cb c vss vss nmos_lvt\nNu a cb a vss nmos_lvt\n.ends\n")
    assert cells.inverter_levels("line", {"in": "1", "c": "k"}) == {"a": "0", "out": "1", "cb": "(1-k)"}
    assert cells.inverter_levels("line", {"in": "0", "c": "k"})["a"] == "1"


def test_summer_load_is_read_from_the_netlist():
    cells = blocks.Cells.__new__(blocks.Cells)
    cells.text = ".subckt dfe_sum inp inn outp outn vdd vss\nR1 vdd outp {450*rs} m=1\nR2 vdd outn {450*rs}\n.ends\n"
    assert cells.resistor("dfe_sum", "vdd", "outp") == "{450*rs}"
    with pytest.raises(blocks.MeasureError):
        cells.resistor("dfe_sum", "vdd", "inp")


def slicer_printed(rise, fall):
    return {"summer_gain": 1.2, "tap_amp0_v": 0.0, "tap_amp31_v": 0.07, "threshold_a_v": -0.002,
            "threshold_b_v": 0.084, "threshold_c_v": -0.086, "threshold_d_v": 0.0,
            "resolve_20_ps": rise, "resolve_20_in_mv": 20.0, "resolve_5_ps": rise + 10.0, "resolve_5_in_mv": 5.0,
            "resolve_m20_ps": fall, "resolve_m20_in_mv": -20.0, "resolve_m5_ps": fall + 12.0, "resolve_m5_in_mv": -5.0}


@pytest.mark.parametrize("rise, fall", [(20.0, 23.0), (23.0, 20.0)])
def test_slicer_figures_take_the_slower_sign(rise, fall):
    out = blocks.slicer_figures(slicer_printed(rise, fall))
    assert out["slicer_resolve_ps"] == 23.0
    assert out["slicer_tau_ps"] == pytest.approx(12.0 / math.log(4))
    assert out["slicer_thr_step_mv"] == pytest.approx(170.0 / 62)
    assert out["slicer_offset_mv"] == pytest.approx(-1.0)
    assert out["slicer_hysteresis_mv"] == pytest.approx(2.0)
    assert out["tap_range_mv"] == pytest.approx(70.0)


def test_slicer_figures_refuse_a_flip_at_the_search_end_and_a_missed_level():
    printed = slicer_printed(20.0, 21.0)
    printed["threshold_b_v"] = blocks.SEARCH_V - blocks.SEARCH_V / 2 ** blocks.BISECTIONS
    with pytest.raises(blocks.MeasureError, match="end of the search"):
        blocks.slicer_figures(printed)
    printed = slicer_printed(20.0, 21.0)
    printed["resolve_5_in_mv"] = 8.0
    with pytest.raises(blocks.MeasureError, match="reached"):
        blocks.slicer_figures(printed)


def square(time, period, duty, delay, high=0.7):
    phase = np.mod(time - delay, period)
    return np.where(phase < duty * period, high, 0.0)


def test_duty_and_spacing_of_known_waves(tmp_path):
    start, change, periods = 50e-12, 8, 14
    time = np.arange(0, start + periods * PERIOD, 0.25e-12)
    vdiff = square(time, PERIOD, 0.47, start, 0.4) - 0.2
    rxo = square(time, PERIOD, 0.45, start + 30e-12)
    clk_e = square(time, PERIOD, 0.5, start + 300e-12)
    # clk_o 5 ps early before the trim change and 1 ps late after it
    spacing = np.where(time < start + (change + 1) * PERIOD, -5e-12, 1e-12)
    clk_o = square(time - spacing, PERIOD, 0.5, start + 300e-12 + UI)
    path = tmp_path / "strobe_duty.txt"
    np.savetxt(path, np.column_stack([time, vdiff, rxo, clk_e, clk_o, np.full_like(time, 0.7)]))
    out = blocks.duty_figures(path, first=4, last=periods - 1, change=change, start=start)
    assert out["strobe_duty_pins"] == pytest.approx(0.47, abs=0.002)
    assert out["strobe_duty_rx"] == pytest.approx(0.45, abs=0.002)
    assert out["split_spacing_trim0_ps"] == pytest.approx(-5.0, abs=0.3)
    assert out["split_spacing_trim7_ps"] == pytest.approx(1.0, abs=0.3)


def test_duty_figures_refuse_a_short_record(tmp_path):
    path = tmp_path / "strobe_duty.txt"
    time = np.arange(0, 300e-12, 1e-12)
    np.savetxt(path, np.column_stack([time] + [np.zeros_like(time)] * 4 + [np.full_like(time, 0.7)]))
    with pytest.raises(blocks.MeasureError):
        blocks.duty_figures(path, first=4, last=13, change=8, start=50e-12)


def test_ctle_figures_of_a_known_response(tmp_path):
    freq = np.geomspace(1e6, 40e9, 400)
    s = 2j * np.pi * freq
    zero, pole1, pole2 = 2e9, 9e9, 28e9
    for code, zero_code in ((0, None), (1, 3.7e9), (2, zero)):
        h = 0.8 / (1 + s / (2 * np.pi * pole2))
        if zero_code:
            h = h * (1 + s / (2 * np.pi * zero_code)) / (1 + s / (2 * np.pi * pole1))
        np.savetxt(tmp_path / f"ctle_ac{code}.txt", np.column_stack([freq, h.real, h.imag]))
    out = blocks.ctle_figures(tmp_path)
    h7 = (1 + 7j / 2) / (1 + 7j / 9) / (1 + 7j / 28)
    assert out["ctle_gain2_db"] == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert out["ctle_boost2_db"] == pytest.approx(20 * math.log10(abs(h7)), abs=0.05)
    assert out["ctle_boost0_db"] == pytest.approx(-10 * math.log10(1 + (7 / 28) ** 2), abs=0.05)
    assert out["ctle_boost2_db"] > out["ctle_boost1_db"] > 0 > out["ctle_boost0_db"]
    assert 9 < out["ctle_peak2_ghz"] < 28


# the bench's row figures

RUN = {"write_errors": 0, "write_bits": 2000057, "read_errors": 0, "read_bits": 2000128, "strobe_margin_ui": 0.31,
       "codes_in_range": 1}


@pytest.mark.parametrize("order", [("9", "3"), ("3", "9")])
def test_worst_over_channels_in_both_orders(order):
    other = dict(RUN, write_bits=1999000, read_errors=2, strobe_margin_ui=0.22, codes_in_range=0)
    results = {order[0]: RUN, order[1]: other}
    assert bench.worst(results) == {"errors": 2, "bits_min": 1999000, "strobe_margin_ui": 0.22, "codes_in_range": 0}


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst({})


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr


def test_model_ctle_crossing_of_a_one_pole_step(tmp_path):
    """With its zero on its first pole the model's CTLE is one pole, whose response to a step from -1
    to +1 crosses zero tau ln 2 after the step's middle."""
    path = tmp_path / "rx_timing.txt"
    time = np.arange(0, 400e-12, 0.25e-12)
    value = np.clip((time - 100e-12) / 2e-12, -1, 1)
    np.savetxt(path, np.column_stack([time, value]))
    crossing = blocks.model_ctle_crossing(path, 5.0, 5.0, 10.0)
    tau = 1 / (2 * np.pi * 10e9)
    assert crossing == pytest.approx(100e-12 + tau * np.log(2), abs=0.3e-12)
    # a peaking CTLE crosses earlier than its output pole alone
    assert blocks.model_ctle_crossing(path, 2.0, 9.0, 10.0) < crossing - 2e-12
    np.savetxt(path, np.column_stack([time, -value]))
    with pytest.raises(blocks.MeasureError, match="does not cross zero"):
        blocks.model_ctle_crossing(path, 5.0, 5.0, 10.0)
