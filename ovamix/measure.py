from dataclasses import dataclass

import numpy as np

from .clock import Edges, clock_edges
from .fit import fit_cycle_map, fit_exponential, fit_line, fit_settled, fit_sinusoid
from .waveform import MeasurementError, Waveform

# hold fit bands, misfit as rms over the rf amplitude
# tau is planned at about 53 ns: outside half to twice that, the run is too
# short a part of tau to extrapolate, or the circuit is not the planned one
tau_band = (25e-9, 110e-9)
residual_band = 2e-3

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

# offset fits, misfit as rms over the preset
offset_residual_band = 0.01
drift_cycles = 10
drift_fraction = 0.02
drift_floor = 10e-6

# startup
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


def sample_hold(waveform: Waveform, columns: list[str], lo: str, minimum_cycles: int, rf: str | None = "rf") -> Sampled:
    edges = clock_edges(waveform, lo, minimum_cycles)
    time = waveform.scale
    name = waveform.path.name

    amplitude, rf_phase = 1.0, 0.0
    if rf is not None:
        sinusoid = fit_sinusoid(time, waveform.real(rf), edges.frequency)
        if not sinusoid.residual <= rf_residual_band:
            raise MeasurementError(f"{name}: {rf} is no sinusoid near the LO (misfit {100 * sinusoid.residual:.2f} %)")
        mismatch = sinusoid.frequency / edges.frequency - 1
        if abs(mismatch) > sync_tolerance:
            raise MeasurementError(f"{name}: {rf} is {100 * mismatch:+.3f} % off the LO, not synchronous")
        amplitude = sinusoid.amplitude
        rf_phase = np.degrees(np.angle(np.mean(np.exp(1j * sinusoid.phase_at(edges.times)))))

    values = {column: np.interp(edges.times, time, waveform.real(column)) / amplitude for column in columns}
    return Sampled(edges, amplitude, rf_phase, edges.times, values)


def check_tau(tau: float, what: str, band=tau_band):
    if not band[0] <= tau <= band[1]:
        raise MeasurementError(
            f"{what}: fitted tau {1e9 * tau:.1f} ns outside {1e9 * band[0]:.0f} to {1e9 * band[1]:.0f} ns"
        )


def settled_gain(waveform: Waveform, column: str, lo: str = "lo0") -> float:
    sampled = sample_hold(waveform, [column], lo, sync_cycles)
    fit = fit_exponential([(sampled.times, sampled.values[column])])
    check_tau(fit.tau, f"{waveform.path.name} {column}")
    if not fit.residual <= residual_band:
        raise MeasurementError(f"{waveform.path.name} {column}: misfit {100 * fit.residual:.2f} % of the rf")
    return fit.settled[0]


def analyse_hold(waveforms: dict[int, Waveform], channels: list[str], lo: str = "lo0", band=tau_band) -> Hold:
    phases = sorted(waveforms)
    if phases != [0, 90, 180, 270]:
        raise MeasurementError(f"rf phases {phases}, need 0 90 180 270")
    sampled = [sample_hold(waveforms[phase], channels, lo, sync_cycles) for phase in phases]

    # the four runs share one clock
    counts = [len(run.times) for run in sampled]
    if max(counts) - min(counts) > 1:
        raise MeasurementError(f"the four rf phases hold {counts} lo edges, a run stopped early")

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
    drift: float

    @property
    def input_offset(self) -> float:
        return self.hold_offset + self.output_offset / self.gain


def analyse_offset(plus: Waveform, minus: Waveform, hold: str, output: str, lo: str = "lo0") -> Offset:
    runs = [sample_hold(run, [hold], lo, offset_cycles, rf=None) for run in (plus, minus)]
    if abs(len(runs[0].times) - len(runs[1].times)) > 1:
        raise MeasurementError(f"{hold}: plus and minus runs hold different lo cycles, a run stopped early")

    # presets and filter operating point
    hold_plus, hold_minus = plus.real(hold)[0], minus.real(hold)[0]
    output_plus, output_minus = plus.real(output)[0], minus.real(output)[0]
    preset = (hold_plus - hold_minus) / 2
    if preset < preset_spread / 2:
        raise MeasurementError(
            f"{hold}: presets {1e3 * hold_plus:+.3f} and {1e3 * hold_minus:+.3f} mV do not straddle zero"
        )
    gain = (output_plus - output_minus) / (hold_plus - hold_minus)
    output_offset = (output_plus + output_minus) / 2 - gain * (hold_plus + hold_minus) / 2

    count = min(len(run.times) for run in runs)
    time = runs[0].times[:count]
    plus_hold, minus_hold = (run.values[hold][:count] for run in runs)
    difference = (plus_hold - minus_hold) / 2
    common = (plus_hold + minus_hold) / 2

    # half difference decays to zero
    decay = fit_exponential([(time, difference)], settled_zero=True)
    check_tau(decay.tau, f"{hold} half difference")
    if not decay.residual <= offset_residual_band * preset:
        raise MeasurementError(f"{hold}: half difference misfit {1e6 * decay.residual:.1f} uV against the preset")

    # half sum settles with that tau
    hold_offset, error = fit_settled(time, common, decay.tau)
    drift = np.max(np.abs(error[-drift_cycles:]))
    allowed = drift_fraction * abs(hold_offset) + drift_floor
    if drift > allowed:
        raise MeasurementError(
            f"{hold}: half sum strays {1e6 * drift:.1f} uV from its fit over the last {drift_cycles} cycles, "
            f"allowed {1e6 * allowed:.1f} uV"
        )
    return Offset(decay.tau, preset, gain, output_offset, hold_offset, drift)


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
