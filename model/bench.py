#!/usr/bin/env python3
"""The model bench: block figures measured at the corner, then both channels over a 0 to 110 C ramp.

Run by signoff as a command bench (`model`). It measures the blocks at 0 C and 110 C through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes a parameter file and channel tables for each
temperature, builds the model, and runs tb_link on channel9 and channel3 with the temperature ramped
in both directions of traffic. It prints the row figures as `name = number`.

With MODEL_DECKS=check in its environment (make training-decks) it runs the block decks alone, at
the header's own temperature and wire load, prints a line a deck, and then trains the logic on the
model through channel9 from those figures, as the lane does.
"""

import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# the model folder holds sources only, so no bytecode is written beside them
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import params as model_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model_pkg.sv", "channel.sv", "ctle.sv", "vref_dac.sv", "dfe_sum.sv", "slicer.sv", "strobe_path.sv",
           "deserialiser.sv", "transmitter.sv", "prbs7_checker.sv", "afe_model.sv", "dram_model.sv", "tb_link.sv"]
LINT = ["-Wall", "-Wno-DECLFILENAME", "-Wno-BLKSEQ", "-Wno-ZERODLY", "-Wno-PINCONNECTEMPTY", "-Wno-SYNCASYNCNET",
        "-Wno-UNUSEDSIGNAL"]
CHANNELS = ("9", "3")
TEMPS = (0.0, 110.0)
RESULTS = ("write_errors", "write_bits", "read_errors", "read_bits", "strobe_margin_ui", "codes_in_range")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
# the closing checks of tb_link repeat what the figures already say
CLOSING = re.compile(r"tb_link: (\d+ write and \d+ read errors|fewer bits than asked|strobe margin under)")


class BenchError(Exception):
    pass


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run the bench through signoff (signoff sim signoff/pilmux.toml model)")
    return value


def run(command, log, cwd=None):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    return done.returncode, Path(log).read_text(errors="replace")


def build_model(folder):
    code, text = run(["verilator", "--binary", "--timing", *LINT, "--build-jobs", "2", "-O3", "--Mdir", str(folder),
                      "--top-module", "tb_link", "-o", "Vtb_link", *[str(ROOT / "model" / name) for name in SOURCES]],
                     folder.with_suffix(".log"))
    if code or not (folder / "Vtb_link").is_file():
        raise BenchError(f"verilator failed ({code}); see {folder.with_suffix('.log')}")
    return folder / "Vtb_link"


def run_channel(binary, folder, key, args):
    cold, hot = folder / "tables_0", folder / "tables_110"
    command = [str(binary), f"+params={folder / 'params_0.txt'}", f"+params_hot={folder / 'params_110.txt'}",
               f"+read_pulse={cold / f'read{key}.txt'}", f"+read_pulse_hot={hot / f'read{key}.txt'}",
               f"+write_pulse={cold / f'write{key}.txt'}", f"+write_pulse_hot={hot / f'write{key}.txt'}",
               f"+strobe_table={cold / f'strobe{key}.txt'}", f"+channel={key}", f"+bits={args.bits}",
               f"+scan_bits={args.scan_bits}", f"+strobe_duty={args.duty}", f"+ramp_segments={args.segments}"]
    log = folder / f"ramp{key}.txt"
    code, text = run(command, log)
    found = dict(FIGURE.findall(text))
    missing = [name for name in RESULTS if name not in found]
    errors = [line for line in text.splitlines() if line.startswith("%Error") and not CLOSING.search(line)]
    if missing or errors or (code and not any(CLOSING.search(line) for line in text.splitlines())):
        raise BenchError(f"channel{key}: the model run failed ({code}): {(errors or missing)[:2]}; see {log}")
    try:
        return {name: float(found[name]) for name in RESULTS}, text
    except ValueError:
        raise BenchError(f"channel{key}: a figure is not a number; see {log}") from None


def worst(results):
    """the row figures over every channel and direction"""
    if not results:
        raise BenchError("no channel ran")
    return {
        "errors": int(sum(r["write_errors"] + r["read_errors"] for r in results.values())),
        "bits_min": int(min(min(r["write_bits"], r["read_bits"]) for r in results.values())),
        "strobe_margin_ui": min(r["strobe_margin_ui"] for r in results.values()),
        "codes_in_range": int(all(r["codes_in_range"] == 1 for r in results.values())),
    }


def check_decks(jobs):
    """every block deck at the header's point: a line a deck, and 1 if any failed"""
    corner = environment_value("SIGNOFF_CORNER")
    header = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    folder = Path(environment_value("SIGNOFF_DIR")) / "decks"
    text = header.read_text()
    temps = re.findall(r"(?im)^\.temp\s+(\S+)", text)
    wires = re.findall(r"(?im)^\.param\s+cw\s*=\s*(\S+)", text)
    if len(temps) != 1 or len(wires) != 1:
        raise BenchError(f"{header} sets the temperature {len(temps)} times and cw {len(wires)} times")
    temp, wire = float(temps[0]), float(wires[0])
    results = blocks.run_decks(header, netlist, [temp], folder, jobs, keep_going=True)[temp]
    failed = 0
    for name in blocks.DECKS:
        result = results[name]
        verdict = f"failed: {result}" if isinstance(result, Exception) else "ok"
        failed += verdict != "ok"
        cpu = blocks.CPU_SECONDS.get(f"{name}_{temp:g}")
        print(f"deck {name:<12} {corner} {temp:>3g} C  cw {wire:.3g}  {verdict}  "
              f"{'-' if cpu is None else f'{cpu:.1f}'} cpu s", flush=True)
    if not failed:
        blocks.merge(results)
        try:
            measured = blocks.figures(results, folder, temp, blocks.DUTY_ARGS, corner)
        except blocks.MeasureError as error:
            print(f"figures {corner} {temp:g} C cw {wire:.3g} failed: {error}")
            return 1
        blocks.write(measured, folder / f"measured_{temp:g}.txt", corner, temp)
        print(f"figures {corner} {temp:g} C cw {wire:.3g} ok, {len(measured)} in {folder / f'measured_{temp:g}.txt'}", flush=True)

        # the lane's training on those figures through channel9; training imports this module
        sys.path.insert(0, str(ROOT / "benches"))
        import training
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            codes, _, _ = training.train_on(measured, folder / "training", corner, temp, "9")
        except training.TrainingError as error:
            codes, verdict = None, f"failed: {error}"
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
        if codes:
            ends = training.codes_at_ends(codes)
            verdict = f"failed: {', '.join(ends)} at an end of the range" if ends else "ok"
            verdict += ", " + " ".join(f"{name} {codes[name]}" for name in training.CODES)
        failed += not verdict.startswith("ok")
        print(f"training {corner} {temp:g} C cw {wire:.3g} {verdict}  {cpu:.1f} cpu s")
    print(f"failures = {failed}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bits", type=int, default=2_000_000, help="bits a channel a direction over the ramp")
    parser.add_argument("--scan-bits", type=int, default=20_000, help="bits at each strobe delay code of a scan")
    parser.add_argument("--segments", type=int, default=16, help="read segments, each followed by edge tracking")
    parser.add_argument("--duty", type=float, default=0.48, help="the DRAM strobe's duty")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    if os.environ.get("MODEL_DECKS") == "check":
        try:
            return check_decks(args.jobs)
        except (BenchError, blocks.MeasureError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    try:
        corner = environment_value("SIGNOFF_CORNER")
        header = Path(environment_value("SIGNOFF_HEADER"))
        netlist = Path(environment_value("SIGNOFF_NETLIST"))
        folder = Path(environment_value("SIGNOFF_DIR"))
        for path in (header, netlist):
            if not path.is_file() or path.stat().st_size == 0:
                raise BenchError(f"{path} is missing or empty")

        # block figures and parameter files at both ends of the ramp
        measured = blocks.measure_temperatures(header, netlist, TEMPS, folder / "measure", args.jobs, corner=corner)
        spice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        for temp in TEMPS:
            blocks.write(measured[temp], folder / f"measured_{temp:g}.txt", corner, temp)
            model_params.write(model_params.build(corner, int(temp), measured[temp]), folder / f"params_{temp:g}.txt")
            code, text = run([sys.executable, str(ROOT / "model" / "pulse.py"), "--params", str(folder / f"params_{temp:g}.txt"),
                              "--out", str(folder / f"tables_{temp:g}"), "--corner", corner], folder / f"pulse_{temp:g}.log")
            if code:
                raise BenchError(f"pulse.py at {temp:g} C failed: {text.strip()[:200]}")

        binary = build_model(folder / "verilator")
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(CHANNELS)) as pool:
            futures = {key: pool.submit(run_channel, binary, folder, key, args) for key in CHANNELS}
            results = {key: future.result()[0] for key, future in futures.items()}
        total_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    except (BenchError, blocks.MeasureError, model_params.ParamsError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    cold, hot = measured[0.0], measured[110.0]
    print("note: codes from the model's own scan, not the logic")
    print("note: an estimate from the model, assuming 0.02 UI rms RJ, 0.05 UI DJ (dual Dirac) and 2 mV rms noise at "
          "each slicer and the DRAM receiver; fixed seeds")
    print(f"note: {corner}, parameters measured on the schematics at 0 C and 110 C (cw from the corner), "
          f"{args.bits} bits a channel a direction over the ramp, read run tracked in {args.segments} segments")
    for name in ("strobe_duty_pins", "strobe_duty_rx", "split_spacing_trim0_ps", "split_spacing_trim7_ps",
                 "trim_skew0_ps", "trim_step_ps", "summer_gain", "slicer_thr_step_mv", "slicer_tau_ps"):
        print(f"measured {name}: {cold[name][0]:.4g} at 0 C, {hot[name][0]:.4g} at 110 C")
    for key, result in results.items():
        print(f"channel{key}: write {int(result['write_errors'])} errors in {int(result['write_bits'])} bits, "
              f"read {int(result['read_errors'])} errors in {int(result['read_bits'])} bits, "
              f"strobe margin {result['strobe_margin_ui']:.3f} UI, codes in range {int(result['codes_in_range'])}")
    print(f"cpu: {spice_cpu:.0f} s of block simulation, {total_cpu - spice_cpu:.0f} s of tables, build and model runs")
    print("cpu by deck: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(blocks.CPU_SECONDS.items())))
    figures = worst(results)
    print(f"errors = {figures['errors']}")
    print(f"bits_min = {figures['bits_min']}")
    print(f"strobe_margin_ui = {figures['strobe_margin_ui']:.3f}")
    print(f"codes_in_range = {figures['codes_in_range']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
