"""Reading and writing the ngspice decks of command benches.

Logs are read for "name = value" lines, netlists for the devices of a subcircuit, and a
bench deck is flattened into one text with the library cells' includes left out, because
the sign-off netlist already holds those cells.
"""

import math
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|\bmeasure\b.*\bfail", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
# noise sources inside one device, which ngspice lists beside the device's own total
PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$")


class SpiceError(RuntimeError):
    pass


# LOGS
def figures(log):
    """{name: value} of every "name = number" line; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.match(line)]


def take(found, names, source):
    """The named figures, each finite, or SpiceError naming what is missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source} has no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SpiceError(f"{source} gives no finite value for {', '.join(bad)}")
    return {name: found[name] for name in names}


def noise_totals(log, prefix="onoise_total"):
    """{element: integrated output noise in V rms} of every element, without its inner sources."""
    totals = {}
    for name, value in figures(log).items():
        if not name.startswith(prefix) or name == prefix or PARTS.search(name):
            continue
        totals[name[len(prefix) + 1:]] = value
    if not totals:
        raise SpiceError("the log holds no noise contribution of any element")
    return totals


def run(deck, folder, timeout=1800):
    """ngspice -b on a deck in its folder; its log, or SpiceError on any failure."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    try:
        with log.open("w") as output:
            code = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=timeout).returncode
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice on {deck}: {error}") from None
    text = log.read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"ngspice exited with {code} on {deck}, see {log}")
    found = failures(text)
    if found:
        raise SpiceError(f"{deck}: {found[0]} (see {log})")
    return text


# NETLISTS
def subcircuit(netlist, name):
    """(ports, element lines) of one subcircuit, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            ports = [word.lower() for word in lines[start].split()[2:] if "=" not in word]
            body = [text for text in lines[start + 1:index] if text.strip() and not text.startswith("*")]
            return ports, body
    raise SpiceError(f"the netlist has no subcircuit {name}")


def mosfets(body):
    """(instance, drain, gate, source, model) of every kit MOSFET among a subcircuit's lines."""
    found = []
    for line in body:
        words = line.lower().split()
        if len(words) >= 6 and words[0].startswith("x") and MOSFET.match(words[5]):
            found.append((words[0], words[1], words[2], words[3], words[5]))
    return found


# DECKS
def flatten(path, drop, replace=None, seen=()):
    """A deck's text with its includes written out in place, except the files in drop."""
    path = Path(path).resolve()
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    if not path.is_file():
        raise SpiceError(f"no file {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match[1]).resolve()
            if target not in drop:
                lines.append(flatten(target, drop, replace, (*seen, path)))
            continue
        for old, new in (replace or {}).items():
            line = line.replace(old, new)
        lines.append(line)
    return "\n".join(lines)


def body(text):
    """A deck without its title line and its .end, to go after a new title and includes."""
    lines = text.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SpiceError("the deck does not end with .end")
    return "\n".join(lines[:-1])
