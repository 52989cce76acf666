"""Output error and ripple of the abelift doubler against load, from block parameters.

The parameters come from block runs at one corner (abelift.model_bench makes them); this
module holds the equations alone, so it also runs from saved block results.
"""

import json
import math
import sys
from dataclasses import dataclass, fields

TARGET = 3.0                 # V
LOADS = (0.0, 250e-6, 500e-6, 1e-3)
PERIOD = 200e-9              # 5 MHz system clock
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Load:
    """Held-loop figures at one load current, one entry for each phase."""
    current: float           # external load, A
    switch_current: float    # output switch current with that load, A
    loop_error: tuple        # fb minus the amplifier's reference input, V
    drive: tuple             # regulating gate drive, vh minus the gate, V
    gain: tuple              # DC gain from fb to the gate, V/V
    settle: float            # incoming gate's settling time, s
    late_charge: float       # charge the active switch falls short of the load late in its phase, C


@dataclass(frozen=True)
class Parameters:
    vref: float              # V
    reference_error: float   # amplifier reference input minus vref, V
    ratios: tuple            # fb / vout at trim codes 0 to 15
    ratio_sigma: float       # relative 1-sigma mismatch of the ratio at code 8
    gap: float               # time with neither output switch conducting, s
    output: float            # output capacitor, F
    loads: tuple             # Load at every current of LOADS
    noise: tuple             # integrated output noise of each held phase, V rms

    @classmethod
    def from_results(cls, results):
        """Parameters from a block-result mapping, as the bench saves it in JSON."""
        try:
            loads = tuple(Load(**{item.name: checked(entry[item.name], item.name) for item in fields(Load)})
                          for entry in results["loads"])
            values = {item.name: checked(results[item.name], item.name)
                      for item in fields(cls) if item.name != "loads"}
        except (KeyError, TypeError) as missing:
            raise ModelError(f"the block results have no {missing}") from None
        parameters = cls(loads=loads, **values)
        parameters.validate()
        return parameters

    def validate(self):
        if len(self.ratios) != 16:
            raise ModelError(f"{len(self.ratios)} divider ratios, 16 trim codes expected")
        if any(not 0 < ratio < 1 for ratio in self.ratios):
            raise ModelError("a divider ratio lies outside 0 to 1")
        for name in ("vref", "output", "gap"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        if sorted(load.current for load in self.loads) != sorted(LOADS):
            raise ModelError(f"the held loop was run at {[load.current for load in self.loads]} A, "
                             f"the model needs {list(LOADS)}")
        for load in self.loads:
            if len(load.loop_error) != 2 or len(load.drive) != 2 or len(load.gain) != 2:
                raise ModelError(f"the held loop at {load.current} A lacks a phase")
            if any(gain <= 0 for gain in load.gain):
                raise ModelError(f"the amplifier's DC gain at {load.current} A is not positive")
            if load.late_charge < 0 or load.settle < 0 or load.switch_current < load.current:
                raise ModelError(f"the power-stage figures at {load.current} A are not physical")
        if len(self.noise) != 2:
            raise ModelError("the noise needs one figure for each phase")

    def load(self, current):
        for load in self.loads:
            if load.current == current:
                return load
        raise ModelError(f"no held-loop figures at {current} A")


def checked(value, name):
    """A number or a list of numbers, each finite."""
    numbers = value if isinstance(value, (list, tuple)) else [value]
    for number in numbers:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ModelError(f"{name} is not a finite number: {value!r}")
    return tuple(float(number) for number in numbers) if isinstance(value, (list, tuple)) else float(value)


# STATIC ERROR
def gain_error(load, reference):
    """fb error of a finite DC gain for each phase: the gate drive's rise from its no-load level, which
    needs fb to fall, over the gain from fb to the gate."""
    return tuple(-(drive - base) / gain for drive, base, gain in zip(load.drive, reference.drive, load.gain))


def loop_error(parameters, current):
    """Offset (the held loop's error at no load) plus the finite-gain error, mean of the phases."""
    base = parameters.load(0.0)
    offset = sum(base.loop_error) / 2
    return offset + sum(gain_error(parameters.load(current), base)) / 2


def output(parameters, code, current):
    """VREF (1 + Rtop/Rbot) at the code, with the reference and loop errors at fb."""
    fb = parameters.vref + parameters.reference_error + loop_error(parameters, current)
    return fb / parameters.ratios[code]


def trim_code(parameters, current=1e-3):
    """Code nearest the target at the trim's load; the lower code wins a tie."""
    errors = [abs(output(parameters, code, current) - TARGET) for code in range(16)]
    return errors.index(min(errors))


def trim_steps(parameters):
    """Output steps between neighbouring codes in % of the output at code 8, smallest and largest."""
    base = 1 / parameters.ratios[8]
    steps = [100 * (1 / parameters.ratios[code + 1] - 1 / parameters.ratios[code]) / base for code in range(15)]
    return min(steps), max(steps)


def error_pct(parameters, current, code=None):
    code = trim_code(parameters) if code is None else code
    return 100 * (output(parameters, code, current) - TARGET) / TARGET


def error_bound_pct(parameters, current, code=None):
    """Signed error widened by 3 sigma of the divider's mismatch, as a magnitude."""
    return abs(error_pct(parameters, current, code)) + 300 * parameters.ratio_sigma


# RIPPLE
def handover(current, gap, settle, output_capacitor):
    """Charge that neither switch delivers at a handover, on Cout."""
    return current * (gap + settle) / output_capacitor


def droop(late_charge, output_capacitor):
    """Output fall late in the phase, where the switch current has dropped below the load as the
    active top plate droops and the gate relaxes from its handover overshoot."""
    return late_charge / output_capacitor


def step(parameters, current):
    """Difference of the two halves' regulating levels at the output."""
    load, base = parameters.load(current), parameters.load(0.0)
    errors = [error + gain for error, gain in zip(base.loop_error, gain_error(load, base))]
    return abs(errors[0] - errors[1]) / parameters.ratios[trim_code(parameters)]


def ripple_terms(parameters, current):
    load = parameters.load(current)
    rest = PERIOD / 2 - parameters.gap - load.settle
    if rest <= 0:
        raise ModelError(f"the handover at {current} A takes the whole half period")
    return {
        "handover": handover(load.switch_current, parameters.gap, load.settle, parameters.output),
        "droop": droop(load.late_charge, parameters.output),
        "step": step(parameters, current),
    }


def ripple(parameters, current):
    return sum(ripple_terms(parameters, current).values())


# NOISE
def resistor_noise(gds, transfer, frequency, temperature):
    """Integrated output noise (V rms) of 4kT/Ron through |H|^2 (V/A) over the frequency grid."""
    if len(transfer) != len(frequency) or len(frequency) < 2:
        raise ModelError("the transfer and the frequency grid differ or are too short")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise ModelError("the frequency grid does not rise")
    density = [4 * BOLTZMANN * (temperature + 273.15) * gds * value ** 2 for value in transfer]
    area = sum((high - low) * (first + second) / 2
               for low, high, first, second in zip(frequency, frequency[1:], density, density[1:]))
    return math.sqrt(area)


def replaced_noise(contributions, replaced, substitutes):
    """rms total of every element's contribution, with those of the replaced ones swapped for theirs."""
    missing = [name for name in replaced if name not in contributions]
    if missing:
        raise ModelError(f"no noise contribution of {', '.join(missing)}")
    power = sum(value ** 2 for name, value in contributions.items() if name not in replaced)
    for value in substitutes:
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"a substitute noise figure is not physical: {value}")
        power += value ** 2
    if not math.isfinite(power):
        raise ModelError("a kept noise contribution is not finite")
    return math.sqrt(power)


# REPORT
def name_of(current):
    return f"{round(current * 1e6)}ua"


def predict(parameters):
    """Every figure of the model, by the names that the datasheet reads."""
    code = trim_code(parameters)
    smallest, largest = trim_steps(parameters)
    figures = {"trim_code_model": code, "trim_step_min_pct": smallest, "trim_step_max_pct": largest}
    for current in LOADS:
        terms = ripple_terms(parameters, current)
        figures[f"error_pct_{name_of(current)}"] = error_pct(parameters, current, code)
        figures[f"error_bound_pct_{name_of(current)}"] = error_bound_pct(parameters, current, code)
        figures[f"ripple_mv_{name_of(current)}"] = 1e3 * sum(terms.values())
        for term, value in terms.items():
            figures[f"ripple_{term}_mv_{name_of(current)}"] = 1e3 * value
    figures["noise_estimate_uv"] = 1e6 * max(parameters.noise)
    return figures


def main(argv=None):
    """Print the model's figures from a saved block-result file."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m abelift.model RESULTS.json", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            figures = predict(Parameters.from_results(json.load(source)))
    except (OSError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
