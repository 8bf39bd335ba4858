#!/usr/bin/env python3
"""Block figures of the real-number model, measured on the schematics at one corner, at 0 C and 110 C.

python3 model/blocks.py --header HEADER --netlist NETLIST --corner tt --folder build/model/tt/measured

Each block runs in a short ngspice deck of its own, written from the corner's header (with the
temperature replaced) and the leaf cells' netlist, fed through a real source impedance and loaded by
its next stage as the project's block benches do. A figure that a deck does not print fails the run.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params as model_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UI = 1 / 14e9
PERIOD = 2 * UI
DLY_CODES = list(range(0, 128, 16)) + [127]
BISECTIONS = 10
SEARCH_V = 0.25
# the small input of the resolve runs: 2 mV fell inside the slicer's history at ss 0 C
SMALL_MV = 5
# the pad step of the read timing deck, its bisections and the error slicer's code there
RX_STEP_AT = 150e-12
RX_BISECTIONS = 7
RX_WINDOW = (-40e-12, 60e-12)
RX_ERR_CODE = 44
# the strobe duty deck's delay code, and the code at which the strobe code decks' start is found
DUTY_CODE = 40
START_CODE = 64
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|failed!|simulation\(s\) aborted|"
                           r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                           r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                           r"doAnalyses: ", re.M)
FIGURE = re.compile(r"^figure (\S+) (\S+)\s*$", re.M)
# processor seconds of each deck run, by deck name
CPU_SECONDS = {}


class MeasureError(Exception):
    pass


# netlists and instances

def subckt_ports(text, cell):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise MeasureError(f"no .subckt {cell}")
    return [word for word in match[1].split() if "=" not in word]


class Cells:
    """port lists of the leaf cells from build/netlist, checked against the run's netlist"""

    def __init__(self, netlist, rebuild=True):
        self.text = Path(netlist).read_text()
        self.rebuild = rebuild
        self.ports = {}

    def port_list(self, cell):
        if cell in self.ports:
            return self.ports[cell]
        ports = subckt_ports(self.text, cell)
        leaf = ROOT / "build" / "netlist" / f"{cell}.spice"
        if (ROOT / "cells" / f"{cell}.sch").is_file():
            if self.rebuild:
                done = subprocess.run(["make", "-s", "-C", str(ROOT), f"build/netlist/{cell}.spice"],
                                      capture_output=True, text=True)
                if done.returncode:
                    raise MeasureError(f"make build/netlist/{cell}.spice failed: {done.stderr.strip()[:200]}")
            built = subckt_ports(leaf.read_text(), cell)
            if built != ports:
                raise MeasureError(f"{cell}: the run's netlist has ports {ports}, build/netlist has {built}")
        self.ports[cell] = ports
        return ports

    def resistor(self, cell, a, b):
        """the value, as written, of the resistor between two ports of a cell"""
        body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", self.text)
        if not body:
            raise MeasureError(f"no .subckt {cell}")
        for line in body[0].splitlines():
            words = line.split()
            if len(words) >= 4 and words[0][0] in "rR" and {words[1], words[2]} == {a, b}:
                return words[3]
        raise MeasureError(f"{cell} has no resistor from {a} to {b}")

    def inverter_levels(self, cell, inputs):
        """{net: level expression} of every inverter output of a cell, from expressions (0 to 1) of
        its inputs; an inverter is a pmos from vdd and an nmos to vss on the same gate and drain"""
        body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", self.text)
        if not body:
            raise MeasureError(f"no .subckt {cell}")
        pulls = {}
        for line in body[0].splitlines():
            words = line.split()
            if len(words) >= 6 and words[0][0] in "nN" and words[3] in ("vdd", "vss") and words[1] != words[3]:
                pulls.setdefault((words[1], words[2]), set()).add(words[3])
        stages = {out: gate for (out, gate), rails in pulls.items() if rails == {"vdd", "vss"}}
        # each net as (the input it follows, inverted or not)
        levels = {net: (net, False) for net in inputs}
        while True:
            found = {out: (levels[gate][0], not levels[gate][1]) for out, gate in stages.items()
                     if gate in levels and out not in levels}
            if not found:
                break
            levels.update(found)
        out = {}
        for net, (source, inverted) in levels.items():
            if net in inputs:
                continue
            level = inputs[source]
            if level in ("0", "1"):
                out[net] = str(int(level) ^ inverted)
            else:
                out[net] = f"(1-{level})" if inverted else level
        return out

    def instance(self, name, cell, **nets):
        ports = self.port_list(cell)
        missing = [port for port in ports if port not in nets]
        extra = [port for port in nets if port not in ports]
        if missing or extra:
            raise MeasureError(f"{name}: {cell} has ports {ports}; not given {missing}, unknown {extra}")
        return f"{name} {' '.join(str(nets[port]) for port in ports)} {cell}"


def header_at(header, temp):
    """the corner's header with its own temperature replaced"""
    text = Path(header).read_text()
    if len(re.findall(r"(?im)^\s*\.temp\s", text)) != 1:
        raise MeasureError(f"{header} holds no single .temp line")
    return re.sub(r"(?im)^\s*\.temp\s.*$", f".temp {temp:g}", text)


def supplies(header_text):
    out = {}
    for name in ("vdd", "vddq"):
        match = re.search(rf"(?im)^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", header_text)
        if not match:
            raise MeasureError(f"the header sets no .param {name}")
        out[name] = float(match[1])
    return out


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


# decks

def tx_deck(cells, supply):
    """tx_drv: output resistance and odt at dc, post-tap steps from the far end's settled levels,
    and the pad's edges in one transient"""
    x = cells.instance
    vdd = supply["vdd"]
    steps = []
    for code in (1, 2, 3):
        steps += [f"alter vf0 dc={vdd * (code & 1)}", f"alter vf1 dc={vdd * (code >> 1)}", "op",
                  f"let step = ($fh - v(far))/($fh - $fl)*100", f'echo "figure ffe_step{code}_pct $&step"']
    steps = "\n".join(steps)
    return f"""
vddi vddi 0 {{vdd}}
vddb vddb 0 {{vdd}}
vqi vqi 0 {{vddq}}
vqd vqd 0 {{vddq}}
voe oe 0 {{vdd}}
vodt odt 0 0
vf0 ffe0 0 0
vf1 ffe1 0 0

* main and post from cml2cmos's output stage, 15 ps source edges: main low, then eight ones
* from 400 ps, then low; post carries the inverted bit one ui later. vmo and vpo force a level
* at dc.
vbm bm0 0 pwl(0 1 400p 1 415p 0 971.4p 0 986.4p 1)
vbp bp0 0 pwl(0 0 471.4p 0 486.4p 1 1042.9p 1 1057.9p 0)
emm bm bmo bm0 0 {{vdd}}
vmo bmo 0 0
epp bp bpo bp0 0 {{vdd}}
vpo bpo 0 0
Nm1 main bm vddb vddb pmos_lvt nfin=4 nf=1
Nm2 main bm 0 0 nmos_lvt nfin=3 nf=1
Np1 post bp vddb vddb pmos_lvt nfin=4 nf=1
Np2 post bp 0 0 nmos_lvt nfin=3 nf=1

{x("xdrv", "tx_drv", main="main", post="post", ffe0="ffe0", ffe1="ffe1", oe="oe", odt_en="odt", pad="pad", vdd="vddi", vddq="vqi", vss="0")}
{x("xpad", "pad", pad="pad", vss="0")}
* the ctle's input device on the pad
Nct vddb pad ctls 0 nmos_lvt nfin=8 nf=1
ict ctls 0 50u

* short line to the dram pin: 60 ohm to vddq, 200 fF
t1 pad 0 far 0 z0=45 td=20p
rtq far vqd 60
rts far 0 1e9
cfar far 0 200f
cw1 main 0 {{cw*cs}}
cw2 post 0 {{cw*cs}}
cw3 pad 0 {{cw*cs}}

.control
set num_threads=1
op
let vlo = v(pad)
let rdown = 60*vlo/(v(vqi) - vlo)
echo "figure tx_rdown_ohm $&rdown"
let fl = v(far)
set fl = "$&fl"
alter vmo dc=-0.8
alter vpo dc=0.8
op
let fh = v(far)
set fh = "$&fh"
{steps}
alter vf0 dc=0
alter vf1 dc=0
alter rtq 1e9
alter rts 60
op
let vhi = v(pad)
let rup = 60*(v(vqi) - vhi)/vhi
echo "figure tx_rup_ohm $&rup"
alter voe dc=0
alter vodt dc={vdd}
alter rts 40
op
let vo = v(pad)
let rodt = 40*(v(vqi) - vo)/vo
echo "figure odt_r_ohm $&rodt"
alter vodt dc=0
alter voe dc={vdd}
alter rts 1e9
alter rtq 60
alter vmo dc=0
alter vpo dc=0
tran 1p 1.1n 0 1p
meas tran vl find v(pad) at=390p
meas tran vh find v(pad) at=960p
let sw = vh - vl
let v20 = vl + 0.2*sw
let v80 = vl + 0.8*sw
meas tran tr1 when v(pad)=$&v20 rise=1 td=390p
meas tran tr2 when v(pad)=$&v80 rise=1 td=390p
meas tran tf1 when v(pad)=$&v80 fall=1 td=960p
meas tran tf2 when v(pad)=$&v20 fall=1 td=960p
let rise = (tr2 - tr1)*1e12
let fall = (tf2 - tf1)*1e12
echo "figure tx_rise_ps $&rise"
echo "figure tx_fall_ps $&fall"
.endc
"""


def bias_lines(supply_node):
    """the bias cell from the 10 uA reference, as in the lane's read deck: the receive side on, the
    transmit side off; nb is its receive output"""
    return "\n".join([
        "* the bias cell from the lane's 10 uA reference (1 Mohm, 20 fF source), receive side on",
        f"iiref {supply_node} iref 10u", f"riref {supply_node} iref 1meg", "ciref iref 0 20f",
        f"xbias iref 0 {supply_node} nb_tx nb {supply_node} {supply_node} 0 bias",
        "cwnbtx nb_tx 0 {cw*cs}"])


def summer_nodesets(*instances):
    """a start for each summer's local bias chain: without it the dfe bench found no operating point
    at 0 C (benches/dfe.sp)"""
    return ".nodeset " + " ".join(f"v({inst}.pb)={{0.5*vdd}} v({inst}.nbl)={{0.45*vdd}} v({inst}.nbt)={{0.43*vdd}}"
                                  for inst in instances)


def ctle_deck(cells, folder, supply):
    x = cells.instance
    control = []
    for code in range(3):
        control += [f"alter vb0 dc={supply['vdd'] * (code == 1)}", f"alter vb1 dc={supply['vdd'] * (code == 2)}",
                    "ac dec 50 1meg 40g", "let h = (v(outp) - v(outn))/(v(inp) - v(vref))",
                    f"wrdata {folder}/ctle_ac{code}.txt h"]
    for level in (0, 1):
        control += [f"alter vk{i} dc={supply['vddq'] * level}" for i in range(6)]
        control += ["op", "let ratio = v(vref)/v(vddq)", f'echo "figure vref_end{level} $&ratio"']
    control = "\n".join(control)
    codes = "\n".join(f"vk{i} k{i}s 0 {{{bit}*vddq}}\nrk{i} k{i}s k{i} 1k" for i, bit in enumerate(bits(32, 6)))
    return f"""
vddc vddc 0 {{vdd}}
vdds vdds 0 {{vdd}}
vddq vddq 0 {{vddq}}

{bias_lines("vdds")}

* pad: 30 ohm (60 ohm odt against the 40 ohm dram driver) at 0.7 vddq
vpad src 0 {{0.7*vddq}} ac 1
rpad src inp 30
{x("xpad", "pad", pad="inp", vss="0")}

* vref_dac, codes through the driving gates' own resistance
{codes}
{x("xdac", "vref_dac", code0="k0", code1="k1", code2="k2", code3="k3", code4="k4", code5="k5", vref="vref", vddq="vddq", vss="0")}

vb0 b0s 0 0
vb1 b1s 0 0
rb0 b0s b0 1k
rb1 b1s b1 1k
{x("xctle", "ctle", inp="inp", vref="vref", outp="outp", outn="outn", boost0="b0", boost1="b1", cal_en="0", nb="nb", vdd="vddc", vddq="vddq", vss="0")}

* next stage: the even and odd dfe_sum, taps at code 0
{x("xsume", "dfe_sum", inp="outp", inn="outn", fbp="vdds", fbn="0", outp="sep", outn="sen", tap0=0, tap1=0, tap2=0, tap3=0, tap4=0, nb="nb", vdd="vdds", vss="0")}
{x("xsumo", "dfe_sum", inp="outp", inn="outn", fbp="vdds", fbn="0", outp="sop", outn="son", tap0=0, tap1=0, tap2=0, tap3=0, tap4=0, nb="nb", vdd="vdds", vss="0")}
{summer_nodesets("xsume", "xsumo")}
cw1 inp 0 {{cw*cs}}
cw2 vref 0 {{cw*cs}}
cw3 outp 0 {{cw*cs}}
cw4 outn 0 {{cw*cs}}
cw5 nb 0 {{cw*cs}}

.control
set num_threads=1
set wr_singlescale
{control}
.endc
"""


def dfe_deck(cells, supply):
    """dfe_sum on the ctle at the top code, loaded by its two slicers: gain from the ctle output,
    the tap at codes 0 and 31, and the output common mode, all at dc"""
    x = cells.instance
    vdd = supply["vdd"]
    control = []
    for sign, name in ((-1, "sneg"), (1, "spos")):
        control += [f"alter vdp dc={sign * 0.005}", f"alter vdn dc={-sign * 0.005}", "op",
                    "let s = v(sa) - v(san)", f'set {name} = "$&s"']
    control += ["let gain = ($spos - $sneg)/20m", 'echo "figure summer_gain $&gain"',
                "alter vdp dc=0", "alter vdn dc=0", "op", "let cm = (v(sa) + v(san))/2", 'echo "figure summer_cm_v $&cm"',
                "let cm = (v(cpo) + v(cno))/2", 'echo "figure ctle_cm_v $&cm"']
    for code in (0, 31):
        control += [f"alter vk{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(5)]
        control += ["alter vfp dc=0", f"alter vfn dc={vdd}", "op", "let s = v(sa) - v(san)", 'set one = "$&s"',
                    f"alter vfp dc={vdd}", "alter vfn dc=0", "op", "let s = v(sa) - v(san)",
                    "let amp = abs($one - s)/2", f'echo "figure tap_amp{code}_v $&amp"']
    control = "\n".join(control)
    return f"""
vdd vdd 0 {{vdd}}
vddq vddq 0 {{vddq}}
{bias_lines("vdd")}

* vref_dac at code 32 and the pad at 0.7 vddq through 30 ohm, into the ctle at the top code
vk5 k5 0 {{vddq}}
{x("xdac", "vref_dac", code0=0, code1=0, code2=0, code3=0, code4=0, code5="k5", vref="vref", vddq="vddq", vss="0")}
vpad src 0 {{0.7*vddq}}
rpad src pad 30
{x("xpad", "pad", pad="pad", vss="0")}
{x("xctle", "ctle", inp="pad", vref="vref", outp="cpo", outn="cno", boost0=0, boost1="vdd", cal_en=0, nb="nb", vdd="vdd", vddq="vddq", vss="0")}

* the summer's input is the ctle's output with a differential step in series
vdp cp cpo 0
vdn cn cno 0
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 0
vfp fp 0 0
vfn fn 0 {{vdd}}
{x("xsum", "dfe_sum", inp="cp", inn="cn", fbp="fp", fbn="fn", outp="sa", outn="san", tap0="k0", tap1="k1", tap2="k2", tap3="k3", tap4="k4", nb="nb", vdd="vdd", vss="0")}
{summer_nodesets("xsum")}
* its next stage: the data and error slicers, clock low
{x("xd", "sa_slicer", inp="sa", inn="san", clk=0, q="q", qb="qb", thr0=0, thr1=0, thr2=0, thr3=0, thr4=0, thr5="vdd", vdd="vdd", vss="0")}
{x("xe", "sa_slicer", inp="sa", inn="san", clk=0, q="e", qb="eb", thr0=0, thr1=0, thr2=0, thr3=0, thr4="vdd", thr5="vdd", vdd="vdd", vss="0")}
.nodeset v(q)={{vdd}} v(qb)=0 v(e)={{vdd}} v(eb)=0
cw1 pad 0 {{cw*cs}}
cw2 vref 0 {{cw*cs}}
cw3 cpo 0 {{cw*cs}}
cw4 cno 0 {{cw*cs}}
cw5 sa 0 {{cw*cs}}
cw6 san 0 {{cw*cs}}

.control
set num_threads=1
{control}
.endc
"""


def slicer_source(name, cm, load):
    """the summer's output as the slicer sees it: its load resistors at its output common mode; the
    input moves from the first level to the second between 30 and 50 ps"""
    return [f"vsp{name} sp{name} 0 pwl(0 {{{cm}+d{name}1/2}} 30p {{{cm}+d{name}1/2}} 50p {{{cm}+d{name}2/2}})",
            f"vsn{name} sn{name} 0 pwl(0 {{{cm}-d{name}1/2}} 30p {{{cm}-d{name}1/2}} 50p {{{cm}-d{name}2/2}})",
            f"rsp{name} sp{name} s{name} {load}", f"rsn{name} sn{name} s{name}n {load}",
            f"cws{name} s{name} 0 {{cw*cs}}", f"cwsn{name} s{name}n 0 {{cw*cs}}"]


SLICER_CLOCK = """* slicer clock: 7 GHz with real edges through kit inverters, high at the operating point (a
* precharged latch gave none) and rising near 100 ps, 243 ps and so on. The operating point leaves
* the output latch in either state, so a timed decision follows one made in the transient.
vck ck0 0 pulse({vdd} 0 20p 15p 15p 56.43p 142.86p)"""


def threshold_deck(cells, supply, cm):
    """sa_slicer at codes 32, 63 and 31 after a high decision, and 32 after a low one: each
    threshold by bisection of its input over one-edge transients"""
    x = cells.instance
    vdd = supply["vdd"]
    # slice d repeats code 32 after a low decision; the others follow a high one
    chains = {"a": 32, "b": 63, "c": 31, "d": 32}
    # the evaluating phase lasts 300 ps here, so that a small input has resolved before the latch is
    # read: read at the end of a 7 GHz phase, small inputs at ss 0 C gave no decision yet
    clock = SLICER_CLOCK.replace("56.43p 142.86p)", "56.43p 400p)")
    lines = [clock, x("xdrive", "INVx2_ASAP7_75t_R", VSS="0", VDD="vdd", A="ck0", Y="ckb")]
    for name, code in chains.items():
        thr = {f"thr{i}": ("vdd" if bit else 0) for i, bit in enumerate(bits(code, 6))}
        lines += [f"* code {code}"] + slicer_source(name, cm, cells.resistor("dfe_sum", "vdd", "outp")) + [
            x(f"xbuf{name}", "INVx3_ASAP7_75t_R", VSS="0", VDD="vdd", A="ckb", Y=f"clk{name}"),
            x(f"xd{name}", "sa_slicer", inp=f"s{name}", inn=f"s{name}n", clk=f"clk{name}", q=f"q_{name}", qb=f"qn_{name}",
              vdd="vdd", vss="0", **thr),
            f".nodeset v(q_{name})={{vdd}} v(qn_{name})=0",
            f"cwc{name} clk{name} 0 {{cw*cs}}"]
    control = []
    for name in chains:
        control += [f"set low_{name} = {-SEARCH_V}", f"set high_{name} = {SEARCH_V}"]
    # numbers pass between analyses as strings: a vector lives in the plot that made it
    for _ in range(BISECTIONS):
        for name in chains:
            control += [f"let m = ($low_{name} + $high_{name})/2", f'set mid_{name} = "$&m"',
                        f"alterparam d{name}1 = {-0.2 if name == 'd' else 0.2}", f"alterparam d{name}2 = $mid_{name}"]
        control += ["reset", "tran 1p 240p"]
        for name in chains:
            control += [f"if v(q_{name})[length(time) - 1] > v(qn_{name})[length(time) - 1]",
                        f'  set high_{name} = "$mid_{name}"', "else", f'  set low_{name} = "$mid_{name}"', "end"]
        control += ["destroy $curplot"]
    for name in chains:
        control += [f"let at = ($low_{name} + $high_{name})/2", f'echo "figure threshold_{name}_v $&at"']
    params = " ".join(f"d{name}1=0 d{name}2=0" for name in chains)
    body = "\n".join(lines)
    control = "\n".join(control)
    return f"""
.param {params}
vdd vdd 0 {{vdd}}
{body}

.control
set num_threads=1
{control}
.endc
"""


def resolve_deck(cells, supply, cm, after_high, after_low, ctle_cm):
    """sa_slicer at code 32 loaded by the other phase's summer and a deserialiser: the time from
    each clock rise to the later output for 20 mV and SMALL_MV beyond its threshold, each sign, in
    one run whose inputs alternate in sign so that every decision moves the outputs"""
    x = cells.instance
    vdd = supply["vdd"]
    load = cells.resistor("dfe_sum", "vdd", "outp")
    levels = [-100, 20, -20, SMALL_MV, -SMALL_MV]
    points_p, points_n = [], []
    # a rising decision follows a low one, so it is taken from the threshold after a low decision
    threshold = [after_low if level > 0 else after_high for level in levels]
    for k, level in enumerate(levels):
        value = threshold[k] + level * 1e-3
        if k:
            move = 195e-12 + (k - 1) * PERIOD
            points_p.append(f"{move:.5e} {{{cm}+{previous / 2:.6g}}}")
            points_n.append(f"{move:.5e} {{{cm}-{previous / 2:.6g}}}")
            points_p.append(f"{move + 20e-12:.5e} {{{cm}+{value / 2:.6g}}}")
            points_n.append(f"{move + 20e-12:.5e} {{{cm}-{value / 2:.6g}}}")
        else:
            points_p.append(f"0 {{{cm}+{value / 2:.6g}}}")
            points_n.append(f"0 {{{cm}-{value / 2:.6g}}}")
        previous = value
    control = ["tran 0.25p 780p", "let vd = v(sa) - v(san)"]
    for k, level in enumerate(levels[1:], 1):
        tag = f"{'m' if level < 0 else ''}{abs(level)}"
        rising, falling = ("rise", "fall") if level > 0 else ("fall", "rise")
        control += [f"meas tran tck{k} when v(clka)={vdd / 2} rise=1 td={200e-12 + (k - 1) * PERIOD:.5e}",
                    f"meas tran vin{k} find vd at=$&tck{k}",
                    f"meas tran tq{k} when v(q_a)={vdd / 2} {rising}=1 td=$&tck{k}",
                    f"meas tran tqb{k} when v(qn_a)={vdd / 2} {falling}=1 td=$&tck{k}",
                    f"let resolve = 1e12*(max(tq{k}, tqb{k}) - tck{k})", f"let inmv = 1e3*(vin{k} - {threshold[k]:.6g})",
                    f'echo "figure resolve_{tag}_ps $&resolve"', f'echo "figure resolve_{tag}_in_mv $&inmv"']
    control = "\n".join(control)
    source = "\n".join([f"vspa spa 0 pwl({' '.join(points_p)})", f"vsna sna 0 pwl({' '.join(points_n)})",
                        f"rspa spa sa {load}", f"rsna sna san {load}", "cwsa sa 0 {cw*cs}", "cwsan san 0 {cw*cs}"])
    return f"""
vdd vdd 0 {{vdd}}
{bias_lines("vdd")}
{SLICER_CLOCK}
{x("xdrive", "INVx2_ASAP7_75t_R", VSS="0", VDD="vdd", A="ck0", Y="ckb")}
{x("xbufa", "INVx3_ASAP7_75t_R", VSS="0", VDD="vdd", A="ckb", Y="clka")}
{source}
{x("xda", "sa_slicer", inp="sa", inn="san", clk="clka", q="q_a", qb="qn_a", thr0=0, thr1=0, thr2=0, thr3=0, thr4=0, thr5="vdd", vdd="vdd", vss="0")}
* the clock is high at the operating point, so the latch and the outputs start in the decision its
* first input (100 mV low) gives: a start with the outputs in the other state left no operating point
* at ss 110 C, and one with the outputs alone at ss 0 C
.nodeset v(xda.op)=0 v(xda.on)={{vdd}} v(xda.ra)=0 v(xda.rb)={{vdd}} v(q_a)=0 v(qn_a)={{vdd}}
* next stage: the other phase's summer (its feedback pair) and the deserialiser's data input
vcm cmo 0 {ctle_cm:.6g}
{x("xso", "dfe_sum", inp="cmo", inn="cmo", fbp="q_a", fbn="qn_a", outp="so", outn="son", tap0="vdd", tap1="vdd", tap2="vdd", tap3="vdd", tap4="vdd", nb="nb", vdd="vdd", vss="0")}
{summer_nodesets("xso")}
{x("xdes", "deser4", d="q_a", err=0, clk="clka", ckw="clka", ld=0, q0="w0", q1="w1", q2="w2", q3="w3", qe="we", vdd="vdd", vss="0")}
cwq q_a 0 {{cw*cs}}
cwqn qn_a 0 {{cw*cs}}
cwc clka 0 {{cw*cs}}

.control
set num_threads=1
{control}
.endc
"""


def rx_timing_deck(cells, supply, folder):
    """the read data path's timing: a step at the pad through the ctle at the top code and the even
    summer into its data slicer, and the clock rise at which the slicer first takes the new level,
    by bisection of the clock source's time; each run times its clock at the slicer, and one writes
    the pad and vref for the model's own ctle"""
    x = cells.instance
    vdd = supply["vdd"]
    thr_err = {f"thr{bit}": ("vdd" if (RX_ERR_CODE >> bit) & 1 else 0) for bit in range(6)}
    control = [f'set low = "{RX_STEP_AT + RX_WINDOW[0]:.4e}"', f'set high = "{RX_STEP_AT + RX_WINDOW[1]:.4e}"']
    for turn in range(RX_BISECTIONS):
        control += ["let mid = ($low + $high)/2", 'set mid = "$&mid"', "alterparam tc = $mid", "reset",
                    f"tran 0.5p {RX_STEP_AT + RX_WINDOW[1] + 65e-12:.4e} 0 1p",
                    f"meas tran tclk when v(clka)={vdd / 2} rise=1 td=60p", "let lag = tclk - $mid", 'set lag = "$&lag"',
                    "if v(q)[length(time) - 1] > v(qb)[length(time) - 1]", '  set high = "$mid"',
                    "else", '  set low = "$mid"', "end"]
        if turn == 0:
            control += ["let vin = v(pad) - v(vref)", "meas tran tpad when vin=0 rise=1",
                        'set tpad = "$&tpad"', f"wrdata {{folder}}/rx_timing.txt vin"]
        control += ["destroy $curplot"]
    control += ["let flip = 1e12*(($low + $high)/2 + $lag - $tpad)", 'echo "figure rx_flip_ps $&flip"',
                "let pad_at = 1e12*$tpad", 'echo "figure rx_pad_cross_ps $&pad_at"']
    control = "\n".join(control).replace("{folder}", str(folder))
    return f"""
.param tc={RX_STEP_AT + 50e-12:.4e}
vdd vdd 0 {{vdd}}
vddq vddq 0 {{vddq}}
{bias_lines("vdd")}

* the far end's step, its low level against the odt to its high one, through 30 ohm
vk5 k5 0 {{vddq}}
{x("xdac", "vref_dac", code0=0, code1=0, code2=0, code3=0, code4=0, code5="k5", vref="vref", vddq="vddq", vss="0")}
vpad src 0 pwl(0 {{0.4*vddq}} {RX_STEP_AT - 15e-12:.4e} {{0.4*vddq}} {RX_STEP_AT + 15e-12:.4e} {{vddq}})
rpad src pad 30
{x("xpad", "pad", pad="pad", vss="0")}
{x("xctle", "ctle", inp="pad", vref="vref", outp="cp", outn="cn", boost0=0, boost1="vdd", cal_en=0, nb="nb", vdd="vdd", vddq="vddq", vss="0")}

* both summers on the ctle, taps at code 0; the even one into its data and error slicers
{x("xsume", "dfe_sum", inp="cp", inn="cn", fbp="vdd", fbn="0", outp="sa", outn="san", tap0=0, tap1=0, tap2=0, tap3=0, tap4=0, nb="nb", vdd="vdd", vss="0")}
{x("xsumo", "dfe_sum", inp="cp", inn="cn", fbp="vdd", fbn="0", outp="so", outn="son", tap0=0, tap1=0, tap2=0, tap3=0, tap4=0, nb="nb", vdd="vdd", vss="0")}
{summer_nodesets("xsume", "xsumo")}

* slicer clock: high at the operating point, low from 30 ps, and the timed rise at tc
vck ck0 0 pwl(0 {{vdd}} 25p {{vdd}} 40p 0 {{tc-7.5p}} 0 {{tc+7.5p}} {{vdd}})
{x("xdrive", "INVx2_ASAP7_75t_R", VSS="0", VDD="vdd", A="ck0", Y="ckb")}
{x("xbufa", "INVx3_ASAP7_75t_R", VSS="0", VDD="vdd", A="ckb", Y="clka")}
{x("xd", "sa_slicer", inp="sa", inn="san", clk="clka", q="q", qb="qb", thr0=0, thr1=0, thr2=0, thr3=0, thr4=0, thr5="vdd", vdd="vdd", vss="0")}
{x("xe", "sa_slicer", inp="sa", inn="san", clk="clka", q="e", qb="eb", vdd="vdd", vss="0", **thr_err)}
.nodeset v(q)=0 v(qb)={{vdd}} v(e)=0 v(eb)={{vdd}}
cw1 pad 0 {{cw*cs}}
cw2 vref 0 {{cw*cs}}
cw3 cp 0 {{cw*cs}}
cw4 cn 0 {{cw*cs}}
cw5 sa 0 {{cw*cs}}
cw6 san 0 {{cw*cs}}
cw7 clka 0 {{cw*cs}}
cw8 q 0 {{cw*cs}}
cw9 qb 0 {{cw*cs}}

.control
set num_threads=1
set wr_singlescale
{control}
.endc
"""


def model_ctle_crossing(path, zero, pole1, pole2):
    """when the model's ctle, H = G (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), driven by the pad less vref
    from its settled start, crosses zero; integrated as model/ctle.sv does on its own grid"""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or len(table) < 50:
        raise MeasureError(f"{path} holds {table.shape} values")
    dt = UI / 64
    grid = np.arange(table[0, 0], table[-1, 0], dt)
    x = np.interp(grid, table[:, 0], table[:, 1])

    def low_pass(y, x0, x1, pole_ghz):
        tau = 1.0 / (2 * math.pi * pole_ghz * 1e9)
        a = math.exp(-dt / tau)
        return a * y + x1 - a * x0 - (tau / dt) * (1.0 - a) * (x1 - x0)

    ratio = pole1 / zero
    lp1, y2 = x[0], x[0]
    out = np.empty_like(x)
    x_last = y1_last = x[0]
    for i, value in enumerate(x):
        lp1 = low_pass(lp1, x_last, value, pole1)
        y1 = ratio * value + (1.0 - ratio) * lp1
        y2 = low_pass(y2, y1_last, y1, pole2)
        out[i] = y2
        x_last, y1_last = value, y1
    if out[0] >= 0 or out[-1] <= 0:
        raise MeasureError(f"the model's ctle output does not cross zero in {path} ({out[0]:.4f} to {out[-1]:.4f})")
    k = int(np.argmax(out >= 0))
    return grid[k - 1] + dt * (-out[k - 1]) / (out[k] - out[k - 1])


def clock_loads(cells, cm, load):
    """ck_split's next stage as rx_path wires it: clk_e clocks the even slicers, rx_div and the even
    deser4, and the odd deser4's word clock; clk_o the odd slicers and the odd deser4. Each phase's
    slicers see its summer's output, the summer's common mode through its load resistors, 0.1 V apart"""
    x = cells.instance
    thr_data = {f"thr{bit}": ("vdd" if (32 >> bit) & 1 else 0) for bit in range(6)}
    thr_err = {f"thr{bit}": ("vdd" if (RX_ERR_CODE >> bit) & 1 else 0) for bit in range(6)}
    lines = []
    for phase, sign in (("e", 1), ("o", -1)):
        lines += [f"vsp{phase} sp{phase} 0 {cm + sign * 0.05:.6g}", f"vsn{phase} sn{phase} 0 {cm - sign * 0.05:.6g}",
                  f"rsp{phase} sp{phase} s{phase}p {load}", f"rsn{phase} sn{phase} s{phase}n {load}",
                  x(f"xsd{phase}", "sa_slicer", inp=f"s{phase}p", inn=f"s{phase}n", clk=f"clk_{phase}", q=f"d{phase}",
                    qb=f"d{phase}b", vdd="vdd", vss="0", **thr_data),
                  x(f"xse{phase}", "sa_slicer", inp=f"s{phase}p", inn=f"s{phase}n", clk=f"clk_{phase}", q=f"e{phase}",
                    qb=f"e{phase}b", vdd="vdd", vss="0", **thr_err),
                  ".nodeset " + " ".join(f"v({net})={{vdd}} v({net}b)=0" if sign > 0 else f"v({net})=0 v({net}b)={{vdd}}"
                                         for net in (f"d{phase}", f"e{phase}"))]
    lines += [
        "* rx_rst is released 100 ps into the run, as the logic releases it after the bias wakes",
        "vrxrst rx_rst 0 pwl(0 {vdd} 100p {vdd} 120p 0)",
        x("xdiv", "rx_div", clk="clk_e", rst="rx_rst", ck2="ck2", ck4="ck4", ld="ld", rck="rck", vdd="vdd", vss="0"),
        x("xdese", "deser4", d="de", err="ee", clk="clk_e", ckw="clk_e", ld="ld", q0="we0", q1="we1", q2="we2", q3="we3",
          qe="wee", vdd="vdd", vss="0"),
        x("xdeso", "deser4", d="do", err="eo", clk="clk_o", ckw="clk_e", ld="ld", q0="wo0", q1="wo1", q2="wo2", q3="wo3",
          qe="woe", vdd="vdd", vss="0")]
    lines += [f"cwl{k} {net} 0 {{cw*cs}}" for k, net in
              enumerate(("sep", "sen", "sop", "son", "de", "deb", "do", "dob", "ee", "eo", "ck2", "ck4", "ld"))]
    return "\n".join(lines)


def line_start(cells, bit_levels):
    """every inverter of dly_line at the level that its code and a high input give it"""
    line = cells.inverter_levels("dly_line", {"in": "1", **bit_levels})
    if "out" not in line:
        raise MeasureError("dly_line: no inverter path from in to out")
    return "\n".join(f".ic v(xdl.{net})={{vdd*{level}}}" for net, level in sorted(line.items()) if net != "out")


def strobe_code_circuit(cells, cm, code):
    """strobe_rx, dly_line and ck_split on a forwarded strobe, loaded as rx_path loads them"""
    x = cells.instance
    bit_levels = {f"dly{i}": f"(floor(code/{2 ** i})-2*floor(code/{2 ** (i + 1)}))" for i in range(7)}
    line_ic = line_start(cells, bit_levels)
    sources = "\n".join(f"vd{i} dly{i} 0 {{vdd*(floor(code/{2 ** i})-2*floor(code/{2 ** (i + 1)}))}}" for i in range(7))
    loads = clock_loads(cells, cm, cells.resistor("dfe_sum", "vdd", "outp"))
    return f"""
.param code={code}
.param tp={{1/7e9}} tr=20p ta=20p lo={{0.4*vddq}} hi={{vddq}}
vdd vdd 0 {{vdd}}

{bias_lines("vdd")}

* forwarded strobe, 50 ohm a leg: high at the operating point, then a 7 GHz clock from ta. With
* no channel the dram's pins, with their 200 fF, are the ip's own
vsp srcp 0 pulse({{hi}} {{lo}} {{ta-tr/2}} {{tr}} {{tr}} {{tp/2-tr}} {{tp}})
vsn srcn 0 pulse({{lo}} {{hi}} {{ta-tr/2}} {{tr}} {{tr}} {{tp/2-tr}} {{tp}})
rsp srcp dqsp 50
rsn srcn dqsn 50
cpadp dqsp 0 200f
cpadn dqsn 0 200f
{x("xpadqp", "pad", pad="dqsp", vss="0")}
{x("xpadqn", "pad", pad="dqsn", vss="0")}

{sources}
vsw swap 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {{vdd}}
{x("xrx", "strobe_rx", dqsp="dqsp", dqsn="dqsn", out="rxo", nb="nb", vdd="vdd", vss="0")}
{x("xdl", "dly_line", **{"in": "rxo"}, out="dlo", dly0="dly0", dly1="dly1", dly2="dly2", dly3="dly3", dly4="dly4", dly5="dly5", dly6="dly6", vdd="vdd", vss="0")}
{x("xck", "ck_split", **{"in": "dlo"}, clk_e="clk_e", clk_o="clk_o", swap="swap", trim0="trim0", trim1="trim1", trim2="trim2", vdd="vdd", vss="0")}
* the next stage
{loads}
cw1 dqsp 0 {{cw*cs}}
cw2 dqsn 0 {{cw*cs}}
cw3 rxo 0 {{cw*cs}}
cw4 dlo 0 {{cw*cs}}
cw5 clk_e 0 {{cw*cs}}
cw6 clk_o 0 {{cw*cs}}
* every inverter of the line starts at the level its code and a high input give it
* KLU takes 11% less time than the sparse solver on this deck
.option klu
{line_ic}
{CK_SPLIT_NODESET.format(name="xck")}
"""


def strobe_op_deck(cells, cm):
    """the code decks' circuit at START_CODE, run to its transient's operating point, which the log
    prints"""
    return f"""{strobe_code_circuit(cells, cm, START_CODE)}
* gmin stepping from zero, as plain Newton meets a singular matrix at ck_split's inner nodes
.option noopiter

.control
set num_threads=1
tran 1p 2p 0 1p
.endc
"""


def operating_point(log):
    """{node: volts} of the initial transient solution that ngspice printed in a log"""
    text = Path(log).read_text(errors="replace")
    parts = text.split("Initial Transient Solution")
    if len(parts) != 2:
        raise MeasureError(f"{log} prints {len(parts) - 1} initial transient solutions, not one")
    lines = parts[1].splitlines()
    heads = [k for k, line in enumerate(lines[:8]) if line.split()[:2] == ["Node", "Voltage"]]
    if not heads:
        raise MeasureError(f"{log}: the initial transient solution has no table")
    point = {}
    for line in lines[heads[0] + 2:]:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            raise MeasureError(f"{log}: {line.strip()!r} in the initial transient solution")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{log}: {line.strip()!r} in the initial transient solution") from None
        if not math.isfinite(value):
            raise MeasureError(f"{log}: {line.strip()!r} in the initial transient solution")
        if not words[0].endswith("#branch"):
            point[words[0].lower()] = value
    if len(point) < 100:
        raise MeasureError(f"{log} prints {len(point)} node voltages in its initial transient solution")
    return point


def start_lines(point, circuit):
    """the operating point as nodesets, leaving out the nets that the code sets and those that the
    circuit holds by initial conditions"""
    joined = re.sub(r"\n\+", " ", circuit)
    own = set()
    for line in joined.splitlines():
        if re.match(r"(?i)\.ic\s", line):
            own.update(name.lower() for name in re.findall(r"v\(([^)]+)\)", line))
    own.update(f"dly{bit}" for bit in range(7))
    items = [f"v({node})={value:.6g}" for node, value in sorted(point.items()) if node not in own]
    return "\n".join(".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8))


def strobe_code_deck(cells, cm, codes, start):
    """clk_e's delay after the strobe's rising crossing at the given codes, a run a code on a
    running clock, each operating point found from `start`, deck strobe_op's"""
    # the timed edge is the strobe's fifth rise: the first pulses after the parked strobe come
    # through the switched-capacitor line narrower than the steady clock's (the first dies at ss
    # 110 C, code 127), so the line is timed on a running clock, followed through every fourth node
    hops = [f"l{node}" for node in range(4, 33, 4)]
    follow = ["let vh = v(vdd)[0]/2", "let vdq = v(dqsp) - v(dqsn)", "let tref = 0", "let tin = 0", "let tdl = 0", "let tx = 0",
              "meas tran tref when vdq=0 rise=1 td=$tlook", "meas tran tin when v(rxo)=$&vh rise=1 td=$&tref"]
    previous = "tin"
    for node in hops:
        follow += [f"let t{node} = 0", f"meas tran t{node} when v(xdl.{node})=$&vh fall=1 td=$&{previous}"]
        previous = f"t{node}"
    follow += [f"meas tran tdl when v(dlo)=$&vh rise=1 td=$&{previous}", "meas tran tx when v(clk_e)=$&vh rise=1 td=$&tdl"]
    ordered = " and ".join(f"({later} gt {earlier})" for earlier, later in
                           zip(["tref", "tin", *[f"t{node}" for node in hops], "tdl"], ["tin", *[f"t{node}" for node in hops], "tdl", "tx"]))
    # the first run of a deck stops past the longest delay met, 570 ps at ss code 127; each later
    # run 40 ps after the edge of the code before, whose delay is longer
    control = ['set stop = "1.65e-9"', "let tlook = 20e-12 + 4.4/7e9", 'set tlook = "$&tlook"']
    for code in sorted(codes, reverse=True):
        control += [f"alterparam code = {code}", "reset", "tran 1p $stop 0 2p", *follow,
                    f"if {ordered}", "let delay = 1e12*(tx - tref)", f'echo "figure dly_code{code}_ps $&delay"', "end",
                    "let stop = tx + 40e-12", 'set stop = "$&stop"', "destroy $curplot"]
    control = "\n".join(control)
    circuit = strobe_code_circuit(cells, cm, 127)
    return f"""{circuit}
* deck strobe_op's operating point as the start: plain Newton reaches each code's own from it in
* about 50 iterations, where gmin stepping from zero takes about 460. These nodesets come last, so
* they replace the slicer outputs' own, which lie far from the operating point
{start_lines(start, circuit)}

.control
set num_threads=1
{control}
.endc
"""


# ck_split's latches are opaque while its input is high, so the operating point could pick any
# state: they are held as a long run with swap low leaves them (clk_e on t, clk_o on c). As a
# nodeset the operating point still chose the swapped state, so they are initial conditions.
CK_SPLIT_NODESET = """.ic v({name}.s1b)={{vdd}} v({name}.l1qb)=0 v({name}.s2)=0 v({name}.l2qb)={{vdd}} v({name}.s2b)={{vdd}}
+ v({name}.de_t)={{vdd}} v({name}.de_c)=0 v({name}.do_c)={{vdd}} v({name}.en_et)={{vdd}} v({name}.en_etb)=0
+ v({name}.en_ec)=0 v({name}.en_ecb)={{vdd}} v({name}.en_oc)={{vdd}} v({name}.en_ocb)=0 v({name}.en_ot)=0
+ v({name}.leqb)={{vdd}} v({name}.lcqb)=0 v({name}.loqb)={{vdd}}"""


def strobe_duty_deck(cells, cm, duty, periods, trim_change, rest=0.15):
    """the lane's strobe through channel9 into strobe_rx, dly_line at code 40 and ck_split: duty at
    the pins and after the receiver, and clk_o's spacing after clk_e at trim 0 and 7"""
    x = cells.instance
    loads = clock_loads(cells, cm, cells.resistor("dfe_sum", "vdd", "outp"))
    edge = 21e-12
    start = 50e-12
    high = duty * PERIOD
    # each leg rests near its own mean before the first edge, so the ladder's slow tail starts
    # nearly settled, and 0.15 V off it, so the receiver sits firmly high at the operating point:
    # with 50 mV the operating point failed at ff 0 C. The tail of the larger rest adds 0.3% to the
    # duty at the pins and 1.1 ps to the trim-0 spacing at tt
    legs = {}
    for leg, level in (("p", 0), ("n", 1)):
        mean = duty if level == 0 else 1 - duty
        offset = rest if level == 0 else -rest
        points = [f"0 {{{mean:.4f}*vddq{offset:+g}}}"]
        t = start
        for _ in range(periods):
            for width in (high, PERIOD - high):
                points += [f"{t:.5e} {{{level}*vddq}}", f"{t + edge:.5e} {{{1 - level}*vddq}}"]
                level = 1 - level
                t += width
        legs[leg] = " ".join(points)
    change = start + trim_change * PERIOD
    codes = "\n".join(f"vd{bit} dly{bit} 0 {'{vdd}' if (DUTY_CODE >> bit) & 1 else 0}" for bit in range(7))
    return f"""
.include {ROOT}/benches/models/channel9.spice
vdd vdd 0 {{vdd}}
{bias_lines("vdd")}

* pod legs of the dram's strobe, 40 ohm, 21 ps edges; leg p rises first
vsp sp 0 pwl({legs["p"]})
vsn sn 0 pwl({legs["n"]})
rsp sp farp 40
rsn sn farn 40
cpadp farp 0 200f
cpadn farn 0 200f
xchp farp dqsp 0 channel9
xchn farn dqsn 0 channel9
{x("xpadqp", "pad", pad="dqsp", vss="0")}
{x("xpadqn", "pad", pad="dqsn", vss="0")}

{codes}
vsw swap 0 0
vt trim 0 pwl(0 0 {change:.5e} 0 {change + 20e-12:.5e} {{vdd}})
{x("xrx", "strobe_rx", dqsp="dqsp", dqsn="dqsn", out="rxo", nb="nb", vdd="vdd", vss="0")}
{x("xdl", "dly_line", **{"in": "rxo"}, out="dlo", dly0="dly0", dly1="dly1", dly2="dly2", dly3="dly3", dly4="dly4", dly5="dly5", dly6="dly6", vdd="vdd", vss="0")}
{x("xck", "ck_split", **{"in": "dlo"}, clk_e="clk_e", clk_o="clk_o", swap="swap", trim0="trim", trim1="trim", trim2="trim", vdd="vdd", vss="0")}
{loads}
cw1 dqsp 0 {{cw*cs}}
cw2 dqsn 0 {{cw*cs}}
cw3 rxo 0 {{cw*cs}}
cw4 dlo 0 {{cw*cs}}
cw5 clk_e 0 {{cw*cs}}
cw6 clk_o 0 {{cw*cs}}
.option noopiter klu
{line_start(cells, {f"dly{bit}": str((DUTY_CODE >> bit) & 1) for bit in range(7)})}
{CK_SPLIT_NODESET.format(name="xck")}

.control
set num_threads=1
set wr_singlescale
tran 1p {start + periods * PERIOD:.5e} 0 1p
let vdiff = v(dqsp) - v(dqsn)
linearize vdiff rxo clk_e clk_o vdd
wrdata {{folder}}/strobe_duty.txt vdiff rxo clk_e clk_o vdd
.endc
"""


# edges of a recorded waveform

def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        if bool(above[i + 1]) != rising:
            continue
        a, b = wave[i] - level, wave[i + 1] - level
        out.append(time[i] + (time[i + 1] - time[i]) * a / (a - b))
    return np.array(out)


def duty_figures(path, first, last, change, start):
    """duty at the pins and after strobe_rx, and clk_o's spacing after clk_e less one UI, over
    whole periods in the windows before and after the trim change"""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 6 or len(table) < 100:
        raise MeasureError(f"{path} holds {table.shape} values, not six columns of a run")
    time, vdiff, rxo, clk_e, clk_o, supply = table.T
    half = supply[0] / 2
    out = {}

    def window(low, high):
        return lambda edges: edges[(edges >= low) & (edges < high)]

    def duty(wave, level, low, high):
        rises = window(low, high)(crossings(time, wave, level, True))
        falls = crossings(time, wave, level, False)
        widths = []
        for rise in rises:
            later = falls[falls > rise]
            if len(later) and later[0] - rise < PERIOD:
                widths.append(later[0] - rise)
        if len(widths) < 3:
            raise MeasureError(f"{path}: fewer than three whole strobe periods between {low * 1e12:.0f} and {high * 1e12:.0f} ps")
        return float(np.mean(widths)) / PERIOD

    def spacing(low, high):
        rises_e = window(low, high)(crossings(time, clk_e, half, True))
        rises_o = crossings(time, clk_o, half, True)
        gaps = []
        for rise in rises_e:
            later = rises_o[rises_o > rise]
            if len(later) and later[0] - rise < PERIOD:
                gaps.append(later[0] - rise - UI)
        if len(gaps) < 3:
            raise MeasureError(f"{path}: fewer than three clk_e and clk_o pairs between {low * 1e12:.0f} and {high * 1e12:.0f} ps")
        return float(np.mean(gaps))

    early = (start + first * PERIOD, start + change * PERIOD)
    late = (start + (change + 2) * PERIOD, start + last * PERIOD)
    out["strobe_duty_pins"] = duty(vdiff, 0.0, *early)
    out["strobe_duty_rx"] = duty(rxo, half, *early)
    out["split_spacing_trim0_ps"] = spacing(*early) * 1e12
    out["split_spacing_trim7_ps"] = spacing(*late) * 1e12
    return out


# running

def run_deck(folder, name, header, netlist, body):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    text = f"pilmux model, {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n"
    path.write_text(text)
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    code = child.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    found = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if code or found:
        raise MeasureError(f"ngspice {name} failed ({code}): {found[:2]}; see {log}")
    figures = {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            raise MeasureError(f"{name}: {key} printed {value!r}, not a number; see {log}") from None
        if not math.isfinite(figures[key]):
            raise MeasureError(f"{name}: {key} is {value}; see {log}")
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def ctle_figures(folder):
    out = {}
    for code in range(3):
        path = folder / f"ctle_ac{code}.txt"
        if not path.is_file():
            raise MeasureError(f"the ctle deck wrote no {path.name}")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] != 3 or len(table) < 100:
            raise MeasureError(f"{path} holds {table.shape} values")
        freq = table[:, 0]
        gain = 20 * np.log10(np.hypot(table[:, 1], table[:, 2]))
        dc = float(np.interp(1e6, freq, gain))
        at7 = float(np.interp(7e9, freq, gain))
        out[f"ctle_gain{code}_db"] = dc
        out[f"ctle_boost{code}_db"] = at7 - dc
        if code == 2:
            k = int(np.argmax(gain))
            if k in (0, len(gain) - 1):
                raise MeasureError("the top code's response peaks at an end of the sweep")
            out["ctle_peak2_db"] = float(gain[k]) - dc
            out["ctle_peak2_ghz"] = float(freq[k]) / 1e9
    return out


# each deck with the decks whose figures it is written from, longest first within a wave
DECKS = {"dfe": (), "strobe_op": ("dfe",), "strobe_duty": ("dfe",), "threshold": ("dfe",),
         "strobe_codes1": ("dfe", "strobe_op"), "strobe_codes2": ("dfe", "strobe_op"), "strobe_codes3": ("dfe", "strobe_op"),
         "rx_timing": (), "resolve": ("dfe", "threshold"), "ctle": (), "tx": ()}
# the delay codes in three decks, each run of a code being whole in itself
CODE_GROUPS = {"strobe_codes1": DLY_CODES[6:], "strobe_codes2": DLY_CODES[3:6], "strobe_codes3": DLY_CODES[:3]}
DUTY_ARGS = dict(duty=0.48, periods=22, trim_change=15)


def deck_body(cells, name, supply, done):
    """the deck's text, from the figures of the decks it waits for"""
    if name in ("threshold", "resolve", "strobe_duty", "strobe_op", *CODE_GROUPS):
        cm, ctle_cm = need(done["dfe"], ["summer_cm_v", "ctle_cm_v"], "dfe")
    if name == "tx":
        return tx_deck(cells, supply)
    if name == "ctle":
        return ctle_deck(cells, "{folder}", supply)
    if name == "rx_timing":
        return rx_timing_deck(cells, supply, "{folder}")
    if name == "dfe":
        return dfe_deck(cells, supply)
    if name == "threshold":
        return threshold_deck(cells, supply, cm)
    if name == "resolve":
        after_high, after_low = need(done["threshold"], ["threshold_a_v", "threshold_d_v"], "threshold")
        return resolve_deck(cells, supply, cm, after_high, after_low, ctle_cm)
    if name == "strobe_op":
        return strobe_op_deck(cells, cm)
    if name in CODE_GROUPS:
        if not done.get("strobe_op"):
            raise MeasureError("strobe_op gave no operating point")
        return strobe_code_deck(cells, cm, CODE_GROUPS[name], done["strobe_op"])
    if name == "strobe_duty":
        return strobe_duty_deck(cells, cm, **DUTY_ARGS)
    raise MeasureError(f"no deck {name}")


def run_decks(header, netlist, temps, folder, jobs=3, rebuild=True, keep_going=False):
    """{temp: {deck: figures, or the MeasureError that stopped it}}, at most `jobs` decks at once. A
    failure cancels what has not started, unless keep_going, where only the decks that wait for the
    failed one are left out"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = Cells(netlist, rebuild)
    netlist = Path(netlist).resolve()
    plans = {}
    for temp in temps:
        text = header_at(header, temp)
        local = folder / f"header_{temp:g}.spice"
        local.write_text(text)
        plans[temp] = (local, supplies(text))

    def run(temp, name):
        deck = f"{name}_{temp:g}"
        body = deck_body(cells, name, plans[temp][1], results[temp])
        figures = run_deck(folder, deck, plans[temp][0], netlist, body.replace("{folder}", str(folder / deck)))
        if name == "strobe_op":
            return operating_point(folder / deck / f"{deck}.log")
        return figures

    results = {temp: {} for temp in temps}
    waiting = [(temp, name) for name in DECKS for temp in temps]
    running = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        while waiting or running:
            for temp, name in list(waiting):
                if len(running) >= jobs:
                    break
                after = [results[temp].get(first) for first in DECKS[name]]
                if any(isinstance(result, MeasureError) for result in after):
                    waiting.remove((temp, name))
                    results[temp][name] = MeasureError(f"not run: {', '.join(DECKS[name])} failed")
                elif all(result is not None for result in after):
                    waiting.remove((temp, name))
                    running[pool.submit(run, temp, name)] = (temp, name)
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                temp, name = running.pop(future)
                try:
                    results[temp][name] = future.result()
                except MeasureError as error:
                    if not keep_going:
                        for other in running:
                            other.cancel()
                        raise
                    results[temp][name] = error
    return results


def merge(results):
    """the figures of decks that share one block's figures, as figures() takes them"""
    results["slicer"] = {**results["dfe"], **results["threshold"], **results["resolve"]}
    results["strobe_codes"] = {key: value for name in CODE_GROUPS for key, value in results[name].items()}


def measure_temperatures(header, netlist, temps, folder, jobs=3, rebuild=True, corner=""):
    """{temp: {name: (value, source)}}: every deck of every temperature, at most `jobs` at once"""
    results = run_decks(header, netlist, temps, folder, jobs, rebuild)
    for result in results.values():
        merge(result)
    return {temp: figures(results[temp], Path(folder), temp, DUTY_ARGS, corner) for temp in temps}


SLICER_DECKS = {"summer_gain": "dfe", "tap_range_mv": "dfe", "slicer_offset_mv": "threshold", "slicer_hysteresis_mv": "threshold",
                "slicer_thr_step_mv": "threshold", "slicer_resolve_ps": "resolve", "slicer_tau_ps": "resolve"}


def slicer_figures(slicer):
    """the summer's and slicer's figures from what their three decks printed; the slower sign of
    each resolve time counts"""
    out = {}
    gain, amp0, amp31 = need(slicer, ["summer_gain", "tap_amp0_v", "tap_amp31_v"], "dfe")
    out["summer_gain"] = gain
    out["tap_range_mv"] = (amp31 - amp0) * 1e3
    at32, at63, at31, at32_low = need(slicer, ["threshold_a_v", "threshold_b_v", "threshold_c_v", "threshold_d_v"],
                                      "threshold")
    for value, code in ((at32, 32), (at63, 63), (at31, 31), (at32_low, 32)):
        if abs(value) > SEARCH_V - 2 * SEARCH_V / 2 ** BISECTIONS:
            raise MeasureError(f"threshold: the flip at code {code} lies at the end of the search, {value * 1e3:.1f} mV")
    # the model's slicer has no memory, so its offset is the mean over both histories
    out["slicer_offset_mv"] = (at32 + at32_low) / 2 * 1e3
    out["slicer_hysteresis_mv"] = (at32_low - at32) * 1e3
    out["slicer_thr_step_mv"] = (at63 - at31) * 1e3 / 62
    times = {}
    for level in (20, SMALL_MV, -20, -SMALL_MV):
        tag = f"{'m' if level < 0 else ''}{abs(level)}"
        times[level], reached = need(slicer, [f"resolve_{tag}_ps", f"resolve_{tag}_in_mv"], "resolve")
        if abs(reached - level) > 0.25 * abs(level):
            raise MeasureError(f"resolve: the run at {level} mV reached {reached:.2f} mV at the slicer")
    out["slicer_resolve_ps"] = max(times[20], times[-20])
    out["slicer_tau_ps"] = max(times[SMALL_MV] - times[20], times[-SMALL_MV] - times[-20]) / math.log(20 / SMALL_MV)
    if out["slicer_tau_ps"] <= 0:
        raise MeasureError(f"resolve: {SMALL_MV} mV resolved no later than 20 mV ({times})")
    return out


def figures(results, folder, temp, duty_args, corner=""):
    where = f"model/blocks.py, deck {{}}_{temp:g}, {corner} {temp:g} C".replace(",  ", ", ")
    out = {}

    def put(name, value, deck):
        out[name] = (value, where.format(deck))

    tx = results["tx"]
    rdown, rup, odt, rise, fall = need(tx, ["tx_rdown_ohm", "tx_rup_ohm", "odt_r_ohm", "tx_rise_ps", "tx_fall_ps"], "tx")
    put("tx_r_ohm", (rdown + rup) / 2, "tx")
    put("odt_r_ohm", odt, "tx")
    put("tx_edge_ps", (rise + fall) / 2, "tx")
    for step in (1, 2, 3):
        put(f"ffe_step{step}_pct", need(tx, [f"ffe_step{step}_pct"], "tx")[0], "tx")

    for name, value in ctle_figures(folder / f"ctle_{temp:g}").items():
        put(name, value, "ctle")
    low, high = need(results["ctle"], ["vref_end0", "vref_end1"], "ctle")
    put("vref_low_of_vddq", low, "ctle")
    put("vref_high_of_vddq", high, "ctle")

    for name, value in slicer_figures(results["slicer"]).items():
        put(name, value, SLICER_DECKS[name])

    # the read path's delay beyond the model's ctle: the slicer's flip less the model's own crossing
    ctle = {name: value for name, (value, _) in out.items() if name.startswith("ctle_")}
    pole2, zeros, pole1 = model_params.fit_ctle(ctle["ctle_boost0_db"], ctle["ctle_boost1_db"], ctle["ctle_boost2_db"],
                                                ctle["ctle_peak2_db"], ctle["ctle_peak2_ghz"])
    flip, pad_at = need(results["rx_timing"], ["rx_flip_ps", "rx_pad_cross_ps"], "rx_timing")
    ends = [(RX_STEP_AT + end) * 1e12 - pad_at for end in RX_WINDOW]
    if not ends[0] + 5 < flip < ends[1] - 5:
        raise MeasureError(f"rx_timing: the slicer's flip at {flip:.1f} ps lies at an end of the search, {ends[0]:.0f} to {ends[1]:.0f} ps")
    crossing = model_ctle_crossing(folder / f"rx_timing_{temp:g}" / "rx_timing.txt", zeros[2], pole1, pole2)
    put("rx_delay_ps", flip - (crossing * 1e12 - pad_at), "rx_timing")

    delays = need(results["strobe_codes"], [f"dly_code{code}_ps" for code in DLY_CODES], "strobe_codes")
    for code, delay in zip(DLY_CODES, delays):
        put(f"dly_code{code}_ps", delay, "strobe_codes")

    duty = duty_figures(folder / f"strobe_duty_{temp:g}" / "strobe_duty.txt", first=9, last=duty_args["periods"] - 1,
                        change=duty_args["trim_change"], start=50e-12)
    put("strobe_duty_pins", duty["strobe_duty_pins"], "strobe_duty")
    put("strobe_duty_rx", duty["strobe_duty_rx"], "strobe_duty")
    arrival = (duty["strobe_duty_pins"] - 0.5) * PERIOD * 1e12
    put("trim_skew0_ps", duty["split_spacing_trim0_ps"] - arrival, "strobe_duty")
    put("trim_step_ps", (duty["split_spacing_trim7_ps"] - duty["split_spacing_trim0_ps"]) / 7, "strobe_duty")
    put("split_spacing_trim0_ps", duty["split_spacing_trim0_ps"], "strobe_duty")
    put("split_spacing_trim7_ps", duty["split_spacing_trim7_ps"], "strobe_duty")
    return out


def write(figures, path, corner, temp):
    lines = [f"# measured block figures, {corner} {temp:g} C"]
    lines += [f"{name} {value:.6g}  # measured: {source}" for name, (value, source) in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corner", default="tt", help="named in the files' headers")
    parser.add_argument("--temps", type=float, nargs="+", default=[0.0, 110.0])
    parser.add_argument("--folder", type=Path, required=True, help="where the decks run and measured_T.txt go")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    try:
        measured = measure_temperatures(args.header, args.netlist, args.temps, args.folder, args.jobs, corner=args.corner)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for temp, figures in measured.items():
        write(figures, args.folder / f"measured_{temp:g}.txt", args.corner, temp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
