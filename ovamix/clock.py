from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, Waveform

skipped_cycles = 3

# a lo0 interval this far off the mean period is a glitch or a lost edge
period_tolerance = 0.02

gap_level = 0.3


@dataclass
class Edges:
    times: np.ndarray
    period: float

    @property
    def frequency(self) -> float:
        return 1 / self.period


def crossings(time, value, level, rising=True) -> np.ndarray:
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def half_swing(waveform: Waveform, name: str) -> float:
    value = waveform.real(name)
    low, high = value.min(), value.max()
    if high - low < 0.1:
        raise MeasurementError(f"{waveform.path.name}: {name} swings {1e3 * (high - low):.1f} mV, not a clock")
    return (low + high) / 2


def clock_edges(waveform: Waveform, name: str, minimum_cycles: int) -> Edges:
    time = waveform.scale
    rising = crossings(time, waveform.real(name), half_swing(waveform, name))

    # cycle count
    times = rising[skipped_cycles:]
    if len(times) < minimum_cycles + 1:
        raise MeasurementError(
            f"{waveform.path.name}: {max(len(times) - 1, 0)} whole {name} cycles after the first {skipped_cycles}, "
            f"need {minimum_cycles}"
        )

    # period and its regularity
    index = np.arange(len(times))
    period = np.polyfit(index, times, 1)[0]
    spread = np.max(np.abs(np.diff(times) - period)) / period
    if spread > period_tolerance:
        raise MeasurementError(f"{waveform.path.name}: {name} period varies by {100 * spread:.1f} %")
    return Edges(times, period)


def duty_cycles(waveform: Waveform, names: list[str], edges: Edges) -> np.ndarray:
    time = waveform.scale
    duties = []
    for name in names:
        value = waveform.real(name)
        level = half_swing(waveform, name)
        rises = crossings(time, value, level)
        falls = crossings(time, value, level, rising=False)
        rises = rises[rises >= edges.times[0] - edges.period / 8]
        following = np.searchsorted(falls, rises)
        whole = following < len(falls)
        widths = falls[following[whole]] - rises[whole]
        if len(widths) < len(edges.times) - 2:
            raise MeasurementError(
                f"{waveform.path.name}: {name} has {len(widths)} pulses in {len(edges.times)} cycles"
            )
        duties.append(widths / edges.period)
    return np.concatenate(duties)


def phase_gaps(waveform: Waveform, names: list[str], edges: Edges) -> dict[str, np.ndarray]:
    time = waveform.scale
    gaps = {}
    for name, following in zip(names, names[1:] + names[:1]):
        falls = crossings(time, waveform.real(name), gap_level, rising=False)
        rises = crossings(time, waveform.real(following), gap_level)
        falls = falls[falls >= edges.times[0]]
        rises = rises[rises >= edges.times[0]]
        if len(falls) == 0 or len(rises) == 0:
            raise MeasurementError(f"{waveform.path.name}: {name} or {following} never crosses {gap_level} V")

        # nearest fall to each rise
        index = np.searchsorted(falls, rises)
        before = falls[np.clip(index - 1, 0, len(falls) - 1)]
        after = falls[np.clip(index, 0, len(falls) - 1)]
        pick = np.where(np.abs(rises - before) < np.abs(rises - after), before, after)
        gap = rises - pick
        gap = gap[np.abs(gap) < edges.period / 2]
        if len(gap) < len(edges.times) - 2:
            raise MeasurementError(
                f"{waveform.path.name}: {len(gap)} {name} to {following} boundaries in {len(edges.times)} cycles"
            )
        gaps[f"{name}-{following}"] = gap
    return gaps


@dataclass
class DividerState:
    parity: int
    delay: float

    @property
    def sign(self) -> int:
        return -1 if self.parity else 1


def divider_state(waveform: Waveform, clock: str, output: str, edges: Edges) -> DividerState:
    # the divider can settle in either of two states one clock period apart, which turns
    # I and Q over together; its state is the parity of the clock edge that launches i
    time = waveform.scale
    name = waveform.path.name
    clock_rises = crossings(time, waveform.real(clock), half_swing(waveform, clock))
    output_rises = crossings(time, waveform.real(output), half_swing(waveform, output))
    output_rises = output_rises[output_rises >= edges.times[0] - edges.period / 2]
    if len(clock_rises) < 2 or len(output_rises) < len(edges.times) - 1:
        raise MeasurementError(
            f"{name}: {len(output_rises)} {output} edges in {len(edges.times)} lo cycles, the divider is not dividing"
        )

    clock_period = np.median(np.diff(clock_rises))
    launch = np.searchsorted(clock_rises, output_rises) - 1
    if np.any(launch < 0):
        raise MeasurementError(f"{name}: {output} rises before the first clock edge")
    parities = np.unique((launch + round(clock_rises[0] / clock_period)) % 2)
    delays = output_rises - clock_rises[launch]
    if len(parities) != 1 or np.ptp(delays) > period_tolerance * edges.period:
        raise MeasurementError(
            f"{name}: {output} is launched by clock edges of both parities, the divider is in neither state"
        )
    return DividerState(int(parities[0]), float(np.mean(delays)))
