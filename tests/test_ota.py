import numpy as np
import pytest

from ovamix import bench
from ovamix.waveform import MeasurementError, write_wrdata


def loop(frequency, gain, poles):
    response = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * frequency / pole)
    return response


def margin(gain, poles):
    magnitude = lambda f: abs(loop(np.array([f]), gain, poles)[0])
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - sum(np.degrees(np.arctan(low / pole)) for pole in poles)


nominal = {
    "tdm_i": (400.0, [20e3, 300e6]),
    "tdm_q": (300.0, [25e3, 200e6]),
    "tcm_i": (50.0, [1e6, 150e6]),
    "tcm_q": (60.0, [1e6, 100e6]),
    "hfilter_i": (-10.2, [3.1e6]),
    "hfilter_q": (-9.7, [2.9e6]),
}


def write_ota(folder, responses=None, low=1e2, high=1e10, columns=None):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(np.log10(low), np.log10(high), int(40 * np.log10(high / low)) + 1)
    data = {"frequency": frequency}
    for name, (gain, poles) in (nominal | (responses or {})).items():
        data[name] = loop(frequency, gain, poles)
    data |= columns or {}
    write_wrdata(folder / "ota.txt", data)
    return folder


def run(folder):
    return bench.ota(folder)[0]


def test_nominal(tmp_path):
    figures = run(write_ota(tmp_path))
    assert figures["pm_dm_deg"] == pytest.approx(min(margin(*nominal["tdm_i"]), margin(*nominal["tdm_q"])), abs=0.05)
    assert figures["pm_cm_deg"] == pytest.approx(min(margin(*nominal["tcm_i"]), margin(*nominal["tcm_q"])), abs=0.05)
    assert figures["loop_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)
    assert figures["filter_gain_i_db"] == pytest.approx(20 * np.log10(10.2), abs=0.001)
    assert figures["filter_gain_q_db"] == pytest.approx(20 * np.log10(9.7), abs=0.001)
    assert figures["filter_pole_i_mhz"] == pytest.approx(3.1, rel=2e-3)
    assert figures["filter_pole_q_mhz"] == pytest.approx(2.9, rel=2e-3)


@pytest.mark.parametrize("order", [("tdm_i", "tdm_q"), ("tdm_q", "tdm_i"), ("tcm_i", "tcm_q"), ("tcm_q", "tcm_i")])
def test_margin_is_the_smaller(tmp_path, order):
    weak, strong = order
    responses = {weak: (500.0, [10e3, 80e6]), strong: (500.0, [10e3, 800e6])}
    figures = run(write_ota(tmp_path, responses))
    figure = "pm_dm_deg" if weak.startswith("tdm") else "pm_cm_deg"
    assert figures[figure] == pytest.approx(margin(500.0, [10e3, 80e6]), abs=0.05)


@pytest.mark.parametrize("gains", [(1000.0, 200.0), (200.0, 1000.0)])
def test_loop_gain_is_the_smaller(tmp_path, gains):
    responses = {"tdm_i": (gains[0], [1e5, 300e6]), "tdm_q": (gains[1], [2e5, 300e6])}
    assert run(write_ota(tmp_path, responses))["loop_gain_db"] == pytest.approx(20 * np.log10(200), abs=0.01)


def test_unstable_loop_reads_negative_margin(tmp_path):
    poles = [1e6, 5e6, 5e6]
    figures = run(write_ota(tmp_path, {"tcm_q": (1000.0, poles)}))
    assert margin(1000.0, poles) < -20
    assert figures["pm_cm_deg"] == pytest.approx(margin(1000.0, poles), abs=0.2)


def test_inverted_loop_fails(tmp_path):
    with pytest.raises(MeasurementError, match="arg T"):
        run(write_ota(tmp_path, {"tdm_q": (-300.0, [25e3, 200e6])}))


def test_loop_below_one_fails(tmp_path):
    with pytest.raises(MeasurementError, match="below 1"):
        run(write_ota(tmp_path, {"tcm_i": (0.8, [1e6])}))


def test_loop_that_never_crosses_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never falls through 1"):
        run(write_ota(tmp_path, high=1e7))


def test_filter_that_never_falls_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never falls 3 dB"):
        run(write_ota(tmp_path, {"hfilter_q": (-9.7, [])}))


def test_real_column_fails(tmp_path):
    frequency = np.logspace(2, 10, 321)
    with pytest.raises(MeasurementError, match="tcm_q is real"):
        run(write_ota(tmp_path, columns={"tcm_q": np.abs(loop(frequency, 60.0, [1e6, 1e8]))}))


def test_missing_column_fails(tmp_path):
    folder = write_ota(tmp_path)
    path = folder / "ota.txt"
    lines = path.read_text().split("\n")
    cut = [" ".join(line.split()[:-2]) for line in lines[:-1]]
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(MeasurementError, match="missing column hfilter_q"):
        run(folder)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        run(tmp_path)
