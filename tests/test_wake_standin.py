import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

import spice_run

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("wake_standin", ROOT / "benches" / "wake_standin.py")
wake = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake)


def complete():
    return {"margin_mv": 100.0, "vbc_v": 0.535, "array_ua": 679.85, "gm_master_us": 4128.6,
            "vbp_pd_mv": 0.14, "kick_mv": 92.8, "peak_ua": 2493.4, "t_wake_ns": 1508.0}


def log(folder, values):
    """A run.log as ngspice writes it, with a measure line and a line of an earlier plot among the figures."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.log"
    lines = ["vbp_lowest          =  5.267300e-01 at=  3.176674e-07", "op9.vbp_op = 6.1954e-01"]
    path.write_text("\n".join(lines + [f"{name} = {value}" for name, value in values.items()]) + "\n")
    return path


# Reader

def test_read_takes_every_figure(tmp_path):
    found = wake.read(log(tmp_path, complete()))
    assert found == complete()


def test_read_refuses_a_missing_wake_time(tmp_path):
    """The deck leaves t_wake_ns out when the current has not settled."""
    values = complete()
    del values["t_wake_ns"]
    with pytest.raises(wake.WakeFailed, match="t_wake_ns"):
        wake.read(log(tmp_path, values))


@pytest.mark.parametrize("word", ["abc", "nan", "inf", "failed", ""])
def test_read_refuses_a_garbled_value(tmp_path, word):
    values = complete()
    values["kick_mv"] = word
    with pytest.raises(wake.WakeFailed):
        wake.read(log(tmp_path, values))


def test_read_refuses_a_figure_printed_twice(tmp_path):
    path = log(tmp_path, complete())
    path.write_text(path.read_text() + "peak_ua            =  2.493368e+03 at=  3.1e-07\n")
    with pytest.raises(wake.WakeFailed, match="twice"):
        wake.read(path)


def test_read_refuses_an_unsettled_servo(tmp_path):
    values = complete()
    values["margin_mv"] = 101.5
    with pytest.raises(wake.WakeFailed, match="margin"):
        wake.read(log(tmp_path, values))


# One run through a stand-in signoff

def fake_signoff(monkeypatch, returncode=0, folders=("tt_ls_11.25_nmaster_360.0_ws_15.0",)):
    def fake(words, **_):
        out = Path(words[words.index("--out") + 1])
        for folder in folders:
            log(out / "spec" / "wake_standin" / folder, complete())
        return subprocess.CompletedProcess(words, returncode, "", "")
    monkeypatch.setattr(wake.subprocess, "run", fake)


def test_sweep_reads_its_one_log(tmp_path, monkeypatch):
    fake_signoff(monkeypatch)
    assert wake.sweep(["tt"], 15, 11.25, 360, tmp_path, 1)["tt"]["t_wake_ns"] == 1508.0


def test_sweep_refuses_a_failed_exit(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, returncode=1)
    with pytest.raises(wake.WakeFailed, match="exited with 1"):
        wake.sweep(["tt"], 15, 11.25, 360, tmp_path, 1)


def test_sweep_refuses_a_missing_log(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, folders=("ss_cold_ls_11.25_nmaster_360.0_ws_15.0",))
    with pytest.raises(wake.WakeFailed, match="names no corner"):
        wake.sweep(["tt"], 15, 11.25, 360, tmp_path, 1)


def test_sweep_tells_the_corners_apart(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, folders=("ss_cold_n", "ss_hot_n", "tt_n"))
    assert set(wake.sweep(["ss_cold", "ss_hot", "tt"], 15, 11.25, 360, tmp_path, 3)) == {"ss_cold", "ss_hot", "tt"}


# Choice of the master

def results(wakes):
    """{(corner, nmaster): figures} with the given wake times in ns."""
    return {key: {"t_wake_ns": value} for key, value in wakes.items()}


def test_smallest_master_takes_one_at_the_limit():
    assert wake.smallest_master(results({("tt", 360): 2000.0, ("ss_cold", 360): 1990.0}), 2000) == 360


def test_smallest_master_refuses_one_just_past_the_limit():
    with pytest.raises(wake.WakeFailed, match="no master"):
        wake.smallest_master(results({("tt", 360): 2000.001, ("ss_cold", 360): 1990.0}), 2000)


@pytest.mark.parametrize("first, second", [(1900.0, 2100.0), (2100.0, 1900.0)])
def test_smallest_master_needs_every_corner(first, second):
    wakes = {("tt", 300): first, ("ss_cold", 300): second, ("tt", 360): 1500.0, ("ss_cold", 360): 1600.0}
    assert wake.smallest_master(results(wakes), 2000) == 360


@pytest.mark.parametrize("order", [[240, 300, 360], [360, 300, 240]])
def test_smallest_master_takes_the_smallest_that_meets(order):
    times = {240: 2400.0, 300: 1900.0, 360: 1500.0}
    wakes = {(corner, nmaster): times[nmaster] for nmaster in order for corner in ("tt", "ff_cold")}
    assert wake.smallest_master(results(wakes), 2000) == 300


def test_smallest_master_refuses_a_missing_corner():
    with pytest.raises(wake.WakeFailed, match="ss_cold"):
        wake.smallest_master(results({("tt", 300): 1500.0, ("tt", 360): 1400.0, ("ss_cold", 360): 1450.0}), 2000)


def test_smallest_master_refuses_a_missing_figure():
    found = results({("tt", 360): 1500.0, ("ss_cold", 360): 1450.0})
    del found["ss_cold", 360]["t_wake_ns"]
    with pytest.raises(wake.WakeFailed, match="no wake time"):
        wake.smallest_master(found, 2000)


# The deck on the kit's tt models

def deck(tmp_path, nmaster):
    cell = (ROOT / "views" / "unit_source.spice").read_text()
    return spice_run.run(tmp_path, "wake_standin", cell, models=True,
                         changes=[(".param ws=4 ls=3 nmaster=32", f".param ws=4 ls=3 nmaster={nmaster}")])


def test_deck_wakes_the_first_unit_as_design_review_r6_did(tmp_path):
    """R6 woke the first unit on a 32-unit master in 0.93 to 1.03 us over tt, ss and ff."""
    text = deck(tmp_path, 32)
    assert 930 <= spice_run.figure(text, "t_wake_ns") <= 1030
    assert 80 <= spice_run.figure(text, "kick_mv") <= 115


def test_deck_prints_no_wake_time_where_the_current_has_not_settled(tmp_path):
    """A 4-unit master has a VBP time constant near 1 us, so the array is still off by more than 0.1 % at the end."""
    text = deck(tmp_path, 4)
    assert math.isnan(spice_run.figure(text, "t_wake_ns"))
    assert "has not settled" in text
