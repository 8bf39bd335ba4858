#!/usr/bin/env python3
"""Icarus reset test of core: prints unknown_outputs = N."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic" / "reset"
RTL = ["core", "regs", "seq", "prbs7", "meter", "offset_cal", "lms", "centre", "word_lock",
       "eye_scan", "tx_gear", "rx_gear", "gray_fifo", "sync2", "reset_sync"]
OUTPUT_LINE = re.compile(r"^output (\w+) = ([01xzXZ]+)$")
END_LINE = "reset bench done"


class ResetError(Exception):
    pass


def core_outputs(text):
    """Output port names of module core, from its source."""
    start = text.find("module core")
    if start < 0:
        raise ResetError("no module core")
    ports = text[text.index("(", start):text.index(");", start)]
    names = re.findall(r"output\s+logic\s*(?:\[[^\]]+\]\s*)?(\w+)", ports)
    if not names:
        raise ResetError("no outputs found in core")
    return names


def unknown_outputs(stdout, expected):
    """Names of the expected outputs whose printed value holds an x or a z."""
    values = {}
    finished = False
    for line in stdout.splitlines():
        if line.startswith("output"):
            match = OUTPUT_LINE.match(line)
            if not match:
                raise ResetError(f"unparsed line: {line}")
            if match.group(1) in values:
                raise ResetError(f"output printed twice: {match.group(1)}")
            values[match.group(1)] = match.group(2)
        elif line == END_LINE:
            finished = True
    if not finished:
        raise ResetError("the simulation did not reach its end")
    missing = sorted(set(expected) - set(values))
    extra = sorted(set(values) - set(expected))
    if missing or extra:
        raise ResetError(f"outputs missing {missing}, not ports of core {extra}")
    return [name for name in expected if re.search(r"[xzXZ]", values[name])]


def simulate():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "reset_tb.vvp"
    sources = [str(ROOT / "benches" / "reset" / "reset_tb.sv")]
    sources += [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ResetError("iverilog failed\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise ResetError("vvp failed\n" + run.stdout + run.stderr)
    return run.stdout


def main():
    try:
        expected = core_outputs((ROOT / "rtl" / "core.sv").read_text())
        unknown = unknown_outputs(simulate(), expected)
    except (ResetError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
    for name in unknown:
        print(f"unknown: {name}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
