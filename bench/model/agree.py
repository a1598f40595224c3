#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# agree.py    Model against one transistor chain run at 2.4 GHz
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import run as model_bench
from run import BenchError
from measure.raw import RawError
from measure.tone import MeasureError
from tools.run_cpu import COMMAND_LINE, own_seconds

# The chain bench settles 70 ns because its mismatch samples drift that long.
# No offset drifts at a nominal corner, so this run settles 30 ns, which moved
# the suppression by 0.02 dB at typical and slow and by 0.5 dB near 78 dBc at
# fast against 90 ns, the chain's settle when it was measured.
CHAIN_SETTLE = "30n"


# ---- figures ------------------------------------------------------------------

def agreement(model, chain):
    """Model less chain in suppression and in wanted level, and their magnitudes."""
    for name, source in (("ssb_dbc", model), ("wanted_dbm", model), ("ssb_dbc", chain), ("wanted_dbm", chain)):
        if name not in source:
            raise BenchError(f"no {name} to compare")
    ssb = model["ssb_dbc"] - chain["ssb_dbc"]
    wanted = model["wanted_dbm"] - chain["wanted_dbm"]
    return {"ssb_agree_db": abs(ssb), "wanted_agree_db": abs(wanted), "ssb_diff_db": ssb, "wanted_diff_db": wanted}


def reference_parameters(point, reference):
    """Model parameters of the reference point alone.

    The model then runs at that LO only. Every label of the band gets the
    point's values, so that the band table reads them without interpolating.
    """
    values, notes = model_bench.parameters({reference: point}, reference)
    label = model_bench.LABELS[reference]
    for key, other in model_bench.LABELS.items():
        if key[0] == reference[0]:
            values[f"lo_phase_{other}"] = values[f"lo_phase_{label}"]
            values[f"lo_amp_{other}"] = values[f"lo_amp_{label}"]
            values[f"zt_{other}"] = values[f"zt_{label}"]
    return values, notes


# ---- runs ---------------------------------------------------------------------

def compare(run, header, netlist):
    """The chain run with the reference point on it, then the model at the chain's LO."""
    netlist_text = Path(netlist).read_text()
    top = run / "haute_quad_top.sp"
    top.write_text(decks.top_level(ROOT, netlist_text))
    chain = decks.with_settle(decks.chain_deck(ROOT, header, netlist, top), CHAIN_SETTLE)
    reference = model_bench.reference_point(chain)
    dut = decks.instance_of(chain, "haute_quad")
    devices = decks.gm_devices(netlist_text, top.read_text(), dut)
    quads = decks.quad_devices(netlist_text, top.read_text(), dut)

    saves = model_bench.point_saves(quads, devices)
    release = decks.parameter(chain, "settle") + decks.parameter(chain, "periods") / decks.parameter(chain, "fbb")
    plan = decks.plan(reference[1], 1, True, after=release)
    deck = decks.chain_point_deck(chain, plan, model_bench.STEP_V, model_bench.LARGE_V, saves, dut)
    seconds = {"chain": model_bench.simulate(run / "chain", deck, ["chain.raw"])}

    point = model_bench.measure_point(run / "chain" / "chain.raw", plan, devices, quads)
    values, notes = reference_parameters(point, reference)
    figures = model_bench.chain_figures(run / "chain")

    results, seconds["model"] = model_bench.sweep(run / "model", decks.chain_parameters(chain), values,
                                                  1, (reference[1],))
    model = {"ssb_dbc": results[0].ssb_dbc, "wanted_dbm": results[0].wanted_dbm,
             "lo_ft_dbc": results[0].lo_ft_dbc}
    return values, notes, figures, model, seconds


# ---- main ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model against a transistor chain run at the chain's LO")
    parser.parse_args(argv)
    try:
        run, header, netlist, corner = model_bench.corner_environment()
        values, notes, chain, model, seconds = compare(run, header, netlist)
        model_bench.write_parameters(run / "model.params", values, corner)
        figures = agreement(model, chain)
    except (OSError, RawError, MeasureError, KeyError, ValueError, decks.DeckError, BenchError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    print(f"# model less chain: suppression {figures['ssb_diff_db']:+.3f} dB, "
          f"wanted sideband {figures['wanted_diff_db']:+.3f} dB")
    print(f"# CPU time: chain {seconds['chain']:.1f} s, model {seconds['model']:.1f} s")
    print(f"chain_ssb_dbc = {chain['ssb_dbc']:.3f}")
    print(f"chain_wanted_dbm = {chain['wanted_dbm']:.3f}")
    print(f"model_ssb_dbc = {model['ssb_dbc']:.3f}")
    print(f"model_wanted_dbm = {model['wanted_dbm']:.3f}")
    print(f"model_lo_ft_dbc = {model['lo_ft_dbc']:.3f}")
    print(f"ssb_agree_db = {figures['ssb_agree_db']:.3f}")
    print(f"wanted_agree_db = {figures['wanted_agree_db']:.3f}")
    print(COMMAND_LINE.format(own_seconds()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
