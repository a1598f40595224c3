# ----------------------------------------------------------------------------
# decks.py    Transistor and model decks of the model bench
# ----------------------------------------------------------------------------
"""Decks derived from bench/chain.sp, so that they follow the top level's pins.

The chain deck's stimulus, load and instance are kept. Only its include of the
top level, its baseband sources, its test parameters and its control block are
replaced.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

# bench load of rfout, as in bench/chain.sp
LOAD_OHM = 50.0
COUPLING_F = 100e-12


class DeckError(ValueError):
    """A source deck that no longer has the lines a derived deck replaces."""


# ---- top level --------------------------------------------------------------

def top_level(root, netlist_text):
    """circuit/haute_quad.sp without its includes, checked against the cells in the netlist."""
    text = (Path(root) / "circuit" / "haute_quad.sp").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"(?i)\s*\.include\b", line)]
    joined = "\n".join(kept).replace("\n+", " ").splitlines()
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    defined |= {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", "\n".join(kept))}
    used = set()
    for line in joined:
        words = re.split(r"\s+\S+\s*=", line.strip())[0].split()
        if words and words[0].lower().startswith("x"):
            used.add(words[-1].lower())
    missing = sorted(used - defined - {"cparasitic"})
    if missing:
        raise DeckError(f"the netlist lacks the top level's cells {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def chain_deck(root, header, netlist, top):
    """bench/chain.sp reading the corner's header, the bench's netlist and the top level."""
    text = (Path(root) / "bench" / "chain.sp").read_text()
    include = re.compile(r"(?im)^\.include\s+\S*haute_quad\.sp\s*$")
    if len(include.findall(text)) != 1:
        raise DeckError("bench/chain.sp no longer includes circuit/haute_quad.sp once")
    text = include.sub(lambda _: f'.include "{header}"\n.include "{netlist}"\n.include "{top}"', text)

    # other includes of the deck, from the project's root, since runs are elsewhere
    def absolute(match):
        path = Path(match[2])
        return f"{match[1]}{path if path.is_absolute() else Path(root) / path}"

    text = re.sub(r'(?im)^(\.include\s+)(?!")(\S+)\s*$', absolute, text)
    return text.replace("$ROOT", str(root))


def chain_parameters(deck):
    """Test conditions of the chain deck's first .param line that sets flo."""
    line = re.search(r"(?im)^\.param\b.*\bflo=.*$", deck)
    if not line:
        raise DeckError("the chain deck sets no flo")
    found = dict(re.findall(r"(\w+)=(\S+)", line.group(0)))
    for name in ("flo", "fbb", "plo", "bbpeak", "band"):
        if name not in found:
            raise DeckError(f"the chain deck's condition line lacks {name}")
    return found


def parameter(deck, name):
    """A plain numeric .param of the deck, the last definition winning."""
    found = re.findall(rf"(?im)^\.param\b.*?\b{name}=(\S+)", deck)
    if not found:
        raise DeckError(f"the deck sets no {name}")
    return frequency_of(found[-1])


def with_parameters(deck, **values):
    """The deck with test conditions of its flo line replaced."""
    line = re.search(r"(?im)^\.param\b.*\bflo=.*$", deck)
    if not line:
        raise DeckError("the deck sets no flo")
    text = line.group(0)
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        if count != 1:
            raise DeckError(f"the condition line lacks {name}")
    return deck[:line.start()] + text + deck[line.end():]


def with_settle(deck, settle):
    """The deck with the value of its settle parameter replaced."""
    deck, count = re.subn(r"(?im)^(\.param\b.*?\bsettle=)\S+", rf"\g<1>{settle}", deck)
    if count != 1:
        raise DeckError("the deck sets settle on no single .param line")
    return deck


def with_control(deck, control):
    pattern = re.compile(r"(?ims)^\.control\b.*?^\.endc\b")
    if len(pattern.findall(deck)) != 1:
        raise DeckError("the deck has no single control block")
    return pattern.sub(lambda _: control.strip(), deck)


# ---- band-point runs --------------------------------------------------------

@dataclass
class Plan:
    """Timing of a band-point run, in seconds; windows are whole LO periods from t = 0."""
    frequency: float
    windows: list
    step: float
    edge: float
    stop: float
    start: float
    release: float = 0.0


def plan(frequency, band, large_step, after=0.0):
    """Windows of a band-point run, the first starting a settle or a gap after `after`.

    The short runs settle three periods and at least 3 ns, which is enough for the
    conversion gain but not for the last hundredth of a degree. The point inside
    the chain run follows that run's settle.
    """
    period = 1.0 / frequency
    edge = min(0.2e-9, period / 4)
    length = 2 if band else 1
    gap = max(1, math.ceil(0.8e-9 * frequency - 1e-9))
    if after:
        first = math.ceil((after + edge) * frequency - 1e-6) + gap
    else:
        first = max(3, math.ceil(3e-9 * frequency - 1e-9))
    count = 4 if large_step else 3
    windows = []
    for _ in range(count):
        windows.append((first * period, (first + length) * period))
        first += length + gap
    step = period / 100 if after else period / 50
    return Plan(frequency, windows, step, edge, windows[-1][1] + 0.1e-9,
                max(0.0, windows[0][0] - 0.1 * period), after)


def drive(plan, levels):
    """PWL of a differential baseband level: one level a window, stepped after each window."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        turn = plan.windows[index - 1][1]
        points += [(turn, levels[index - 1]), (turn + plan.edge, levels[index])]
    return points


def pwl(points, common=0.0, sign=1):
    return "pwl(" + " ".join(f"{time:.6e} {common + sign * level / 2:.6f}" for time, level in points) + ")"


SOURCES = {"vbbip": ("i", 1), "vbbin": ("i", -1), "vbbqp": ("q", 1), "vbbqn": ("q", -1)}


def levels_of(plan, step_v, large_v):
    count = len(plan.windows)
    return {"i": [0.0, step_v, 0.0] + [large_v] * (count - 3),
            "q": [0.0, 0.0, step_v] + [0.0] * (count - 3)}


def band_point_deck(chain, band, frequency, plan, step_v, large_v, saves, root):
    """A short run of the chain deck at one band point, the baseband stepped at DC."""
    deck = with_parameters(chain, flo=f"{frequency:.6e}", band=band)
    levels = levels_of(plan, step_v, large_v)
    for name, (path, sign) in SOURCES.items():
        pattern = re.compile(rf"(?im)^({name})\s+(\S+)\s+(\S+)\s+.*$")
        if len(pattern.findall(deck)) != 1:
            raise DeckError(f"the chain deck has no single source {name}")
        deck = pattern.sub(lambda match: f"{match[1]} {match[2]} {match[3]} "
                           + pwl(drive(plan, levels[path]), 1.5, sign), deck)
    # A truncation-error tolerance of 1, as in the lo bench, in the low band,
    # where 0.3 GHz stopped on the PTAT core's HBT at the fast corner with 7.
    options = "method=gear reltol=1e-4" + ("" if band else " trtol=1")
    control = f"""
.control
set num_threads=1
option {options}
save {' '.join(saves)}
tran {plan.step:.4e} {plan.stop:.6e} {plan.start:.6e} {plan.step:.4e}
write point.raw

* CPU time for the run table
shell python3 {root}/tools/run_cpu.py
.endc
"""
    return with_control(deck, control)


def chain_point_deck(chain, plan, step_v, large_v, saves, dut):
    """The chain deck, run on past its window into the stepped windows of its own band point.

    Up to the end of the chain's window every source gives what bench/chain.sp
    gives. The tones are then faded out over one edge by an envelope, and the
    steps of the band point follow.
    """
    deck = chain
    levels = levels_of(plan, step_v, large_v)
    envelope = ((0.0, 0.0), (1e-12, 1.0), (plan.release, 1.0), (plan.release + plan.edge, 0.0))
    extra = ["vmodel_env model_env 0 pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in envelope) + ")",
             "rmodel_env model_env 0 1meg"]
    for path in ("i", "q"):
        extra += [f"vmodel_{path} model_{path} 0 {pwl(drive(plan, levels[path]), 0.0, 2)}",
                  f"rmodel_{path} model_{path} 0 1meg"]
    sine = re.compile(r"(?i)\bsin\(\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)")
    for name, (path, sign) in SOURCES.items():
        pattern = re.compile(rf"(?im)^({name})\s+(\S+)\s+(\S+)\s+.*$")
        lines = pattern.findall(deck)
        match = sine.search(pattern.search(deck).group(0)) if len(lines) == 1 else None
        if not match:
            raise DeckError(f"the chain deck has no single sine source {name}")
        offset, amplitude, frequency, delay, damping, phase = match.groups()
        if number_or_none(delay) != 0 or number_or_none(damping) != 0:
            raise DeckError(f"{name} has a delay or damping, which the faded copy does not keep")
        expression = (f"{offset} + v(model_env)*{amplitude}*sin(2*pi*{frequency}*time"
                      f" + {phase}*pi/180) + {sign}*v(model_{path})/2")
        deck = pattern.sub(lambda found: f"b{found[1][1:]} {found[2]} {found[3]} v = {expression}", deck)
    deck = re.sub(rf"(?im)^({re.escape(dut)}\s)", lambda found: "\n".join(extra) + "\n\n" + found[1], deck, count=1)

    # longer run, every saved vector written
    control = re.search(r"(?ims)^\.control\b.*?^\.endc\b", deck)
    if not control:
        raise DeckError("the chain deck has no control block")
    text = control.group(0)
    edits = ((r"(?im)^save\s+(.*)$", lambda found: f"save {found[1]} " + " ".join(saves)),
             (r"(?im)^(tran\s+\S+\s+)\S+", lambda found: f"{found[1]}{plan.stop:.6e}"),
             (r"(?im)^write\s+(\S+)\s.*$", lambda found: f"write {found[1]}"))
    for pattern, change in edits:
        text, count = re.subn(pattern, change, text, count=1)
        if count != 1:
            raise DeckError(f"the chain deck's control block has no line for {pattern}")
    return deck[:control.start()] + text + deck[control.end():]


def number_or_none(text):
    try:
        return frequency_of(text)
    except ValueError:
        return None


def instance_of(deck, cell):
    """Name of the deck's one instance of cell."""
    joined = deck.replace("\n+", " ")
    found = re.findall(rf"(?im)^(x\S*)\s.*\s{re.escape(cell)}\s*$", joined)
    if len(found) != 1:
        raise DeckError(f"the deck has {len(found)} instances of {cell}, not one")
    return found[0].lower()


def gm_devices(netlist_text, top_text, top_instance):
    """Paths of the Gm npn13G2 devices of both cells, as {(cell, side): [path]}.

    The Gm devices are the npn13G2 instances of the Gilbert cell whose base is
    one of the cell's baseband ports (the fourth and fifth).
    """
    def side(nodes, ports):
        return {ports[3]: "p", ports[4]: "n"}.get(nodes[1])

    devices = _cell_devices(netlist_text, top_text, top_instance, side)
    if len(devices) != 4 or len({len(paths) for paths in devices.values()}) != 1:
        raise DeckError("the Gm devices of the two cells do not pair up")
    return devices


def quad_devices(netlist_text, top_text, top_instance):
    """Paths of the switching quads' npn13G2 devices, as {(cell, side, out): [path]}.

    A quad device has its base on one of the cell's LO ports (the sixth and
    seventh), its emitter on a Gm collector (side p or n, the tenth and
    eleventh ports) and its collector on an output (out p or n, the eighth and
    ninth). The collector currents of a side give that side's switching
    function, (i to out p less i to out n) over their sum.
    """
    def side_and_out(nodes, ports):
        sides, outs = {ports[9]: "p", ports[10]: "n"}, {ports[7]: "p", ports[8]: "n"}
        if nodes[1] in ports[5:7] and nodes[2] in sides and nodes[0] in outs:
            return sides[nodes[2]], outs[nodes[0]]
        return None

    devices = _cell_devices(netlist_text, top_text, top_instance, side_and_out)
    if len(devices) != 8 or len({len(paths) for paths in devices.values()}) != 1:
        raise DeckError("the switching quads of the two cells do not pair up")
    return devices


def _cell_devices(netlist_text, top_text, top_instance, classify):
    """Collector-current paths of the mixer cells' npn13G2 devices, keyed by cell and classify's key.

    classify(nodes, ports) gives a device's key within its cell, or None to
    leave it out; nodes and ports are those of the mixer_cell subcircuit.
    """
    subckts = _subckts(netlist_text + "\n" + top_text)
    if "haute_quad" not in subckts or "mixer" not in subckts or "mixer_cell" not in subckts:
        raise DeckError("the top level or the mixer is missing")
    mixers = _instances(subckts["haute_quad"][1], "mixer")
    cells = _instances(subckts["mixer"][1], "mixer_cell")
    if len(mixers) != 1 or len(cells) != 2:
        raise DeckError("expected one mixer of two Gilbert cells")
    ports, body = subckts["mixer_cell"]
    devices = {}
    for _, cell in cells:
        label = "i" if cell.endswith("_i") else "q" if cell.endswith("_q") else None
        if label is None:
            raise DeckError(f"cannot tell whether {cell} is the I or the Q cell")
        for nodes, name in _instances(body, "npn13g2"):
            key = classify(nodes, ports)
            if key is not None:
                key = (label,) + (key if isinstance(key, tuple) else (key,))
                devices.setdefault(key, []).append(f"@q.{top_instance}.{mixers[0][1]}.{cell}.{name}.qnpn13g2[ic]")
    return devices


def _subckts(text):
    found = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        found[name.lower()] = ([port.lower() for port in ports.split() if "=" not in port], body)
    return found


def _instances(body, cell):
    """(nodes, name) of each instance of cell in a subcircuit body."""
    found = []
    for line in body.replace("\n+", " ").splitlines():
        words = re.split(r"\s+\S+\s*=", line.strip())[0].split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == cell:
            found.append(([node.lower() for node in words[1:-1]], words[0].lower()))
    return found


# ---- model runs -------------------------------------------------------------

# LO from 100 ohm through the chain bench's 100 pF coupling, into the model
LO_SOURCES = """vlop    lop_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 0)
vlon    lon_src  0       dc 0 sin(0 {vlo/2} {flo} 0 0 180)
rlop    lop_src  lop_ac  50
rlon    lon_src  lon_ac  50
clop    lop_ac   lop     100p
clon    lon_ac   lon     100p
"""


def model_deck(conditions, parameters, band, frequencies, settle, periods, root):
    """The model under the chain's stimulus, one transient per LO frequency."""
    fbb = conditions["fbb"]
    runs = []
    for index, frequency in enumerate(frequencies):
        stop = settle + periods / frequency_of(fbb) + 0.1e-9
        runs.append(f"alterparam flo={frequency:.6e}\nreset\n"
                    f"tran 1p {stop:.6e} {settle - 1e-9:.6e} 1p\nwrite sweep{index}.raw v(rfload)\n")
    return f"""haute-quad model: sideband levels against LO frequency
.param flo={frequencies[0]:.6e} fbb={fbb} plo={conditions['plo']} bbpeak={conditions['bbpeak']}
.param vlo={{sqrt(8*100*1m*10**(plo/10))}}

{LO_SOURCES}
vbbip   bbip_src 0       dc 1.5 sin(1.5 {{bbpeak/2}} {{fbb}} 0 0 90)
vbbin   bbin_src 0       dc 1.5 sin(1.5 {{bbpeak/2}} {{fbb}} 0 0 270)
vbbqp   bbqp_src 0       dc 1.5 sin(1.5 {{bbpeak/2}} {{fbb}} 0 0 0)
vbbqn   bbqn_src 0       dc 1.5 sin(1.5 {{bbpeak/2}} {{fbb}} 0 0 180)
rbbip   bbip_src bbip    50
rbbin   bbin_src bbin    50
rbbqp   bbqp_src bbqp    50
rbbqn   bbqn_src bbqn    50

crf     rfout    rfload  {COUPLING_F:g}
rload   rfload   0       {LOAD_OHM:g}

ndut lop lon bbip bbin bbqp bbqn rfout 0 hq
{model_card(parameters, band)}

.control
set num_threads=1
option method=gear reltol=1e-4
{''.join(runs)}
* CPU time for the run table
shell python3 {root}/tools/run_cpu.py
.endc

.end
"""


def model_card(parameters, band):
    lines = [".model hq haute_quad_model flo={flo}", f"+ band={band}"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines)


def frequency_of(text):
    from measure.deck import number
    return number(str(text))
