# ==============================================================================
# test_blocks.py                Readings of the model's block benches
# ==============================================================================

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
PERIOD = 1 / 12.8e6


# ------------------------------------------------------------------------------
# Comparator threshold from a ramp
# ------------------------------------------------------------------------------

def ramp_run(offset, amplitude=8e-3, cycles=24):
    """Clock, decision and input of the ramp run for a comparator whose
    threshold is offset (V). The input steps 2 ns after each falling edge."""
    start = 10 * PERIOD
    turn, stop = start + cycles * PERIOD, start + 2 * cycles * PERIOD
    time = np.arange(0, stop + PERIOD, PERIOD / 200)
    clk = ((time % PERIOD) >= 0.5 * PERIOD).astype(float) * 1.2
    cycle_start = np.floor((time - 2e-9) / PERIOD) * PERIOD + 2e-9
    ramp = np.interp(cycle_start, [start, turn, stop], [-amplitude, amplitude, -amplitude])
    edges = np.arange(0.5 * PERIOD, stop + PERIOD, PERIOD)
    decision = np.zeros_like(time)
    for edge in edges:
        value = np.interp(edge, time, ramp) > offset
        decision[time >= edge + 1e-9] = 1.2 * value
    waves = {"time": time, "clk": clk, "q": decision, "o2p": 0.55 + ramp / 2, "o2n": 0.55 - ramp / 2}
    params = {"clock": PERIOD, "ramp_start": start, "ramp_turn": turn, "ramp_stop": stop}
    return waves, params


@pytest.mark.parametrize("offset", [3e-3, -1.7e-3, 0.0])
def test_comparator_offset_from_ramp(offset):
    waves, params = ramp_run(offset)
    found, hysteresis = blocks.comparator_offset(waves, params)
    step = 2 * 8e-3 / 24
    assert found == pytest.approx(offset, abs=0.5 * step)
    assert abs(hysteresis) <= 2 * step


def test_offset_outside_ramp_fails():
    waves, params = ramp_run(20e-3)
    with pytest.raises(blocks.BlockError):
        blocks.comparator_offset(waves, params)


# ------------------------------------------------------------------------------
# Value files and element sizes
# ------------------------------------------------------------------------------

def test_read_pairs(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("r_rin 39998.8\nc_c1 9.78E-12\n")
    assert blocks.read_pairs(good) == {"r_rin": 39998.8, "c_c1": 9.78e-12}


@pytest.mark.parametrize("text", ["r_rin\n", "r_rin abc\n", "r_rin 1 2\n", "r_rin nan\n"])
def test_read_pairs_rejects_garbled(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.read_pairs(bad)


def test_geometry_of_the_netlists():
    sizes = blocks.geometry(ROOT)
    assert sizes["units_c1"] == "15" and sizes["units_c2"] == "18" and sizes["units_c0"] == "2"
    assert sizes["l_rin"] == "2970u" and sizes["l_r12"] == "1485u"


def test_geometry_sides_must_match(tmp_path):
    shutil.copytree(os.path.join(ROOT, "spice"), tmp_path / "spice")
    path = tmp_path / "spice" / "integrator2.spice"
    text = path.read_text().replace("xc0n  c0n SUMN RANGE RANGEB VDDA VSSA cap_bank units=2",
                                    "xc0n  c0n SUMN RANGE RANGEB VDDA VSSA cap_bank units=3")
    path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.geometry(str(tmp_path))


def test_deck_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.deck_text(os.path.join(ROOT, "benches", "model", "noise.sp"))


def test_offsets_are_read_to_a_microvolt():
    assert blocks.resolved(2.5e-14) == 0.0
    assert blocks.resolved(-2.5e-14) == 0.0
    assert blocks.resolved(1.23456e-3) == pytest.approx(1.235e-3)


def test_cosim_file_is_linked_in_lower_case(tmp_path):
    target = tmp_path / "Build" / "Logic.vvp"
    target.parent.mkdir()
    target.write_text("x")
    run = tmp_path / "run"
    run.mkdir()
    text = blocks.cosim_links(str(run), f'.model m d_cosim simulation="ivlng" sim_args=["{target}"] delay=2e-10')
    assert 'sim_args=["./cosim0"]' in text
    assert os.path.realpath(run / "cosim0") == str(target)
    with pytest.raises(blocks.BlockError):
        blocks.cosim_links(str(run), 'sim_args=["/no/such/file.vvp"]')


def test_deck_parameter_is_set_once(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = os.path.join(ROOT, "benches", "model", "comparator.sp")
    text = blocks.deck_text(deck, params={"ramp_cycles": 8})
    assert ".param ramp_cycles = 8" in text and ".param ramp_cycles = 24" not in text
    with pytest.raises(blocks.BlockError):
        blocks.deck_text(deck, params={"no_such_param": 1})
