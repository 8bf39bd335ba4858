#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CONFIG = "signoff/pilmux.toml"
LIMITS = ROOT / "signoff/pilmux.limits.toml"
MODELS = "/opt/pdk/asap7/models/ngspice/7nm_{}.pm"
CW = 0.15e-15
BENCHES = ["ctle", "dfe", "slicer", "strobe", "ser", "ser_window", "posttap", "txdrv", "vref_dac", "cksplit", "deser", "bias", "dly"]
BASE_JOBS = 3
SLOW = {"dly"}
MINUTES = 120

CROSSINGS = {
    "tt": {"process": "tt", "temp": 25, "vdd": 0.70, "vddq": 0.70, "rs": 1.0, "cs": 1.0},
    "x1": {"process": "ss", "temp": 0, "vdd": 0.665, "vddq": 0.665, "rs": 1.2, "cs": 1.2},
    "x2": {"process": "ff", "temp": 110, "vdd": 0.665, "vddq": 0.665, "rs": 0.8, "cs": 0.8},
    "x3": {"process": "ss", "temp": 110, "vdd": 0.665, "vddq": 0.665, "rs": 0.8, "cs": 0.8},
    "x4": {"process": "ff", "temp": 0, "vdd": 0.735, "vddq": 0.735, "rs": 1.2, "cs": 1.2},
    "x5": {"process": "tt", "temp": 25, "vdd": 0.665, "vddq": 0.735, "rs": 1.0, "cs": 1.0},
    "x6": {"process": "tt", "temp": 25, "vdd": 0.735, "vddq": 0.665, "rs": 1.0, "cs": 1.0},
}

# block budgets for figures that no locked row reads
BUDGETS = {
    "ctle.power_mw": (None, 1.5, "ctle + vref_dac 1.5 mW"),
    "dfe.gain": (0.8, None, "gain from the CTLE output >= 0.8"),
    "dfe.tail_margin_mv": (0, None, "every tail in saturation"),
    "strobe.duty_pct": (48, 52, "duty 50 +/- 2 % before trim"),
    "ser.ser_errors": (None, 0, "every bit through the serialiser"),
    "ser.ser_dcd_ui": (None, 0.02, "DCD <= 0.02 UI"),
    "ser.ser_power_mw": (None, 5.0, "ser8 + sel_gen + ck_div 5.0 mW"),
    "posttap.clkq_ps": (None, 25, "clk-q <= 25 ps"),
    "posttap.c2c_dcd_ps": (None, 2, "cml2cmos DCD <= 2 ps"),
    "txdrv.rdown_ohm": (36, 44, "output R 40 ohm +/- 10 %"),
    "txdrv.rup_ohm": (36, 44, "output R 40 ohm +/- 10 %"),
    "txdrv.rise_ps": (None, 20, "edges <= 20 ps"),
    "txdrv.fall_ps": (None, 20, "edges <= 20 ps"),
    "txdrv.predrv_mw": (None, 2.0, "pre-drivers 2.0 mW"),
    "vref_dac.step_max_mv": (None, 5, "step <= 5 mV"),
    "vref_dac.power_max_mw": (None, 0.2, "0.2 mW"),
    "cksplit.skew_trimmed_ps": (-1, 1, "skew <= 1 ps after trim"),
    "cksplit.trim_range_ps": (8, None, "trim_o moves clk_o +/- 4 ps"),
    "deser.deser_errors": (None, 0, "every bit captured"),
    "deser.deser_window_ps": (400, None, "outputs valid >= 400 ps"),
    "bias.wake_ns": (None, 20, "wake <= 20 ns"),
}

# budgets stated against the typical figure
RELATIVE = {
    "bias.swing_mv": (0.10, "swing within 10 % over corners"),
    "bias.swing_tx_mv": (0.10, "swing within 10 % over corners"),
}

FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+0-9.eEinfaINF]+)(?:\s|$)")
FAILED = re.compile(r"Timestep too small|\bError\b|\bERROR\b|aborted|\bFatal\b|\bFATAL\b")
SINGULAR = re.compile(r"singular", re.I)
NOISE = {"Stack"}
SUMMARY = re.compile(r"(?m)^(\w+) (tt[^:]*): (.*)$")

lock = threading.Lock()


def failing(line):
    return bool(FAILED.search(line) or spice.ERROR.search(line)) and not FIGURE.match(line)


def log(message):
    with lock:
        print(f"{time.strftime('%H:%M:%S')} {message}", file=sys.stderr, flush=True)


def benches_of_config():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return {bench["name"]: bench for bench in config["bench"]}


def limits():
    # the locked rows first, then the project's own rows that hold at every corner (the txd window)
    rows = {}
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row.get("stretch"):
            continue
        rows.setdefault(row["figure"], (row.get("min"), row.get("max"), row["name"]))
    for row in tomllib.loads((ROOT / CONFIG).read_text()).get("spec", []):
        if not row.get("stretch") and "corners" not in row and "at" not in row:
            rows.setdefault(row["figure"], (row.get("min"), row.get("max"), row["name"]))
    return rows


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def figures_in(text):
    found = {}
    for name, value in FIGURE.findall(text):
        value = number(value)
        if value is not None and name not in NOISE:
            found.setdefault(name, []).append(value)
    return found


def show(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def sha1_of_benches():
    digest = hashlib.sha1()
    for path in sorted((ROOT / "benches").glob("*.[ps][yp]")):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def header_lines(point):
    return {
        "model": f".include {MODELS.format(point['process'].upper())}",
        "temp": f".temp {point['temp']}",
        "vdd": f".param vdd={point['vdd']!r}",
        "vddq": f".param vddq={point['vddq']!r}",
        "rs": f".param rs={point['rs']!r}",
        "cs": f".param cs={point['cs']!r}",
        "cw": f".param cw={CW!r}",
    }


def rewrite_block(lines, point, where):
    new = header_lines(point)
    seen = set()
    out = []
    for line in lines:
        key = None
        if re.fullmatch(r"\.include /\S+/7nm_(TT|SS|FF)\.pm", line):
            key = "model"
        elif re.fullmatch(r"\.temp \S+", line):
            key = "temp"
        else:
            match = re.fullmatch(r"\.param (vdd|vddq|rs|cs|cw)=\S+", line)
            if match:
                key = match[1]
        if key:
            seen.add(key)
            line = new[key]
        out.append(line)
    if where == "tail":
        seen |= {"model", "temp"}
    if seen != set(new):
        raise RuntimeError(f"the {where} block sets {sorted(seen)}, not {sorted(new)}")
    return out


def rewrite_deck(text, point, title):
    # signoff writes the corner twice, ahead of the deck and again at its end, so the corner
    # wins over the deck's own defaults; both copies must move to the crossing
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith(".include cells.spice"))
    single = re.compile(r"\.param (vdd|vddq|rs|cs|cw)=\S+")
    last = max(i for i, line in enumerate(lines) if single.fullmatch(line))
    start = last
    while start - 1 > first and single.fullmatch(lines[start - 1]):
        start -= 1
    if start <= first:
        raise RuntimeError("the deck carries the corner's parameters only ahead of the bench")
    head = rewrite_block(lines[1:first], point, "header")
    tail = rewrite_block(lines[start:last + 1], point, "tail")
    return "\n".join([title, *head, *lines[first:start], *tail, *lines[last + 1:]]) + "\n"


def rewrite_header(text, point, title):
    lines = text.splitlines()
    return "\n".join([title, *rewrite_block(lines[1:], point, "header")]) + "\n"


class Runner:
    def __init__(self, work, config):
        self.work = work
        self.config = config

    def base(self, bench):
        out = self.work / f"base_{bench}"
        printed = self.work / f"base_{bench}.out"
        if not (printed.is_file() and any(name == bench for name, _, _ in SUMMARY.findall(printed.read_text()))):
            # the base is pinned to the corner itself: --at overrides every row's own point (a row's
            # temperature, wire load, passives or supplies), so signoff makes the one run at tt; signoff
            # refuses a setting that a deck never reads, and no row can set that one, so it is dropped
            pinned = {"temp": 25, "cw": CW} | {key: CROSSINGS["tt"][key] for key in ("vdd", "vddq", "rs", "cs")}
            log(f"base {bench}")
            while True:
                command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1", "--out", str(out)]
                for key, value in pinned.items():
                    command += ["--at", f"{key}={value!r}"]
                done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
                unused = re.search(r"never uses \{(\w+)\}", done.stdout + done.stderr)
                if not (unused and unused[1] in pinned and unused[1] not in ("temp", "vdd")):
                    break
                del pinned[unused[1]]
                shutil.rmtree(out, ignore_errors=True)
            printed.write_text(done.stdout + done.stderr)
        runs = sorted(path for path in (out / "spec" / bench).glob("tt*") if path.is_dir())
        state = {"bench": bench, "run": None, "figures": {}, "status": "failed", "note": ""}
        if len(runs) != 1:
            state["note"] = f"signoff sim made {len(runs)} runs"
            return state
        state["run"] = str(runs[0])

        # signoff's summary line stops after a number of figures, so the base figures are read
        # from its own log and the summary serves as a check on that reading
        command = "command" in self.config[bench]
        text = (runs[0] / ("command.log" if command else "run.log")).read_text(errors="replace")
        state["figures"] = figures_in(text)
        summary = {key: value for key, point, value in SUMMARY.findall(printed.read_text())}.get(bench, "")
        if not summary:
            state["note"] = "signoff printed no summary line to check the figures against"
            return state
        errors = [line.strip() for line in (summary if command else text).splitlines() if failing(line)]
        if errors:
            state["note"] = errors[0]
            return state
        unread = []
        for item in summary.split(", "):
            key, _, value = item.partition("=")
            low, _, high = value.partition("..")
            values = [number(low)] + ([number(high)] if high else [])
            if None not in values and not agree(state["figures"].get(key, []), values):
                unread.append(key)
        if unread:
            state["note"] = "read otherwise than signoff: " + ", ".join(unread)
        elif state["figures"]:
            state["status"] = "ok"
        log(f"base {bench}: {state['status']}, {len(state['figures'])} figures {state['note']}")
        return state

    def crossing(self, bench, name, base):
        out = self.work / f"{name.upper()}_{bench}"
        result = out / "result.json"
        point = CROSSINGS[name]
        if result.is_file():
            state = json.loads(result.read_text())
            folder = out / "spec" / bench / name
            return self.judge(bench, name, state["code"], self.output(bench, folder).read_text(errors="replace"),
                              self.logs(bench, folder), base) | {key: state[key] for key in state
                                                                  if key in ("minutes", "benches_sha1")}
        title = (f"* {name}: {point['process']} models, {point['temp']} C, vdd {point['vdd']} V, "
                 f"vddq {point['vddq']} V, rs = cs = {point['rs']}")

        if out.exists():
            shutil.rmtree(out)
        shutil.copytree(self.work / f"base_{bench}", out, symlinks=True)
        source = out / Path(base["run"]).relative_to(self.work / f"base_{bench}")
        folder = source.parent / name
        folder.mkdir()
        for kept in ("cells.spice", "header.spice", "run.sp"):
            if (source / kept).is_file():
                shutil.copy(source / kept, folder / kept)
        shutil.rmtree(source)
        shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")

        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_CORNER=name,
                           SIGNOFF_PROCESS=point["process"], SIGNOFF_VDD=repr(point["vdd"]),
                           SIGNOFF_TEMP=str(point["temp"]), SIGNOFF_SEED="", SIGNOFF_VDDQ=repr(point["vddq"]),
                           SIGNOFF_RS=repr(point["rs"]), SIGNOFF_CS=repr(point["cs"]), SIGNOFF_CW=repr(CW))
        bench_log = self.output(bench, folder)
        started = time.time()
        sources = sha1_of_benches()
        log(f"{name} {bench}")
        if "command" in self.config[bench]:
            header = folder / "header.spice"
            header.write_text(rewrite_header(header.read_text(), point, title))
            environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                            "SIGNOFF_DIR": str(folder)}
            with open(bench_log, "w") as stream:
                done = subprocess.run(self.config[bench]["command"], shell=True, cwd=ROOT, env=environment,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                      timeout=MINUTES * 60)
                stream.write(done.stdout)
            printed = done.stdout
        else:
            deck = folder / f"{bench}.sp"
            deck.write_text(rewrite_deck((folder / "run.sp").read_text(), point, title))
            (folder / "run.sp").unlink()
            with open(bench_log, "w") as stream:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=stream,
                                      stderr=subprocess.STDOUT, timeout=MINUTES * 60)
            printed = bench_log.read_text(errors="replace")

        state = self.judge(bench, name, done.returncode, printed, self.logs(bench, folder), base)
        state["minutes"] = round((time.time() - started) / 60, 1)
        state["benches_sha1"] = sources
        result.write_text(json.dumps(state, indent=1))
        log(f"{name} {bench}: {state['status']} {state['note']}")
        return state

    def output(self, bench, folder):
        # a command bench names its own ngspice logs after itself, so its output goes elsewhere
        return folder / ("command.log" if "command" in self.config[bench] else f"{bench}.log")

    def logs(self, bench, folder):
        if "command" in self.config[bench]:
            return sorted(folder.glob("*.log"))
        return [folder / f"{bench}.log"]

    def judge(self, bench, name, code, printed, logs, base):
        figures = figures_in(printed)
        notes, errors = [], []
        for path in logs:
            text = path.read_text(errors="replace")
            found = [line.strip() for line in text.splitlines() if failing(line)]
            if found:
                errors.append(f"{path.name}: {found[0]}")
            singular = len([line for line in text.splitlines() if SINGULAR.search(line)])
            if singular:
                notes.append(f"{path.name}: {singular} singular-matrix warnings")
        command = "command" in self.config[bench]
        if command:
            failed = code != 0 or not figures
            if errors and not failed:
                notes.insert(0, "retried by the bench: " + "; ".join(errors))
            elif errors:
                notes.insert(0, "; ".join(errors))
        else:
            failed = code != 0 or bool(errors) or not figures
            if errors:
                notes.insert(0, "; ".join(errors))
        if not figures:
            notes.insert(0, "no figure printed")
        missing = sorted(set(base["figures"]) - set(figures))
        if not set(figures) & set(base["figures"]):
            failed = True
        if figures and missing:
            notes.append("missing: " + ", ".join(missing))
        return {"bench": bench, "crossing": name, "status": "failed" if failed else "ok", "code": code,
                "figures": figures, "note": "; ".join(notes)}


def agree(ours, theirs):
    if len(ours) != len(theirs) and not (len(theirs) == 2 and ours):
        return False
    pairs = zip([min(ours), max(ours)], theirs) if len(theirs) == 2 else zip(ours, theirs)
    return all(math.isclose(a, b, rel_tol=2e-4, abs_tol=1e-12) for a, b in pairs)


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def outside(values, low, high):
    return any((low is not None and v < low) or (high is not None and v > high) for v in values)


def schedule(runner, benches, crossings, jobs):
    tasks = []
    for group in ([b for b in benches if b not in SLOW], [b for b in benches if b in SLOW]):
        tasks += [("base", bench, None) for bench in group]
        tasks += [("crossing", bench, name) for bench in group for name in crossings]
    bases, states, running = {}, {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while tasks or running:
            started = True
            while started and len(running) < jobs:
                started = False
                base_slots = BASE_JOBS - sum(1 for kind, _, _ in running.values() if kind == "base")
                for task in tasks:
                    kind, bench, name = task
                    if kind == "base" and base_slots > 0:
                        future = pool.submit(runner.base, bench)
                    elif kind == "crossing" and bench in bases:
                        if bases[bench]["status"] != "ok":
                            states[(bench, name)] = {"status": "not run", "figures": {},
                                                     "note": "the tt base run failed"}
                            tasks.remove(task)
                            started = True
                            break
                        future = pool.submit(runner.crossing, bench, name, bases[bench])
                    else:
                        continue
                    running[future] = task
                    tasks.remove(task)
                    started = True
                    break
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                kind, bench, name = running.pop(future)
                try:
                    state = future.result()
                except Exception as error:
                    state = {"status": "failed", "figures": {}, "note": f"{type(error).__name__}: {error}"}
                if kind == "base":
                    bases[bench] = state
                else:
                    states[(bench, name)] = state
    return bases, states


def grouped(names):
    families = {}
    for name in names:
        match = re.fullmatch(r"([A-Za-z_]*[A-Za-z])(\d+)", name)
        families.setdefault(match[1] if match else name, []).append(name)
    rows, done = [], set()
    for name in names:
        match = re.fullmatch(r"([A-Za-z_]*[A-Za-z])(\d+)", name)
        family = families[match[1]] if match else [name]
        if len(family) < 5:
            rows.append((name, [name]))
        elif family[0] not in done:
            done.add(family[0])
            rows.append((f"{family[0]}..{family[-1]}", family))
    return rows


def values_of(figures, names):
    return [value for name in names for value in figures.get(name, [])]


def table(benches, crossings, bases, states):
    rows = limits()
    columns = [name for name in crossings if name != "tt"]
    head = ["bench", "figure", "tt", *columns, "limit or budget"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    misses, failures, mismatches = [], [], []
    for bench in benches:
        base = bases.get(bench, {"figures": {}, "status": "not run"})
        if base["status"] != "ok":
            failures.append(f"{bench} at tt (base): {base.get('note') or 'no figures'}")
        for name in crossings:
            state = states.get((bench, name), {"status": "not run"})
            if state["status"] == "failed":
                failures.append(f"{bench} at {name}: {state['note']}")
        check = states.get((bench, "tt"))
        if check and check["status"] == "ok":
            for figure, reference in base["figures"].items():
                if not agree(check["figures"].get(figure, []), reference):
                    mismatches.append(f"{bench}.{figure}: signoff {show(reference)}, "
                                      f"rerun {show(check['figures'].get(figure, []))}")
        for label, names in grouped(list(base["figures"])):
            key = f"{bench}.{label}"
            low = high = None
            bound = ""
            if key in rows:
                low, high, row = rows[key]
                bound = f"{bound_text(low, high)} (row {row})"
            elif key in BUDGETS:
                low, high, words = BUDGETS[key]
                bound = f"{bound_text(low, high)} (budget: {words})"
            elif key in RELATIVE and len(base["figures"][names[0]]) == 1:
                share, words = RELATIVE[key]
                centre = base["figures"][names[0]][0]
                low, high = round(centre * (1 - share), 4), round(centre * (1 + share), 4)
                bound = f"{bound_text(low, high)} (budget: {words})"
            cells = []
            for name in columns:
                state = states.get((bench, name), {"status": "not run", "figures": {}})
                values = values_of(state["figures"], names)
                if state["status"] == "not run":
                    cells.append("not run")
                elif state["status"] == "failed":
                    cells.append("failed")
                else:
                    text = show(values)
                    if values and bound and outside(values, low, high):
                        text = f"**{text}**"
                        kind = "limit" if key in rows else "budget"
                        misses.append(f"{key} at {name}: {show(values)} against {kind} {bound_text(low, high)}")
                    cells.append(text)
            typical = show(values_of(base["figures"], names))
            lines.append("| " + " | ".join([bench, label, typical, *cells, bound]) + " |")
    return lines, misses, failures, mismatches


def main():
    parser = argparse.ArgumentParser(description="block benches at supply, process, temperature and passive "
                                                 "crossings that the locked corners leave out")
    parser.add_argument("work", type=Path, help="work folder; finished runs in it are kept")
    parser.add_argument("--jobs", type=int, default=5, help="ngspice runs at once")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--crossings", default=",".join(list(CROSSINGS)[1:] + ["tt"]),
                        help="crossings, with commas between them; tt is always rerun as a check")
    args = parser.parse_args()

    config = benches_of_config()
    benches = args.benches.split(",")
    crossings = args.crossings.split(",")
    unknown = [b for b in benches if b not in config] + [c for c in crossings if c not in CROSSINGS]
    if unknown:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")
    if "tt" not in crossings:
        crossings.append("tt")

    args.work.mkdir(parents=True, exist_ok=True)
    runner = Runner(args.work.resolve(), config)
    bases, states = schedule(runner, benches, crossings, args.jobs)

    lines, misses, failures, mismatches = table(benches, crossings, bases, states)
    report = ["\n".join(lines), ""]
    report.append("Failed to work:" if failures else "Failed to work: none")
    report += [f"- {item}" for item in failures]
    report.append("Outside a limit or budget:" if misses else "Outside a limit or budget: none")
    report += [f"- {item}" for item in misses]
    report.append("tt rerun against signoff's tt figures:" if mismatches else
                  "tt rerun against signoff's tt figures: every figure agrees")
    report += [f"- {item}" for item in mismatches]
    notes = [f"- {bench} at {name}: {state['note']}" for (bench, name), state in states.items()
             if state.get("note") and state["status"] == "ok"]
    if notes:
        report += ["Notes:", *notes]
    text = "\n".join(report) + "\n"
    (args.work / "table.md").write_text(text)
    print(text, end="")
    return 1 if failures or mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
