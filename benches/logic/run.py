#!/usr/bin/env python3
"""Logic bench: core, afe_model and dram_model under Verilator, one run a setting."""
import concurrent.futures
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic"
BINARY = BUILD / "bench" / "Vlogic_tb"
MODEL = ROOT / "build" / "model"
UI_PS = 1.0e12 / 14.0e9
WCLK_PS = 16 * UI_PS
JOBS = 2

# a slicer offset sigma that puts the model's four slicers, with their fixed seeds, beyond the 31-step trim
CAL_SIGMA_MV = 100

CASE_LINE = re.compile(r"^case (\S+): (pass|FAIL) \((.*)\)$")
COUNT_LINE = re.compile(r"^(failures|cases) = (\d+)$")
ERROR_LINE = re.compile(r"^\[(\d+)\] %Error: (\S+): Assertion failed in (\S+): (.*)$")
SWAP_LINE = re.compile(r"^swap at (\d+) fs$")


class BenchError(Exception):
    pass


def parse(stdout):
    """Case results of one run, with its counts checked and its model assertions judged.

    A swap hands each strobe clock the other edge, which lengthens one rck period by a UI; the
    deserialiser's period assertion fires then, and only such a firing near a swap is excused.
    """
    results = []
    counts = {}
    swaps = []
    errors = []
    for line in stdout.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line}")
            results.append((match.group(1), match.group(2) == "pass", match.group(3)))
        elif COUNT_LINE.match(line):
            name, value = COUNT_LINE.match(line).groups()
            if name in counts:
                raise BenchError(f"{name} printed twice")
            counts[name] = int(value)
        elif SWAP_LINE.match(line):
            swaps.append(int(SWAP_LINE.match(line).group(1)))
        elif "%Error" in line or "%Fatal" in line:
            match = ERROR_LINE.match(line)
            if not match:
                raise BenchError(f"simulator error: {line}")
            errors.append((int(match.group(1)), match.group(2), match.group(4)))
    if "failures" not in counts or "cases" not in counts:
        raise BenchError("the run ended before its counts")
    if counts["cases"] != len(results) or counts["failures"] != sum(not ok for _, ok, _ in results):
        raise BenchError(f"counts {counts} disagree with {len(results)} case lines")
    excused = 0
    for time_fs, where, message in errors:
        near_swap = any(abs(time_fs - swap) <= 2 * WCLK_PS * 1000 for swap in swaps)
        if where.startswith("deserialiser.sv") and "rck period" in message and near_swap:
            excused += 1
        else:
            raise BenchError(f"model assertion at {time_fs / 1.0e6:.3f} ns: {where}: {message}")
    return results, excused


def model_files(corner):
    subprocess.run(["make", "-s", "-C", str(ROOT / "model"), "params", "tables", f"CORNER={corner}"],
                   check=True, capture_output=True, text=True)
    return MODEL / corner


def changed_params(source, target, changes):
    """The corner's parameter file with some figures replaced."""
    lines = []
    seen = set()
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in changes:
            lines.append(f"{fields[0]} {changes[fields[0]]}  # logic bench: {line.partition('#')[2].strip()}")
            seen.add(fields[0])
        else:
            lines.append(line)
    missing = set(changes) - seen
    if missing:
        raise BenchError(f"{source} holds no {sorted(missing)}")
    target.write_text("\n".join(lines) + "\n")
    return target


def figure(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == name:
            return float(fields[1])
    raise BenchError(f"{path} holds no {name}")


def ff_steps(tt, ff):
    """The strobe line of the tt file with the ff corner's steps: the mean step, and the line's codes
    where the file tabulates them, kept on the tt delay of code 0."""
    changes = {"dly_step_ps": figure(ff, "dly_step_ps")}
    names = [line.split()[0] for line in ff.read_text().splitlines()
             if re.match(r"dly_code\d+_ps\s", line)]
    if names:
        base_tt = figure(tt, "dly_code0_ps")
        base_ff = figure(ff, "dly_code0_ps")
        for name in names:
            changes[name] = round(base_tt + figure(ff, name) - base_ff, 4)
    return changes


def runs(tt, ff):
    """(name, plusargs) of every run."""
    cal = changed_params(tt / "params.txt", BUILD / "params_cal.txt",
                         {"slicer_offset_sigma_mv": CAL_SIGMA_MV})
    ff_step = changed_params(tt / "params.txt", BUILD / "params_ff_step.txt", ff_steps(tt / "params.txt", ff / "params.txt"))

    def channel(number, params):
        return [f"+params={params}", f"+read_pulse={tt}/read{number}.txt",
                f"+write_pulse={tt}/write{number}.txt", f"+strobe_table={tt}/strobe{number}.txt",
                "+strobe_duty=0.48"]

    plain = tt / "params.txt"
    table = [("main9", ["+case=main9", f"+trace={BUILD / 'training_trace.csv'}"] + channel(9, plain)),
             ("main3", ["+case=main3"] + channel(3, plain)),
             ("cal", ["+case=cal"] + channel(9, cal))]
    for k in range(9):
        name = f"skew_{25 * k:03d}"
        table.append((name, [f"+case={name}", f"+strobe_skew_ps={k * UI_PS / 4:.4f}"] + channel(9, plain)))
    for k in range(9):
        name = f"skew_ff_{25 * k:03d}"
        table.append((name, [f"+case={name}", f"+strobe_skew_ps={k * UI_PS / 4:.4f}"] + channel(9, ff_step)))
    for bit in range(16):
        name = f"slip_{bit:02d}"
        table.append((name, [f"+case={name}", f"+strobe_skew_ps={bit * UI_PS:.4f}"] + channel(9, plain)))
    return table


def simulate(name, plusargs):
    out = BUILD / "runs" / f"{name}.out"
    run = subprocess.run([str(BINARY), "+verilator+error+limit+1000000", *plusargs],
                         capture_output=True, text=True, cwd=BUILD)
    out.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"run {name} stopped with code {run.returncode}, see {out}")
    return parse(run.stdout)


def main():
    try:
        (BUILD / "runs").mkdir(parents=True, exist_ok=True)
        build = subprocess.run(["make", "-s", "-C", str(ROOT / "benches" / "logic")], capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError("build failed\n" + build.stdout + build.stderr)
        table = runs(model_files("tt"), model_files("ff"))
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(simulate, name, plusargs) for name, plusargs in table]
            outcomes = [future.result() for future in futures]
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    results = [result for found, _ in outcomes for result in found]
    for name, ok, detail in results:
        print(f"case {name}: {'pass' if ok else 'FAIL'} ({detail})")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(table)} runs, {sum(excused for _, excused in outcomes)} rck period assertions at a swap, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s of CPU")
    print(f"failures = {sum(not ok for _, ok, _ in results)}")
    print(f"cases = {len(results)}")


if __name__ == "__main__":
    main()
