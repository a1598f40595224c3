#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    Model bench: block runs, model parameters, model sweeps
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
from measure.deck import number
from measure.levels import average
from measure.modulator import conversion, lead, offsets, saturation, spread, tanh_fit
from measure.raw import RawError, read_raw
from measure.spectrum import sidebands
from measure.tone import MeasureError, phasor
from tools.run_cpu import COMMAND_LINE, own_seconds

# ---- conditions ---------------------------------------------------------------

# band, LO frequency, and the label of each point's model parameters
BAND_POINTS = ((0, 0.3e9), (0, 0.9e9), (0, 1.5e9),
               (1, 1.5e9), (1, 2.4e9), (1, 3.0e9), (1, 5.0e9))
LABELS = dict(zip(BAND_POINTS, ("l1", "l2", "l3", "h1", "h2", "h3", "h4")))

# baseband steps, peak differential
STEP_V = 0.2
LARGE_V = 0.8

# Model sweeps. Three baseband periods of 60 MHz hold whole periods of every
# multiple of 20 MHz, the band edges included.
SWEEP = {0: (0.3e9, 0.5e9, 0.7e9, 0.9e9, 1.1e9, 1.3e9, 1.5e9),
         1: (1.5e9, 2.0e9, 2.4e9, 3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9)}
MODEL_SETTLE = 30e-9
MODEL_PERIODS = 3
R_OUT = 50.0

# block runs at once; the mixer-load fault reruns this bench alone at three
# corners, where four a bench fill the cores
WORKERS = 4

ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|^undefined parameter|is not a valid .* line")


class BenchError(RuntimeError):
    """A simulation that failed or a figure that cannot be measured."""


# ---- simulation -------------------------------------------------------------

def simulate(folder, deck, raws):
    """Run one deck in its own folder; the raw files it must write are checked."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    command = ["ngspice", "-b", "run.sp"]
    (folder / "run.log.cmd").write_text(" ".join(command) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise BenchError(f"{folder.name}: ngspice failed ({reason}); see {folder / 'run.log'}")
    for raw in raws:
        if not (folder / raw).is_file():
            raise BenchError(f"{folder.name}: ngspice wrote no {raw}")
    cpu = re.findall(r"ngspice cpu time (\S+) s", text)
    return float(cpu[-1]) if cpu else math.nan


# ---- band-point measurement ---------------------------------------------------

def measure_point(raw, plan, devices, quads):
    """Phasors, pin levels and, where saved, Gm currents of each window of one band-point run.

    The LO quadrature is taken where it converts: from the quads' switching
    functions, each side's collector current to out p less that to out n over
    their sum, in the first window. The limiter outputs' fundamentals miss the
    part of the I and Q waveforms' difference in shape that moves their zero
    crossings (0.14 degree against 0.001 at fast, design note "Model LO
    quadrature at the quads").
    """
    plot = read_raw(raw)
    time = plot["time"]
    frequency = plan.frequency
    output = plot["rfload"]
    currents = {key: sum(plot[f"i({path})"] for path in paths) for key, paths in (devices or {}).items()}
    windows = []
    for start, stop in plan.windows:
        window = {"carrier": phasor(time, output, frequency, start, stop),
                  "v_i": average(time, plot["bbip"] - plot["bbin"], start, stop),
                  "v_q": average(time, plot["bbqp"] - plot["bbqn"], start, stop)}
        for cell in ("i", "q") if currents else ():
            window[f"gm_{cell}"] = average(time, currents[cell, "p"] - currents[cell, "n"], start, stop)
        windows.append(window)
    start, stop = plan.windows[0]
    switching = {cell: switching_function(plot, quads, cell) for cell in ("i", "q")}
    lo = lead(phasor(time, switching["i"], frequency, start, stop),
              phasor(time, switching["q"], frequency, start, stop))
    return lo, windows


def switching_function(plot, quads, cell):
    """Switching function of one cell's quad: the sum of its two sides' current steering."""
    total = 0.0
    for side, sign in (("p", 1), ("n", -1)):
        to_p, to_n = (sum(plot[f"i({path})"] for path in quads[cell, side, out]) for out in ("p", "n"))
        total = total + sign * (to_p - to_n) / (to_p + to_n)
    return total


def point_saves(quads, devices=None):
    """Vectors that a band-point run saves: output, baseband pins, quad and, if given, Gm currents."""
    saves = ["v(rfload)", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"]
    return saves + [path for group in (quads, devices or {}) for paths in group.values() for path in paths]


def thevenin(frequency):
    """Open-circuit output over load voltage for the bench's load and R_OUT."""
    coupling = 1 / (2j * math.pi * frequency * decks.COUPLING_F)
    return abs(R_OUT + decks.LOAD_OHM + coupling) / decks.LOAD_OHM


def gm_stage(windows):
    """gm of each cell, the common current limit and the carrier offsets, from the chain point."""
    zero, on_i, on_q, large = windows
    small_v, small_i = on_i["v_i"] - zero["v_i"], on_i["gm_i"] - zero["gm_i"]
    large_v, large_i = large["v_i"] - zero["v_i"], large["gm_i"] - zero["gm_i"]
    gm, limit = tanh_fit((small_v, small_i), (large_v, large_i))
    gm_q = gm * ((on_q["gm_q"] - zero["gm_q"]) / (on_q["v_q"] - zero["v_q"])) / (small_i / small_v)
    return {"gm_i": gm, "gm_q": gm_q, "i_lim": limit}


def current_steps(windows, stage):
    """Gm current steps of windows 1 and 2, measured or, where not saved, from the Gm curve."""
    zero, on_i, on_q = windows[:3]
    if "gm_i" in zero:
        return on_i["gm_i"] - zero["gm_i"], on_q["gm_q"] - zero["gm_q"]

    def curve(gm, volts):
        return stage["i_lim"] * math.tanh(gm * volts / stage["i_lim"])

    return (curve(stage["gm_i"], on_i["v_i"]) - curve(stage["gm_i"], zero["v_i"]),
            curve(stage["gm_q"], on_q["v_q"]) - curve(stage["gm_q"], zero["v_q"]))


def parameters(points, reference):
    """Model parameters from the measured band points, and a log of the intermediate values.

    The reference point is the one run with the Gm currents saved and the large
    step, which give the Gm curve, the carrier offsets and the saturation.
    """
    stage = gm_stage(points[reference][1])
    values, notes = dict(stage), []
    for (band, frequency), (lo, windows) in points.items():
        label = LABELS[band, frequency]
        zero, on_i, on_q = windows[:3]
        step_i, step_q = current_steps(windows, stage)
        conv_i = conversion(on_i["carrier"], zero["carrier"], step_i)
        conv_q = conversion(on_q["carrier"], zero["carrier"], step_q)
        paths = lead(conv_i, conv_q)
        values[f"lo_phase_{label}"] = lo.phase_deg
        values[f"lo_amp_{label}"] = lo.amplitude_db
        values[f"zt_{label}"] = 20 * math.log10(abs(conv_i) * thevenin(frequency))
        notes.append(f"# band {band} {frequency / 1e9:.2f} GHz: LO at the quads, Q leads by {lo.phase_deg:+.4f} deg "
                     f"{lo.amplitude_db:+.4f} dB, DC-stepped paths {paths.phase_deg:+.4f} deg "
                     f"{paths.amplitude_db:+.4f} dB, conversion {20 * math.log10(abs(conv_i)):.3f} dBohm")

        if (band, frequency) == reference:
            large = windows[3]
            offset_i, offset_q = offsets(zero["carrier"], conv_i, conv_q)
            large_i = large["gm_i"] - zero["gm_i"]
            linear = abs(conv_i) * thevenin(frequency) * large_i
            measured = abs(large["carrier"] - zero["carrier"]) * thevenin(frequency)
            values.update(i_off_i=offset_i, i_off_q=offset_q, v_sat=saturation(linear, measured))
            notes.append(f"# Gm {stage['gm_i'] * 1e3:.4f} mS (Q {stage['gm_q'] * 1e3:.4f} mS), "
                         f"limit {stage['i_lim'] * 1e3:.3f} mA, Gm DC differences {zero['gm_i'] * 1e6:+.3f} "
                         f"and {zero['gm_q'] * 1e6:+.3f} uA, carrier offsets {offset_i * 1e6:+.3f} and "
                         f"{offset_q * 1e6:+.3f} uA, output saturation {values['v_sat']:.3f} V")
    return values, notes


def write_parameters(path, values, corner):
    lines = [f"* model parameters at the corner {corner}, written by bench/model/run.py"]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}: unreadable line {line!r}") from None
    return values


# ---- model sweeps -------------------------------------------------------------

def sweep(folder, conditions, values, band, frequencies):
    """Wanted sideband, image and carrier of the model at each LO frequency."""
    deck = decks.model_deck(conditions, values, band, frequencies, MODEL_SETTLE, MODEL_PERIODS, ROOT)
    raws = [f"sweep{index}.raw" for index in range(len(frequencies))]
    seconds = simulate(folder, deck, raws)
    fbb = number(conditions["fbb"])
    results = []
    for frequency, raw in zip(frequencies, raws):
        plot = read_raw(folder / raw)
        results.append(sidebands(plot["time"], plot["rfload"], frequency, fbb, MODEL_SETTLE,
                                 periods=MODEL_PERIODS))
    return results, seconds


def chain_figures(folder):
    """Figures that bench/chain_post.py prints for a chain run in folder."""
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "chain_post.py")], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"chain_post failed: {done.stderr.strip()}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    try:
        return {name: float(value) for name, value in figures.items()}
    except ValueError as error:
        raise BenchError(f"chain_post printed {error}") from None


# ---- block runs -----------------------------------------------------------------

def reference_point(chain):
    """The band point at the chain deck's LO, which must be one of the high band's."""
    point = (1, decks.parameter(chain, "flo"))
    if point not in BAND_POINTS or decks.parameter(chain, "band") != 1:
        raise BenchError("the chain runs at no high-band point of the model")
    return point


def block_runs(run, chain, netlist_text, top, on_chain):
    """Band-point runs of a chain deck, which may carry other test conditions than bench/chain.sp.

    The reference point, at the chain's LO, saves the Gm currents and adds the
    large step. With on_chain it rides on the chain run, past the chain's own
    window, and the chain's figures are returned as well; otherwise it is a
    short run like the other points and no chain runs.
    """
    dut = decks.instance_of(chain, "haute_quad")
    devices = decks.gm_devices(netlist_text, top.read_text(), dut)
    quads = decks.quad_devices(netlist_text, top.read_text(), dut)
    saves, reference_saves = point_saves(quads), point_saves(quads, devices)
    reference = reference_point(chain)

    plans, jobs = {}, {}
    for band, frequency in BAND_POINTS:
        name = f"point_{'high' if band else 'low'}_{frequency / 1e6:.0f}"
        if (band, frequency) != reference:
            plan = decks.plan(frequency, band, False)
            deck = decks.band_point_deck(chain, band, frequency, plan, STEP_V, LARGE_V, saves, ROOT)
        elif on_chain:
            release = (decks.parameter(chain, "settle")
                       + decks.parameter(chain, "periods") / decks.parameter(chain, "fbb"))
            plan = decks.plan(frequency, band, True, after=release)
            deck = decks.chain_point_deck(chain, plan, STEP_V, LARGE_V, reference_saves, dut)
            name = "chain"
        else:
            plan = decks.plan(frequency, band, True)
            deck = decks.band_point_deck(chain, band, frequency, plan, STEP_V, LARGE_V, reference_saves, ROOT)
        plans[band, frequency] = plan
        jobs[band, frequency] = (run / name, deck, ["chain.raw" if name == "chain" else "point.raw"])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(simulate, *job) for key, job in jobs.items()}
        seconds = {key: future.result() for key, future in futures.items()}

    points = {key: measure_point(jobs[key][0] / jobs[key][2][0], plans[key],
                                 devices if key == reference else None, quads)
              for key in BAND_POINTS}
    values, notes = parameters(points, reference)
    figures = chain_figures(run / "chain") if on_chain else None
    return values, notes, figures, seconds


def extract_chain(run, chain, netlist_text, top):
    """Block runs with the reference point on a chain run; returns the chain's figures too."""
    return block_runs(run, chain, netlist_text, top, True)


def extract(run, header, netlist):
    """Block runs at this corner, none of them a chain run."""
    netlist_text = Path(netlist).read_text()
    top = run / "haute_quad_top.sp"
    top.write_text(decks.top_level(ROOT, netlist_text))
    chain = decks.chain_deck(ROOT, header, netlist, top)
    values, notes, _, seconds = block_runs(run, chain, netlist_text, top, False)
    return values, notes, seconds, chain


def model_figures(run, conditions, values):
    levels, seconds = {}, {}
    results = {}
    for band, frequencies in SWEEP.items():
        results[band], seconds[band] = sweep(run / f"model_{'high' if band else 'low'}", conditions,
                                             values, band, frequencies)
        levels[band] = [result.wanted_dbm for result in results[band]]
    return levels, results, seconds


# ---- main ---------------------------------------------------------------------

def corner_environment():
    """Run folder, header, netlist and corner that signoff gives a command bench."""
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error} is not set; the bench runs under signoff") from None
    return run, header, netlist, os.environ.get("SIGNOFF_CORNER", "")


def cpu_note(seconds):
    return "# CPU time: " + ", ".join(f"{key if isinstance(key, str) else key[1] / 1e9}: {value:.1f} s"
                                      for key, value in seconds.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: parameters at a corner, then model sweeps")
    parser.parse_args(argv)
    try:
        run, header, netlist, corner = corner_environment()
        values, notes, seconds, chain = extract(run, header, netlist)
        write_parameters(run / "model.params", values, corner)
        levels, results, model_seconds = model_figures(run, decks.chain_parameters(chain), values)
        flat_low, flat_high = spread(levels[0]), spread(levels[1])
        at_reference = results[1][SWEEP[1].index(reference_point(chain)[1])]
    except (OSError, RawError, MeasureError, KeyError, ValueError, decks.DeckError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for band, frequencies in SWEEP.items():
        print(f"# model, band {band}: " + ", ".join(f"{frequency / 1e9:.1f} GHz {level:.3f} dBm"
                                                  for frequency, level in zip(frequencies, levels[band])))
    print(cpu_note(seconds | {f"model band {band}": value for band, value in model_seconds.items()}))
    print(f"model_ssb_dbc = {at_reference.ssb_dbc:.3f}")
    print(f"model_wanted_dbm = {at_reference.wanted_dbm:.3f}")
    print(f"model_lo_ft_dbc = {at_reference.lo_ft_dbc:.3f}")
    print(f"flat_low_db = {flat_low:.3f}")
    print(f"flat_high_db = {flat_high:.3f}")
    print(COMMAND_LINE.format(own_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
