# ==============================================================================
# test_behavioural_loop.py      Known-answer tests of the behavioural loop
# ==============================================================================

import os

import numpy as np
import pytest

import behavioural_loop as loop
from measure import MeasureError

from test_loop import PERIOD, write_case


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def test_impulse_response_is_the_planned_filter():
    # L(z) = 0.4/(z-1)^2 + 1/(z-1) + 0.2/z: 1.2, 1.4, 1.8, 2.2, ...
    samples = loop.impulse_response(loop.ideal_rates(), 0.5, 6)
    assert np.allclose(-6 / 0.5 * samples, [1.2, 1.4, 1.8, 2.2, 2.6, 3.0], atol=1e-12)


def test_impulse_response_follows_the_delay():
    # pulse from 0.6 to 1.6: k0 + r1 (1 - a) + r2 (1 - a)^2 / 2, then
    # r1 + r2 (n - a - 1/2) from the second sample on
    r1, r2, k0, alpha = 1.0, 0.4, 0.65, 0.6
    exact = -6 * loop.impulse_response(loop.ideal_rates(), 1.0, 3, alpha=alpha)
    assert exact[0] == pytest.approx(k0 + r1 * (1 - alpha) + r2 * (1 - alpha) ** 2 / 2, abs=1e-12)
    assert exact[1] == pytest.approx(r1 + r2 * (1.5 - alpha), abs=1e-12)
    assert exact[2] == pytest.approx(r1 + r2 * (2.5 - alpha), abs=1e-12)


def test_exact_and_stepped_solutions_agree():
    rates = loop.ideal_rates()
    exact = loop.advance((0.03, -0.02), rates, 0.25, 0.5, 1, 0.7)
    stepped = loop.advance_stepped((0.03, -0.02), rates, 0.25, 0.5, 1, 0.7, 20000)
    assert np.allclose(exact, stepped, atol=1e-5)


def test_coefficients_of_the_planned_values():
    period = 78.125e-9
    values = {"rin": 40e3, "rd1": 40e3, "c1": 9.765625e-12, "r12": 20e3, "rd2": 40e3,
              "c2": 11.71875e-12, "c0": 1.269531e-12}
    rates = loop.coefficients(values, period)
    assert rates["in"] == pytest.approx(0.2, rel=1e-6)
    built = loop.loop_coefficients(rates)
    assert built["r1"] == pytest.approx(1.0, rel=1e-6)
    assert built["r2"] == pytest.approx(0.4, rel=1e-6)
    assert built["k0"] == pytest.approx(0.65, rel=1e-5)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def test_ideal_loop_average_at_half_scale():
    decisions, samples = loop.run(loop.ideal_rates(), 0.25, 0.5, 4096)
    assert np.mean(decisions) == pytest.approx(0.5, abs=2 / 4096 + 1e-3)
    assert np.max(np.abs(samples)) < 0.5


def test_swapped_feedback_sign_is_caught():
    rates = loop.ideal_rates()
    swapped = dict(rates, d1=-rates["d1"], d2=-rates["d2"], k=-rates["k"])
    decisions, samples = loop.run(swapped, 0.25, 0.5, 256)
    assert abs(np.mean(decisions) - 0.5) > 0.1
    assert np.max(np.abs(samples)) > 5


def test_swapped_input_sign_gives_the_other_average():
    decisions, _ = loop.run(loop.ideal_rates(), -0.25, 0.5, 4096)
    assert np.mean(decisions) == pytest.approx(-0.5, abs=2 / 4096 + 1e-3)


def test_alpha_outside_the_cycle_fails():
    with pytest.raises(MeasureError):
        loop.run(loop.ideal_rates(), 0.25, 0.5, 8, alpha=1.2)


# ------------------------------------------------------------------------------
# Netlists and agreement
# ------------------------------------------------------------------------------

def test_kit_values():
    # an ngspice operating point of the typical kit models gives 39998.8 ohm
    # and 652.3 fF
    assert loop.rsil_ohm(0.5e-6, 2970e-6) == pytest.approx(39998.8, rel=1e-4)
    assert loop.rsil_ohm(0.5e-6, 1485e-6) == pytest.approx(20008.4, rel=1e-4)
    assert loop.cmim_farad(20.8e-6, 20.8e-6) == pytest.approx(652.288e-15, rel=1e-4)


def test_components_from_netlists(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "spice" / "integrator1.spice").write_text(
        "xrinp a b c rsil w=0.5u l=2970u b=0\nxrinn a b c rsil w=0.5u l=2970u b=0\n"
        "xrdp a b c rsil w=0.5u l=2970u b=0\nxrdn a b c rsil w=0.5u l=2970u b=0\n"
        "xc1p a b c d e f cap_bank units=15\nxc1n a b c d e f cap_bank units=15\n")
    (tmp_path / "spice" / "integrator2.spice").write_text(
        "xr12p a b c rsil w=0.5u l=1485u b=0\nxr12n a b c rsil w=0.5u l=1485u b=0\n"
        "xrdp a b c rsil w=0.5u l=2970u b=0\nxrdn a b c rsil w=0.5u l=2970u b=0\n"
        "xc2p a b c d e f cap_bank units=18\nxc2n a b c d e f cap_bank units=18\n"
        "xc0p a b c d e f cap_bank units=2\nxc0n a b c d e f cap_bank units=2\n")
    (tmp_path / "build" / "xschem" / "cap_bank.spice").write_text(
        ".subckt cap_bank A B RANGE RANGEB VDDA VSSA units=1\n"
        "XC0 B A cap_cmim w=20.8u l=20.8u m={units}\n"
        "XC1 EXT A cap_cmim w=20.8u l=20.8u m={units}\n.ends\n")
    values = loop.components(str(tmp_path))
    assert values["c1"] == pytest.approx(15 * 652.288e-15, rel=1e-4)
    assert values["c0"] == pytest.approx(2 * 652.288e-15, rel=1e-4)
    assert values["r12"] == pytest.approx(20008.4, rel=1e-4)
    assert loop.components(str(tmp_path), slow=True)["c2"] == pytest.approx(36 * 652.288e-15, rel=1e-4)

    # unequal sides must fail
    text = (tmp_path / "spice" / "integrator2.spice").read_text()
    (tmp_path / "spice" / "integrator2.spice").write_text(text.replace("xc0n a b c d e f cap_bank units=2",
                                                                      "xc0n a b c d e f cap_bank units=3"))
    with pytest.raises(MeasureError):
        loop.components(str(tmp_path))


def test_agreement_counts():
    assert loop.agreement([1, 0, 1, 1], [1, 0, 1, 1]) == (4, -1)
    assert loop.agreement([1, 0, 1, 1], [1, 1, 1, 0]) == (2, 1)
    with pytest.raises(MeasureError):
        loop.agreement([1, 0], [1, 0, 1])
    with pytest.raises(MeasureError):
        loop.agreement([1, 2], [1, 0])


def test_transistor_start_from_a_run(tmp_path):
    # the synthetic run toggles the DAC 0.4 ns after each falling edge, which is
    # half a period and 0.4 ns after the sampling edge
    write_case(str(tmp_path), reset_levels=(0.012, -0.007), cycles=8)
    start = loop.transistor_start(str(tmp_path), 8)
    assert start["alpha"] == pytest.approx(0.5 + 0.4e-9 / PERIOD, abs=1e-3)
    assert start["state"][0] == pytest.approx(0.012, abs=1e-6)
    assert start["state"][1] == pytest.approx(-0.007, abs=1e-6)
    assert start["y_static"] == -1
    assert len(start["bits"]) == 8


def test_transistor_start_at_a_later_edge(tmp_path):
    release = write_case(str(tmp_path), reset_levels=(0.012, -0.007), cycles=8)
    start = loop.transistor_start(str(tmp_path), 6, start=2)
    # two periods after the reset ends the free outputs sit at their crest
    assert start["state"][0] == pytest.approx(0.1, abs=1e-4)
    assert start["state"][1] == pytest.approx(0.1, abs=1e-4)
    assert len(start["bits"]) == 6 and len(start["steps"]) == 6
    # the synthetic DAC toggles in every cycle after the first
    assert list(start["previous"] != start["following"]) == [True] * 6
    assert release > 0


def dac_steps(alpha, rate=0.2, share=0.05, vref=0.5, seed=3):
    levels = np.where(np.random.default_rng(seed).random(41) > 0.4, 1, -1)
    previous, following = levels[:-1], levels[1:]
    steps = share - rate * vref * (alpha * previous + (1 - alpha) * following)
    return steps, previous, following


def test_dac_delay_known_answer():
    steps, previous, following = dac_steps(0.57)
    assert loop.dac_delay(steps, previous, following, 0.5) == pytest.approx(0.57, abs=1e-9)
    # levels read the wrong way round give the complement
    assert loop.dac_delay(steps, following, previous, 0.5) == pytest.approx(0.43, abs=1e-9)


def test_dac_delay_needs_held_and_changed_levels():
    steps, previous, _ = dac_steps(0.57)
    with pytest.raises(MeasureError):
        loop.dac_delay(steps, previous, -previous, 0.5)
    with pytest.raises(MeasureError):
        loop.dac_delay(steps, previous, previous, 0.5)


def test_dac_delay_rejects_garbled_input():
    steps, previous, following = dac_steps(0.57)
    with pytest.raises(MeasureError):
        loop.dac_delay(steps, previous * 0.5, following, 0.5)
    with pytest.raises(MeasureError):
        loop.dac_delay(steps[:-1], previous, following, 0.5)
    with pytest.raises(MeasureError):
        loop.dac_delay(-steps, previous, following, 0.5)


def test_missing_run_fails(tmp_path):
    assert loop.main(["--folder", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    cases = os.path.join(os.path.dirname(__file__), "cases")
    with open(os.path.join(cases, "garbled.dat")) as handle:
        (tmp_path / "loop.dat").write_text(handle.read())
    (tmp_path / "params.txt").write_text("vddd 1.2\nvcm 0.55\ntarget 0.5\ncycles 8\npreroll 0\nsupply_ramp 1e-7\n")
    assert loop.main(["--folder", str(tmp_path)]) == 1
