import numpy as np
import pytest

from ovamix import bench
from ovamix.waveform import MeasurementError, read_wrdata, write_wrdata

lo_frequency = 2.45e9
period = 1 / lo_frequency
delay = 0.3 * period
duty = 0.21

# channel: lo offset at the hold, filter gain, output offset at zero hold
channels = {"i": (0.8e-3, -10.2, 25e-3), "q": (-0.5e-3, -9.9, -12e-3)}


def expected(channel):
    hold_offset, gain, output_offset = channels[channel]
    return hold_offset + output_offset / gain


def pulse(time, start, width, edge=20e-12):
    u = np.mod(time - start + edge / 2, period)
    return 1.2 * np.clip(np.minimum(u, width + edge - u) / edge, 0, 1)


def hold(time, on, target, rc, start):
    factor = np.exp(-np.diff(time) / rc)
    value = np.empty(len(time))
    value[0] = start
    for k in range(len(factor)):
        value[k + 1] = target + (value[k] - target) * factor[k] if on[k] else value[k]
    return value


def square(time, start, cycle, edge=25e-12):
    u = np.mod(time - start, cycle)
    return 1.2 * np.clip(np.minimum(u, cycle / 2 + edge - u) / edge, 0, 1) * (u < cycle / 2 + edge)


def offset_columns(presets, cycles=30, tau=53e-9, seed=0):
    rng = np.random.default_rng(seed)
    stop = cycles * period
    starts = [delay + k * period / 4 for k in range(4)]
    corners = (-10e-12, 0, 10e-12, duty * period - 10e-12, duty * period, duty * period + 10e-12)
    marks = np.concatenate(
        [start + np.arange(-1, cycles + 1) * period + corner for start in starts for corner in corners]
        + [np.arange(-1, 2 * cycles + 2) * period / 2 + corner for corner in (0, 25e-12, 62e-12, 87e-12)]
    )
    time = np.unique(np.round(np.concatenate([[0, stop], marks, rng.uniform(0, stop, 40 * cycles)]) * 1e15)) / 1e15
    time = time[time <= stop]
    middle = (time[:-1] + time[1:]) / 2
    on = [np.mod(middle - start, period) < duty * period for start in starts]

    columns = {"time": time}
    for channel, windows, preset in (("i", on[0] | on[2], presets[0]), ("q", on[1] | on[3], presets[1])):
        hold_offset, gain, output_offset = channels[channel]
        columns[f"h{channel}"] = hold(time, windows, hold_offset, 2 * duty * tau, preset)
    for channel in "iq":
        hold_offset, gain, output_offset = channels[channel]
        columns[f"o{channel}"] = gain * columns[f"h{channel}"] + output_offset
    columns["lo0"] = pulse(time, starts[0], duty * period)
    columns["clock"] = square(time, 0.0, period / 2)
    columns["divider"] = square(time, delay - 60e-12, period)
    return columns


def write_offset(folder, preset=4e-3, presets=None, **options):
    folder.mkdir(parents=True, exist_ok=True)
    presets = presets or {"plus": (preset, preset), "minus": (-preset, -preset), "cross": (preset, -preset)}
    for name, start in presets.items():
        write_wrdata(folder / f"offset_{name}.txt", offset_columns(start, **options))
    return folder


def run(folder):
    return bench.offset(folder)[0]


def rewrite(path, change):
    columns = dict(read_wrdata(path, "time").columns)
    change(columns)
    write_wrdata(path, columns)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return write_offset(tmp_path_factory.mktemp("offset"))


def test_offsets_are_signed_and_input_referred(nominal):
    figures = run(nominal)
    assert figures["offset_i_mv"] == pytest.approx(1e3 * expected("i"), abs=1e-3)
    assert figures["offset_q_mv"] == pytest.approx(1e3 * expected("q"), abs=1e-3)
    assert figures["offset_lo_i_mv"] == pytest.approx(0.8, abs=1e-3)
    assert figures["offset_lo_q_mv"] == pytest.approx(-0.5, abs=1e-3)


def test_asymmetric_presets_give_the_same_offset(tmp_path):
    presets = {"plus": (5e-3, 3e-3), "minus": (-2e-3, -4e-3), "cross": (1e-3, -2e-3)}
    figures = run(write_offset(tmp_path, presets=presets))
    assert figures["offset_i_mv"] == pytest.approx(1e3 * expected("i"), abs=1e-3)
    assert figures["offset_q_mv"] == pytest.approx(1e3 * expected("q"), abs=1e-3)


def test_entry_point_order(nominal, capsys):
    assert bench.main(["offset", str(nominal)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["offset_i_mv", "offset_q_mv", "offset_lo_i_mv", "offset_lo_q_mv"]


def test_missing_run_fails(tmp_path):
    folder = write_offset(tmp_path)
    (folder / "offset_minus.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        run(folder)


def test_missing_column_fails(tmp_path, nominal):
    folder = write_offset(tmp_path)
    rewrite(folder / "offset_plus.txt", lambda columns: columns.pop("oq"))
    with pytest.raises(MeasurementError, match="missing column oq"):
        run(folder)


def test_equal_presets_fail(tmp_path):
    presets = {"plus": (2e-3, 2e-3), "minus": (2e-3, -2e-3), "cross": (2e-3, 1e-3)}
    with pytest.raises(MeasurementError, match="presets spread"):
        run(write_offset(tmp_path, presets=presets))


def test_short_runs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cycles"):
        run(write_offset(tmp_path, cycles=15))


def test_one_run_stopped_early_fails(tmp_path):
    folder = write_offset(tmp_path)

    def cut(columns):
        keep = columns["time"] < 24 * period
        columns.update({name: value[keep] for name, value in columns.items()})

    rewrite(folder / "offset_minus.txt", cut)
    with pytest.raises(MeasurementError, match="stopped early"):
        run(folder)


@pytest.mark.parametrize("tau", [10e-9, 300e-9])
def test_tau_outside_band_fails(tmp_path, tau):
    with pytest.raises(MeasurementError, match="tau"):
        run(write_offset(tmp_path, tau=tau))


def test_late_step_fails(tmp_path):
    folder = write_offset(tmp_path)

    def step(columns):
        columns["hi"] = columns["hi"] + np.where(columns["time"] > 22 * period, 0.2e-3, 0.0)

    rewrite(folder / "offset_minus.txt", step)
    with pytest.raises(MeasurementError, match="misfit"):
        run(folder)


def test_offset_follows_the_divider_state_without_turning(tmp_path):
    folder = write_offset(tmp_path)

    def flip(columns):
        columns["divider"] = square(columns["time"], delay - 60e-12 + period / 2, period)

    rewrite(folder / "offset_cross.txt", flip)
    figures = run(folder)
    assert figures["offset_i_mv"] == pytest.approx(1e3 * expected("i"), abs=1e-3)


def test_divider_in_neither_state_fails(tmp_path):
    folder = write_offset(tmp_path)

    def skip(columns):
        late = columns["time"] > 15 * period
        shifted = square(columns["time"], delay - 60e-12 + period / 2, period)
        columns["divider"] = np.where(late, shifted, columns["divider"])

    rewrite(folder / "offset_plus.txt", skip)
    with pytest.raises(MeasurementError, match="neither state"):
        run(folder)
