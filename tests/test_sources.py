"""The bench clocks and strobe, written as expressions of time, equal the pulse sources they replace."""

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

PULSES = """
.subckt cml_clock_pulse outp outn params: freq=14e9 swing=0.3 edge=12p delay=0 duty=0.5 top={vdd}
vp sp 0 pulse({top - swing} {top} {delay} {edge} {edge} {duty / freq - edge} {1 / freq})
vn sn 0 pulse({top} {top - swing} {delay} {edge} {edge} {duty / freq - edge} {1 / freq})
rp sp outp 50
rn sn outn 50
.ends
.subckt strobe_source_pulse farp farn params: freq=7e9 edge=21p delay=0 duty=0.5 level={vddq}
vp sp 0 pulse(0 {level} {delay} {edge} {edge} {duty / freq - edge} {1 / freq})
vn sn 0 pulse({level} 0 {delay} {edge} {edge} {duty / freq - edge} {1 / freq})
rp sp farp 40
rn sn farn 40
cpadp farp 0 200f
cpadn farn 0 200f
.ends
"""


def test_expression_sources_equal_pulse_sources(tmp_path):
    pairs = [("cml_clock freq=14e9 delay=0", "cml_clock_pulse freq=14e9 delay=0"),
             ("cml_clock freq=3.5e9 delay=65.6e-12", "cml_clock_pulse freq=3.5e9 delay=65.6e-12"),
             ("strobe_source delay=30e-12 edge=21p", "strobe_source_pulse delay=30e-12 edge=21p")]
    lines = ["sources against pulses", ".param vdd=0.665 vddq=0.735",
             f'.include "{ROOT / "benches/models/sources.spice"}"', PULSES]
    vectors = []
    for n, (new, old) in enumerate(pairs):
        lines += [f"xa{n} a{n}p a{n}n {new}", f"xb{n} b{n}p b{n}n {old}"]
        lines += [f"c{side}{n}{leg} {side}{n}{leg} 0 10f" for side in "ab" for leg in "pn"]
        vectors += [f"v(a{n}p) v(b{n}p) v(a{n}n) v(b{n}n)"]
    lines += [".tran 0.1p 1.2n 0 0.25p", ".control", "run", f"wrdata out.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:]
    data = np.loadtxt(tmp_path / "out.txt")
    values = data[:, 1::2]
    for k in range(0, values.shape[1], 2):
        new, old = values[:, k], values[:, k + 1]
        assert old.max() - old.min() > 0.25
        assert np.abs(new - old).max() < 1e-4


def test_expression_pwl_holds_its_last_level(tmp_path):
    """The lane's txd and DRAM data: a B source's pwl() extrapolates its last segment, so the source
    must hold its last level long after its last change."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import lane
    source = lane.expression_pwl("bx", "x", [0.0, 50e-12, 100e-12], ["0", "0.7", "0.7"], 15e-12)
    lines = ["expression pwl", source, "rx x 0 1k", ".tran 1p 2n", ".control", "run",
             "wrdata out.txt v(x)", "quit", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:]
    data = np.loadtxt(tmp_path / "out.txt")
    late = data[data[:, 0] > 100e-12, 1]
    assert np.abs(late - 0.7).max() < 1e-6
