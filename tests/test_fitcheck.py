import numpy as np
import pytest
from test_sync import run, sync_columns

from ovamix.waveform import MeasurementError, write_wrdata

# ten hold time constants of the synthetic sampler, of which the last 10 ns are kept
long_cycles = 1300


def last(columns, span=10e-9):
    keep = columns["time"] >= columns["time"][-1] - span
    return {name: value[keep] for name, value in columns.items()}


def write_fitcheck(folder, long_duty=0.21):
    for phase in (0, 90):
        write_wrdata(folder / f"fitcheck_short_{phase}.txt", sync_columns(phase))
        write_wrdata(folder / f"fitcheck_long_{phase}.txt",
                     last(sync_columns(phase, cycles=long_cycles, duty=long_duty, points=12)))
    return folder


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    return run(write_fitcheck(tmp_path_factory.mktemp("fitcheck")), "fitcheck")


def test_fit_agrees_with_the_long_run(settled):
    assert settled["fit_error_pct"] < 0.05
    assert abs(settled["fit_gain_error_db"]) < 0.005
    assert settled["tau_ns"] == pytest.approx(53, rel=0.05)


def test_long_run_that_settles_elsewhere_is_seen(tmp_path):
    # a window of 0.25 in the long run settles 3 % lower, as sinc(D) says
    figures = run(write_fitcheck(tmp_path, long_duty=0.25), "fitcheck")
    assert figures["fit_error_pct"] > 0.5
    assert figures["fit_gain_error_db"] == pytest.approx(20 * np.log10(np.sinc(0.21) / np.sinc(0.25)), abs=0.05)


def test_missing_long_run_fails(tmp_path):
    write_fitcheck(tmp_path)
    (tmp_path / "fitcheck_long_90.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        run(tmp_path, "fitcheck")
