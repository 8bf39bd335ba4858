"""The lane bench on ideal stand-ins for the transmit and receive paths: a known-good circuit that
must come through the bench's channel, DRAM pin, eye and compare with no error."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
CELLS = ["bias", "pad", "tx_drv", "ctle", "vref_dac"]


def kit_cell(name):
    """A kit cell's subcircuit with the parasitic subcircuits it calls, from the kit's SPICE."""
    text = (PDK / "netlist/asap7sc7p5t_28_R.sp").read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends.*?$", text)
    bodies = re.findall(r"(?ims)^\.subckt\s+\S+.*?^\.ends.*?$", text)
    wanted = [body for name_, body in zip(blocks, bodies) if name_ == name or name_.startswith(f"PM_{name}%")]
    if not any(body.split()[1] == name for body in wanted):
        raise LookupError(f"the kit has no {name}")
    # BSIM-CMG through OSDI wants N devices, sized by fins alone
    text = "\n".join(wanted)
    return re.sub(r"(?im)^M(\S+)(.*?)\s+w=\S+", r"NM\1\2", text)


def run_lane(folder, *arguments):
    netlists = [ROOT / "build/netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [path.name for path in netlists if not path.exists()]
    if missing:
        pytest.fail(f"build the netlists first (make netlists): {missing}")
    kit = [kit_cell("INVx2_ASAP7_75t_R")]
    (folder / "cells.spice").write_text("\n".join([path.read_text() for path in netlists] + kit) + "\n")
    (folder / "header.spice").write_text(f".include {PDK}/models/ngspice/7nm_TT.pm\n.temp 25\n"
                                         ".param vdd=0.7 vddq=0.7 rs=1.0 cs=1.0 cw=0.15e-15\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/models/osdi/bsimcmg.osdi\n")
    environment = os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7", "SIGNOFF_DIR": str(folder),
                                "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                                "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), *arguments], env=environment,
                          capture_output=True, text=True, timeout=1800)
    return done.returncode, dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)), done.stderr


def test_behavioural_lane_is_error_free(tmp_path):
    code, figures, errors = run_lane(tmp_path, "--behavioural")
    assert code == 0, errors
    assert int(figures["errors"]) == 0
    assert int(figures["bits_min"]) >= 127
    # an ideal 40 ohm driver through the 9 dB channel with no equalisation: the eye is open but short
    assert 50 < float(figures["write_eye_mv"]) < 300
    assert 0.2 < float(figures["write_eye_ui"]) < 0.7
    # the stand-in driver draws nothing from the IP's supplies; the DRAM's 60 ohm dissipates about
    # (0.6 * 0.7 V)^2 / 60 ohm with half the bits low: 1.5 mW, 0.1 pJ a bit
    assert 0.03 < float(figures["write_pj_dram_termination"]) < 0.2


def lane_without_run(folder, corner, header, netlist):
    environment = os.environ | {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "0.7", "SIGNOFF_DIR": str(folder),
                                "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run([sys.executable, str(ROOT / "benches/lane.py")], env=environment, capture_output=True, text=True)


def test_unknown_corner_fails(tmp_path):
    (tmp_path / "x").write_text("")
    done = lane_without_run(tmp_path, "nokit", tmp_path / "x", tmp_path / "x")
    assert done.returncode != 0 and "unknown corner" in done.stderr


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    done = lane_without_run(tmp_path, "tt", tmp_path / "header.spice", tmp_path / "none.spice")
    assert done.returncode != 0 and "missing" in done.stderr


def fake_ngspice(folder, script):
    """A stand-in ngspice on PATH that runs the given shell lines in place of a simulation."""
    fake = folder / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\n" + script)
    (fake / "ngspice").chmod(0o755)
    (folder / "x.spice").write_text("* empty\n")
    return os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7", "SIGNOFF_DIR": str(folder),
                         "SIGNOFF_HEADER": str(folder / "x.spice"), "SIGNOFF_NETLIST": str(folder / "x.spice"),
                         "PATH": f"{fake}:{os.environ['PATH']}"}


def test_aborted_run_fails(tmp_path):
    """A deck that ngspice abandons with exit code 0 fails the lane, with no second run at a finer step."""
    environment = fake_ngspice(tmp_path, "echo 'doAnalyses: TRANSIENT:  Timestep too small'\n"
                                         "echo 'simulation(s) aborted'\nexit 0\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--behavioural", "--directions", "write"],
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "aborted" in done.stderr
    assert "1 ps" not in done.stderr
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["write.sp"]


def test_quietly_short_run_fails(tmp_path):
    """A transient that gives up part-way and still exits 0 with a clean log must fail the lane."""
    environment = fake_ngspice(tmp_path, "out=$(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' \"$2\")\n"
                                         "printf '0 0 0 0\\n1e-09 0 1e-09 0\\n' > \"$out\"\n"
                                         "echo transient_end 1e-09\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--behavioural", "--directions", "write"],
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "short of" in done.stderr


def test_transistor_decks_keep_klu_and_saved_vectors(tmp_path):
    """The transient finds its own operating point and keeps only the vectors it writes, by KLU and
    gear at the 2 ps step, with no shunt and no raised gmin."""
    environment = fake_ngspice(tmp_path, "echo 'doAnalyses: TRANSIENT:  Timestep too small'\nexit 0\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--untrained", "--directions", "read"],
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "Timestep too small" in done.stderr
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["read.sp"]
    transient = (tmp_path / "read.sp").read_text()
    assert re.search(r"(?m)^\.save v\(rck\) ", transient)
    assert re.search(r"(?m)^\.option method=gear klu$", transient)
    assert re.search(r"(?m)^\.tran 1\.000e-12 \S+ 0 2\.000e-12$", transient)
    assert not re.search(r"(?im)rshunt|gmin|^\.ic ", transient)


def test_trained_codes_move_after_the_operating_point():
    """The operating point is found at the bench's own codes, and a trained code that differs moves
    to its value early in the transient; a code that does not differ is a plain level."""
    sys.path.insert(0, str(ROOT / "benches"))
    import argparse
    import lane
    bench = lane.Lane.__new__(lane.Lane)
    bench.args = argparse.Namespace(code={})
    bench.trained = {"ffe": 0, "dly": lane.CODES["dly"], "swap": 1}
    write = bench.codes("write", {"ffe0", "ffe1", "oe"})
    assert "vc_oe oe 0 {vdd}" in write and "vc_ffe0 ffe0 0 0" in write
    assert "vc_ffe1 ffe1 0 pwl(0 {vdd} 5.000e-11 {vdd} 7.000e-11 0)" in write
    read = bench.codes("read", {"swap", "dly3", "dly5"})
    assert "vc_swap swap 0 pwl(0 0 5.000e-11 0 7.000e-11 {vdd})" in read
    assert "vc_dly3 dly3 0 {vdd}" in read and "vc_dly5 dly5 0 {vdd}" in read


def test_read_deck_carries_the_strobe_pads_and_capture_flops(tmp_path):
    """The strobe legs have the pad cell and wire loads as dq does, and each deserialiser output and
    rck drive the logic's capture flops on the receive supply."""
    environment = fake_ngspice(tmp_path, "echo 'doAnalyses: TRANSIENT:  Timestep too small'\nexit 0\n")
    subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--untrained", "--directions", "read"],
                   env=environment, capture_output=True, text=True, timeout=60)
    deck = (tmp_path / "read.sp").read_text()
    for leg in ("dqsp", "dqsn"):
        assert re.search(rf"(?m)^x\S+ {leg} 0 pad$", deck) and re.search(rf"(?m)^cw_{leg} {leg} 0 {{cw\*cs}}$", deck)
    outputs = [f"rxe{bit}" for bit in range(4)] + [f"rxo{bit}" for bit in range(4)] + ["erre", "erro"]
    for name in outputs:
        assert re.search(rf"(?m)^x\S+ 0 vdd_rx rck {name} \S+ DFFHQNx1_ASAP7_75t_R$", deck)
        assert re.search(rf"(?m)^cw_{name} {name} 0 {{cw\*cs}}$", deck)
    assert len(re.findall(r"(?m)^x\S+ 0 vdd_rx rck .*DFFHQNx1_ASAP7_75t_R$", deck)) == len(outputs)
    assert re.search(r"(?m)^cw_rck rck 0 {cw\*cs}$", deck)


def test_write_deck_powers_up_then_starts_at_the_clock_phase(tmp_path):
    """The power-up deck holds tx_en high, every source at its first level past its own end, and
    every latch of tx_path by .ic as idle txd words leave it; the write deck starts from the power-up
    run's last point (uic), with the word register's slaves at the idle word, and releases ser_rst
    within the first word at the clocks' phase of a release at 5.5 ns, on which the txd timing rests."""
    sys.path.insert(0, str(ROOT / "benches"))
    import lane
    # the stand-in ngspice writes a settled power-up run (nb_tx and a txd pin over 0..10 ns) and then
    # abandons the write run
    points = "".join(f" {k}\\t{k * 0.5e-9:.4e}\\n\\t0.43\\n\\t0\\n" for k in range(21))
    raw = ("Title: fake\\nNo. Variables: 3\\nNo. Points: 21\\nVariables:\\n\\t0\\ttime\\ttime\\n"
           "\\t1\\tv(nb_tx)\\tvoltage\\n\\t2\\tv(txd0)\\tvoltage\\nValues:\\n" + points)
    environment = fake_ngspice(tmp_path, f"if [ \"$2\" = power.sp ]; then printf '{raw}' > power.raw; exit 0; fi\n"
                                         "echo 'doAnalyses: TRANSIENT:  Timestep too small'\nexit 0\n")
    subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "--untrained", "--directions", "write"],
                   env=environment, capture_output=True, text=True, timeout=60)
    power = (tmp_path / "power.sp").read_text()
    assert re.search(r"(?m)^vc_tx_en tx_en 0 {vdd}$", power)
    assert re.search(rf"(?m)^\.tran \S+ {lane.POWER_UP:.4e} 0 5p uic$", power)
    held = float(re.search(r"(?m)^vrst ser_rst_src 0 pwl\(0 {vdd} (\S+) ", power)[1])
    assert held > lane.POWER_UP
    for p, n in lane.CML_LATCHES:
        assert re.search(rf"(?m)^\.ic v\({re.escape(p)}\)=0\.4 v\({re.escape(n)}\)=0\.7$", power)
    assert re.search(r"(?m)^\.ic v\(xtx\.xmain\.a2\)=0\.7 v\(xtx\.xmain\.b2\)=0 v\(xtx\.xmain\.b3\)=0\.7 v\(xtx\.main\)=0$", power)
    assert re.search(r"(?m)^\.ic v\(xtx\.xpost\.a2\)=0 v\(xtx\.xpost\.b2\)=0\.7 v\(xtx\.xpost\.b3\)=0 v\(xtx\.post\)=0\.7$", power)
    assert re.search(r"(?m)^vtxd0 txd0 0 0$", power) and "DFFHQNx1" not in power
    deck = (tmp_path / "write.sp").read_text()
    assert re.search(r"(?m)^vc_tx_en tx_en 0 {vdd}$", deck)
    assert re.search(r"(?m)^\.tran \S+ \S+ 0 \S+ uic$", deck)
    assert re.search(r"(?m)^\.ic v\(nb_tx\)=0\.43$", deck) and re.search(r"(?m)^\.ic v\(txd0_qn\)=0\.7$", deck)
    assert re.search(r"(?m)^xtxff0 0 vdd_core tck_core txd0_d txd0_qn DFFHQNx1_ASAP7_75t_R$", deck)
    release = float(re.search(r"(?m)^vrst ser_rst_src 0 pwl\(0 {vdd} (\S+) ", deck)[1])
    word = 8 / 14e9
    assert 0 < release < word
    assert abs((5.5e-9 - release) / word - round((5.5e-9 - release) / word)) < 1e-3
