# ==============================================================================
# blocks.py                     Block benches behind the model's parameters
# ==============================================================================

import math
import os
import re
import shutil
import subprocess

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import sys  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FULL_SCALE = 0.5
# Offsets are read to 1 uV
RESOLUTION = 1e-6
VCM = 0.55
SWING = 0.31
FAST_CLOCK = 12.8e6
OSR = 128


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BlockError(f"missing {path}")
    return header, netlist


INCLUDE = re.compile(r"(?i)^\.include\s+\$ROOT/(\S+)\s*$")


def inline(path, top=True):
    """Deck text with every .include of a project file put in its place and
    $ROOT spelt out, as the sign-off run does for a deck. The built leaf
    netlists are dropped, because the cells come from the sign-off netlist."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    if top:
        lines = lines[1:]
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and match[1].startswith("build/xschem/"):
            continue
        if match:
            text.append(inline(os.path.join(ROOT, match[1]), top=False))
        else:
            text.append(line.replace("$ROOT", ROOT))
    return "\n".join(text)


def deck_text(path, control=None, params=None):
    """A bench deck with the corner's header and cells in front. With control,
    the deck's own .control section is replaced, so that only the runs the
    model needs are made; params sets the value of some of its .param lines."""
    header, netlist = environment()
    with open(path) as handle:
        title = handle.readline().rstrip("\n")
    text = inline(path)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name}\s*=.*$", f".param {name} = {value}", text)
        if count != 1:
            raise BlockError(f"{path} sets .param {name} {count} times, once expected")
    if control is not None:
        cut = re.search(r"(?im)^\.control\b", text)
        if not cut:
            raise BlockError(f"no .control section in {path}")
        text = text[:cut.start()] + control + "\n.end\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{text}"


SIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')


def cosim_links(folder, text):
    """ngspice lowers the case of a .model line, so each co-simulation file
    is linked into the run folder under a lower-case name, as the sign-off
    run does for a deck."""
    def link(match):
        target = match[1]
        if not os.path.isfile(target):
            raise BlockError(f"missing co-simulation file {target}")
        name = f"cosim{len(os.listdir(folder))}"
        os.symlink(target, os.path.join(folder, name))
        return f'sim_args=["./{name}"]'
    return SIM_ARGS.sub(link, text)


def ngspice(folder, name, text, minutes=20):
    """Run one deck in its own folder; a failed or timed-out run raises."""
    os.makedirs(folder, exist_ok=True)
    text = cosim_links(folder, text)
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = os.path.join(folder, f"{name}.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
    except FileNotFoundError:
        raise BlockError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name} ran past {minutes} minutes") from None
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 or re.search(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted)", output):
        raise BlockError(f"{name} failed, see {log}")
    return output


def statistics(output):
    """CPU time, time points and iterations that rusage printed, summed."""
    figures = {}
    for key, pattern in (("cpu_s", r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
                         ("points", r"Transient timepoints = ([0-9]+)"),
                         ("iterations", r"Total iterations = ([0-9]+)")):
        figures[key] = sum(float(value) for value in re.findall(pattern, output))
    return figures


def read_pairs(path):
    """The 'name value' lines that a deck echoed, read as the bench
    measurements read them, each value also finite."""
    try:
        values = measure.read_params(path)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise BlockError(f"{path}: {name} is not finite")
    return values


# ------------------------------------------------------------------------------
# Element sizes from the integrator netlists
# ------------------------------------------------------------------------------

def instance(path, name):
    """Cell and parameters of one instance line, read as the behavioural loop
    reads them."""
    import behavioural_loop
    try:
        return behavioural_loop.instance(path, name)[1:]
    except MeasureError as error:
        raise BlockError(str(error)) from None


def geometry(root=ROOT):
    """Width and length of each rsil and the units of each bank, from the
    integrator netlists; both sides of every pair must agree."""
    first = os.path.join(root, "spice", "integrator1.spice")
    second = os.path.join(root, "spice", "integrator2.spice")
    sizes = {}
    for key, path, pair, cell in (("rin", first, ("xrinp", "xrinn"), "rsil"), ("rd1", first, ("xrdp", "xrdn"), "rsil"),
                                  ("r12", second, ("xr12p", "xr12n"), "rsil"), ("rd2", second, ("xrdp", "xrdn"), "rsil"),
                                  ("c1", first, ("xc1p", "xc1n"), "cap_bank"), ("c2", second, ("xc2p", "xc2n"), "cap_bank"),
                                  ("c0", second, ("xc0p", "xc0n"), "cap_bank")):
        sides = [instance(path, name) for name in pair]
        if sides[0] != sides[1]:
            raise BlockError(f"{pair[0]} and {pair[1]} differ in {path}")
        found, params = sides[0]
        if found != cell:
            raise BlockError(f"{pair[0]} in {path} is {found}, not {cell}")
        if cell == "rsil":
            sizes[f"w_{key}"], sizes[f"l_{key}"] = params["w"], params["l"]
        else:
            sizes[f"units_{key}"] = params.get("units", "1")
    return sizes


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def noise_and_passives(folder):
    """Resistors and banks at the corner, and integrator1's input-referred
    noise over the fast band (V rms, from .noise)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "geometry.inc"), "w") as handle:
        handle.write("* Written by model/blocks.py from the integrator netlists\n")
        for key, value in geometry().items():
            handle.write(f".param {key} = {value}\n")
    output = ngspice(folder, "noise", deck_text(os.path.join(ROOT, "benches", "model", "noise.sp")))
    passives = read_pairs(os.path.join(folder, "passives.txt"))
    noise = read_pairs(os.path.join(folder, "noise.txt"))
    spectrum = measure.read_wrdata(os.path.join(folder, "noise_spectrum.dat"))
    noise["frequency"] = measure.column(spectrum, "frequency")
    noise["density"] = measure.column(spectrum, "inoise_spectrum")
    if noise["frequency"].size < 10 or np.any(noise["density"] <= 0):
        raise BlockError("the noise spectrum is short or not positive")
    if abs(noise["cm_error"]) > 0.002:
        raise BlockError(f"noise bench output common mode {noise['cm_error'] * 1e3:.1f} mV from VCM")
    for key, value in passives.items():
        if value <= 0:
            raise BlockError(f"{key} = {value} is not a positive value")
    return passives, noise, statistics(output)


def comparator_offset(waves, params):
    """Input (V, differential) at which the decision changes, the mean of the
    rising and the falling ramp, and their difference. The input changes 2 ns
    after each falling edge, so it is steady at each rising edge."""
    time = measure.column(waves, "time")
    period = params["clock"]
    edges = measure.rising_edges(time, measure.column(waves, "clk"))
    start, turn, stop = params["ramp_start"], params["ramp_turn"], params["ramp_stop"]
    edges = edges[(edges > start) & (edges + 0.4 * period < min(stop, time[-1]))]
    at = edges + 0.4 * period
    q = measure.column(waves, "q")
    decisions = measure.sample(time, q, at) > 0.5 * np.max(q)
    inputs = measure.sample(time, measure.column(waves, "o2p") - measure.column(waves, "o2n"), edges)
    points = []
    for part in (edges < turn, edges > turn):
        d, v = decisions[part], inputs[part]
        change = np.nonzero(d[1:] != d[:-1])[0]
        if change.size != 1:
            raise BlockError(f"the decision changes {change.size} times on one ramp, once expected")
        k = int(change[0])
        points.append(0.5 * (v[k] + v[k + 1]))
    return resolved(np.mean(points)), resolved(points[0] - points[1])


def resolved(value, step=RESOLUTION):
    """A bench figure rounded to what the bench resolves. The loop starts from
    empty integrators, so its first decision is a tie that an offset of
    1e-14 V, the rounding of a symmetric bench, would otherwise settle."""
    return float(np.round(value / step) * step) + 0.0


# The model reads the threshold to 3 mV: 40 mV of comparator offset moves
# neither its SNDR nor its average, and the shorter ramp saves a minute a run
MODEL_RAMP = {"ramp_cycles": 8}


def comparator(folder):
    output = ngspice(folder, "comparator",
                     deck_text(os.path.join(ROOT, "benches", "model", "comparator.sp"), params=MODEL_RAMP))
    params = read_pairs(os.path.join(folder, "params.txt"))
    offset, hysteresis = comparator_offset(measure.read_wrdata(os.path.join(folder, "ramp.dat")), params)
    return {"offset": offset, "hysteresis": hysteresis}, statistics(output)


DAC_EDGE_SKIP = 2


def dac_alpha(waves, params, vref=FULL_SCALE):
    """Moment of the DAC edge after the sampling edge, in periods, that
    integrator1's output shows: each step between sampling edges is fitted
    for the DAC level before and after the edge (behavioural_loop.dac_delay).
    The first cycles after the release are left out."""
    import behavioural_loop
    time = measure.column(waves, "time")
    period = params["clock"]
    edges = measure.rising_edges(time, measure.column(waves, "clk"))
    edges = edges[edges > params["release"]][DAC_EDGE_SKIP:]
    edges = edges[edges + 0.9 * period < time[-1]]
    if edges.size < 8:
        raise BlockError("too few sampling edges after the release")
    output = measure.column(waves, "o1p") - measure.column(waves, "o1n")
    common = 0.5 * (measure.column(waves, "o1p") + measure.column(waves, "o1n")) - measure.column(waves, "vcm")
    cm = measure.window_mean(time, common, edges[0] - period, edges[0])
    if abs(cm) > 0.010:
        raise BlockError(f"integrator1 common mode {cm * 1e3:.1f} mV from VCM at the first fitted edge")
    x1 = measure.sample(time, output, edges)
    bit = measure.column(waves, "bit")
    threshold = 0.5 * params["vddd"]
    level = lambda when: np.where(measure.sample(time, bit, when) > threshold, 1, -1)
    previous, following = level(edges[:-1] + 0.25 * period), level(edges[:-1] + 0.9 * period)
    try:
        return behavioural_loop.dac_delay(np.diff(x1), previous, following, vref)
    except MeasureError as error:
        raise BlockError(f"DAC edge fit: {error}") from None


def dac_edge(folder):
    output = ngspice(folder, "dac_edge", deck_text(os.path.join(ROOT, "benches", "model", "dac_edge.sp")))
    params = read_pairs(os.path.join(folder, "params.txt"))
    alpha = dac_alpha(measure.read_wrdata(os.path.join(folder, "edges.dat")), params)
    if not 0.5 < alpha < 0.75:
        raise BlockError(f"DAC edge at {alpha:.3f} Ts after the sampling edge, outside 0.5 to 0.75")
    return alpha, statistics(output)


def switch_resistance(folder):
    output = ngspice(folder, "dac_switch", deck_text(os.path.join(ROOT, "benches", "dac_switch.sp")), minutes=5)
    values = {}
    for name in ("ron_p_ohm", "ron_n_ohm"):
        match = re.search(rf"(?m)^{name} = ([0-9.eE+-]+)", output)
        if not match:
            raise BlockError(f"dac_switch printed no {name}")
        values[name] = float(match[1])
    return values


# Start of the replacement control sections: the files that the post
# scripts of ota_alone and ota_loop read begin the same way
CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
echo "vcm 0.55" > params.txt
echo "swing 0.31" >> params.txt
"""


OTA_ALONE_CONTROL = CONTROL_HEAD + """tran $&tmax $&tstop 0 $&tmax
wrdata hold_fast.dat v(clk) v(sump) v(sumn) v(outp) v(outn) v(vcm)
echo "clock_fast $&tclk" >> params.txt
echo "hold0_fast $&h0" >> params.txt
echo "hold1_fast $&h1" >> params.txt
echo "hold2_fast $&h2" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
.endc"""


def amplifier_gain(folder):
    """DC gain (V/V, the lowest secant between the held levels) of the OTA
    with integrator1's load in the fast range, and its input offset (V), the
    summing-node difference at zero output, from the ota_alone deck. The
    ota_alone row also holds each hold's drift to 2% of the error step, which
    the extracted CMFB misses at ss_cold by a few microvolts; a gain within a
    few per cent is all the model needs, so the drift is printed, not held."""
    import ota_alone
    output = ngspice(folder, "ota_alone", deck_text(os.path.join(ROOT, "benches", "ota_alone.sp"), OTA_ALONE_CONTROL))
    params = measure.read_params(os.path.join(folder, "params.txt"))
    waves = measure.read_wrdata(os.path.join(folder, "hold_fast.dat"))
    period = params["clock_fast"]
    stops = [params[f"hold{k}_fast"] for k in range(ota_alone.HOLDS)]
    time = measure.column(waves, "time")
    output_diff = measure.column(waves, "outp") - measure.column(waves, "outn")
    error = measure.column(waves, "sump") - measure.column(waves, "sumn")
    levels, errors = measure.hold_means(time, output_diff, error, stops, period, ota_alone.HOLD_CYCLES)
    order = np.argsort(levels)
    levels, errors = levels[order], errors[order]
    _, secants = measure.secant_gains(levels, errors)
    drift = max(max(cycles) - min(cycles) for cycles in
                ([measure.window_mean(time, error, stop - (k + 1) * period, stop - k * period)
                  for k in range(ota_alone.HOLD_CYCLES)] for stop in stops))
    offset = resolved(np.interp(0.0, levels, errors))
    return float(np.min(secants)), offset, drift, statistics(output)


OTA_LOOP_CONTROL = CONTROL_HEAD + """tran 0.1n $&tstop 0 $&tmax
let cmfb1 = v(xint1.cmfb)
let cmfb2 = v(xint2.cmfb)
let iz1 = i(vsz1p) + i(vsz1n)
let is1 = i(vinj1p) + i(vinj1n)
let iz2 = i(vsz2p) + i(vsz2n)
let is2 = i(vinj2p) + i(vinj2n)
wrdata pulses_fast.dat v(clk) v(g1p) v(g1n) v(s1p) v(s1n) v(g2p) v(g2n) v(s2p) v(s2n) v(o1p) v(o1n) v(o2p) v(o2n) cmfb1 cmfb2 iz1 is1 iz2 is2
echo "clock_fast $&tclk" >> params.txt
echo "pulse_fast $&tp0" >> params.txt
rusage time trantime totiter traniter tranpoints accept rejected
.endc"""


def loop_bandwidth(folder):
    """Unity-gain frequency (Hz) and phase margin of each integrator's loop in
    the fast range, from the pulse run of the ota_loop deck."""
    output = ngspice(folder, "ota_loop", deck_text(os.path.join(ROOT, "benches", "ota_loop.sp"), OTA_LOOP_CONTROL))
    params = measure.read_params(os.path.join(folder, "params.txt"))
    waves = measure.read_wrdata(os.path.join(folder, "pulses_fast.dat"))
    period, first = params["clock_fast"], params["pulse_fast"]
    time = measure.column(waves, "time")
    results = {}
    for stage in ("1", "2"):
        common = 0.5 * (measure.column(waves, f"o{stage}p") + measure.column(waves, f"o{stage}n"))
        cm_error = measure.window_mean(time, common, first - period, first) - params["vcm"]
        if abs(cm_error) > 0.010:
            raise BlockError(f"integrator {stage} common mode {cm_error * 1e3:.1f} mV from VCM before the pulses")
        results[stage] = measure.integrator_loop(waves, stage, first, period)
    return results, statistics(output)


# ------------------------------------------------------------------------------
# Parameters of the model at one corner
# ------------------------------------------------------------------------------

# Block benches run side by side, each ngspice on one thread in its own
# folder; the model command otherwise holds one core for five minutes while
# most of the machine waits on it in a fault run.
WORKERS = 3


def corner_parameters(folder, static=False, beside=None):
    """Run every block bench in its own folder under folder and return the
    loop parameters in full-scale units with what they came from. With
    static, only the benches behind the DC average are run (passives, switch
    resistance, DAC edge, amplifier gain and offset), and the loop bandwidths
    and the comparator offset are left out. beside is a further run, given
    as a function of no arguments, made alongside them; its result is
    returned under "beside"."""
    from concurrent.futures import ThreadPoolExecutor
    jobs = {
        "noise": lambda: noise_and_passives(os.path.join(folder, "noise")),
        "switch": lambda: switch_resistance(os.path.join(folder, "dac_switch")),
        "edge": lambda: dac_edge(os.path.join(folder, "dac_edge")),
        "gain": lambda: amplifier_gain(os.path.join(folder, "ota_alone")),
    }
    if not static:
        jobs["comparator"] = lambda: comparator(os.path.join(folder, "comparator"))
        jobs["loop"] = lambda: loop_bandwidth(os.path.join(folder, "ota_loop"))
    if beside is not None:
        jobs["beside"] = beside
    # The longest runs first
    order = ["beside", "loop", "edge", "gain", "comparator", "noise", "switch"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(jobs[name]) for name in order if name in jobs}
        results = {name: future.result() for name, future in futures.items()}

    passives, noise, cost_noise = results["noise"]
    alpha, cost_edge = results["edge"]
    gain, offset, drift, cost_gain = results["gain"]
    found = {"passives": passives, "noise": noise, "switch": results["switch"], "alpha": alpha,
             "gain": gain, "offset": offset, "hold_drift": drift,
             "cost": {"noise": cost_noise, "dac_edge": cost_edge, "ota_alone": cost_gain}}
    if not static:
        found["quantizer"], found["cost"]["comparator"] = results["comparator"]
        found["bandwidth"], found["cost"]["ota_loop"] = results["loop"]
    if beside is not None:
        found["beside"] = results["beside"]
    return found


# ------------------------------------------------------------------------------
# Comparator bench on its own
# ------------------------------------------------------------------------------

def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="figures of a block bench run by signoff")
    parser.add_argument("bench", choices=["comparator"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        params = read_pairs(os.path.join(args.folder, "params.txt"))
        offset, hysteresis = comparator_offset(measure.read_wrdata(os.path.join(args.folder, "ramp.dat")), params)
    except (BlockError, MeasureError, KeyError, OSError) as error:
        print(f"blocks {args.bench}: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"offset_abs_mv = {abs(offset) * 1e3:.4f}")
    print(f"hysteresis_mv = {hysteresis * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
