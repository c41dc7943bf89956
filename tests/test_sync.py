import shutil

import numpy as np
import pytest

from ovamix import bench
from ovamix.measure import quadrature, settled_gain
from ovamix.waveform import MeasurementError, read_wrdata, write_wrdata

lo_frequency = 2.45e9
period = 1 / lo_frequency
vdd = 1.2
delay = 0.3 * period
phases = (0, 90, 180, 270)


def sinc(duty):
    return np.sin(np.pi * duty) / (np.pi * duty)


def db(ratio):
    return 20 * np.log10(ratio)


def pulse(time, start, width, rise, fall):
    u = np.mod(time - start + rise / 2, period)
    top = width + rise / 2 - fall / 2
    return vdd * np.select([u < rise, u < top, u < top + fall], [u / rise, 1.0, 1 - (u - top) / fall], 0.0)


def square(time, start, cycle, edge=25e-12):
    u = np.mod(time - start, cycle)
    half = cycle / 2
    return vdd * np.clip(np.minimum(u, half + edge - u) / edge, 0, 1) * (u < half + edge)


def clock(time):
    return square(time, 0.0, period / 2)


def divider(time, start):
    # i rises 30 ps before lo0 starts, and the clock edge that launches it comes 92 ps earlier
    return square(time, start - 30e-12, period)


def time_grid(cycles, marks, points, seed):
    rng = np.random.default_rng(seed)
    stop = cycles * period
    halves = np.arange(-1, 2 * cycles + 2) * period / 2
    divider_marks = [start - 30e-12 + offset for start in (delay, delay + period / 2) for offset in (0, 25e-12)]
    marks = np.concatenate([marks, halves, halves + 25e-12] + [halves + mark for mark in divider_marks])
    fill = rng.uniform(0, stop, cycles * points)

    # a femtosecond grid keeps steps visible in the nine digits that wrdata prints
    time = np.unique(np.round(np.concatenate([[0, stop], marks, fill]) * 1e15)) / 1e15
    return time[(time >= 0) & (time <= stop)]


def lo_marks(cycles, starts, width, rise, fall):
    count = np.arange(-1, cycles + 1) * period
    offsets = (-rise / 2, 0, rise / 2, width - fall / 2, width, width + fall / 2)
    return np.concatenate([start + count + offset for start in starts for offset in offsets])


def hold(time, on, sign, tone, frequency, rc, start):
    # exact rc response to the tone over each step, so step sizes add no error
    forced = np.real(tone / (1 + 2j * np.pi * frequency * rc))
    factor = np.exp(-np.diff(time) / rc)
    value = np.empty(len(time))
    value[0] = start
    for k in range(len(factor)):
        if on[k]:
            value[k + 1] = sign[k] * forced[k + 1] + (value[k] - sign[k] * forced[k]) * factor[k]
        else:
            value[k + 1] = value[k]
    return value


def sampler(time, phase, duty, starts, amplitude, taus, q_sign, rf_ratio, presets):
    middle = (time[:-1] + time[1:]) / 2
    on = [np.mod(middle - start, period) < duty * period for start in starts]
    frequency = lo_frequency * rf_ratio
    tone = amplitude * np.exp(1j * (2 * np.pi * frequency * (time - delay) + np.radians(phase)))

    # the plan's wiring: lo0 and lo270 charge +rf, lo180 and lo90 charge -rf
    hi = hold(time, on[0] | on[2], np.where(on[0], 1, -1), tone, frequency, 2 * duty * taus[0], presets[0])
    hq = hold(time, on[1] | on[3], q_sign * np.where(on[3], 1, -1), tone, frequency, 2 * duty * taus[1], presets[1])
    return tone.real, hi, hq


def sync_columns(
    phase,
    duty=0.21,
    cycles=60,
    amplitude=0.05,
    shifts=(0, 0, 0, 0),
    rise=20e-12,
    fall=20e-12,
    q_sign=1,
    rf_ratio=1.0,
    taus=(53e-9, 53e-9),
    gains=(-10.5, -9.8),
    points=40,
    seed=0,
    flipped=False,
):
    # the other divider state starts every lo phase one clock period later
    turn = period / 2 if flipped else 0.0
    starts = [delay + turn + k * period / 4 + shift for k, shift in enumerate(shifts)]
    width = duty * period
    time = time_grid(cycles, lo_marks(cycles, starts, width, rise, fall), points, seed)
    presets = (0.02 * np.cos(np.radians(phase)), 0.02 * np.sin(np.radians(phase)))
    rf, hi, hq = sampler(time, phase, duty, starts, amplitude, taus, q_sign, rf_ratio, presets)

    columns = {"time": time, "rf": rf, "hi": hi, "hq": hq, "oi": gains[0] * hi + 0.012, "oq": gains[1] * hq - 0.008}
    for k, start in enumerate(starts):
        columns[f"lo{90 * k}"] = pulse(time, start, width, rise, fall)
    columns["clock"] = clock(time)
    columns["divider"] = divider(time, starts[0])
    startup = np.where(time < 2 * period, 4e-3, 0.0)
    columns["psupply"] = 3.3e-3 + 1e-3 * np.sin(2 * np.pi * lo_frequency * time) + startup
    return columns


def write_sync(folder, phase_error=0.0, flipped=(), **options):
    folder.mkdir(parents=True, exist_ok=True)
    for phase in phases:
        shifted = phase + (phase_error if phase == 90 else 0)
        write_wrdata(folder / f"sync_{phase}.txt", sync_columns(shifted, flipped=phase in flipped, **options))
    return folder


def run(folder, name="sync"):
    with np.errstate(divide="ignore", invalid="ignore"):
        return dict(bench.benches[name](folder)[0])


def lo_gap(duty, rise=20e-12, fall=20e-12, extra=0.0):
    return period / 4 - duty * period - (rise + fall) / 4 + extra


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return write_sync(tmp_path_factory.mktemp("nominal"))


@pytest.fixture(scope="module")
def figures(nominal):
    return run(nominal)


def copy(source, target):
    shutil.copytree(source, target)
    return target


def rewrite(path, change):
    waveform = read_wrdata(path, "time")
    columns = dict(waveform.columns)
    change(columns)
    write_wrdata(path, columns)


# the specification's sampler cases


@pytest.mark.parametrize(
    "duty, phase, expected",
    [
        (0.5, -90, 2 / np.pi),
        (0.25, -45, 2 * np.sqrt(2) / np.pi),
        (0.25, 0, 2 / np.pi),
    ],
)
def test_single_channel_sampler(tmp_path, duty, phase, expected):
    write_wrdata(tmp_path / "run.txt", sync_columns(phase, duty=duty))
    gain = settled_gain(read_wrdata(tmp_path / "run.txt", "time"), "hi")
    assert gain == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("duty", [0.5, 0.25, 0.21])
def test_conversion_gain_is_sinc(tmp_path, duty):
    result = run(write_sync(tmp_path, duty=duty))
    assert result["conv_gain_db"] == pytest.approx(db(sinc(duty)), abs=0.01)


def test_half_duty_is_two_over_pi(tmp_path):
    result = run(write_sync(tmp_path, duty=0.5))
    assert 10 ** (result["conv_gain_db"] / 20) == pytest.approx(2 / np.pi, rel=1e-3)


def test_swapped_q_sign_is_flagged(tmp_path, capsys):
    folder = write_sync(tmp_path, q_sign=-1)
    assert bench.main(["sync", str(folder)]) == 0
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(printed["conv_gain_db"]) < -40
    assert float(printed["image_db"]) < -40
    assert "swapped" in output.err


# the divider's two states


@pytest.mark.parametrize("flipped", [(180,), (90,), (0, 90, 180, 270)])
def test_run_in_the_other_divider_state_is_turned_back(tmp_path, figures, flipped):
    result = run(write_sync(tmp_path, flipped=flipped, cycles=60))
    for name in ("conv_gain_db", "chain_gain_db", "iq_phase_err_deg", "lo_gap_ps"):
        assert result[name] == pytest.approx(figures[name], abs=0.02), name
    assert result["image_db"] > 60


def test_divider_in_neither_state_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "neither")

    def skip(columns):
        # i launched from the other clock edge after cycle 30
        late = columns["time"] > 30 * period
        columns["divider"] = np.where(late, divider(columns["time"], delay + period / 2), columns["divider"])

    rewrite(folder / "sync_90.txt", skip)
    with pytest.raises(MeasurementError, match="neither state"):
        run(folder)


def test_divider_that_does_not_divide_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "stuck")
    rewrite(folder / "sync_0.txt", lambda columns: columns.update(divider=0 * columns["divider"] + vdd))
    with pytest.raises(MeasurementError, match="divider"):
        run(folder)


def test_quadrature_flags_swap_only_when_swapped():
    i = np.cos(np.radians(np.array(phases) + 45))
    q = np.sin(np.radians(np.array(phases) + 45))
    assert not quadrature(i, q).swapped
    assert quadrature(i, -q).swapped
    assert quadrature(i, q).wanted == pytest.approx(1)
    assert quadrature(i, -q).image == pytest.approx(1)


def test_doubled_amplitude_halves_gain(tmp_path, nominal, figures):
    folder = copy(nominal, tmp_path / "doubled")
    for phase in phases:
        rewrite(folder / f"sync_{phase}.txt", lambda columns: columns.update(rf=2 * columns["rf"]))
    result = run(folder)
    assert result["conv_gain_db"] == pytest.approx(figures["conv_gain_db"] - db(2), abs=1e-3)
    assert result["chain_gain_db"] == pytest.approx(figures["chain_gain_db"] - db(2), abs=1e-3)


def test_file_cut_in_a_row_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "cut")
    path = folder / "sync_180.txt"
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) - 30])
    with pytest.raises(MeasurementError, match="truncated"):
        run(folder)


def test_run_stopped_early_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "early")
    for phase in phases:
        rewrite(folder / f"sync_{phase}.txt", lambda columns: keep_before(columns, 30 * period))
    with pytest.raises(MeasurementError, match="cycles"):
        run(folder)


def test_one_run_stopped_early_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "early")
    rewrite(folder / "sync_270.txt", lambda columns: keep_before(columns, 52 * period))
    with pytest.raises(MeasurementError, match="stopped early"):
        run(folder)


def test_one_run_starting_its_lo_late_keeps_the_figures(tmp_path, nominal, figures):
    # the divider of the 90 degree run starts two lo cycles late: that run's first lo pulses are missing
    folder = copy(nominal, tmp_path / "late")

    def late(columns):
        early = columns["time"] < 2.5 * period
        for name in ("lo0", "lo90", "lo180", "lo270"):
            columns[name] = np.where(early, 0.0, columns[name])

    rewrite(folder / "sync_90.txt", late)
    late_figures = run(folder)
    for name in ("conv_gain_db", "chain_gain_db", "iq_phase_err_deg"):
        assert late_figures[name] == pytest.approx(figures[name], abs=0.01)


def keep_before(columns, stop):
    keep = columns["time"] <= stop
    for name in columns:
        columns[name] = columns[name][keep]


# the other sync figures


def test_nominal_figures(figures):
    assert figures["conv_gain_db"] == pytest.approx(db(sinc(0.21)), abs=0.01)
    assert figures["image_db"] > 60
    assert figures["iq_phase_err_deg"] == pytest.approx(0, abs=0.01)
    assert figures["iq_gain_err_db"] == pytest.approx(0, abs=0.001)
    assert figures["tau_ns"] == pytest.approx(53, rel=1e-3)
    assert figures["bandwidth_mhz"] == pytest.approx(1e-6 / (2 * np.pi * 53e-9), rel=1e-3)
    assert figures["filter_gain_db"] == pytest.approx(db(9.8), abs=1e-4)
    assert figures["chain_gain_db"] == pytest.approx(db(sinc(0.21) * (10.5 + 9.8) / 2), abs=0.01)
    assert figures["duty"] == pytest.approx(0.21, abs=1e-4)
    assert figures["lo_gap_ps"] == pytest.approx(1e12 * lo_gap(0.21), abs=0.01)
    assert figures["power_mw"] == pytest.approx(3.3, rel=1e-3)


@pytest.mark.parametrize("gains", [(-10.5, -9.8), (-9.8, -10.5)])
def test_filter_gain_is_the_smaller(tmp_path, gains):
    result = run(write_sync(tmp_path, gains=gains))
    assert result["filter_gain_db"] == pytest.approx(db(9.8), abs=1e-4)
    assert result["chain_gain_db"] == pytest.approx(db(sinc(0.21) * 10.15), abs=0.01)


@pytest.mark.parametrize("taus", [(53e-9, 64e-9), (64e-9, 53e-9)])
def test_bandwidth_is_the_smaller(tmp_path, taus):
    result = run(write_sync(tmp_path, taus=taus))
    assert result["tau_ns"] == pytest.approx(64, rel=1e-3)
    assert result["bandwidth_mhz"] == pytest.approx(1e-6 / (2 * np.pi * 64e-9), rel=1e-3)


@pytest.mark.parametrize("delay_ps", [2.0, -2.0])
def test_iq_phase_error_sign(tmp_path, delay_ps):
    shift = delay_ps * 1e-12
    result = run(write_sync(tmp_path, shifts=(0, shift, 0, shift)))
    assert result["iq_phase_err_deg"] == pytest.approx(-360 * shift / period, abs=0.02)


@pytest.mark.parametrize("scale", [1.06, 1 / 1.06])
def test_iq_gain_error_sign(tmp_path, nominal, scale):
    folder = copy(nominal, tmp_path / "scaled")
    for phase in phases:
        rewrite(folder / f"sync_{phase}.txt", lambda columns: columns.update(hq=scale * columns["hq"]))
    result = run(folder)
    assert result["iq_gain_err_db"] == pytest.approx(db(scale), abs=1e-3)


@pytest.mark.parametrize("duty", [0.21, 0.23])
def test_duty_is_the_high_time(tmp_path, duty):
    assert run(write_sync(tmp_path, duty=duty, cycles=45))["duty"] == pytest.approx(duty, abs=1e-4)


@pytest.mark.parametrize(
    "shifts, extra",
    [
        ((0, 4e-12, 0, 0), -4e-12),
        ((0, -4e-12, 0, 0), -4e-12),
        ((0, 0, 0, 5e-12), -5e-12),
        ((0, 0, -10e-12, 0), -10e-12),
    ],
)
def test_lo_gap_is_the_least(tmp_path, shifts, extra):
    result = run(write_sync(tmp_path, shifts=shifts, cycles=45))
    assert result["lo_gap_ps"] == pytest.approx(1e12 * lo_gap(0.21, extra=extra), abs=0.01)


def test_lo_gap_takes_fall_to_rise(tmp_path):
    result = run(write_sync(tmp_path, rise=30e-12, fall=12e-12, cycles=45))
    assert result["lo_gap_ps"] == pytest.approx(1e12 * lo_gap(0.21, rise=30e-12, fall=12e-12), abs=0.01)


def test_power_needs_whole_cycles(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "power")
    rewrite(folder / "sync_0.txt", lambda columns: columns.update(psupply=columns["psupply"] + 1e-3))
    assert run(folder)["power_mw"] == pytest.approx(4.3, rel=1e-3)


# failures


def test_negative_power_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "power")
    rewrite(folder / "sync_0.txt", lambda columns: columns.update(psupply=-columns["psupply"]))
    with pytest.raises(MeasurementError, match="psupply"):
        run(folder)


def test_missing_file_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "missing")
    (folder / "sync_90.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        run(folder)


def test_missing_column_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "column")
    rewrite(folder / "sync_180.txt", lambda columns: columns.pop("oq"))
    with pytest.raises(MeasurementError, match="missing column oq"):
        run(folder)


def test_garbled_value_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "garbled")
    path = folder / "sync_0.txt"
    lines = path.read_text().split("\n")
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not numeric"):
        run(folder)


def test_asynchronous_rf_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not synchronous"):
        run(write_sync(tmp_path, rf_ratio=1.003, cycles=45))


@pytest.mark.parametrize("error", [2.0, -2.0, 180.0])
def test_rf_phase_step_fails(tmp_path, error):
    with pytest.raises(MeasurementError, match="rf phase"):
        run(write_sync(tmp_path, phase_error=error, cycles=45))


def test_small_rf_phase_step_passes(tmp_path):
    assert np.isfinite(run(write_sync(tmp_path, phase_error=0.5, cycles=45))["conv_gain_db"])


@pytest.mark.parametrize("tau", [12e-9, 250e-9])
def test_tau_outside_band_fails(tmp_path, tau):
    with pytest.raises(MeasurementError, match="tau"):
        run(write_sync(tmp_path, taus=(53e-9, tau), cycles=45))


def test_misfit_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "misfit")

    def step(columns):
        columns["hi"] = columns["hi"] + np.where(columns["time"] > 30 * period, 0.002, 0.0)

    rewrite(folder / "sync_90.txt", step)
    with pytest.raises(MeasurementError, match="misfit"):
        run(folder)


def test_dead_clock_fails(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "clock")
    rewrite(folder / "sync_0.txt", lambda columns: columns.update(lo0=0 * columns["lo0"] + 0.6))
    with pytest.raises(MeasurementError, match="lo0"):
        run(folder)


def test_equal_presets_fail(tmp_path, nominal):
    folder = copy(nominal, tmp_path / "presets")

    def preset(columns):
        columns["hi"] = columns["hi"].copy()
        columns["hi"][0] = 0.0
        columns["oi"] = columns["oi"].copy()
        columns["oi"][0] = 0.012

    for phase in phases:
        rewrite(folder / f"sync_{phase}.txt", preset)
    with pytest.raises(MeasurementError, match="presets"):
        run(folder)


# improve


def write_improve(folder, quarter=0.21, half_shift=-period / 8, **options):
    folder.mkdir(parents=True, exist_ok=True)
    cycles, rise, fall = 60, 20e-12, 20e-12
    quarter_starts = [delay + k * period / 4 for k in range(4)]
    half_starts = [start + half_shift for start in quarter_starts]
    marks = np.concatenate(
        [
            lo_marks(cycles, quarter_starts, quarter * period, rise, fall),
            lo_marks(cycles, half_starts, period / 2, rise, fall),
        ]
    )
    time = time_grid(cycles, marks, 40, 1)
    for phase in phases:
        presets = (0.01 * np.cos(np.radians(phase)), 0.01 * np.sin(np.radians(phase)))
        arguments = dict(amplitude=0.05, taus=(53e-9, 53e-9), rf_ratio=1.0, presets=presets) | options
        rf, hi_quarter, hq_quarter = sampler(time, phase, quarter, quarter_starts, q_sign=1, **arguments)
        _, hi_half, hq_half = sampler(time, phase, 0.5, half_starts, q_sign=1, **arguments)
        columns = {
            "time": time,
            "rf": rf,
            "hi_quarter": hi_quarter,
            "hq_quarter": hq_quarter,
            "hi_half": hi_half,
            "hq_half": hq_half,
            "lo0_quarter": pulse(time, quarter_starts[0], quarter * period, rise, fall),
            "lo0_half": pulse(time, half_starts[0], period / 2, rise, fall),
            "clock": clock(time),
            "divider_quarter": divider(time, quarter_starts[0]),
            "divider_half": divider(time, quarter_starts[0]),
        }
        write_wrdata(folder / f"improve_{phase}.txt", columns)
    return folder


@pytest.mark.parametrize("quarter", [0.25, 0.21])
def test_improvement(tmp_path, quarter):
    result = run(write_improve(tmp_path, quarter=quarter), "improve")
    assert result["conv_gain_quarter_db"] == pytest.approx(db(sinc(quarter)), abs=0.01)
    assert result["conv_gain_half_db"] == pytest.approx(db(2 / np.pi), abs=0.01)
    assert result["improvement_db"] == pytest.approx(db(sinc(quarter) * np.pi / 2), abs=0.01)


def test_improve_missing_chain_fails(tmp_path):
    folder = write_improve(tmp_path)
    rewrite(folder / "improve_90.txt", lambda columns: columns.pop("hq_half"))
    with pytest.raises(MeasurementError, match="missing column hq_half"):
        run(folder, "improve")


# entry point


def test_entry_point_prints_figures(nominal, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(nominal))
    assert bench.main(["sync"]) == 0
    output = capsys.readouterr()
    names = [line.split(" = ")[0] for line in output.out.splitlines()]
    assert names == [
        "conv_gain_db",
        "image_db",
        "iq_phase_err_deg",
        "iq_gain_err_db",
        "tau_ns",
        "bandwidth_mhz",
        "filter_gain_db",
        "chain_gain_db",
        "duty",
        "lo_gap_ps",
        "power_mw",
    ]
    for line in output.out.splitlines():
        float(line.split(" = ")[1])


def test_entry_point_fails_in_one_line(tmp_path, nominal, capsys):
    folder = copy(nominal, tmp_path / "missing")
    (folder / "sync_270.txt").unlink()
    assert bench.main(["sync", str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1
    assert "sync_270.txt" in output.err
