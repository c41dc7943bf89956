import numpy as np
import pytest

from ovamix import bench
from ovamix.waveform import MeasurementError, write_wrdata

ramp = 100e-9
vdd = 1.2


def supply(time):
    return vdd * np.clip(time / ramp, 0, 1)


def common_mode(time, tau, bump=0.0):
    late = 0.5 * vdd - 0.3 * np.exp(-np.clip(time - ramp, 0, None) / tau)
    early = 0.25 * supply(time)
    kick = bump * np.clip(np.minimum(time - 150e-9, 190e-9 - time) / 2e-9, 0, 1)
    return np.where(time < ramp, early, late) + kick


def entry(tau):
    return ramp + tau * np.log(10) - 0.9 * ramp


lo_period = 1 / 2.45e9


def lo_columns(start, stop=200e-9, swing=1.0, halt=None):
    # four quarter-period pulses from the start, with full swing times swing
    time = np.arange(0, stop, 5e-12)
    columns = {"time": time, "vsupply": supply(time)}
    columns["clock"] = vdd * (np.mod(time, lo_period / 2) < lo_period / 4)
    running = (time >= start) & (time < (np.inf if halt is None else halt))
    for k in range(4):
        window = np.mod(time - k * lo_period / 4, lo_period) < 0.19 * lo_period
        columns[f"lo{90 * k}"] = np.where(running & window, swing * supply(time), 0.0)
    return columns


def write_startup(folder, stop=300e-9, cmi=None, cmq=None, vsupply=None, seed=0, lo=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "startup_lo.txt", lo or lo_columns(120e-9))
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([[0, ramp, stop], rng.uniform(0, stop, 3000)]))
    columns = {
        "time": time,
        "vsupply": supply(time) if vsupply is None else vsupply(time),
        "cmi": common_mode(time, 20e-9) if cmi is None else cmi(time),
        "cmq": common_mode(time, 30e-9) if cmq is None else cmq(time),
    }
    write_wrdata(folder / "startup.txt", columns)
    return folder


def run(folder):
    return bench.startup(folder)[0]["settle_ns"]


def lo_start(folder):
    figures, notes = bench.startup(folder)
    if "lo_start_ns" not in figures:
        raise MeasurementError("; ".join(notes))
    return figures["lo_start_ns"]


def test_missing_lo_keeps_the_settling(tmp_path, capsys):
    folder = write_startup(tmp_path, lo=lo_columns(120e-9, swing=0.85))
    assert bench.main(["startup", str(folder)]) == 0
    printed = capsys.readouterr()
    assert "settle_ns = " in printed.out
    assert "lo_start_ns" not in printed.out
    assert "no lo_start_ns" in printed.err


def test_lo_start_is_the_first_full_cycle(tmp_path):
    start = 120e-9
    first = np.ceil(start / lo_period) * lo_period
    assert lo_start(write_startup(tmp_path, lo=lo_columns(start))) == pytest.approx(1e9 * first, abs=0.01)


def test_lo_start_waits_for_the_supply(tmp_path):
    # pulses from the start, but within 10 % of vdd only once the supply is at 90 %
    first = np.ceil(0.9 * ramp / lo_period) * lo_period
    assert lo_start(write_startup(tmp_path, lo=lo_columns(0.0))) == pytest.approx(1e9 * first, abs=0.5)


def test_lo_short_of_the_rail_fails(tmp_path):
    with pytest.raises(MeasurementError, match="both rails"):
        lo_start(write_startup(tmp_path, lo=lo_columns(120e-9, swing=0.85)))


def test_lo_that_stops_fails(tmp_path):
    with pytest.raises(MeasurementError, match="both rails"):
        lo_start(write_startup(tmp_path, lo=lo_columns(120e-9, halt=190e-9)))


def test_held_clock_fails(tmp_path):
    columns = lo_columns(120e-9)
    columns["clock"] = 0 * columns["clock"]
    with pytest.raises(MeasurementError, match="clock"):
        lo_start(write_startup(tmp_path, lo=columns))


@pytest.mark.parametrize("taus", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_settle_is_the_slower_channel(tmp_path, taus):
    folder = write_startup(tmp_path, cmi=lambda t: common_mode(t, taus[0]), cmq=lambda t: common_mode(t, taus[1]))
    assert run(folder) == pytest.approx(1e9 * entry(30e-9), abs=0.05)


def test_settle_counts_the_last_excursion(tmp_path):
    folder = write_startup(tmp_path, cmi=lambda t: common_mode(t, 20e-9, bump=0.06))
    dense = np.linspace(150e-9, 200e-9, 500001)
    outside = dense[np.abs(common_mode(dense, 20e-9, bump=0.06) - 0.5 * vdd) > 0.03]
    assert run(folder) == pytest.approx(1e9 * (outside[-1] - 0.9 * ramp), abs=0.05)


def test_output_stuck_at_a_rail_fails(tmp_path):
    folder = write_startup(tmp_path, cmq=lambda t: supply(t))
    with pytest.raises(MeasurementError, match="cmq ends"):
        run(folder)


def test_common_mode_off_target_fails(tmp_path):
    folder = write_startup(tmp_path, cmi=lambda t: common_mode(t, 20e-9) + 0.04)
    with pytest.raises(MeasurementError, match="cmi ends"):
        run(folder)


def test_dead_supply_fails(tmp_path):
    folder = write_startup(tmp_path, vsupply=lambda t: 0 * t)
    with pytest.raises(MeasurementError, match="final supply"):
        run(folder)


def test_run_stopped_in_the_ramp_fails(tmp_path):
    folder = write_startup(tmp_path, stop=95e-9, cmi=lambda t: 0 * t + 0.475, cmq=lambda t: 0 * t + 0.475)
    with pytest.raises(MeasurementError, match="stopped early"):
        run(folder)


def test_missing_column_fails(tmp_path):
    folder = write_startup(tmp_path)
    path = folder / "startup.txt"
    path.write_text(path.read_text().replace("cmq", "cm_q", 1))
    with pytest.raises(MeasurementError, match="missing column cmq"):
        run(folder)


def test_entry_point(tmp_path, capsys):
    folder = write_startup(tmp_path)
    assert bench.main(["startup", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["lo_start_ns", "settle_ns"]
    assert float(printed["settle_ns"]) == pytest.approx(1e9 * entry(30e-9), abs=0.05)
