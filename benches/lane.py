#!/usr/bin/env python3
"""The pilmux lane: PRBS7 through the pad and a channel in both directions, on transistors.

Run by signoff as a command bench: it writes one deck a direction from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs them in $SIGNOFF_DIR, and prints the figures as `name = number`.

Each direction's deck holds that direction's whole data path, the bias and the pad, and the other
direction's blocks that sit on the pad (the powered-down CTLE and Vref in writes, the driver whose
pull-ups are the ODT in reads). The other direction's remaining blocks are powered down in use and
are left out, which roughly halves the run."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import training  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UI = 1 / 14e9
WORD = 8 * UI
CORNERS = ("tt", "ss", "ff")
UPPER = ["spice/ser8.spice", "spice/tx_path.spice", "spice/rx_path.spice"]
STAND_INS = ["benches/models/behavioural.spice"]
BENCH_MODELS = ["benches/models/channel{channel}.spice", "benches/models/dram_pin.spice", "benches/models/sources.spice"]
NGSPICE_ERROR = spice.ERROR

# the vectors each direction writes, by the names its measurement reads them under
WRITE_VECTORS = {"pad": "v(dram_pad)", "i_tx": "i(vtx)", "i_rx": "i(vrx)", "i_q": "i(vq)", "i_term": "i(vmterm)",
                 "v_term": "v(dram_vq)"}
# and, with the word register, tck and the txd pins, for the register's launch
LAUNCH_VECTORS = {"tck": "v(tck)"} | {f"txd{bit}": f"v(txd{bit})" for bit in range(8)}
READ_OUTPUTS = [f"rxe{bit}" for bit in range(4)] + [f"rxo{bit}" for bit in range(4)]
READ_VECTORS = {"rck": "v(rck)"} | {name: f"v({name})" for name in READ_OUTPUTS} | {
    "i_tx": "i(vtx)", "i_rx": "i(vrx)", "i_q": "i(vq)", "v_qp": "v(dqsp)", "v_qn": "v(dqsn)", "i_qp": "i(vmqp)",
    "i_qn": "i(vmqn)", "dq": "v(dq)"}
# the even phase's summing node and clock, for the read eye plot
READ_PROBES = {"sep": "v(xrx.sep)", "sen": "v(xrx.sen)", "clk_e": "v(xrx.clk_e)"}

# codes of the runs that do not train (the stand-ins' test of the bench, the operating-point check),
# and the codes every deck finds its operating point at; the transistor lane runs with the codes
# that the logic trains on the model at its corner, or with codes given as --code
CODES = {
    # the flat-code LMS of the 9 dB line gives h1/h0 near 0.17: two of twelve slices
    "ffe": 2,
    # the top boost, which the 9 dB channel needs
    "boost": 2,
    # mid-scale Vref: 0.70 VDDQ, the POD mid level
    "vref": 32,
    # first-post-cursor estimate of the 9 dB line after the CTLE
    "tap": 12,
    # data slicers untrimmed; error slicers at a positive data level
    "thr_de": 32,
    "thr_do": 32,
    "thr_ee": 44,
    "thr_eo": 44,
    # strobe delay: the centre of the read eye found by the dly sweep
    "dly": 40,
    "swap": 0,
    "trim": 4,
}


# the step of the written waveforms, which the eyes and compares sample
PRINT_STEP = 1e-12
# when a trained code replaces the bench's own in the decks
CODE_MOVE = 50e-12
# tx_path's latches as idle txd words leave them: each CML latch's outputs (p, n) by their nets in
# the write deck, p low, and each converter's cross-coupled inverters (a2, b2, b3, out) at main 0
# and post 1
CML_LATCHES = [(f"xtx.xser.{name}p", f"xtx.xser.{name}n") for name in ("q1", "q2", "q3", "q4", "a", "b")] + [
    ("xtx.dp", "xtx.dn"), ("xtx.mp", "xtx.mn"), ("xtx.pp", "xtx.pn")]
CONVERTER_LATCHES = [("xtx.xmain.a2", "xtx.xmain.b2", "xtx.xmain.b3", "xtx.main", 0),
                     ("xtx.xpost.a2", "xtx.xpost.b2", "xtx.xpost.b3", "xtx.post", 1)]
# the latches' CML swing
LATCH_SWING = 0.3
# the write deck's power-up run, from 0 V to a settled bias: iref and nb_tx approach their levels
# with about 1 ns to go e-fold, and nb_tx still moved 0.65 mV in the last of 6 ns at tt and 1.26 mV
# in the last of 8 ns at ss 110 C
POWER_UP = 10e-9
# how far the power-up deck moves every source's first change, past its end
HOLD = 12e-9


class LaneError(Exception):
    pass


def read_raw(path):
    """Vector names and rows (one a time point) of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.exists():
        raise LaneError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        at = lines.index("Variables:")
        names = [lines[at + 1 + k].split()[1] for k in range(count)]
        values = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()[-1:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise LaneError(f"{path} is not an ASCII raw file ({error})") from None
    if len(values) != count * points:
        raise LaneError(f"{path} holds {len(values)} values, not {count} vectors at {points} points")
    return names, np.array(values).reshape(points, count)


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise LaneError(f"${name} is not set: run the lane through signoff (make lane)")
    return value


def subckt_ports(path, name):
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise LaneError(f"{path} has no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def pwl(times, levels, edge):
    """A PWL string that holds each level from its time and moves to the next over `edge`."""
    points = [(0.0, levels[0])]
    for when, level, before in zip(times[1:], levels[1:], levels[:-1]):
        if level != before:
            points += [(when, before), (when + edge, level)]
    return " ".join(f"{t:.5e} {v}" for t, v in points)


def expression_pwl(name, node, times, levels, edge):
    """A B source holding each level from its time and moving to the next over `edge`: the PWL of
    pwl() as an expression of time, with no corners for ngspice to cut its step at. A B source's
    pwl() goes on along its last segment past its last point, so a last point a second later holds
    the last level."""
    pairs = pwl(times, levels, edge).split()
    pairs += [f"{float(pairs[-2]) + 1.0:.5e}", pairs[-1]]
    items = [f"{pairs[k]}, {pairs[k + 1]}" for k in range(0, len(pairs), 2)]
    rows = [", ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    return f"{name} {node} 0 v = pwl(time, " + ",\n+ ".join(rows) + ")"


def level(bit, supply):
    return f"{{{supply}}}" if bit else "0"


class Lane:
    def __init__(self, args):
        self.args = args
        self.corner = environment_value("SIGNOFF_CORNER")
        if self.corner not in CORNERS:
            raise LaneError(f"unknown corner {self.corner!r}: the lane runs at {', '.join(CORNERS)}")
        self.header = Path(environment_value("SIGNOFF_HEADER"))
        self.netlist = Path(environment_value("SIGNOFF_NETLIST"))
        self.folder = Path(environment_value("SIGNOFF_DIR"))
        self.vdd = float(environment_value("SIGNOFF_VDD"))
        for path in (self.header, self.netlist):
            if not path.is_file() or path.stat().st_size == 0:
                raise LaneError(f"{path} is missing or empty")
        upper = STAND_INS if args.behavioural else UPPER
        models = [name.format(channel=args.channel) for name in BENCH_MODELS]
        self.includes = [ROOT / name for name in upper + models]
        for path in self.includes:
            if not path.is_file():
                raise LaneError(f"{path.relative_to(ROOT)} is missing")
        stand_in = ROOT / "benches/models/behavioural.spice"
        self.tx_ports = subckt_ports(stand_in if args.behavioural else ROOT / "spice/tx_path.spice", "tx_path")
        self.rx_ports = subckt_ports(stand_in if args.behavioural else ROOT / "spice/rx_path.spice", "rx_path")
        self.count = args.bits
        self.trained = {}
        self.model_eyes = {}
        self.sent = measure.prbs7(max(args.settle_bits, args.read_settle_bits) + args.bits + 2 * args.spare_bits)
        # the write burst opens with a clock pattern on which the DRAM trains its VrefDQ and phase
        self.written = np.concatenate([np.tile([1, 0], args.training_bits // 2),
                                       self.sent[:args.settle_bits + args.bits + 2 * args.spare_bits]])
        # ser_rst's release, from which the txd words are timed
        self.write_reset = args.reset_ns * 1e-9
        self.first_word = int(np.ceil((self.write_reset + args.launch_ps * 1e-12) / WORD)) + 1
        self.first_bit_time = self.first_word * WORD

    # deck pieces

    def preamble(self, title):
        lines = [f"* pilmux lane, {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in self.includes]
        if self.args.behavioural:
            # the stand-in transmitter is handed the serial bits, one word after the first txd word
            times = [0.0] + [self.first_bit_time + (8 + n) * UI for n in range(len(self.written))]
            lines.append(f"vlane_serial lane_serial 0 pwl({pwl(times, [0] + list(self.written), 15e-12)})")
        # the IP's supplies, the DRAM's, and the bench's own for its sources
        lines += ["vtx vdd_tx 0 {vdd}", "vrx vdd_rx 0 {vdd}", "vq vddq 0 {vddq}", "vdram vddq_dram 0 {vddq}",
                  "vbench vbench 0 {vdd}", "xiref vbench iref iref_steady current=10u"]
        return lines

    @staticmethod
    def code_bits(codes, write):
        fixed = {"tx_en": write, "rx_en": not write, "oe": write, "odt_en": not write, "cal_en": 0}
        fixed |= dict(zip(("ffe0", "ffe1"), bits_of(codes["ffe"], 2)))
        fixed |= dict(zip(("boost0", "boost1"), bits_of(codes["boost"], 2)))
        fixed |= {f"vr{bit}": value for bit, value in enumerate(bits_of(codes["vref"], 6))}
        fixed |= {f"tap{bit}": value for bit, value in enumerate(bits_of(codes["tap"], 5))}
        for slicer in ("de", "do", "ee", "eo"):
            fixed |= {f"thr_{slicer}{bit}": value for bit, value in enumerate(bits_of(codes[f"thr_{slicer}"], 6))}
        fixed |= {f"dly{bit}": value for bit, value in enumerate(bits_of(codes["dly"], 7))}
        fixed |= {f"trim{bit}": value for bit, value in enumerate(bits_of(codes["trim"], 3))}
        fixed["swap"] = codes["swap"]
        return fixed

    def codes(self, direction, nets, shift=0.0):
        """Sources of the codes, each a CMOS level on the core supply as the logic holds it. The
        operating point is found at the bench's own codes, which reach one at every corner; a code
        that training set otherwise moves to its value at CODE_MOVE, as the logic writes a code, long
        before a reset is released (the write deck at ff with FFE code 0 found no operating point)."""
        write = direction == "write"
        start = self.code_bits(CODES, write)
        final = self.code_bits(CODES | self.trained | self.args.code, write)
        lines = []
        for name, value in final.items():
            if name not in nets:
                continue
            if value == start[name]:
                lines.append(f"vc_{name} {name} 0 {level(value, 'vdd')}")
            else:
                lines.append(f"vc_{name} {name} 0 pwl(0 {level(start[name], 'vdd')} {CODE_MOVE + shift:.3e} "
                             f"{level(start[name], 'vdd')} {CODE_MOVE + shift + 20e-12:.3e} {level(value, 'vdd')})")
        return lines

    def clocks(self, shift=0.0):
        """The write clocks from one time base: ck7 edges a quarter UI after ck14's falling edges,
        ck3p5 edges a quarter UI after ck7's rising edges."""
        # ngspice stops with "timestep too small" where two sources' breakpoints coincide to within
        # rounding, so the slower clocks sit a few femtoseconds off their ideal phase
        ck14 = shift
        ck7 = ck14 + UI / 2 + UI / 4 + 11e-15
        ck3p5 = ck7 + UI / 4 + 12e-15
        return [f"xck14 ck14p ck14n cml_clock freq=14e9 delay={ck14:.5e}",
                f"xck7 ck7p ck7n cml_clock freq=7e9 delay={ck7:.5e}",
                f"xck3p5 ck3p5p ck3p5n cml_clock freq=3.5e9 delay={ck3p5:.5e}"]

    @staticmethod
    def instance(name, ports, cell, nets=None):
        """An instance whose nets are named after its ports, less any renamed in nets; vss is ground."""
        nets = {"vss": "0"} | (nets or {})
        return f"{name} " + " ".join(nets.get(port, port) for port in ports) + f" {cell}"

    def pad_side(self):
        """What every direction has on the pad: the bias, the pad itself, and wire loads."""
        return ["xbias iref tx_en rx_en nb_tx nb_rx vdd_tx vdd_rx 0 bias", "xpad dq 0 pad",
                "cw_dq dq 0 {cw*cs}", "cw_nb_tx nb_tx 0 {cw*cs}", "cw_nb_rx nb_rx 0 {cw*cs}"]

    def write_deck(self, start=None, power=False):
        """The write run. With start (node voltages from the power-up deck) it begins from them at
        its first step (uic), the word register's slaves in the idle word. With power it is the
        power-up deck: the sources held at their first level (every change moved HOLD later),
        the txd pins at the idle word, the run from 0 V until the bias has settled. The stand-ins'
        deck finds its own operating point."""
        register = start is not None
        shift = HOLD if power else 0.0
        lines = self.preamble("write direction")
        lines += self.clocks(shift)
        reset = self.write_reset + shift
        lines.append(f"vrst ser_rst_src 0 pwl(0 {{vdd}} {reset:.4e} {{vdd}} {reset + 20e-12:.4e} 0)")
        lines.append("xrst 0 vdd_tx ser_rst_src ser_rst_b INVx2_ASAP7_75t_R")
        lines.append("xrst2 0 vdd_tx ser_rst_b ser_rst INVx2_ASAP7_75t_R")
        words = int(np.ceil(len(self.written) / 8))
        sent = np.concatenate([self.written, np.zeros(words * 8 - len(self.written), int)])
        if self.args.behavioural or not register:
            # the stand-in takes its bits from lane_serial; txd only loads its pins
            times = [0.0] + [(self.first_word + w) * WORD + self.args.launch_ps * 1e-12 for w in range(words)]
        else:
            # the logic's word register: eight kit flip-flops on tck through one clock buffer, each
            # driving its txd pin through an inverter, as the flow places them, on the logic's own
            # supply. Word w reaches the flip-flops' D a word ahead, midway between two tck rises
            # (tck rises about 400 ps past a word boundary at tt with ser_rst released 5 UI past one),
            # so the launch is the flip-flops' own at every corner
            times = [0.0] + [(self.first_word + w - 1) * WORD + self.args.launch_ps * 1e-12 for w in range(words)]
            lines += ["vcore vdd_core 0 {vdd}", "xtckbuf 0 vdd_core tck tck_core BUFx4_ASAP7_75t_R",
                      "cw_tck_core tck_core 0 {cw*cs}"]
        for bit in range(8):
            levels = [0] + [int(sent[8 * w + bit]) for w in range(words)]
            values = ["0" if not value else "{vdd}" for value in levels]
            if not self.args.behavioural and not register:
                # the operating point's txd pins: the idle word as the register's inverters hold it
                lines.append(f"vtxd{bit} txd{bit} 0 0")
            elif self.args.behavioural:
                lines.append(expression_pwl(f"btxd{bit}", f"txd{bit}_src", times, values, 15e-12))
                lines.append(f"xtxda{bit} 0 vdd_tx txd{bit}_src txd{bit}_b INVx2_ASAP7_75t_R")
                lines.append(f"xtxdb{bit} 0 vdd_tx txd{bit}_b txd{bit} INVx2_ASAP7_75t_R")
            else:
                lines.append(expression_pwl(f"btxd{bit}", f"txd{bit}_d", times, values, 15e-12))
                lines.append(f"xtxff{bit} 0 vdd_core tck_core txd{bit}_d txd{bit}_qn DFFHQNx1_ASAP7_75t_R")
                lines.append(f"xtxdrv{bit} 0 vdd_core txd{bit}_qn txd{bit} INVx3_ASAP7_75t_R")
                lines.append(f"cw_txd{bit}_qn txd{bit}_qn 0 {{cw*cs}}")
        tx = self.instance("xtx", self.tx_ports, "tx_path", {"nb": "nb_tx", "vdd": "vdd_tx"})
        front = ["xvref vr0 vr1 vr2 vr3 vr4 vr5 vref vddq 0 vref_dac",
                 "xctle dq vref cp cn boost0 boost1 cal_en nb_rx vdd_rx vddq 0 ctle",
                 "cw_vref vref 0 {cw*cs}", "cw_cp cp 0 {cw*cs}", "cw_cn cn 0 {cw*cs}"]
        nets = set(self.tx_ports) | {"tx_en", "rx_en", "vr0", "vr1", "vr2", "vr3", "vr4", "vr5", "boost0", "boost1", "cal_en"}
        lines += self.codes("write", nets, shift)
        lines += self.pad_side() + [tx] + front
        lines += [f"xch dq dram_pad 0 channel{self.args.channel}",
                  "vmterm vddq_dram dram_vq 0", "vdram_in dram_in 0 0", "vdram_mode dram_rd 0 0",
                  "xdram dram_pad dram_in dram_rd dram_vq 0 dram_pin"]
        self.write_stop = self.first_bit_time + (len(self.written) - self.args.spare_bits) * UI
        if self.args.behavioural:
            lines += self.transient(self.write_stop, "write.txt", WRITE_VECTORS.values())
        elif power:
            # at ff 0 C a 5 ps step cap took 59 CPU-s against 73 at 2 ps and 65 at 10 ps, every node
            # ending within 1e-8 V of the others; at 200 ps the run stopped. The raw file keeps every
            # 0.5 ns
            lines += self.latch_states() + [".option method=gear klu", f".tran 0.5n {POWER_UP:.4e} 0 5p uic",
                                             ".control", "set num_threads=1", "run", "linearize", "set filetype=ascii",
                                             "write power.raw", "quit", ".endc", ".end"]
        else:
            # KLU takes no .ic on a node that only independent sources drive (it has no diagonal
            # element), and those nodes are set by their sources anyway
            driven = {word.lower() for line in lines if re.match(r"(?i)v\S*\s", line) for word in line.split()[1:3]}
            lines += [f".ic v({node})={value:.6g}" for node, value in start.items()
                      if node.lower() not in driven and not node.lower().startswith(("xck", "xiref."))]
            # the word register holds the idle word 0: its slaves start from QN high, and its D
            # inputs hold 0 until the first word, so the edges tck makes while ser_rst is high take 0
            lines += [f".ic v(txd{bit}_qn)={self.vdd:.4g}" for bit in range(8)]
            lines += self.transient(self.write_stop, "write.txt", (WRITE_VECTORS | LAUNCH_VECTORS).values(), uic=True)
        return "\n".join(lines) + "\n"

    def power_up(self):
        """The write deck's starting state. ngspice found no operating point for the write deck
        with the word register at ff 0 C, by Newton, gmin or source stepping, nor for the deck
        without it once the register's nets were taken out (the kit flip-flops' clocked inverters
        have inner nodes that float while tck is low, and a capacitor open at dc could decide
        between converging and not). So the deck without the register runs from 0 V with every
        source held at its first level until the bias has settled, and the write run starts from
        its last point."""
        (self.folder / "power.raw").unlink(missing_ok=True)
        self.run_ngspice("power", self.write_deck(power=True))
        names, rows = read_raw(self.folder / "power.raw")
        if "time" not in names or "v(nb_tx)" not in names:
            raise LaneError("the power-up run wrote no time or nb_tx")
        time, nb = rows[:, names.index("time")], rows[:, names.index("v(nb_tx)")]
        if time[-1] < POWER_UP * (1 - 1e-6):
            raise LaneError(f"the power-up run stopped at {time[-1]:.4g} s, short of {POWER_UP:.4g} s")
        before = np.interp(time[-1] - 1e-9, time, nb)
        if abs(nb[-1] - before) > 0.5e-3:
            raise LaneError(f"nb_tx still moves by {(nb[-1] - before) * 1e3:.2f} mV in the power-up run's last ns")
        start = {}
        for k, name in enumerate(names):
            if name.startswith("v(") and "#" not in name:
                start[name[2:-1]] = rows[-1, k]
        return start

    def latch_states(self):
        """With tx_en high from the start each held latch of tx_path also has its metastable point,
        where Newton lands and stays, and nodesets alone did not lead it out. The operating point
        holds every latch by .ic in the state that idle txd words leave, and the transient releases
        them at its first step."""
        low = self.vdd - LATCH_SWING
        lines = [f".ic v({p})={low:.4g} v({n})={self.vdd:.4g}" for p, n in CML_LATCHES]
        for a2, b2, b3, out, bit in CONVERTER_LATCHES:
            same, other = (self.vdd, 0) if bit else (0, self.vdd)
            lines.append(f".ic v({a2})={other:.4g} v({b2})={same:.4g} v({b3})={other:.4g} v({out})={same:.4g}")
        return lines

    @staticmethod
    def capture():
        """The logic's capture flops on rck, the load that the deserialisers and rck drive in the chip."""
        lines = []
        for name in READ_OUTPUTS + ["erre", "erro"]:
            lines += [f"xcap_{name} 0 vdd_rx rck {name} {name}_qn DFFHQNx1_ASAP7_75t_R", f"cw_{name} {name} 0 {{cw*cs}}"]
        return lines + ["cw_rck rck 0 {cw*cs}"]

    def read_deck(self):
        lines = self.preamble("read direction")
        start = self.args.read_reset_ns * 1e-9 + self.args.preamble_ns * 1e-9
        self.read_first_bit = start
        times = [0.0] + [start + n * UI for n in range(len(self.sent))]
        levels = ["0"] + ["{vddq}" if bit else "0" for bit in self.sent]
        lines.append(expression_pwl("bdram_in", "dram_in", times, levels, 15e-12))
        lines += ["vdram_mode dram_rd 0 {vddq}", "vmterm vddq_dram dram_vq 0", "xdram dram_pad dram_in dram_rd dram_vq 0 dram_pin",
                  f"xch dram_pad dq_ch 0 channel{self.args.channel}", "vmdq dq_ch dq 0"]
        # the forwarded strobe: edge-aligned with the data, through its own pair of channels
        lines += [f"xdqs dqs_srcp dqs_srcn strobe_source delay={start % (2 * UI):.5e}",
                  f"xchp dqs_srcp dqsp_ch 0 channel{self.args.channel}", f"xchn dqs_srcn dqsn_ch 0 channel{self.args.channel}",
                  "vmqp dqsp_ch dqsp 0", "vmqn dqsn_ch dqsn 0",
                  "xpadqp dqsp 0 pad", "xpadqn dqsn 0 pad", "cw_dqsp dqsp 0 {cw*cs}", "cw_dqsn dqsn 0 {cw*cs}"]
        reset = self.args.read_reset_ns * 1e-9
        lines.append(f"vrxrst rx_rst_src 0 pwl(0 {{vdd}} {reset:.4e} {{vdd}} {reset + 20e-12:.4e} 0)")
        lines.append("xrxrst 0 vdd_rx rx_rst_src rx_rst_b INVx2_ASAP7_75t_R")
        lines.append("xrxrst2 0 vdd_rx rx_rst_b rx_rst INVx2_ASAP7_75t_R")
        # the receive path, plus the transmit driver whose eight pull-ups are the ODT
        rx = self.instance("xrx", self.rx_ports, "rx_path", {"nb": "nb_rx", "vdd": "vdd_rx"})
        driver = "xdrv idle idle ffe0 ffe1 oe odt_en dq vdd_tx vddq 0 tx_drv"
        nets = set(self.rx_ports) | {"tx_en", "rx_en", "ffe0", "ffe1", "oe", "odt_en"}
        lines += self.codes("read", nets) + ["vidle idle 0 0"]
        lines += self.pad_side() + [rx, driver]
        # the stand-ins' outputs are ideal bridges, which no load changes
        if not self.args.behavioural:
            lines += self.capture()
        # the compared bits, and three words for the channel, the slicers and the deserialiser's pipeline
        self.read_stop = start + (self.args.read_settle_bits + self.count + 24) * UI
        self.read_vectors = READ_VECTORS | ({} if self.args.behavioural else READ_PROBES)
        lines += self.transient(self.read_stop, "read.txt", self.read_vectors.values())
        return "\n".join(lines) + "\n"

    def transient(self, stop, name, vectors, uic=False):
        vectors = list(vectors)
        step = self.args.step_ps * 1e-12
        # with a 2 ps step the trapezoidal rule stopped the read run with "timestep too small" at the
        # bias input, so the transistor decks integrate by gear; the stand-ins keep the trapezoidal
        # rule they were proven with
        method = "trap" if self.args.behavioural else "gear"
        # KLU solves the transistor decks' matrices in about 15% less time a Newton iteration than the
        # sparse solver, and ngspice keeps only the vectors written, not every inner node of every device
        solver = "" if self.args.behavioural else " klu"
        return [f".save {' '.join(vectors)}", f".option method={method}{solver}",
                f".tran {PRINT_STEP:.3e} {stop:.5e} 0 {step:.3e}" + (" uic" if uic else ""), ".control", "set num_threads=1", "run",
                "rusage totiter traniter tranpoints trancuriters cputime",
                "let transient_end = time[length(time) - 1]", "echo transient_end $&transient_end",
                f"linearize {' '.join(vectors)}",
                f"wrdata {name} {' '.join(vectors)}", "quit", ".endc", ".end"]

    # runs

    def run_deck(self, name, deck):
        """A deck's transient, which finds its own operating point by KLU; an error line, a non-zero
        exit or a stop short of the deck's end fails the lane."""
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        text = self.run_ngspice(name, deck)
        # a transient that gives up can still end quietly with exit code 0, short of its stop time
        stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
        ends = re.findall(r"(?m)^transient_end (\S+)", text)
        if len(ends) != 1 or float(ends[0]) < stop * (1 - 1e-6):
            raise LaneError(f"ngspice {name} stopped at {ends[0] if ends else 'an unknown time'} s, short of "
                            f"{stop:.4g} s; see {self.folder / f'{name}.log'}")
        return self.folder / f"{name}.txt"

    def run_ngspice(self, name, deck):
        """Writes and runs one deck and returns its log; an error line or a non-zero exit fails the
        lane (ASAP7 runs can abort and still exit 0, so the log decides)."""
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=self.args.minutes * 60)
        text = log.read_text(errors="replace")
        found = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
        if done.returncode or found:
            raise LaneError(f"ngspice {name} failed ({done.returncode}): {found[:2]}; see {log}")
        return text

    def launch(self, time, wave):
        """The word register's launch: each txd pin's crossings of vdd/2 after the tck rise at
        ser8's pin, from the first word after the reset to the run's end, earliest and latest."""
        half = self.vdd / 2
        at, up = measure.crossings(time, wave["tck"], half)
        rises = [r for r, rising in zip(at, up) if rising and r > self.first_bit_time - WORD]
        if len(rises) < 4:
            raise LaneError(f"tck rose {len(rises)} times after the first word")
        offsets = []
        for bit in range(8):
            for moment in measure.crossings(time, wave[f"txd{bit}"], half)[0]:
                before = [r for r in rises if r <= moment]
                if before and moment - before[-1] < WORD / 2:
                    offsets.append(moment - before[-1])
        if len(offsets) < 16:
            raise LaneError(f"only {len(offsets)} txd changes follow a tck rise")
        return {"write_txd_launch_min_ps": min(offsets) * 1e12, "write_txd_launch_max_ps": max(offsets) * 1e12}

    def measure_write(self, path):
        register = not self.args.behavioural
        names = list(WRITE_VECTORS) + (list(LAUNCH_VECTORS) if register else [])
        time, wave = measure.read_wrdata(path, names)
        training = self.args.training_bits
        bits = self.sent[self.args.settle_bits:self.args.settle_bits + self.count]
        start = self.first_bit_time + (training + self.args.settle_bits) * UI
        # the eye's phases reach 1.5 UI past a bit, so a latency of spare_bits - 2 still fits the run
        latencies = range(0, self.args.spare_bits - 1)
        # the burst's latency through the serialiser and channel, in whole UI, places the training
        # pattern; the DRAM's level and phase come from that pattern alone
        latency, _ = measure.align(time, wave["pad"], bits, UI, start, latencies)
        level, phase = measure.train_receiver(time, wave["pad"], self.first_bit_time + (latency + 2) * UI, training - 4, UI)
        latency, _ = measure.align(time, wave["pad"], bits, UI, start, latencies, phases=[phase])
        decisions = measure.decide(time, wave["pad"], len(bits), UI, start, latency, phase, level)
        errors = int(np.count_nonzero(decisions != bits))
        height, width, centre, centre_level = measure.eye(time, wave["pad"], bits, UI, start, latency)
        stop = start + (latency + self.count) * UI
        first = start + latency * UI
        # the DRAM termination supply's power also heats the driver's pull-downs and the line
        energy, total = measure.energy_per_bit(time, {
            "vdd_tx": -wave["i_tx"] * self.vdd, "vdd_rx": -wave["i_rx"] * self.vdd, "vddq": -wave["i_q"] * self.vddq,
            "dram_termination": wave["i_term"] * self.vddq}, first, stop, self.count)
        launch = self.launch(time, wave) if register else {}
        return launch | {"write_errors": errors, "write_bits": len(bits), "write_eye_mv": height * 1000, "write_eye_ui": width,
                "write_latency_ui": latency, "write_vref_mv": level * 1000, "write_phase_ui": phase,
                "write_eye_level_mv": centre_level * 1000, "write_eye_phase_ui": centre % 1.0,
                "write_pj_per_bit": total} | {f"write_pj_{name}": value for name, value in energy.items()}

    def measure_read(self, path):
        time, wave = measure.read_wrdata(path, list(self.read_vectors))
        after = self.read_first_bit + self.args.read_settle_bits * UI
        edges, sampled = measure.sample_on_edges(time, wave["rck"], {name: wave[name] for name in READ_OUTPUTS},
                                                 self.vdd / 2, self.args.rck_sample_ps * 1e-12, rising=True, after=after)
        # which phase holds the earlier bit of a pair is the word alignment that rx_gear sets, so both are tried
        found = []
        for odd_first in (False, True):
            pairs = zip(READ_OUTPUTS[4:], READ_OUTPUTS[:4]) if odd_first else zip(READ_OUTPUTS[:4], READ_OUTPUTS[4:])
            order = [name for pair in pairs for name in pair]
            received = np.array([sampled[name][word] for word in range(len(edges)) for name in order])
            found.append((*measure.best_match(received, self.sent, range(0, len(self.sent) - len(received) + 1)), odd_first, received))
        errors, shift, odd_first, received = min(found, key=lambda entry: entry[0])
        first, stop = edges[0], edges[-1]
        count = int(round((stop - first) / UI))
        energy, total = measure.energy_per_bit(time, {
            "vdd_tx": -wave["i_tx"] * self.vdd, "vdd_rx": -wave["i_rx"] * self.vdd, "vddq": -wave["i_q"] * self.vddq,
            "strobe_termination": wave["v_qp"] * wave["i_qp"] + wave["v_qn"] * wave["i_qn"]}, first, stop, count)
        figures = {"read_errors": errors, "read_bits": len(received), "read_shift_bits": shift, "read_odd_first": int(odd_first),
                   "read_pj_per_bit": total} | {f"read_pj_{name}": value for name, value in energy.items()}
        if "sep" in wave and self.model_eyes:
            # the inner eye at the even summing node, the slicer's input, against the model's
            clocks, _ = measure.sample_on_edges(time, wave["clk_e"], {}, self.vdd / 2, 0.0, rising=True, after=after)
            clocks = np.array([edge for edge in clocks if edge < time[-1] - UI])
            height, offset = measure.clocked_eye(time, wave["sep"] - wave["sen"], clocks, self.sent, UI)
            figures |= {"read_eye_mv": height * 1000, "read_eye_offset_ps": offset * 1e12,
                        "read_eye_model_mv": self.model_eyes["read_eye_mv"],
                        "read_eye_model_error_pct": abs(self.model_eyes["read_eye_mv"] / (height * 1000) - 1) * 100}
        return figures

    @property
    def vddq(self):
        return float(environment_value("SIGNOFF_VDDQ"))

    def check_operating_points(self):
        """Short read runs over a spread of strobe delay and tap codes: each must reach its operating
        point and start the transient, since trained codes can be any codes."""
        runs = [(dly, tap) for dly in list(range(0, 128, 16)) + [127] for tap in (0, 31)]
        stop = self.args.read_reset_ns * 1e-9 / 2

        def one(codes):
            dly, tap = codes
            lane = Lane(self.args)
            lane.args = argparse.Namespace(**vars(self.args) | {"code": {"dly": dly, "tap": tap}})
            deck = lane.read_deck()
            deck = re.sub(r"(?m)^\.tran .*$", f".tran 1e-12 {stop:.3e} 0 2e-12", deck)
            deck = re.sub(r"(?m)^linearize .*$", "", deck)
            deck = re.sub(r"(?m)^wrdata read.txt .*$", f"wrdata op_dly{dly}_tap{tap}.txt v(rck)", deck)
            try:
                measure.read_wrdata(self.run_deck(f"op_dly{dly}_tap{tap}", deck), ["rck"])
                return None
            except (LaneError, measure.MeasureError) as error:
                return f"dly {dly} tap {tap}: {error}"

        with concurrent.futures.ThreadPoolExecutor(self.args.jobs) as pool:
            failures = [failure for failure in pool.map(one, runs) if failure]
        for failure in failures:
            print(failure, file=sys.stderr)
        return {"op_runs": len(runs), "op_failures": len(failures)}

    def train(self):
        """The codes that the logic trains on the model at this corner, with the lane's channel."""
        try:
            self.trained, self.model_eyes, note = training.train(self.header, self.netlist, self.folder / "training", self.corner,
                                                self.args.channel, jobs=self.args.jobs)
        except training.TrainingError as error:
            raise LaneError(f"training: {error}") from None
        print(f"note: {note}")

    def run(self):
        if self.args.op_check:
            return self.check_operating_points()
        if not self.args.behavioural and not self.args.untrained:
            self.train()
        decks = {"write": None, "read": self.read_deck()}
        directions = [name for name in decks if name in self.args.directions]

        def one(name):
            if name == "read":
                return self.run_deck(name, decks[name])
            if self.args.behavioural:
                return self.run_deck(name, self.write_deck())
            return self.run_deck(name, self.write_deck(self.power_up()))
        with concurrent.futures.ThreadPoolExecutor(len(directions)) as pool:
            files = dict(zip(directions, pool.map(one, directions)))
        figures = {}
        if "write" in files:
            figures |= self.measure_write(files["write"])
        if "read" in files:
            figures |= self.measure_read(files["read"])
        if "write" in files and self.model_eyes:
            figures["write_eye_model_mv"] = self.model_eyes["write_eye_mv"]
            figures["write_eye_model_error_pct"] = abs(self.model_eyes["write_eye_mv"] / figures["write_eye_mv"] - 1) * 100
        errors = [figures[f"{name}_errors"] for name in directions]
        bits = [figures[f"{name}_bits"] for name in directions]
        figures |= {"errors": sum(errors), "bits_min": min(bits)}
        figures |= {f"code_{name}": value for name, value in (CODES | self.trained | self.args.code).items()}
        return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", choices=("3", "9", "11"), default="9")
    parser.add_argument("--behavioural", action="store_true", help="stand-ins for tx_path and rx_path: a test of the bench")
    parser.add_argument("--directions", default="write,read")
    parser.add_argument("--bits", type=int, default=127, help="bits compared in each direction")
    parser.add_argument("--settle-bits", type=int, default=16, help="write bits sent between the training pattern and the compared ones")
    parser.add_argument("--read-settle-bits", type=int, default=32, help="read bits ahead of the compared words, the receive pipeline's latency included")
    parser.add_argument("--training-bits", type=int, default=32, help="clock pattern that opens the write burst")
    parser.add_argument("--spare-bits", type=int, default=16, help="bits sent past the compared ones; the write latency search stops short of them (11 UI at tt, 12 at ss 110 C, 14 on the stand-ins)")
    parser.add_argument("--reset-ns", type=float, default=5 * UI * 1e9,
                        help="release of ser_rst, with tx_en high from the operating point; it sets the phase of tck that the txd timing assumes, which repeats every word")
    parser.add_argument("--read-reset-ns", type=float, default=0.5, help="release of rx_rst")
    parser.add_argument("--preamble-ns", type=float, default=0.3, help="strobe toggling ahead of the first read bit")
    parser.add_argument("--launch-ps", type=float, default=115.0,
                        help="change of the word register's D inputs after the word boundary a word ahead (the stand-ins: of txd)")
    parser.add_argument("--rck-sample-ps", type=float, default=100.0)
    parser.add_argument("--step-ps", type=float, default=2.0, help="largest time step")
    parser.add_argument("--minutes", type=float, default=60.0)
    parser.add_argument("--code", action="append", default=[], metavar="NAME=VALUE", help=f"a code other than the bench's: {', '.join(CODES)}")
    parser.add_argument("--op-check", action="store_true", help="short read runs at every 16th strobe delay code and both tap ends")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once in --op-check and in the training's block decks")
    parser.add_argument("--untrained", action="store_true", help="the bench's own codes instead of the trained ones")
    args = parser.parse_args()
    codes = {}
    for item in args.code:
        name, _, value = item.partition("=")
        if name not in CODES or not value.isdigit():
            parser.error(f"--code {item}: a name of {', '.join(CODES)} and a whole number")
        codes[name] = int(value)
    args.code = codes
    args.directions = args.directions.split(",")
    try:
        figures = Lane(args).run()
    except (LaneError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
