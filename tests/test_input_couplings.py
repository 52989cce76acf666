import os
import re
import sys
from pathlib import Path

import pytest

DEFAULT_NETLIST = "build/signoff/amplifier/netlists/amplifier.spice"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")

# Each row pairs an inp coupling with its twin on the inn side
PAIRS = [
    ("tail", ("inp", "tail"), ("inn", "tail")),
    ("vss", ("inp", "vss"), ("inn", "vss")),
    ("other input", ("inp", "inn"), ("inn", "inp")),
    ("own drain (d1, n1)", ("inp", "d1"), ("inn", "n1")),
    ("other drain (n1, d1)", ("inp", "n1"), ("inn", "d1")),
]


class CouplingError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale factor, in farads. Letters after the factor are a
    unit, which SPICE ignores."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise CouplingError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def capacitances(text):
    """Capacitance between every pair of nodes, in fF, with parallel capacitors summed."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    total = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor line without two nodes and a value: {line!r}")
        first, second = words[1], words[2]
        number = words[3].split("=", 1)[-1]
        key = frozenset((first, second))
        total[key] = total.get(key, 0.0) + value(number) * 1e15
    return total


def table(text):
    """Rows of (partner, inp fF, inn fF) for the pairs that must match."""
    total = capacitances(text)
    for net in ("inp", "inn"):
        if not any(net in key for key in total):
            raise CouplingError(f"the netlist holds no capacitor on {net}")
    return [(name, total.get(frozenset(left), 0.0), total.get(frozenset(right), 0.0))
            for name, left, right in PAIRS]


def misses(rows):
    """Rows whose two couplings differ by more than 10 % of the larger or 1 fF."""
    return [row for row in rows if abs(row[1] - row[2]) > max(0.1 * max(row[1], row[2]), 1.0)]


def check(path):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no extracted netlist at {path}")
    rows = table(path.read_text())
    return rows, misses(rows)


# SYNTHETIC NETLISTS
MATCHED = """\
* amplifier
.subckt amplifier vh vss inp inn
C0 inp tail 20f
C1 tail inn 1.5e-14
C2 inn tail 5.5f
C3 inp vss 3.0e-15
C4 vss inn 3.2e-15
C5 inp inn 15.4f
C6 inp d1 4.75f
C7 n1 inn 4.55e-15
C8 inp n1 0.23f
C9 inn d1
+ 0.26f
C10 d1 n1 9f
.ends
"""


def test_parallel_capacitors_sum_in_either_node_order():
    total = capacitances(MATCHED)
    assert total[frozenset(("inn", "tail"))] == pytest.approx(20.5)
    assert total[frozenset(("inn", "d1"))] == pytest.approx(0.26)


def test_matched_pair_passes():
    rows = table(MATCHED)
    assert [row[0] for row in rows] == [pair[0] for pair in PAIRS]
    assert rows[0][1:] == pytest.approx((20.0, 20.5))
    assert not misses(rows)


def test_mismatched_pair_fails():
    text = MATCHED.replace("C2 inn tail 5.5f", "C2 inn tail 0.1f").replace("C4 vss inn 3.2e-15", "C4 vss inn 7e-15")
    assert [row[0] for row in misses(table(text))] == ["tail", "vss"]


def test_bound_is_one_femtofarad_for_small_couplings():
    assert not misses([("vss", 0.2, 1.15)])
    assert misses([("vss", 0.2, 1.25)])
    assert not misses([("tail", 20.0, 22.0)])
    assert misses([("tail", 20.0, 22.3)])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError):
        check(tmp_path / "amplifier.spice")


def test_input_without_capacitor_fails():
    with pytest.raises(CouplingError):
        table("C0 inp tail 20f\nC1 inp vss 3f\n")
    with pytest.raises(CouplingError):
        table("* amplifier\n.end\n")


def test_garbled_value_fails():
    with pytest.raises(CouplingError):
        capacitances("C0 inp tail 2.0.1f\n")
    with pytest.raises(CouplingError):
        capacitances("C0 inp tail\n")


# EXTRACTED NETLIST
# Run as a script after the sign-off, because the netlist does not exist before it.
def main():
    path = os.environ.get("AMPLIFIER_EXTRACTED", DEFAULT_NETLIST)
    try:
        rows, failed = check(path)
    except CouplingError as error:
        print(f"input couplings: {error}")
        return 1
    print(f"input couplings in {path} (fF)")
    print(f"{'partner':<22}{'inp':>8}{'inn':>8}")
    for name, inp, inn in rows:
        print(f"{name:<22}{inp:8.2f}{inn:8.2f}{'  MISMATCH' if (name, inp, inn) in failed else ''}")
    if failed:
        print(f"input couplings: {len(failed)} pair(s) differ by more than 10 % or 1 fF")
        return 1
    print("input couplings: every pair matches within 10 % or 1 fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
