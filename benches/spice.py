"""Running an ngspice deck from a command bench: the log decides, since ASAP7 runs can abort and
still exit 0. A deck's own pause ('stop when', then 'resume') is not an error: ngspice reports it
as "doAnalyses: pause requested"."""

import math
import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|doAnalyses: (?!pause requested)", re.M)
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


class SpiceError(Exception):
    pass


class SpiceTimeout(SpiceError):
    """A run that went past its time-out."""


def environment(bench):
    """The header, netlist and run folder that signoff hands a command bench, the first two present
    and not empty."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise SpiceError(f"${name} is not set: run the bench through signoff (signoff sim signoff/pilmux.toml {bench})")
        values[name] = Path(os.environ[name])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = values[name]
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"{path} is missing or empty")
    return values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"]


def run(folder, name, deck, minutes):
    """Runs one deck in folder and returns its log; any error line, a non-zero exit or a time-out
    raises SpiceError."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceTimeout(f"ngspice {name} ran past {minutes} minutes; see {log}") from None
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode or found:
        raise SpiceError(f"ngspice {name} failed ({done.returncode}): {found[:2]}; see {log}")
    return text


def deck(path, header, netlist, front="", **params):
    """A bench deck after its title line, with the corner's header and the netlists included and
    front (subcircuits the bench writes) ahead of it. The deck's own defaults of parameters that the
    header sets are dropped, since a later .param would override the corner's; each keyword
    argument sets the deck's own '.param NAME=' line to its value."""
    path, header = Path(path), Path(header)
    corner = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", header.read_text()))
    if not corner:
        raise SpiceError(f"{header} sets no parameter")
    title, _, body = path.read_text().partition("\n")

    def own(match):
        kept = [item for item in re.findall(r"(\w+\s*=\s*\S+)", match[1]) if item.split("=")[0].strip() not in corner]
        return ".param " + " ".join(kept) if kept else "* (the corner's parameters come from the header)"
    body = re.sub(r"(?im)^\.param\s+(.*)$", own, body)
    for key, value in params.items():
        body, count = re.subn(rf"(?m)^\.param {key}=\S+$", f".param {key}={value:.6e}", body)
        if count != 1:
            raise SpiceError(f"{path.name} has no '.param {key}=' line of its own")
    body = re.sub(r"(?m)^\.include (models/\S+)$", lambda m: f'.include "{path.parent / m[1]}"', body)
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{front}\n{body}"


def figures(text, names, deck):
    """The named figures that a deck printed as `name = number`, each finite."""
    found = dict(FIGURE.findall(text))
    out = {}
    for name in names:
        if name not in found:
            raise SpiceError(f"{deck} printed no {name}")
        try:
            out[name] = float(found[name])
        except ValueError:
            raise SpiceError(f"{deck}: {name} printed {found[name]!r}, not a number") from None
        if not math.isfinite(out[name]):
            raise SpiceError(f"{deck}: {name} is {found[name]}")
    return out
