"""The dly command bench around a stand-in ngspice: a run that gives up, or prints too few codes, fails
the bench, with no second run at a finer step."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# prints what benches/dly.sp prints for a run that finished: 128 codes, then the figures
FINISHED = ("i=0; while [ $i -lt 128 ]; do echo \"code $i delay $((200 + i)) ps, entered 150 ps after the code was set\"; i=$((i + 1)); done\n"
            "echo 'range_ps = 1.2700000000e+02'\necho 'step_max_ps = 1.0000000000e+00'\n"
            "echo 'step_min_ps = 1.0000000000e+00'\necho 'monotonic = 1.0000000000e+00'\n")
ABORTED = "echo 'doAnalyses: TRAN:  Timestep too small'\necho 'simulation(s) aborted'\n"
# the deck pauses the transient between codes: ngspice reports each pause, which is no error
PAUSES = "echo 'doAnalyses: pause requested'\necho 'simulation interrupted'\n"


# a ck_split whose front is two inverters, ta and t0 and ca and c0 ... as in the cell, with one device
# behind t that the front leaves out
CK_SPLIT = """.subckt ck_split in clk_e clk_o swap trim0 trim1 trim2 vdd vss
Nsap ta in vdd vdd pmos_lvt l=20n nfin=2 nf=1
Nsbp t0 ta vdd vdd pmos_lvt l=20n nfin=2 nf=1
Nscp ca in vdd vdd pmos_lvt l=20n nfin=2 nf=1
Ntgn c0 vdd ca vss nmos_lvt l=20n nfin=4 nf=1
Ntap tb t0 vdd vdd pmos_lvt l=20n nfin=4 nf=1
Ntbp t tb vdd vdd pmos_lvt l=20n nfin=6 nf=1
Ncap cb c0 vdd vdd pmos_lvt l=20n nfin=4 nf=1
Ncbp c cb vdd vdd pmos_lvt l=20n nfin=6 nf=1
Nl1p2 s1b t l1x vdd pmos_lvt l=20n nfin=1 nf=1
Cw_t t vss {cw*cs}
Cw_s1b s1b vss {cw*cs}
.ends
"""


def run_dly(folder, script, netlist=CK_SPLIT):
    fake = folder / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\n" + script)
    (fake / "ngspice").chmod(0o755)
    (folder / "x.spice").write_text("* tt\n.temp 25\n.param vdd=0.7\n.param cw=1.5e-16\n")
    (folder / "cells.spice").write_text(netlist)
    environment = os.environ | {"SIGNOFF_HEADER": str(folder / "x.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                                "SIGNOFF_DIR": str(folder), "PATH": f"{fake}:{os.environ['PATH']}"}
    return subprocess.run([sys.executable, str(ROOT / "benches/dly.py")], env=environment, capture_output=True,
                          text=True, timeout=60)


def test_finished_run_prints_figures(tmp_path):
    done = run_dly(tmp_path, PAUSES + FINISHED)
    assert done.returncode == 0, done.stderr
    assert "range_ps = 127" in done.stdout and "monotonic = 1" in done.stdout
    assert "note:" not in done.stderr
    assert len((tmp_path / "codes.txt").read_text().splitlines()) == 128


def test_run_that_gives_up_fails(tmp_path):
    # the stand-in gives up on the 2 ps deck and would finish a 1 ps one
    script = f"if grep -q '^\\.tran .* 0 2p uic$' \"$2\"; then\n{ABORTED}else\n{FINISHED}fi\n"
    done = run_dly(tmp_path, script)
    assert done.returncode != 0
    assert "aborted" in done.stderr and "range_ps" not in done.stdout
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["dly.sp"]
    assert "rshunt" not in (tmp_path / "dly.sp").read_text()


def test_missing_codes_fail(tmp_path):
    done = run_dly(tmp_path, "echo 'code 0 delay 200 ps, entered 150 ps after the code was set'\necho 'range_ps = 1'\n")
    assert done.returncode != 0 and "1 code delays" in done.stderr


def test_line_load_is_ck_split_front(tmp_path):
    done = run_dly(tmp_path, FINISHED)
    assert done.returncode == 0, done.stderr
    deck = (tmp_path / "dly.sp").read_text()
    front = deck[deck.index(".subckt ck_split_front"):deck.index(".ends ck_split_front")]
    assert "Ntbp t tb" in front and "Cw_t t vss" in front
    assert "Nl1p2" not in front and "s1b" not in front


def test_netlist_without_ck_split_fails(tmp_path):
    done = run_dly(tmp_path, FINISHED, netlist="* no cells\n")
    assert done.returncode != 0 and "no .subckt ck_split" in done.stderr
