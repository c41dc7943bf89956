from dataclasses import dataclass

import numpy as np

from .clock import DividerState, Edges, clock_edges, crossings, divider_state
from .fit import fit_cycle_map, fit_line, fit_sinusoid
from .waveform import MeasurementError, Waveform

# tau is planned at about 50 ns: outside half to twice that, the run is too
# short a part of tau to extrapolate, or the circuit is not the planned one
tau_band = (25e-9, 110e-9)

# cycle map misfit, one step ahead, as rms over the rf amplitude
map_residual_band = 1e-4

# rf source fit
rf_residual_band = 1e-3
sync_tolerance = 1e-3
phase_step_tolerance = 1.0

# least lo cycles after the skipped ones
sync_cycles = 40
offset_cycles = 20

# filter slope from the first rows
preset_spread = 1e-3
filter_residual_band = 0.01

# offset cycle map misfit, one step ahead, as rms over the preset
offset_residual_band = 2e-3

# startup
lo_rail_fraction = 0.1
lo_kept_cycles = 20
supply_fraction = 0.9
common_mode_band = 0.03
supply_flat = 1e-3


@dataclass
class Quadrature:
    wanted: float
    image: float
    phase_error_deg: float
    gain_error_db: float

    @property
    def swapped(self) -> bool:
        return self.image > self.wanted


@dataclass
class Sampled:
    edges: Edges
    state: DividerState
    amplitude: float
    rf_phase_deg: float
    times: np.ndarray
    values: dict[str, np.ndarray]


@dataclass
class Hold:
    phases: list[int]
    settled: dict[str, np.ndarray]
    tau: dict[str, float]
    residual: dict[str, float]
    amplitude: np.ndarray
    sampled: list[Sampled]


def quadrature(i, q) -> Quadrature:
    i_zero, i_ninety = (i[0] - i[2]) / 2, (i[1] - i[3]) / 2
    q_zero, q_ninety = (q[0] - q[2]) / 2, (q[1] - q[3]) / 2
    z_zero = complex(i_zero, q_zero)
    z_ninety = complex(i_ninety, q_ninety)

    # x(phi) = a cos(phi + theta) gives a exp(j theta)
    phasor_i = complex(i_zero, -i_ninety)
    phasor_q = complex(q_zero, -q_ninety)

    # positive when Q lags I by more than 90 degrees
    lag = np.degrees(np.angle(phasor_i * np.conj(phasor_q)))

    return Quadrature(
        wanted=abs(z_zero - 1j * z_ninety) / 2,
        image=abs(z_zero + 1j * z_ninety) / 2,
        phase_error_deg=(lag - 90 + 180) % 360 - 180,
        gain_error_db=20 * np.log10(abs(phasor_q) / abs(phasor_i)),
    )


def sample_hold(
    waveform: Waveform,
    columns: list[str],
    lo: str,
    minimum_cycles: int,
    rf: str | None = "rf",
    divider: str = "divider",
    clock: str = "clock",
    turn: bool = True,
) -> Sampled:
    edges = clock_edges(waveform, lo, minimum_cycles)
    time = waveform.scale
    name = waveform.path.name

    # a run in the other divider state sees the rf turned over, so it is turned back
    state = divider_state(waveform, clock, divider, edges)
    sign = state.sign if turn else 1

    amplitude, rf_phase = 1.0, 0.0
    if rf is not None:
        sinusoid = fit_sinusoid(time, waveform.real(rf), edges.frequency)
        if not sinusoid.residual <= rf_residual_band:
            raise MeasurementError(f"{name}: {rf} is no sinusoid near the LO (misfit {100 * sinusoid.residual:.2f} %)")
        mismatch = sinusoid.frequency / edges.frequency - 1
        if abs(mismatch) > sync_tolerance:
            raise MeasurementError(f"{name}: {rf} is {100 * mismatch:+.3f} % off the LO, not synchronous")
        amplitude = sinusoid.amplitude
        rf_phase = np.degrees(np.angle(sign * np.mean(np.exp(1j * sinusoid.phase_at(edges.times)))))

    values = {
        column: sign * np.interp(edges.times, time, waveform.real(column)) / amplitude for column in columns
    }
    return Sampled(edges, state, amplitude, rf_phase, edges.times, values)


def common_window(sampled: list[Sampled], runs: list[Waveform], what: str, minimum_cycles: int) -> list[Sampled]:
    # the runs share one clock, so they end together; a divider that starts a cycle later
    # in one run only moves that run's first lo edge, and the runs are compared from there
    ends = [run.scale[-1] for run in runs]
    period = sampled[0].edges.period
    if max(ends) - min(ends) > period / 2:
        raise MeasurementError(f"{what} end at {', '.join(f'{1e9 * end:.2f}' for end in ends)} ns, a run stopped early")
    start = max(run.times[0] for run in sampled) - period / 4
    stop = min(run.times[-1] for run in sampled) + period / 4
    kept = []
    for run in sampled:
        keep = (run.times >= start) & (run.times <= stop)
        edges = Edges(run.edges.times[keep], run.edges.period)
        values = {name: value[keep] for name, value in run.values.items()}
        kept.append(Sampled(edges, run.state, run.amplitude, run.rf_phase_deg, run.times[keep], values))
    # a run in the other divider state has its edges half a period away, one more or less in the span
    counts = [len(run.times) for run in kept]
    if max(counts) - min(counts) > 1:
        raise MeasurementError(f"{what} hold {counts} lo edges in their common span, a run stopped early")
    if min(counts) < minimum_cycles + 1:
        raise MeasurementError(f"{what} share {min(counts) - 1} whole lo cycles, need {minimum_cycles}")
    return kept


def check_tau(tau: float, what: str, band=tau_band):
    if not band[0] <= tau <= band[1]:
        raise MeasurementError(
            f"{what}: fitted tau {1e9 * tau:.1f} ns outside {1e9 * band[0]:.0f} to {1e9 * band[1]:.0f} ns"
        )


def settled_gain(waveform: Waveform, column: str, lo: str = "lo0") -> float:
    sampled = sample_hold(waveform, [column], lo, sync_cycles)
    fit = fit_cycle_map([sampled.values[column][:, None]], sampled.edges.period)
    check_tau(fit.tau, f"{waveform.path.name} {column}")
    if not fit.residual <= map_residual_band:
        raise MeasurementError(f"{waveform.path.name} {column}: cycle map misfit {100 * fit.residual:.4f} % of the rf")
    return float(fit.settled[0, 0])


def analyse_hold(
    waveforms: dict[int, Waveform], channels: list[str], lo: str = "lo0", divider: str = "divider", band=tau_band
) -> Hold:
    phases = sorted(waveforms)
    if phases != [0, 90, 180, 270]:
        raise MeasurementError(f"rf phases {phases}, need 0 90 180 270")
    sampled = [sample_hold(waveforms[phase], channels, lo, sync_cycles, divider=divider) for phase in phases]
    sampled = common_window(sampled, [waveforms[phase] for phase in phases], "the four rf phases", sync_cycles)

    # rf phase steps against lo0
    reference = sampled[0].rf_phase_deg
    for phase, run in zip(phases, sampled):
        step = (run.rf_phase_deg - reference - phase + 180) % 360 - 180
        if abs(step) > phase_step_tolerance:
            raise MeasurementError(f"rf phase of the {phase} degree run is {step:+.2f} degrees off against lo0")

    # I and Q share one map, since the rf nodes carry charge from one window into the next
    fit = fit_cycle_map([np.column_stack([run.values[channel] for channel in channels]) for run in sampled],
                        sampled[0].edges.period)
    what = " and ".join(channels)
    for mode_tau in fit.taus:
        check_tau(mode_tau, what, band)
    if not fit.residual <= map_residual_band:
        raise MeasurementError(
            f"{what}: cycle map misfit {100 * fit.residual:.4f} % of the rf, band {100 * map_residual_band:.3f} %"
        )
    settled = {channel: fit.settled[:, index] for index, channel in enumerate(channels)}
    tau = dict.fromkeys(channels, fit.tau)
    residual = dict.fromkeys(channels, fit.residual)
    amplitude = np.array([run.amplitude for run in sampled])
    return Hold(phases, settled, tau, residual, amplitude, sampled)


def filter_gain(first_hold, first_output, channel: str) -> float:
    first_hold, first_output = np.asarray(first_hold), np.asarray(first_output)
    spread = np.ptp(first_hold)
    if spread < preset_spread:
        raise MeasurementError(
            f"{channel}: hold presets spread {1e3 * spread:.2f} mV, need {1e3 * preset_spread:.0f} mV for the filter gain"
        )
    line = fit_line(first_hold, first_output)
    if not line.residual <= filter_residual_band * np.std(first_output):
        raise MeasurementError(f"{channel}: filter output is not linear in the hold presets")
    return line.slope


def average_power(waveform: Waveform, name: str, edges: Edges) -> float:
    time, power = waveform.scale, waveform.real(name)
    start, stop = edges.times[0], edges.times[-1]
    inside = (time > start) & (time < stop)
    span_time = np.concatenate([[start], time[inside], [stop]])
    span_power = np.interp(span_time, time, power)
    energy = np.sum((span_power[1:] + span_power[:-1]) / 2 * np.diff(span_time))
    return energy / (stop - start)


@dataclass
class Offset:
    tau: float
    preset: float
    gain: float
    output_offset: float
    hold_offset: float
    residual: float

    @property
    def input_offset(self) -> float:
        return self.hold_offset + self.output_offset / self.gain


def analyse_offset(runs: list[Waveform], holds: list[str], outputs: list[str], lo: str = "lo0") -> dict[str, Offset]:
    if len(runs) < 3:
        raise MeasurementError(f"{len(runs)} offset runs, need 3 presets to fit both channels")

    # the offset does not turn over with the divider state, so the runs are taken as they are
    sampled = [sample_hold(run, holds, lo, offset_cycles, rf=None, turn=False) for run in runs]
    sampled = common_window(sampled, runs, "the offset runs", offset_cycles)

    # presets
    first = {name: np.array([run.real(name)[0] for run in runs]) for name in holds + outputs}
    preset = min(np.ptp(first[hold]) / 2 for hold in holds)
    if preset < preset_spread / 2:
        raise MeasurementError(f"hold presets spread {2e3 * preset:.3f} mV, need {1e3 * preset_spread:.0f} mV")

    # the runs differ only in their start, so they share one drive
    fit = fit_cycle_map([np.column_stack([run.values[hold] for hold in holds]) for run in sampled],
                        sampled[0].edges.period, shared_drive=True)
    what = " and ".join(holds)
    for mode_tau in fit.taus:
        check_tau(mode_tau, what)
    if not fit.residual <= offset_residual_band * preset:
        raise MeasurementError(
            f"{what}: cycle map misfit {1e6 * fit.residual:.2f} uV, band {1e6 * offset_residual_band * preset:.2f} uV"
        )

    # filter line from the first operating points
    results = {}
    for index, (hold, output) in enumerate(zip(holds, outputs)):
        line = fit_line(first[hold], first[output])
        if not line.residual <= filter_residual_band * np.std(first[output]):
            raise MeasurementError(f"{output}: filter output is not linear in the hold presets")
        results[hold] = Offset(fit.tau, preset, line.slope, line.intercept, fit.settled[0, index], fit.residual)
    return results


def phase_margin(frequency, loop, what: str) -> float:
    magnitude = np.abs(loop)
    if magnitude[0] < 1:
        raise MeasurementError(f"{what}: |T| = {magnitude[0]:.3g} at the lowest frequency, below 1")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 30:
        raise MeasurementError(f"{what}: arg T is {phase[0]:.1f} degrees at the lowest frequency, not near 0")
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasurementError(f"{what}: |T| never falls through 1")

    index = below[0]
    x = np.log(frequency[index - 1 : index + 1])
    y = np.log(magnitude[index - 1 : index + 1])
    crossing = x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
    return 180 + np.interp(crossing, x, phase[index - 1 : index + 1])


def pole_frequency(frequency, response, what: str) -> float:
    level = 20 * np.log10(np.abs(response))
    drop = level[0] - 10 * np.log10(2)
    below = np.flatnonzero(level <= drop)
    if len(below) == 0:
        raise MeasurementError(f"{what}: response never falls 3 dB")
    index = below[0]
    if index == 0:
        raise MeasurementError(f"{what}: response falls 3 dB at the lowest frequency")
    x = np.log(frequency[index - 1 : index + 1])
    y = level[index - 1 : index + 1]
    return float(np.exp(x[0] + (drop - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def settle_time(time, supply, common_modes: dict[str, np.ndarray]) -> float:
    final = supply[-1]
    if not final > 0:
        raise MeasurementError(f"final supply {final:.3f} V")
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if np.ptp(supply[tail]) > supply_flat:
        raise MeasurementError("supply still moving over the last tenth of the run, a run stopped early")

    reached = np.flatnonzero(supply >= supply_fraction * final)
    if len(reached) == 0:
        raise MeasurementError(f"supply never reaches {100 * supply_fraction:.0f} % of {final:.3f} V")
    k = reached[0]
    level = supply_fraction * final
    start = time[k] if k == 0 else np.interp(level, supply[k - 1 : k + 1], time[k - 1 : k + 1])

    target = final / 2
    settled = -np.inf
    for name, value in common_modes.items():
        error = np.abs(value - target)
        if error[-1] > common_mode_band:
            raise MeasurementError(
                f"{name} ends at {value[-1]:.3f} V, outside {target:.3f} +/- {1e3 * common_mode_band:.0f} mV"
            )
        outside = np.flatnonzero(error > common_mode_band)
        if len(outside) == 0:
            continue
        j = outside[-1]
        entry = np.interp(common_mode_band, [error[j + 1], error[j]], [time[j + 1], time[j]])
        settled = max(settled, entry)
    if settled == -np.inf:
        settled = time[0]
    return settled - start


def lo_start_time(time, supply, clock, phases: dict[str, np.ndarray]) -> float:
    final = supply[-1]
    if not final > 0:
        raise MeasurementError(f"final supply {final:.3f} V")
    rises = crossings(time, clock, final / 2)
    if len(rises) < 3:
        raise MeasurementError(f"the clock has {len(rises)} rising edges, it is not running")
    period = 2 * (rises[-1] - rises[0]) / (len(rises) - 1)

    # one window a lo period, from the start of the ramp
    count = int((time[-1] - time[0]) // period)
    bins = np.minimum(((time - time[0]) // period).astype(int), count)
    full = np.ones(count, bool)
    for name, value in phases.items():
        high = np.full(count, -np.inf)
        low = np.full(count, np.inf)
        inside = bins < count
        np.maximum.at(high, bins[inside], value[inside])
        np.minimum.at(low, bins[inside], value[inside])
        full &= (high >= (1 - lo_rail_fraction) * final) & (low <= lo_rail_fraction * final)

    failing = np.flatnonzero(~full)
    first = 0 if len(failing) == 0 else failing[-1] + 1
    if count - first < lo_kept_cycles:
        raise MeasurementError(
            f"the lo swings within {100 * lo_rail_fraction:.0f} % of both rails for only the last {count - first} "
            f"of {count} cycles, need {lo_kept_cycles}"
        )
    return first * period
