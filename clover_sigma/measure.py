from dataclasses import dataclass

import numpy as np

from .errors import CharacterisationError


class MeasureError(CharacterisationError):
    pass


class Unsettled(MeasureError):
    """A node had not reached its rail when the next edge came, so the point needs more time."""


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, from the library header."""
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        share = {name: value / 100 for name, value in header.thresholds.items()}
        return cls(share["input_threshold_pct_rise"], share["input_threshold_pct_fall"],
                   share["output_threshold_pct_rise"], share["output_threshold_pct_fall"],
                   share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"],
                   share["slew_lower_threshold_pct_fall"], share["slew_upper_threshold_pct_fall"],
                   header.slew_derate)

    def ramp(self, transition, edge):
        """Rail-to-rail time of a straight ramp whose derated threshold transition is the given one."""
        span = (self.slew_upper_rise - self.slew_lower_rise) if edge == "rise" else (self.slew_upper_fall - self.slew_lower_fall)
        if span <= 0:
            raise MeasureError("the upper slew threshold is not above the lower one")
        return transition * self.derate / span


def crossing(time, volts, level, edge, start, stop, where):
    """The first time in [start, stop] at which the wave crosses level in the edge's sense."""
    if edge == "rise":
        after = volts - level
    elif edge == "fall":
        after = level - volts
    else:
        raise MeasureError(f"{where}: edge must be rise or fall, not {edge}")
    if not (np.all(np.isfinite(volts)) and len(time) == len(volts) and len(time) > 1):
        raise MeasureError(f"{where}: the wave is empty or not finite")
    inside = np.where((time[1:] >= start) & (time[:-1] <= stop) & (after[:-1] < 0) & (after[1:] >= 0))[0]
    if not len(inside):
        raise MeasureError(f"{where}: no {edge} crossing of {level:.4g} V between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    index = inside[0]
    share = -after[index] / (after[index + 1] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def settled(time, volts, at, level, vdd, where, tolerance=0.02):
    """Raise Unsettled unless the wave is within tolerance of the level just before time at."""
    index = np.searchsorted(time, at) - 1
    if index < 0:
        raise MeasureError(f"{where}: no time point before {at * 1e9:.4g} ns")
    if abs(volts[index] - level) > tolerance * vdd:
        raise Unsettled(f"{where}: {volts[index]:.3f} V at {at * 1e9:.4g} ns, not within {tolerance:.0%} of {level:g} V")


def edge(time, source, output, input_edge, output_edge, start, stop, vdd, thresholds, where):
    """(delay, transition) of one edge, in seconds, the transition derated as Liberty states it."""
    share = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
    launch = crossing(time, source, share * vdd, input_edge, start, stop, f"{where} input")
    # a falling output crosses the upper slew threshold first
    if output_edge == "rise":
        middle, early, late = thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        middle, early, late = thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall
    arrive = crossing(time, output, middle * vdd, output_edge, start, stop, f"{where} output")
    first = crossing(time, output, early * vdd, output_edge, start, stop, f"{where} output")
    second = crossing(time, output, late * vdd, output_edge, first, stop, f"{where} output")
    return arrive - launch, (second - first) / thresholds.derate


def charge(time, current, start, stop):
    """The charge a source delivers over [start, stop], by the trapezoid rule."""
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def sigma(values, where="sample"):
    """Sample standard deviation with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{where}: sigma takes one list of samples")
    if len(values) < 2:
        raise MeasureError(f"{where}: sigma needs at least two samples, not {len(values)}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{where}: a sample is not a finite number")
    return float(np.std(values, ddof=1))
