from pathlib import Path

import numpy as np
import pytest

from ovamix.fit import fit_cycle_map
from ovamix.measure import pole_frequency
from ovamix.waveform import MeasurementError, read_wrdata, write_wrdata

cases = Path(__file__).parent / "cases"


def test_ngspice_transient_reads():
    waveform = read_wrdata(cases / "rc_tran.txt", "time")
    assert waveform.names == ["time", "v(out)", "v(in)"]
    assert waveform.real("v(out)")[0] == 0.5
    assert waveform.scale[-1] == pytest.approx(5e-6)


def test_ngspice_transient_time_constant():
    waveform = read_wrdata(cases / "rc_tran.txt", "time")
    step = 0.1e-6
    samples = np.interp(np.arange(0, 5e-6, step), waveform.scale, waveform.real("v(out)"))
    fit = fit_cycle_map([samples[:, None]], step)
    assert fit.tau == pytest.approx(1e-6, rel=1e-2)
    assert fit.settled[0, 0] == pytest.approx(0, abs=1e-3)


def test_ngspice_complex_pair():
    waveform = read_wrdata(cases / "rc_ac.txt", "frequency")
    response = waveform.complex("t")
    assert abs(response[0]) == pytest.approx(1, rel=1e-4)
    assert pole_frequency(waveform.scale, response, "t") == pytest.approx(1 / (2 * np.pi * 1e-6), rel=0.01)


def test_round_trip_is_byte_exact(tmp_path):
    original = (cases / "rc_ac.txt").read_text()
    waveform = read_wrdata(cases / "rc_ac.txt", "frequency")
    write_wrdata(tmp_path / "copy.txt", waveform.columns)
    assert (tmp_path / "copy.txt").read_text() == original


def test_real_and_complex_kept_apart():
    waveform = read_wrdata(cases / "rc_ac.txt", "frequency")
    with pytest.raises(MeasurementError, match="complex"):
        waveform.real("t")
    with pytest.raises(MeasurementError, match="missing column"):
        waveform.complex("tdm_i")


def edit(tmp_path, change, name="rc_tran.txt"):
    path = tmp_path / name
    path.write_text(change((cases / name).read_text()))
    return path


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda text: "", "empty"),
        (lambda text: text[: text.index("\n", 2000) - 7], "truncated"),
        (lambda text: text[: text.index("\n", 2000) - 20] + "\n", "values"),
        (lambda text: text.replace("4.99750125e-01", "4.99750125e-O1"), "not numeric"),
        (lambda text: text.replace("4.99750125e-01", "nan"), "non-finite"),
        (lambda text: text.replace(" 5.00000000e-10 ", " 0.00000000e+00 "), "not increasing"),
        (lambda text: text.replace(" time", " index"), "header"),
        (lambda text: text.split("\n", 1)[0] + "\n", "data rows"),
        (lambda text: text.replace("\n", "\n\n", 5), "values"),
    ],
)
def test_garbled_file_fails(tmp_path, change, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_wrdata(edit(tmp_path, change), "time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(tmp_path / "sync_0.txt", "time")


@pytest.mark.parametrize("header", [" frequency t t t", " frequency t u t"])
def test_repeated_column_fails(tmp_path, header):
    path = tmp_path / "ac.txt"
    path.write_text(header + "\n 1.0 2.0 3.0 4.0\n 2.0 2.0 3.0 4.0\n")
    with pytest.raises(MeasurementError, match="repeated"):
        read_wrdata(path, "frequency")
