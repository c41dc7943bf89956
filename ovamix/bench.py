import os
import sys
from pathlib import Path

import numpy as np

from .clock import duty_cycles, phase_gaps
from .measure import (
    analyse_hold,
    analyse_offset,
    average_power,
    filter_gain,
    lo_start_time,
    phase_margin,
    pole_frequency,
    quadrature,
    sample_hold,
    settle_time,
    sync_cycles,
)
from .fit import fit_cycle_map
from .waveform import MeasurementError, read_wrdata

rf_phases = (0, 90, 180, 270)
offset_presets = ("plus", "minus", "cross")

# with a 50 % lo every window joins an I and a Q capacitor through the rf node, so the
# half chain settles in a few ns, far faster than the quarter chain
half_duty_tau_band = (1e-9, 110e-9)
lo_phases = ["lo0", "lo90", "lo180", "lo270"]


def db(ratio: float) -> float:
    return 20 * np.log10(ratio)


def sync(folder: Path):
    waveforms = {phase: read_wrdata(folder / f"sync_{phase}.txt", "time") for phase in rf_phases}
    hold = analyse_hold(waveforms, ["hi", "hq"])
    i, q = hold.settled["hi"], hold.settled["hq"]
    hold_result = quadrature(i, q)

    # filter gains from the first rows
    def first(name):
        return [waveforms[phase].real(name)[0] for phase in rf_phases]

    gain_i = filter_gain(first("hi"), first("oi"), "I filter")
    gain_q = filter_gain(first("hq"), first("oq"), "Q filter")
    chain_result = quadrature(gain_i * i, gain_q * q)

    # clock phases
    duties, gaps = [], []
    for phase, run in zip(rf_phases, hold.sampled):
        duties.append(duty_cycles(waveforms[phase], lo_phases, run.edges))
        gaps += [np.min(gap) for gap in phase_gaps(waveforms[phase], lo_phases, run.edges).values()]

    # supply power
    power = average_power(waveforms[0], "psupply", hold.sampled[0].edges)
    if not power > 0:
        raise MeasurementError(f"psupply averages {1e3 * power:.3f} mW, expected positive")

    tau = max(hold.tau.values())
    notes = [
        f"tau I {1e9 * hold.tau['hi']:.2f} ns, Q {1e9 * hold.tau['hq']:.2f} ns",
        f"misfit I {100 * hold.residual['hi']:.4f} %, Q {100 * hold.residual['hq']:.4f} % of the rf",
        f"filter gain I {gain_i:.4f}, Q {gain_q:.4f}; rf amplitude {1e3 * np.mean(hold.amplitude):.3f} mV",
    ]
    if hold_result.swapped:
        notes.append("warning: image gain exceeds wanted gain, I and Q signs are swapped")
    figures = {
        "conv_gain_db": db(hold_result.wanted),
        "image_db": db(hold_result.wanted / hold_result.image),
        "iq_phase_err_deg": hold_result.phase_error_deg,
        "iq_gain_err_db": hold_result.gain_error_db,
        "tau_ns": 1e9 * tau,
        "bandwidth_mhz": 1e-6 / (2 * np.pi * tau),
        "filter_gain_db": db(min(abs(gain_i), abs(gain_q))),
        "chain_gain_db": db(chain_result.wanted),
        "duty": float(np.mean(np.concatenate(duties))),
        "lo_gap_ps": 1e12 * min(gaps),
        "power_mw": 1e3 * power,
    }
    return figures, notes


def improve(folder: Path):
    waveforms = {phase: read_wrdata(folder / f"improve_{phase}.txt", "time") for phase in rf_phases}
    # each chain has its own divider, which settles in a state of its own
    holds = {
        "quarter": analyse_hold(waveforms, ["hi_quarter", "hq_quarter"], "lo0_quarter", "divider_quarter"),
        "half": analyse_hold(waveforms, ["hi_half", "hq_half"], "lo0_half", "divider_half", half_duty_tau_band),
    }
    results = {name: quadrature(hold.settled[f"hi_{name}"], hold.settled[f"hq_{name}"]) for name, hold in holds.items()}

    notes = [f"tau {name} {1e9 * hold.tau[f'hi_{name}']:.2f} ns" for name, hold in holds.items()]
    for name, result in results.items():
        if result.swapped:
            notes.append(f"warning: image gain exceeds wanted gain in the {name} duty chain, I and Q signs are swapped")
    figures = {
        "conv_gain_quarter_db": db(results["quarter"].wanted),
        "conv_gain_half_db": db(results["half"].wanted),
        "improvement_db": db(results["quarter"].wanted / results["half"].wanted),
    }
    return figures, notes


def offset(folder: Path):
    runs = [read_wrdata(folder / f"offset_{preset}.txt", "time") for preset in offset_presets]
    results = analyse_offset(runs, ["hi", "hq"], ["oi", "oq"])

    notes = [
        f"{hold[1].upper()}: tau {1e9 * result.tau:.2f} ns, misfit {1e6 * result.residual:.3f} uV, "
        f"filter gain {result.gain:.4f}, output offset {1e3 * result.output_offset:.3f} mV"
        for hold, result in results.items()
    ]
    figures = {f"offset_{hold[1]}_mv": 1e3 * result.input_offset for hold, result in results.items()}
    figures |= {f"offset_lo_{hold[1]}_mv": 1e3 * result.hold_offset for hold, result in results.items()}
    return figures, notes


def ota(folder: Path):
    waveform = read_wrdata(folder / "ota.txt", "frequency")
    frequency = waveform.scale
    if not frequency[0] > 0:
        raise MeasurementError(f"ota.txt: lowest frequency {frequency[0]:.3g} Hz")

    margins = {
        name: phase_margin(frequency, waveform.complex(name), name) for name in ("tdm_i", "tdm_q", "tcm_i", "tcm_q")
    }
    loop_gain = {name: abs(waveform.complex(name)[0]) for name in ("tdm_i", "tdm_q")}
    response = {channel: waveform.complex(f"hfilter_{channel}") for channel in "iq"}

    notes = [", ".join(f"{name} margin {margin:.2f} deg" for name, margin in margins.items())]
    figures = {
        "pm_dm_deg": min(margins["tdm_i"], margins["tdm_q"]),
        "pm_cm_deg": min(margins["tcm_i"], margins["tcm_q"]),
        "loop_gain_db": db(min(loop_gain.values())),
    }
    for channel in "iq":
        figures[f"filter_gain_{channel}_db"] = db(abs(response[channel][0]))
    for channel in "iq":
        figures[f"filter_pole_{channel}_mhz"] = 1e-6 * pole_frequency(
            frequency, response[channel], f"hfilter_{channel}"
        )
    return figures, notes


def startup(folder: Path):
    # settling is judged apart from the lo, so a missing lo takes away only lo_start_ns
    waveform = read_wrdata(folder / "startup.txt", "time")
    common_modes = {name: waveform.real(name) for name in ("cmi", "cmq")}
    settle = settle_time(waveform.scale, waveform.real("vsupply"), common_modes)
    figures = {}
    notes = []
    if settle < 0:
        notes.append("common mode settled before the supply reached 90 %")
    waveform = read_wrdata(folder / "startup_lo.txt", "time")
    try:
        lo_start = lo_start_time(
            waveform.scale, waveform.real("vsupply"), waveform.real("clock"),
            {name: waveform.real(name) for name in lo_phases},
        )
        figures["lo_start_ns"] = 1e9 * lo_start
    except MeasurementError as error:
        notes.append(f"no lo_start_ns: {error}")
    figures["settle_ns"] = 1e9 * settle
    return figures, notes


# lo cycles in the last 10 ns of a long run, after the skipped ones
long_run_cycles = 15


def fitcheck(folder: Path):
    # the fit of sync's 24.5 ns runs against the hold after ten time constants, rf phases 0 and 90
    channels = ["hi", "hq"]
    short = [sample_hold(read_wrdata(folder / f"fitcheck_short_{phase}.txt", "time"), channels, "lo0", sync_cycles)
             for phase in (0, 90)]
    long = [sample_hold(read_wrdata(folder / f"fitcheck_long_{phase}.txt", "time"), channels, "lo0", long_run_cycles)
            for phase in (0, 90)]
    fit = fit_cycle_map([np.column_stack([run.values[channel] for channel in channels]) for run in short],
                        short[0].edges.period)
    fitted = fit.settled
    settled = np.array([[np.mean(run.values[channel]) for channel in channels] for run in long])
    drift = max(np.ptp(run.values[channel]) for run in long for channel in channels)

    gain_errors = [db(np.hypot(*f) / np.hypot(*s)) for f, s in zip(fitted, settled)]
    notes = [
        f"rf {phase}: fitted I {100 * f[0]:.3f} Q {100 * f[1]:.3f} %, long run I {100 * s[0]:.3f} Q {100 * s[1]:.3f} % of the rf"
        for phase, f, s in zip((0, 90), fitted, settled)
    ]
    notes.append(f"long runs move by {100 * drift:.4f} % of the rf over their last cycles")
    figures = {
        "fit_error_pct": 100 * np.max(np.abs(fitted - settled)),
        "fit_gain_error_db": max(gain_errors, key=abs),
        "tau_ns": 1e9 * fit.tau,
    }
    return figures, notes


benches = {"fitcheck": fitcheck, "sync": sync, "improve": improve, "offset": offset, "ota": ota, "startup": startup}


def plain(value: float) -> str:
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def main(arguments=None) -> int:
    arguments = sys.argv[1:] if arguments is None else arguments
    if not 1 <= len(arguments) <= 2 or arguments[0] not in benches:
        print(f"usage: python3 -m ovamix.bench {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    return report(name, lambda: benches[name](Path(folder)))


# figures as name = value lines; a figure that is not finite is an error
def report(name: str, measure) -> int:
    try:
        with np.errstate(divide="ignore", invalid="ignore"):
            figures, notes = measure()
        for figure, value in figures.items():
            if not np.isfinite(value):
                raise MeasurementError(f"{figure} is {value}")
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"{name}: {note}", file=sys.stderr)
    for figure, value in figures.items():
        print(f"{figure} = {plain(float(value))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
