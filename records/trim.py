#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    Feedthrough trim search on the model, transistor checks
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "model"))

import decks
import run as model_bench
from measure.modulator import conversion, offsets, saturation
from measure.raw import RawError, read_raw
from measure.spectrum import sidebands
from measure.tone import MeasureError, phasor
from measure.trim import read_sinks
from tools.run_cpu import COMMAND_LINE, own_seconds

# ---- conditions ---------------------------------------------------------------

CODE_LIMIT = 31
PROBE_CODE = 16
COLD_C = -40.0
HOT_C = 105.0
STEP_V = 0.2
WORKERS = 3
SEEDS_VARIABLE = "RECORDS_TRIM_SEEDS"

BenchError = model_bench.BenchError


# ---- trim arithmetic ------------------------------------------------------------

def signed_currents(sinks, code_i, code_q):
    """Model trim parameters in A for signed codes, from the DAC's table of sinks."""
    def pair(positive, negative, code):
        if abs(code) > CODE_LIMIT or code != int(code):
            raise MeasureError(f"code {code} is outside -{CODE_LIMIT}..{CODE_LIMIT}")
        code = int(code)
        return (positive[max(code, 0)], negative[max(-code, 0)])

    trim_ip, trim_in = pair(sinks["ip"], sinks["in"], code_i)
    trim_qp, trim_qn = pair(sinks["qp"], sinks["qn"], code_q)
    return {"trim_ip": float(trim_ip), "trim_in": float(trim_in),
            "trim_qp": float(trim_qp), "trim_qn": float(trim_qn)}


def net_current(sinks, path, code):
    """Signed DAC current of one path at a code, p array less n array, in A."""
    currents = signed_currents(sinks, code if path == "i" else 0, code if path == "q" else 0)
    return currents[f"trim_{path}p"] - currents[f"trim_{path}n"]


def solve_currents(zero, probe_i, probe_q, step_i, step_q):
    """Real changes of the I and Q trim currents that null the carrier phasor.

    zero is the carrier at code 0, probe_i and probe_q the carriers with the I
    or the Q path moved by step_i or step_q amperes.
    """
    slope_i = conversion(probe_i, zero, step_i)
    slope_q = conversion(probe_q, zero, step_q)
    current_i, current_q = offsets(-complex(zero), slope_i, slope_q)
    return current_i, current_q


def nearest_code(sinks, path, current):
    """The code in -31..31 whose net current change from code 0 is nearest to current."""
    if not math.isfinite(current):
        raise MeasureError(f"trim current is not finite ({current})")
    base = net_current(sinks, path, 0)
    codes = range(-CODE_LIMIT, CODE_LIMIT + 1)
    return min(codes, key=lambda code: (abs(net_current(sinks, path, code) - base - current), abs(code)))


# ---- decks --------------------------------------------------------------------

def header_at(run, header, celsius):
    """A copy of the corner's header at another temperature; same models and seed."""
    text = Path(header).read_text()
    pattern = re.compile(r"(?im)^\.temp\s+\S+\s*$")
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"{header}: no single .temp line")
    path = run / f"header_{'cold' if celsius < 27 else 'hot'}.spice"
    path.write_text(pattern.sub(f".temp {celsius:g}", text))
    return path


def with_codes(deck, code_i, code_q):
    pattern = re.compile(r"(?im)^\.param\s+trim_i=\S+\s+trim_q=\S+\s*$")
    if len(pattern.findall(deck)) != 1:
        raise decks.DeckError("the chain deck has no single line of trim codes")
    return pattern.sub(f".param trim_i={code_i} trim_q={code_q}", deck)


def dac_deck(header, netlist):
    """bench/trim_dac.sp on the corner's header and the bench's netlist."""
    text = (ROOT / "bench" / "trim_dac.sp").read_text()
    pattern = re.compile(r"(?im)^\.include\s+circuit/\S+\s*\n")
    if len(pattern.findall(text)) != 2:
        raise decks.DeckError("bench/trim_dac.sp no longer includes two cells")
    text = pattern.sub("", text, count=2)
    title, _, rest = text.partition("\n")
    text = f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}'
    return text.replace("$ROOT", str(ROOT))


def operating_deck(chain, saves, root):
    """The chain deck at its operating point, baseband at its common mode and then the I pair stepped."""
    half = STEP_V / 2
    control = f"""
.control
set num_threads=1
save {' '.join(saves)}
op
write op_zero.raw
alter vbbip dc = {1.5 + half}
alter vbbin dc = {1.5 - half}
op
write op_step.raw

* CPU time for the run table
shell python3 {root}/tools/run_cpu.py
.endc
"""
    return decks.with_control(chain, control)


def simulate(folder, deck, raws):
    seconds = model_bench.simulate(folder, deck, raws)
    text = (folder / "run.log").read_text(errors="replace")
    # a failed operating point falls back to a transient one without an error
    if re.search(r"(?i)transient op|gmin stepping failed|source stepping failed", text):
        raise BenchError(f"{folder.name}: the operating point did not converge; see {folder / 'run.log'}")
    return seconds


# ---- model runs -----------------------------------------------------------------

def model_carrier(folder, conditions, values, trim):
    """Carrier phasor of the model at the chain's LO, and its sidebands."""
    frequency = decks.frequency_of(conditions["flo"])
    deck = decks.model_deck(conditions, dict(values, **trim), 1, [frequency],
                            model_bench.MODEL_SETTLE, model_bench.MODEL_PERIODS, ROOT)
    seconds = model_bench.simulate(folder, deck, ["sweep0.raw"])
    plot = read_raw(folder / "sweep0.raw")
    fbb = decks.frequency_of(conditions["fbb"])
    start = model_bench.MODEL_SETTLE
    stop = start + model_bench.MODEL_PERIODS / fbb
    carrier = phasor(plot["time"], plot["rfload"], frequency, start, stop)
    result = sidebands(plot["time"], plot["rfload"], frequency, fbb, start,
                                   periods=model_bench.MODEL_PERIODS)
    return complex(carrier), result, seconds


def chain_point_parameters(point, frequency):
    """Model parameters of the chain's band point alone, as the model bench derives them."""
    lo, windows = point
    stage = model_bench.gm_stage(windows)
    zero, on_i, on_q, large = windows
    step_i, step_q = model_bench.current_steps(windows, stage)
    conv_i = conversion(on_i["carrier"], zero["carrier"], step_i)
    conv_q = conversion(on_q["carrier"], zero["carrier"], step_q)
    offset_i, offset_q = offsets(zero["carrier"], conv_i, conv_q)
    large_i = large["gm_i"] - zero["gm_i"]
    linear = abs(conv_i) * model_bench.thevenin(frequency) * large_i
    measured = abs(large["carrier"] - zero["carrier"]) * model_bench.thevenin(frequency)
    values = dict(stage)
    zt = 20 * math.log10(abs(conv_i) * model_bench.thevenin(frequency))

    # every high-band point at this one, since the model runs at this LO alone
    for label in ("h1", "h2", "h3", "h4"):
        values[f"lo_phase_{label}"] = lo.phase_deg
        values[f"lo_amp_{label}"] = lo.amplitude_db
        values[f"zt_{label}"] = zt
    values.update(i_off_i=offset_i, i_off_q=offset_q, v_sat=saturation(linear, measured))
    gm_dc = (zero["gm_i"], zero["gm_q"])
    return values, gm_dc


def chain_setup(run, header, netlist):
    """The chain deck of this corner and sample, its top level, Gm devices and quad devices."""
    netlist_text = Path(netlist).read_text()
    top = run / "haute_quad_top.sp"
    top.write_text(decks.top_level(ROOT, netlist_text))
    chain = decks.chain_deck(ROOT, header, netlist, top)
    dut = decks.instance_of(chain, "haute_quad")
    return (top, chain, dut, decks.gm_devices(netlist_text, top.read_text(), dut),
            decks.quad_devices(netlist_text, top.read_text(), dut))


# ---- rank ---------------------------------------------------------------------

def rank(run, header, netlist):
    """Gm DC differences at the operating point and the feedthrough that they alone give."""
    _, chain, _, devices, _ = chain_setup(run, header, netlist)
    saves = [path for paths in devices.values() for path in paths]
    folder = run / "op"
    simulate(folder, operating_deck(chain, saves, ROOT), ["op_zero.raw", "op_step.raw"])

    def differences(raw):
        plot = read_raw(folder / raw)
        total = {key: sum(float(plot[f"i({path})"][0]) for path in paths) for key, paths in devices.items()}
        return total["i", "p"] - total["i", "n"], total["q", "p"] - total["q", "n"]

    zero_i, zero_q = differences("op_zero.raw")
    step_i, _ = differences("op_step.raw")
    gm = (step_i - zero_i) / STEP_V
    bbpeak = decks.frequency_of(decks.chain_parameters(chain)["bbpeak"])
    if not gm > 0:
        raise MeasureError(f"the I pair's step gave no Gm current ({gm} S)")
    return zero_i, zero_q, gm, feedthrough_estimate(zero_i, zero_q, gm, bbpeak)


def feedthrough_estimate(offset_i, offset_q, gm, bbpeak):
    """Carrier over wanted sideband in dBc of the model with its LOs in quadrature.

    Each path's current multiplies a unit LO, so the carrier is the root sum of
    squares of the two offsets and the wanted sideband is the Gm current's peak.
    """
    magnitude = math.hypot(offset_i, offset_q)
    if not (gm > 0 and bbpeak > 0) or magnitude == 0:
        raise MeasureError(f"no feedthrough estimate from offsets {offset_i}, {offset_q} and gm {gm}")
    return 20 * math.log10(magnitude / (gm * bbpeak))


# ---- search ---------------------------------------------------------------------

def chain_job(run, name, chain, code_i, code_q):
    folder = run / name
    return folder, with_codes(chain, code_i, code_q), ["chain.raw"]


def search(run, header, netlist):
    top, chain, dut, devices, quads = chain_setup(run, header, netlist)
    colder = decks.chain_deck(ROOT, header_at(run, header, COLD_C), netlist, top)
    hotter = decks.chain_deck(ROOT, header_at(run, header, HOT_C), netlist, top)

    # chain point with the Gm currents saved, as the model bench runs it
    frequency = decks.parameter(chain, "flo")
    release = decks.parameter(chain, "settle") + decks.parameter(chain, "periods") / decks.parameter(chain, "fbb")
    plan = decks.plan(frequency, 1, True, after=release)
    saves = model_bench.point_saves(quads, devices)
    point_deck = decks.chain_point_deck(with_codes(chain, 0, 0), plan, model_bench.STEP_V,
                                        model_bench.LARGE_V, saves, dut)

    # transistor runs that need no code
    first = {"chain": (run / "chain", point_deck, ["chain.raw"]),
             "cold_before": chain_job(run, "cold_before", colder, 0, 0),
             "hot_before": chain_job(run, "hot_before", hotter, 0, 0),
             "dac": (run / "dac", dac_deck(header, netlist), ["trim_dac.txt"])}
    seconds = run_all(first)

    point = model_bench.measure_point(run / "chain" / "chain.raw", plan, devices, quads)
    values, gm_dc = chain_point_parameters(point, frequency)
    model_bench.write_parameters(run / "model.params", values, os.environ.get("SIGNOFF_CORNER", ""))
    sinks = read_sinks(run / "dac" / "trim_dac.txt")

    # carrier phasors of the model at three codes, then the null
    conditions = decks.chain_parameters(chain)
    probes = {}
    for name, code_i, code_q in (("zero", 0, 0), ("probe_i", PROBE_CODE, 0), ("probe_q", 0, PROBE_CODE)):
        probes[name], _, seconds[f"model_{name}"] = model_carrier(
            run / f"model_{name}", conditions, values, signed_currents(sinks, code_i, code_q))
    step_i = net_current(sinks, "i", PROBE_CODE) - net_current(sinks, "i", 0)
    step_q = net_current(sinks, "q", PROBE_CODE) - net_current(sinks, "q", 0)
    current_i, current_q = solve_currents(probes["zero"], probes["probe_i"], probes["probe_q"], step_i, step_q)
    code_i, code_q = nearest_code(sinks, "i", current_i), nearest_code(sinks, "q", current_q)
    _, model_before, seconds["model_before"] = model_carrier(
        run / "model_before", conditions, values, signed_currents(sinks, 0, 0))
    _, model_after, seconds["model_after"] = model_carrier(
        run / "model_after", conditions, values, signed_currents(sinks, code_i, code_q))

    # transistor checks at the found code
    second = {"after": chain_job(run, "after", chain, code_i, code_q),
              "cold_after": chain_job(run, "cold_after", colder, code_i, code_q),
              "hot_after": chain_job(run, "hot_after", hotter, code_i, code_q)}
    seconds.update(run_all(second))
    figures = {name: model_bench.chain_figures(run / name)
               for name in ("chain", "after", "cold_before", "cold_after", "hot_before", "hot_after")}
    unit = float(np.mean([sinks[name][1] - sinks[name][0] for name in sinks]))

    notes = [f"# Gm DC differences {gm_dc[0] * 1e6:+.3f} and {gm_dc[1] * 1e6:+.3f} uA, model offsets "
             f"{values['i_off_i'] * 1e6:+.3f} and {values['i_off_q'] * 1e6:+.3f} uA",
             f"# null at {current_i * 1e6:+.3f} uA on I and {current_q * 1e6:+.3f} uA on Q, "
             f"probes of code {PROBE_CODE} moved {step_i * 1e6:.3f} and {step_q * 1e6:.3f} uA",
             "# CPU time: " + ", ".join(f"{name} {value:.1f} s" for name, value in seconds.items())]
    results = {
        "code_i": code_i, "code_q": code_q, "unit_ua": unit * 1e6,
        "ft_before_dbc": figures["chain"]["lo_ft_dbc"], "ft_after_dbc": figures["after"]["lo_ft_dbc"],
        "ft_model_before_dbc": model_before.lo_ft_dbc, "ft_model_after_dbc": model_after.lo_ft_dbc,
        "ssb_before_dbc": figures["chain"]["ssb_dbc"], "ssb_after_dbc": figures["after"]["ssb_dbc"],
        "ft_cold_before_dbc": figures["cold_before"]["lo_ft_dbc"],
        "ft_cold_after_dbc": figures["cold_after"]["lo_ft_dbc"],
        "ft_hot_before_dbc": figures["hot_before"]["lo_ft_dbc"],
        "ft_hot_after_dbc": figures["hot_after"]["lo_ft_dbc"]}
    return results, notes


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, *job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def selected_seeds(text):
    """Seeds named in the selection variable, which must hold at least one whole number."""
    if text is None:
        raise BenchError(f"{SEEDS_VARIABLE} is not set; make trim-record ranks the samples first")
    words = text.split()
    if not words or not all(word.isdigit() for word in words):
        raise BenchError(f"{SEEDS_VARIABLE} is not a list of seeds: {text!r}")
    return {int(word) for word in words}


# ---- main ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="feedthrough trim record at one corner and sample")
    parser.add_argument("step", choices=("rank", "search"))
    args = parser.parse_args(argv)
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except (KeyError, ValueError) as error:
        print(f"trim: {error} is not set; the bench runs under signoff", file=sys.stderr)
        return 1

    try:
        if args.step == "rank":
            offset_i, offset_q, gm, estimate = rank(run, header, netlist)
            print(f"gm_dc_i_ua = {offset_i * 1e6:.4f}")
            print(f"gm_dc_q_ua = {offset_q * 1e6:.4f}")
            print(f"gm_ms = {gm * 1e3:.4f}")
            print(f"ft_dc_dbc = {estimate:.3f}")
        elif seed not in selected_seeds(os.environ.get(SEEDS_VARIABLE)):
            Path(netlist).read_text()
            print(f"# seed {seed} is not among the ranked worst, so it is not trimmed")
            print("trimmed = 0")
        else:
            results, notes = search(run, header, netlist)
            for note in notes:
                print(note)
            print("trimmed = 1")
            for name, value in results.items():
                print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    except (OSError, RawError, MeasureError, KeyError, decks.DeckError, BenchError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(COMMAND_LINE.format(own_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
