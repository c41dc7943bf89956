import numpy as np
import pytest

from ovamix import skew
from ovamix.waveform import MeasurementError, write_wrdata

cells = """
.subckt driver in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends driver

.subckt divider ckp ckn i ib q qb vdd vss
xbuffer ckp i vdd vss driver
xn ib ckn vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=2
.ends divider

.subckt pulse start stop out vdd vss
xn out start vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends pulse

.subckt shaper i ib q qb lo0 lo90 lo180 lo270 vdd vss
xdi i di vdd vss driver
xg0 di qb lo0 vdd vss pulse
xg90 q di lo90 vdd vss pulse
xg180 ib q lo180 vdd vss pulse
xg270 qb ib lo270 vdd vss pulse
.ends shaper

.subckt switchquad rfp rfn lo0 lo90 lo180 lo270 hip hin hqp hqn vss
xm0 rfp lo0 hip vss sg13_lv_nmos w=4u l=0.13u ng=2
xm90 rfp lo90 hqn vss sg13_lv_nmos w=4u l=0.13u ng=2
xm180 rfp lo180 hin vss sg13_lv_nmos w=4u l=0.13u ng=2
xm270 rfp lo270 hqp vss sg13_lv_nmos w=4u l=0.13u ng=2
xc hip hin cap_cmim w=36.5u l=36.5u
.ends switchquad

.subckt mixcore i ib q qb rfp rfn hip hin hqp hqn vdd vss
xshaper i ib q qb lo0 lo90 lo180 lo270 vdd vss shaper
xswitchquad rfp rfn lo0 lo90 lo180 lo270 hip hin hqp hqn vss switchquad
.ends mixcore
"""


@pytest.fixture
def hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cells)
    return skew.Hierarchy(skew.read_library(path), skew.top_instances())


def test_blocks_follow_the_outermost_subcircuit(hierarchy):
    # the divider's own buffer is a driver cell, and counts as divider
    assert hierarchy.counts == {"divider": 3, "driver": 2, "pulse": 4, "switch": 4, None: 0}
    assert ("driver", "divider") in hierarchy.names
    assert ("driver", "driver") in hierarchy.names


def test_switch_gates_reach_the_phases(hierarchy):
    gates = sorted(switch.phase for switch in hierarchy.switches)
    assert gates == ["xcore.lo0", "xcore.lo180", "xcore.lo270", "xcore.lo90"]
    assert hierarchy.switches[0].device == "@n.xcore.xswitchquad.xm0.nsg13_lv_nmos[ids]"


def test_devices_outside_the_block_lose_mismatch_but_keep_their_draws(hierarchy):
    text = hierarchy.netlist("pulse")
    lines = [line for line in text.splitlines() if line]
    off = [line for line in lines if "mm_ok=0" in line]
    draws = [line for line in lines if line.split()[0].endswith("_draws")]
    # every transistor reached outside pulse, once for each copy of its subcircuit
    assert len(off) == len(draws) == 9
    assert all(line.split()[1:5] == ["0", "0", "0", "0"] for line in draws)
    pulse = text.split(".subckt pulse_in_pulse")[1].split(".ends")[0]
    assert "mm_ok" not in pulse and "_draws" not in pulse


def test_all_keeps_every_mismatch(hierarchy):
    text = hierarchy.netlist("all")
    assert "mm_ok" not in text and "_draws" not in text
    assert ".subckt divider ckp ckn" in text and ".subckt mixcore i ib" in text


def test_missing_block_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cells.replace("pulse", "gate"))
    with pytest.raises(MeasurementError, match="pulse"):
        skew.run(tmp_path, path, tmp_path / "header.spice", 1.2)


period = 1 / skew.flo


def windows(offsets, stop=3.5e-9, step=0.5e-12):
    # lo pulses of 0.2 of a period, each switch current a half sine inside its window
    time = np.arange(0, stop, step)
    columns = {"time": time}
    for k, name in enumerate(skew.phases):
        start = np.mod(time - k * period / 4 - offsets.get(name, 0), period)
        inside = start < 0.2 * period
        columns[name] = np.where(inside, 1.2, 0.0)
        flow = np.where(inside, np.sin(np.pi * start / (0.2 * period)), 0.0)
        columns[f"switch{k}"] = 7e-5 * flow * (1 if k % 2 == 0 else -1)
    return columns


def measure(tmp_path, offsets):
    path = tmp_path / "skew_all.txt"
    write_wrdata(path, windows(offsets))
    hierarchy = type("Switches", (), {})()
    hierarchy.switches = [skew.Switch(f"switch{k}", f"xcore.{name}") for k, name in enumerate(skew.phases)]
    return skew.measure(path, hierarchy, 1.2)


def test_centred_windows_give_no_skew(tmp_path):
    value, spread, gap = measure(tmp_path, {})
    assert abs(value) < 1e-14
    assert spread < 1e-14
    assert gap == pytest.approx(0.05 * period, abs=1e-12)


def test_a_late_q_window_gives_half_its_delay(tmp_path):
    value, _, _ = measure(tmp_path, {"lo90": 2e-12})
    assert value == pytest.approx(1e-12, abs=0.02e-12)


def test_a_late_i_window_gives_negative_skew(tmp_path):
    value, _, _ = measure(tmp_path, {"lo180": 2e-12})
    assert value == pytest.approx(-1e-12, abs=0.02e-12)
