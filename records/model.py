#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Band sweeps and two-tone runs of the model
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "model"))

import decks
import run as model_bench
from measure.modulator import counter_im3
from measure.raw import RawError, read_raw
from measure.spectrum import dbm
from measure.tone import MeasureError, phasor, whole_cycles
from tools.run_cpu import COMMAND_LINE, own_seconds

# ---- two-tone conditions ------------------------------------------------------

# Both tones and every product up to the fifth order sit on the 10 MHz grid,
# which 100 ns holds in whole periods, with the LO at 2.4 GHz.
TONES = (50e6, 70e6)
PAIRS = {"composite": 0.2, "per_tone": 0.4}
TWO_TONE_SETTLE = 30e-9
TWO_TONE_WINDOW = 100e-9
SPECTRUM_SPAN = 400e6
LOAD_OHM = decks.LOAD_OHM

BenchError = model_bench.BenchError


# ---- extraction -----------------------------------------------------------------

def extract(run, header, netlist, plo=None):
    """Model parameters of this corner, at the chain's LO power or at plo."""
    netlist_text = Path(netlist).read_text()
    top = run / "haute_quad_top.sp"
    top.write_text(decks.top_level(ROOT, netlist_text))
    chain = decks.chain_deck(ROOT, header, netlist, top)
    if plo is not None:
        chain = decks.with_parameters(chain, plo=f"{plo:g}")
    values, notes, chain_figures, seconds = model_bench.extract_chain(run, chain, netlist_text, top)
    model_bench.write_parameters(run / "model.params", values, os.environ.get("SIGNOFF_CORNER", ""))
    return values, notes, chain_figures, seconds, decks.chain_parameters(chain)


def lo_power():
    text = os.environ.get("SIGNOFF_PLO")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_PLO is not a number: {text!r}") from None


# ---- band sweep -----------------------------------------------------------------

def band_sweep(run, header, netlist):
    plo = lo_power()
    values, notes, chain, seconds, conditions = extract(run, header, netlist, plo)
    plo = float(conditions["plo"])
    rows = []
    for band, frequencies in model_bench.SWEEP.items():
        results, seconds[f"model band {band}"] = model_bench.sweep(
            run / f"model_{'high' if band else 'low'}", conditions, values, band, frequencies)
        for frequency, result in zip(frequencies, results):
            rows.append({"corner": os.environ.get("SIGNOFF_CORNER", ""), "plo_dbm": plo, "band": band,
                         "flo_ghz": frequency / 1e9, "wanted_dbm": result.wanted_dbm,
                         "ssb_dbc": result.ssb_dbc, "lo_ft_dbc": result.lo_ft_dbc})
    write_rows(run / "sweep.csv", rows)

    for row in rows:
        notes.append(f"# band {row['band']} {row['flo_ghz']:.1f} GHz: wanted {row['wanted_dbm']:.3f} dBm, "
                     f"suppression {row['ssb_dbc']:.2f} dBc, feedthrough {row['lo_ft_dbc']:.2f} dBc")
    figures = {"chain_wanted_dbm": chain["wanted_dbm"], "chain_ssb_dbc": chain["ssb_dbc"]}
    for band, label in ((0, "low"), (1, "high")):
        levels = [row for row in rows if row["band"] == band]
        figures[f"flat_{label}_db"] = model_bench.spread(row["wanted_dbm"] for row in levels)
        figures[f"ssb_min_{label}_dbc"] = min(row["ssb_dbc"] for row in levels)
        figures[f"ft_max_{label}_dbc"] = max(row["lo_ft_dbc"] for row in levels)
    return figures, notes, seconds


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.4f}" if isinstance(value, float) else value)
                             for name, value in row.items()})


# ---- two-tone runs --------------------------------------------------------------

def source_lines(name, node, common, parts):
    """A baseband pin fed by sines in series, then 50 ohm: parts are (peak, frequency, phase)."""
    lines, top = [], f"{node}_src"
    for index, (peak, frequency, phase) in enumerate(parts):
        below = "0" if index == len(parts) - 1 else f"{node}_s{index + 1}"
        offset = common if index == len(parts) - 1 else 0
        lines.append(f"{name}{'abcdefgh'[index]} {top} {below} dc {offset} "
                     f"sin({offset} {peak:.6g} {frequency:.6e} 0 0 {phase:g})")
        top = below
    lines.append(f"r{name[1:]} {node}_src {node} 50")
    return lines


def tone_deck(conditions, parameters, tones, peak, stop, start, root):
    """The model at the chain's LO under SSB baseband tones, each of peak volts differential."""
    pins = (("vbbip", "bbip", 90), ("vbbin", "bbin", 270), ("vbbqp", "bbqp", 0), ("vbbqn", "bbqn", 180))
    sources = []
    for name, node, phase in pins:
        sources += source_lines(name, node, 1.5, [(peak / 2, tone, phase) for tone in tones])
    flo = decks.frequency_of(conditions["flo"])
    return f"""haute-quad model: baseband tones at {', '.join(f'{tone / 1e6:g} MHz' for tone in tones)}
.param flo={flo:.6e} plo={conditions['plo']}
.param vlo={{sqrt(8*100*1m*10**(plo/10))}}

{decks.LO_SOURCES}
{chr(10).join(sources)}

crf     rfout    rfload  {decks.COUPLING_F:g}
rload   rfload   0       {LOAD_OHM:g}

ndut lop lon bbip bbin bbqp bbqn rfout 0 hq
{decks.model_card(parameters, 1)}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p {stop:.6e} {start:.6e} 1p
write tones.raw v(rfload)

* CPU time for the run table
shell python3 {root}/tools/run_cpu.py
.endc

.end
"""


def level(time, voltage, frequency, start, stop):
    whole_cycles(frequency, stop - start)
    return dbm(abs(phasor(time, voltage, frequency, start, stop)), LOAD_OHM)


def intercept(tone_dbm, product_dbm):
    """Output third-order intercept from a tone and its third-order product, both in dBm."""
    if not (math.isfinite(tone_dbm) and math.isfinite(product_dbm)) or product_dbm >= tone_dbm:
        raise MeasureError(f"no intercept from a tone at {tone_dbm} dBm and a product at {product_dbm} dBm")
    return tone_dbm + (tone_dbm - product_dbm) / 2


def two_tone_figures(time, voltage, flo, tones, start, stop):
    """Tone levels, the worse third-order product and the output intercept of an SSB two-tone run."""
    low, high = sorted(tones)
    wanted = [level(time, voltage, flo + tone, start, stop) for tone in (low, high)]
    products = [level(time, voltage, flo + tone, start, stop) for tone in (2 * low - high, 2 * high - low)]
    worst = max(products)
    tone = min(wanted)
    return {"tone_dbm": tone, "im3_dbm": worst, "im3_dbc": worst - tone, "oip3_dbm": intercept(tone, worst)}


def spectrum(time, voltage, flo, start, stop, step, span):
    """Levels in dBm of every grid frequency within span of the LO."""
    count = int(round(span / step))
    return [(flo + index * step, level(time, voltage, flo + index * step, start, stop))
            for index in range(-count, count + 1)]


def two_tone(run, header, netlist):
    values, notes, chain, seconds, conditions = extract(run, header, netlist)
    flo = decks.frequency_of(conditions["flo"])
    fbb = decks.frequency_of(conditions["fbb"])
    figures = {}

    # single tone, the chain's stimulus
    folder = run / "single_tone"
    deck = decks.model_deck(conditions, values, 1, [flo], model_bench.MODEL_SETTLE, model_bench.MODEL_PERIODS, ROOT)
    seconds["single tone"] = model_bench.simulate(folder, deck, ["sweep0.raw"])
    plot = read_raw(folder / "sweep0.raw")
    figures["cim3_dbc"] = counter_im3(plot["time"], plot["rfload"], flo, fbb, model_bench.MODEL_SETTLE,
                                      periods=model_bench.MODEL_PERIODS)
    figures["chain_cim3_dbc"] = chain["cim3_dbc"]

    # tone pairs
    start, stop = TWO_TONE_SETTLE, TWO_TONE_SETTLE + TWO_TONE_WINDOW
    rows = []
    for name, peak in PAIRS.items():
        folder = run / f"two_tone_{name}"
        deck = tone_deck(conditions, values, TONES, peak, stop + 0.1e-9, start - 1e-9, ROOT)
        seconds[name] = model_bench.simulate(folder, deck, ["tones.raw"])
        plot = read_raw(folder / "tones.raw")
        result = two_tone_figures(plot["time"], plot["rfload"], flo, TONES, start, stop)
        for key, value in result.items():
            figures[f"{name}_{key}"] = value
        step = math.gcd(*(int(round(tone)) for tone in TONES))
        for frequency, dbm_level in spectrum(plot["time"], plot["rfload"], flo, start, stop, step, SPECTRUM_SPAN):
            rows.append({"pair": name, "peak_v": peak, "frequency_ghz": frequency / 1e9, "level_dbm": dbm_level})
        notes.append(f"# {name}: {peak * 1e3:.0f} mV peak a tone, tones at {result['tone_dbm']:.3f} dBm, "
                     f"worse product {result['im3_dbm']:.3f} dBm")
    write_rows(run / "spectrum.csv", rows)
    return figures, notes, seconds


# ---- main ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model records at one corner: band sweep or two tones")
    parser.add_argument("step", choices=("sweep", "two_tone"))
    args = parser.parse_args(argv)
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model records: {error} is not set; the bench runs under signoff", file=sys.stderr)
        return 1
    try:
        step = band_sweep if args.step == "sweep" else two_tone
        figures, notes, seconds = step(run, header, netlist)
    except (OSError, RawError, MeasureError, KeyError, ValueError, decks.DeckError, BenchError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    print("# CPU time: " + ", ".join(f"{key if isinstance(key, str) else key[1] / 1e9}: {value:.1f} s"
                                     for key, value in seconds.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(COMMAND_LINE.format(own_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
