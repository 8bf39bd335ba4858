import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import leaf_netlist  # noqa: E402

RAW = """** sch_path: cells/x.sch
.subckt x a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=4 nf=1
N2 y a
+ vdd vdd pmos_lvt l=20n nfin=2 nf=4
R1 y mid {100*rs}
.ends
"""


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_junctions_worked_by_hand():
    # 4 fins, 1 finger: one outer region each side, 108 nm x 34 nm, perimeter 34 + 34 + 108 nm
    assert leaf_netlist.junctions(4, 1) == pytest.approx((3.672e-15, 3.672e-15, 176e-9, 176e-9))
    # 2 fins, 4 fingers: drain two inner regions (54 x 34 nm each, two 34 nm edges each), source one
    # inner and two outer regions
    asej, adej, psej, pdej = leaf_netlist.junctions(2, 4)
    assert adej == pytest.approx(3.672e-15)
    assert pdej == pytest.approx(136e-9)
    assert asej == pytest.approx(5.508e-15)
    assert psej == pytest.approx(312e-9)


def test_netlist_step_writes_junctions_and_wire_loads():
    out = leaf_netlist.leaf_netlist(RAW).splitlines()
    n1 = next(line for line in out if line.startswith("N1 "))
    n2 = next(line for line in out if line.startswith("N2 "))
    assert float(parameters(n1)["adej"]) == pytest.approx(3.672e-15)
    assert float(parameters(n1)["pdej"]) == pytest.approx(176e-9)
    assert n2.split()[1:6] == ["y", "a", "vdd", "vdd", "pmos_lvt"]
    assert float(parameters(n2)["psej"]) == pytest.approx(312e-9)
    assert float(parameters(n2)["adej"]) == pytest.approx(3.672e-15)
    assert "Cw_mid mid vss {cw*cs}" in out
    assert not any(line.startswith("Cw_y ") or line.startswith("Cw_a ") for line in out)


@pytest.mark.parametrize("line", [
    "N3 y a vss vss nmos_lvt l=20n nfin=4",
    "N3 y a vss vss nmos_lvt l=20n nfin=four nf=1",
    "N3 y a vss vss nmos_lvt l=20n nfin=2.5 nf=1",
    "N3 y a vss vss nmos_lvt l=20n 4 nf=1",
    "N3 y a vss vss l=20n nfin=4 nf=1",
    "N3 y a vss vss nmos_lvt l=20n nfin=4 nf=1 adej=1e-15",
    "N3 y a vss vss nmos_lvt l=20n nfin=0 nf=1",
    "N3 y a y vss nmos_lvt l=20n nfin=1 nf=4",
    "N3 vss a vss vss nmos_lvt l=20n nfin=1 nf=4",
])
def test_unreadable_device_line_fails(line):
    with pytest.raises(ValueError):
        leaf_netlist.leaf_netlist(RAW.replace(".ends", line + "\n.ends"))
