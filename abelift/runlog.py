"""Figures that a bench printed as 'name = value' lines into its run.log, post.log or command.log."""

import re
from pathlib import Path

from .measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, name):
    """The value printed under name, which must appear once, or each time with the same value."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise MeasureError(f"no line '{name} = ...'")
    if any(not re.fullmatch(NUMBER, word) for word in found):
        raise MeasureError(f"'{name}' is not followed by a number: {', '.join(found)}")
    values = {float(word) for word in found}
    if len(values) > 1:
        raise MeasureError(f"'{name}' is printed with {len(values)} different values")
    return values.pop()


def figure(folder, name, log="run.log"):
    """The figure name from a log of a run folder: run.log from the deck, post.log from its post script."""
    log = Path(folder) / log
    if not log.is_file():
        raise MeasureError(f"no run log {log}")
    try:
        return printed(log.read_text(), name)
    except MeasureError as error:
        raise MeasureError(f"{log}: {error}") from None


def run_folder(runs, bench, log="run.log", **params):
    """The one run folder of a bench under a signoff sim folder, or the one whose name holds each NAME_VALUE.
    A folder counts when it holds log: run.log for a deck, command.log for a command bench."""
    found = sorted(path.parent for path in (Path(runs) / "spec" / bench).glob(f"*/{log}"))
    for name, value in params.items():
        found = [path for path in found if re.search(rf"(^|_){name}_{re.escape(str(value))}(_|$)", path.name)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} runs of {bench} under {runs} with {params or 'no parameters'}")
    return found[0]
