#!/usr/bin/env python3
# ==============================================================================
# behavioural_loop.py           Continuous-time loop against the transistor bits
# ==============================================================================

import argparse
import os
import re
import sys

import numpy as np

import measure
from measure import MeasureError

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# ------------------------------------------------------------------------------
# Kit values at typical
# ------------------------------------------------------------------------------
# rsil: 7 ohm/sq on the width plus 0.02 um, and 4.5 ohm um at each end.
# cap_cmim: 1.5 fF/um2 and 0.04 fF/um of edge. Both agree with an ngspice
# operating point and AC run of the kit's typical models to 0.1%.
RSIL_SHEET = 7.0
RSIL_WIDTH_GAIN = 0.02e-6
RSIL_END = 4.5e-6
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-12


def rsil_ohm(width, length):
    return RSIL_SHEET * length / (width + RSIL_WIDTH_GAIN) + 2 * RSIL_END / width


def cmim_farad(width, length):
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------

def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise MeasureError(f"unreadable value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    unit = match[2].lower()
    if unit not in scale:
        raise MeasureError(f"unknown unit in {text}")
    return float(match[1]) * scale[unit]


def instance(path, name):
    """Nodes, cell and parameters of one instance line of a SPICE file."""
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").split("\n")
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name.lower():
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            return nodes[:-1], nodes[-1].lower(), params
    raise MeasureError(f"no instance {name} in {path}")


def resistor(path, name):
    _, cell, params = instance(path, name)
    if cell != "rsil" or params.get("b", "0") != "0":
        raise MeasureError(f"{name} in {path} is not a plain rsil")
    return rsil_ohm(si(params["w"]), si(params["l"]))


def bank_unit(path, slow=False):
    """Capacitance of one unit of cap_bank between A and B, in the fast range
    (A to B only) or the slow range (A to B and A to EXT)."""
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt cap_bank .*?^\.ends", text)
    if not body:
        raise MeasureError(f"no cap_bank in {path}")
    total = 0.0
    for line in body[0].split("\n"):
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        nodes = {words[1].upper(), words[2].upper()}
        params = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if params.get("m", "1").strip("{}").lower() != "units":
            raise MeasureError(f"{words[0]} in {path} does not scale with units")
        if nodes == {"A", "B"} or slow and nodes == {"A", "EXT"}:
            total += cmim_farad(si(params["w"]), si(params["l"]))
    if total == 0:
        raise MeasureError(f"no unit capacitor between A and B in {path}")
    return total


def bank(path, name, unit):
    _, cell, params = instance(path, name)
    if cell != "cap_bank":
        raise MeasureError(f"{name} in {path} is not a cap_bank")
    return int(params["units"]) * unit


def components(root=ROOT, slow=False):
    first = os.path.join(root, "spice", "integrator1.spice")
    second = os.path.join(root, "spice", "integrator2.spice")
    unit = bank_unit(os.path.join(root, "build", "xschem", "cap_bank.spice"), slow)
    values = {"rin": resistor(first, "xrinp"), "rd1": resistor(first, "xrdp"), "c1": bank(first, "xc1p", unit),
              "r12": resistor(second, "xr12p"), "rd2": resistor(second, "xrdp"),
              "c2": bank(second, "xc2p", unit), "c0": bank(second, "xc0p", unit)}
    for pair in (("xrinp", "xrinn"), ("xrdp", "xrdn"), ("xc1p", "xc1n")):
        if instance(first, pair[0])[1:] != instance(first, pair[1])[1:]:
            raise MeasureError(f"{pair[0]} and {pair[1]} differ in {first}")
    for pair in (("xr12p", "xr12n"), ("xrdp", "xrdn"), ("xc2p", "xc2n"), ("xc0p", "xc0n")):
        if instance(second, pair[0])[1:] != instance(second, pair[1])[1:]:
            raise MeasureError(f"{pair[0]} and {pair[1]} differ in {second}")
    return values


def coefficients(values, period):
    """Rates per clock period of each path, and the direct path C0/C2."""
    return {"in": period / (values["rin"] * values["c1"]), "d1": period / (values["rd1"] * values["c1"]),
            "12": period / (values["r12"] * values["c2"]), "d2": period / (values["rd2"] * values["c2"]),
            "k": values["c0"] / values["c2"]}


def loop_coefficients(rates):
    """r1, r2 and k0 of the loop filter, with integrator 2 scaled by six."""
    return {"r1": 6 * rates["d2"], "r2": 6 * rates["d1"] * rates["12"], "k0": 6 * rates["k"]}


def ideal_rates():
    """The planned loop: a1 = 0.2, r1 = 1, r2 = 0.4, k0 = 0.65."""
    return {"in": 0.2, "d1": 0.2, "12": 0.4 / (6 * 0.2), "d2": 1 / 6, "k": 0.65 / 6}


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
# x1 and x2 are the differential outputs (V), u the differential input (V) and
# vref the DAC step (VREFP - VREFN). A decision y = +1 (bit 1) pulls both
# integrators down; C0 moves x2 by -k vref dy on every DAC edge.

def advance(state, rates, u, vref, y, span):
    """Exact solution over span clock periods with the DAC at y."""
    x1, x2 = state
    slope1 = rates["in"] * u - rates["d1"] * vref * y
    x2 = x2 + (rates["12"] * x1 - rates["d2"] * vref * y) * span + rates["12"] * slope1 * span ** 2 / 2
    return x1 + slope1 * span, x2


def advance_stepped(state, rates, u, vref, y, span, steps):
    """The same with a fixed Euler step, as a check of the exact solution."""
    x1, x2 = state
    h = span / steps
    for _ in range(steps):
        x1, x2 = x1 + (rates["in"] * u - rates["d1"] * vref * y) * h, x2 + (rates["12"] * x1 - rates["d2"] * vref * y) * h
    return x1, x2


def run(rates, u, vref, cycles, alpha=0.5, state=(0.0, 0.0), y_static=-1, steps=0):
    """Decisions at the sampling instants 0 .. cycles-1. The DAC holds y_static
    until alpha, and each decision drives it from alpha to alpha + 1 after its
    instant. Returns the decisions (+1/-1) and x2 at each instant."""
    if not 0 <= alpha < 1:
        raise MeasureError("the DAC edge must fall within the cycle after its sample")
    step = (lambda s, y, span: advance_stepped(s, rates, u, vref, y, span, steps)) if steps else \
        (lambda s, y, span: advance(s, rates, u, vref, y, span))
    decisions, samples = [], []
    dac = y_static
    for _ in range(cycles):
        samples.append(state[1])
        decision = 1 if state[1] > 0 else -1
        decisions.append(decision)
        state = step(state, dac, alpha)
        state = (state[0], state[1] - rates["k"] * vref * (decision - dac))
        dac = decision
        state = step(state, dac, 1 - alpha)
    return np.array(decisions), np.array(samples)


def impulse_response(rates, vref, cycles, alpha=0.5):
    """x2 at the instants 1 .. cycles after one DAC pulse of y = +1 from alpha to
    alpha + 1, with no input. The loop filter L(z) is -6/vref times this."""
    state, samples = (0.0, 0.0), []
    levels = [0, 1] + [0] * cycles
    for n in range(cycles + 1):
        state = advance(state, rates, 0.0, vref, levels[n], alpha)
        state = (state[0], state[1] - rates["k"] * vref * (levels[n + 1] - levels[n]))
        state = advance(state, rates, 0.0, vref, levels[n + 1], 1 - alpha)
        samples.append(state[1])
    return np.array(samples[:cycles])


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def transistor_start(folder, count, start=0):
    """Bits of a loop run from the sampling edge start cycles after the reset
    ends, the DAC delay of the retimed bit after each sampling edge (as a
    fraction of the period), the integrator state and DAC level at that edge,
    and for every compared cycle the step of integrator1's output with the DAC
    levels before and after the DAC edge."""
    waves = measure.read_wrdata(os.path.join(folder, "loop.dat"))
    params = measure.read_params(os.path.join(folder, "params.txt"))
    time = measure.column(waves, "time")
    threshold = 0.5 * params["vddd"]
    edges = measure.rising_edges(time, measure.column(waves, "clk"))
    period = float(np.median(np.diff(edges)))

    release = measure.release_edge(time, edges, measure.column(waves, "intrst"), threshold, params["supply_ramp"])
    index = int(np.argmin(np.abs(edges - release)))
    at = edges + 0.25 * period
    at = at[at < time[-1]]
    valid = measure.sample(time, measure.column(waves, "bsvalid"), at) > threshold
    first = measure.loop_window(at, valid, 0, count + start)
    if first != index + 1:
        raise MeasureError(f"bs_valid rises {first - index} cycles after the reset ends, 1 expected")
    if index + start + count >= len(edges):
        raise MeasureError("the run ends before the compared cycles")
    # BS after edge k + 1 holds the decision taken on edge k
    bits = (measure.sample(time, measure.column(waves, "bs"), at[first + start:first + start + count]) > threshold).astype(int)

    # Delay of the retimed bit from the sampling edge, over the compared cycles
    bit = measure.column(waves, "bit")
    span = edges[index + start:index + start + count + 1]
    moves = measure.crossings(time, bit, threshold)
    moves = moves[(moves > span[0]) & (moves < span[-1])]
    if len(moves) == 0:
        raise MeasureError("the DAC does not move in the compared cycles")
    before = edges[np.searchsorted(edges, moves) - 1]
    alpha = float(np.median(moves - before)) / period

    # DAC levels before and after each cycle's edge, and integrator1's steps
    x1 = measure.sample(time, measure.column(waves, "o1p") - measure.column(waves, "o1n"), span)
    x2 = measure.sample(time, measure.column(waves, "o2p") - measure.column(waves, "o2n"), span[0])
    level = lambda when: np.where(measure.sample(time, bit, when) > threshold, 1, -1)
    previous, following = level(span[:-1] + 0.25 * period), level(span[:-1] + 0.9 * period)
    return {"bits": bits, "alpha": alpha, "state": (float(x1[0]), float(x2)), "y_static": int(previous[0]),
            "steps": np.diff(x1), "previous": previous, "following": following,
            "target": params["target"], "period": period}


def dac_delay(steps, previous, following, vref):
    """Delay of the DAC edge after the sampling edge, as a fraction of the
    period, that integrator1's output shows. Each step is the input's share
    less b vref (alpha y_previous + (1 - alpha) y_following), fitted over the
    cycles; alpha is defined only where some cycles keep the DAC level and
    some change it."""
    steps, previous, following = (np.asarray(value, dtype=float) for value in (steps, previous, following))
    if not (steps.size == previous.size == following.size) or steps.size < 4:
        raise MeasureError("at least four cycles with DAC levels are needed")
    if not np.all(np.isin(previous, (-1, 1)) & np.isin(following, (-1, 1))):
        raise MeasureError("DAC levels must be -1 or +1")
    changes = previous != following
    if changes.sum() < 2 or (~changes).sum() < 2:
        raise MeasureError("the DAC delay needs cycles that keep the DAC level and cycles that change it")
    rows = np.column_stack([np.ones_like(steps), -vref * following, -vref * (previous - following)])
    (share, rate, product), *_ = np.linalg.lstsq(rows, steps, rcond=None)
    if rate <= 0:
        raise MeasureError("integrator1 does not step against the DAC")
    return float(product / rate)


def agreement(model, transistor):
    """Number of equal bits and the index of the first difference (-1 if none)."""
    model, transistor = np.asarray(model), np.asarray(transistor)
    if model.shape != transistor.shape or model.size == 0:
        raise MeasureError("bit sequences of different or zero length")
    for bits in (model, transistor):
        if not np.all((bits == 0) | (bits == 1)):
            raise MeasureError("bits must be 0 or 1")
    differ = np.nonzero(model != transistor)[0]
    return int(model.size - differ.size), int(differ[0]) if differ.size else -1


def main(argv=None):
    parser = argparse.ArgumentParser(description="first bits of a loop run against the behavioural loop")
    parser.add_argument("--folder", required=True, help="run folder of loop_fast or loop_slow")
    parser.add_argument("--bits", type=int, default=32)
    parser.add_argument("--start", type=int, default=0,
                        help="sampling edge after the reset ends whose measured state starts the model")
    parser.add_argument("--vref", type=float, default=0.5, help="VREFP - VREFN of the bench (V)")
    parser.add_argument("--slow", action="store_true", help="capacitor banks of the slow range")
    parser.add_argument("--empty", action="store_true", help="start from zero, not the measured state")
    parser.add_argument("--logic-delay", action="store_true",
                        help="time the DAC by the retimed bit, not by integrator1's output")
    args = parser.parse_args(argv)
    try:
        if args.start < 0:
            raise MeasureError("the start edge cannot come before the reset ends")
        run_data = transistor_start(args.folder, args.bits, args.start)
        rates = coefficients(components(slow=args.slow), run_data["period"])
        delay = dac_delay(run_data["steps"], run_data["previous"], run_data["following"], args.vref)
        alpha = run_data["alpha"] if args.logic_delay else delay
        state = (0.0, 0.0) if args.empty else run_data["state"]
        decisions, samples = run(rates, run_data["target"] * args.vref, args.vref, args.bits,
                                 alpha, state, run_data["y_static"])
        model = (decisions > 0).astype(int)
        agree, first = agreement(model, run_data["bits"])
    except (MeasureError, KeyError, OSError) as error:
        print(f"behavioural_loop: {error}", file=sys.stderr)
        return 1
    for name, value in loop_coefficients(rates).items():
        print(f"{name} = {value:.4f}")
    print(f"a1 = {rates['in']:.4f}")
    print(f"alpha_bit = {run_data['alpha']:.4f}")
    print(f"alpha_dac = {delay:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"start_edge = {args.start}")
    print(f"start_x1_mv = {state[0] * 1e3:.3f}")
    print(f"start_x2_mv = {state[1] * 1e3:.3f}")
    print(f"static_dac = {run_data['y_static']}")
    print(f"model_bits = {''.join(map(str, model))}")
    print(f"transistor_bits = {''.join(map(str, run_data['bits']))}")
    print(f"bits_agree = {agree}")
    print(f"bits_compared = {args.bits}")
    print(f"first_difference = {first}")
    if first >= 0:
        # how close the model's decision was there
        print(f"model_x2_at_difference_mv = {samples[first] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
