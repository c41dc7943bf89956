import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovamix import bench
from ovamix.waveform import write_wrdata
from test_startup import lo_columns

root = Path(__file__).parent.parent


def write_settled_startup(folder):
    time = np.linspace(0, 200e-9, 401)
    supply = 1.2 * np.clip(time / 100e-9, 0, 1)
    common = 0.6 - 0.4 * np.clip((150e-9 - time) / 10e-9, 0, 1)
    write_wrdata(folder / "startup.txt", {"time": time, "vsupply": supply, "cmi": common, "cmq": common})
    write_wrdata(folder / "startup_lo.txt", lo_columns(120e-9))


def module(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "ovamix.bench", *arguments],
        cwd=root,
        env=environment,
        capture_output=True,
        text=True,
    )


def test_module_reads_signoff_dir(tmp_path):
    write_settled_startup(tmp_path)
    result = module("startup", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1] == "settle_ns = 59.25"
    assert result.stdout.splitlines()[0].startswith("lo_start_ns = 120.0")


def test_module_folder_argument_wins(tmp_path):
    write_settled_startup(tmp_path)
    result = module("startup", str(tmp_path), folder=tmp_path / "elsewhere")
    assert result.returncode == 0, result.stderr


def test_module_without_folder_fails():
    result = module("startup")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_module_missing_file_fails(tmp_path):
    result = module("ota", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"ota: {tmp_path / 'ota.txt'}: missing"]


@pytest.mark.parametrize("arguments", [[], ["model"], ["sync", "a", "b"]])
def test_unknown_bench_fails(arguments, capsys):
    assert bench.main(arguments) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1


def test_non_finite_figure_fails(monkeypatch, capsys):
    monkeypatch.setitem(bench.benches, "startup", lambda folder: ({"settle_ns": float("nan")}, []))
    assert bench.main(["startup", "."]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "settle_ns is nan" in output.err


@pytest.mark.parametrize("value, text", [(-2.3141234, "-2.31412"), (0.0000123456, "0.0000123456"), (60.0, "60")])
def test_plain_number(value, text):
    assert bench.plain(value) == text
    assert float(bench.plain(value)) == pytest.approx(value, rel=1e-5)
