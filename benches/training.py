"""The lane's codes, trained by the logic on the real-number model at the lane's own corner.

The blocks are measured on the schematics at the corner and temperature of the lane's header, the
model takes those figures and the channel tables of that corner, and the logic bench's binary
(logic_tb with core, afe_model and dram_model) trains once through the lane's channel. The codes it
ends with are the ones the transistor decks run with."""

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import params as model_params  # noqa: E402
from bench import run  # noqa: E402

# the logic bench's own parser of a run's output
_spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_run)

BINARY = ROOT / "build" / "logic" / "bench" / "Vlogic_tb"
# the logic bench's far end launches its strobe 200 ps after its data (STROBE_BASE_PS of logic_tb);
# the lane's DRAM sends them edge-aligned, so the model's data trail by as much
DATA_LAG_PS = 200.0
# the lane's strobe source runs at 50% duty
STROBE_DUTY = 0.5
TRAINED = re.compile(r"^lane_train: trained (\d) in (\d+) cycles, status (\w+), boost (\d+) tap (\d+) ffe (\d+) "
                     r"thr (\d+) (\d+) (\d+) (\d+) dly (\d+) swap (\d) trim (\d+) slip (\d+) exchange (\d)$", re.M)
EYES = re.compile(r"^lane_train: model eyes: read (\S+) mV at \S+ ps, write (\S+) mV at \S+ ps$", re.M)
CODES = ("boost", "tap", "ffe", "thr_de", "thr_do", "thr_ee", "thr_eo", "dly", "swap", "trim")
# vref stays at mid-scale except while the eye scan runs
VREF_MID = 32
# the top of each trim's range; boost, ffe and swap are choices among settings, not trims
TOP = {"tap": 31, "thr_de": 63, "thr_do": 63, "thr_ee": 63, "thr_eo": 63, "dly": 127, "trim": 7}


class TrainingError(Exception):
    pass


def header_temperature(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)", Path(header).read_text())
    if len(found) != 1:
        raise TrainingError(f"{header} sets the temperature {len(found)} times")
    return float(found[0])


def logic_codes(text, log):
    """The codes, the model's eyes (mV) and the wclk cycles of one lane_train run's output"""
    try:
        results, _ = logic_run.parse(text)
    except logic_run.BenchError as error:
        raise TrainingError(f"the logic's run: {error}; see {log}") from None
    found = TRAINED.findall(text)
    if len(found) != 1:
        raise TrainingError(f"the logic's run printed {len(found)} training results; see {log}")
    trained, cycles, status, *values = found[0]
    if trained != "1" or not results or not all(ok for _, ok, _ in results):
        raise TrainingError(f"the logic did not train on the model (status {status}); see {log}")
    codes = dict(zip(CODES, (int(value) for value in values))) | {"vref": VREF_MID}
    eyes = EYES.findall(text)
    if len(eyes) != 1:
        raise TrainingError(f"the logic's run printed {len(eyes)} lines of the model's eyes; see {log}")
    return codes, {"read_eye_mv": float(eyes[0][0]), "write_eye_mv": float(eyes[0][1])}, int(cycles)


def codes_at_ends(codes):
    """the trims that training left at an end of their range"""
    return [name for name, top in TOP.items() if codes[name] in (0, top)]


def train(header, netlist, folder, corner, channel, jobs=2):
    """{code: value} that the logic trained, the model's noise-free inner eyes at those codes (read at
    the even summing node, write at the DRAM pad, mV), and a line saying where the codes came from"""
    if not BINARY.is_file():
        raise TrainingError(f"{BINARY.relative_to(ROOT)} is not built: make logic-build")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp = header_temperature(header)

    # block figures at the lane's corner and temperature
    try:
        measured = blocks.measure_temperatures(header, netlist, [temp], folder / "measure", jobs, corner=corner)[temp]
    except blocks.MeasureError as error:
        raise TrainingError(str(error)) from None
    return train_on(measured, folder, corner, temp, channel)


def train_on(measured, folder, corner, temp, channel):
    """train() from block figures already measured at the corner and temperature"""
    if not BINARY.is_file():
        raise TrainingError(f"{BINARY.relative_to(ROOT)} is not built: make logic-build")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # parameters and channel tables
    try:
        blocks.write(measured, folder / "measured.txt", corner, temp)
        figures = model_params.build(corner, int(round(temp)), measured)
    except (blocks.MeasureError, model_params.ParamsError) as error:
        raise TrainingError(str(error)) from None
    figures["slicer_offset_sigma_mv"] = model_params.figure(
        0.0, "bench", "the lane's schematic has no mismatch, so each slicer keeps its measured systematic offset alone")
    model_params.write(figures, folder / "params.txt")
    code, text = run([sys.executable, str(ROOT / "model" / "pulse.py"), "--params", str(folder / "params.txt"),
                      "--out", str(folder / "tables"), "--corner", corner], folder / "pulse.log", folder)
    if code:
        raise TrainingError(f"pulse.py failed: {text.strip()[-300:]}")

    # one training of the logic on the model
    tables = folder / "tables"
    code, text = run([str(BINARY), "+verilator+error+limit+1000000", "+case=lane_train", f"+params={folder / 'params.txt'}",
                      f"+read_pulse={tables / f'read{channel}.txt'}", f"+write_pulse={tables / f'write{channel}.txt'}",
                      f"+strobe_table={tables / f'strobe{channel}.txt'}", f"+strobe_duty={STROBE_DUTY}",
                      f"+data_lag_ps={DATA_LAG_PS}"], folder / "logic.txt", folder)
    if code:
        raise TrainingError(f"the logic's run stopped with code {code}; see {folder / 'logic.txt'}")
    codes, eyes, cycles = logic_codes(text, folder / "logic.txt")
    note = (f"codes trained by the logic on the model at {corner} {temp:g} C through channel{channel} in {cycles} wclk "
            f"cycles, from block figures measured on the schematics: " + ", ".join(f"{name} {codes[name]}" for name in CODES))
    return codes, eyes, note
