#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# powerup.py  biquad bench solved from its power-up state
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import crossings  # noqa: E402
import measure  # noqa: E402
from bench import BenchError, biquad_fixture, environment, include, run  # noqa: E402

# measure.py function of each deck
MEASURE = {"resp": "resp", "tune": "tune", "qstep": "qstep", "qmatch": "qmatch", "noise": "noise",
           "noise47": "noise", "power": "op", "thd": "thd"}

FILTER_NODES = ("v(lp)", "v(bp)", "v(hp)", "v(notch)", "v(xdut.a)", "v(xdut.r)")
WELL_NODES   = tuple(f"v(xdut.x{cell}.well{well})" for cell in measure.CELLS for well in "ab")

# ---------------------------------------------------------------- power-up
# The supply ramp and settle release of the recovery bench. At ff, -40 C,
# 1.95 V every filter node came within 10 uV of its final value 2 ms after
# the release at f = 19, and within 1 mV after 3 ms at f = 0 with the bank
# that charged its TA bias nodes from the code current, so the run ends 5 ms
# after the release.
POWERUP_PARAMETERS = (".param supply_start   = 0",
                      ".param supply_ramp    = 100u",
                      ".param settle_level   = 1",
                      ".param settle_release = 1.1m")
POWERUP_TRAN   = "tran 5u 6.1m 0 5u uic"
POWERUP_END    = 6.1e-3
POWERUP_WINDOW = 1e-3
POWERUP_DRIFT  = 1e-3

# ---------------------------------------------------------------- relaxation
# When cold, the released wells and the integrator nodes hang on the junction
# gmin, and their DC point lies up to 170 mV from the power-up state. From the
# power-up state neither the configured solve nor plain Newton (10000
# iterations) reaches that point at ff, -40 C, 1.95 V, so the power-up state
# is carried on with every node as .ic until the wells have drained to it.
# There the wells settle within 1000 s, with a time constant near 100 s, and
# bp within 1500 s.
RELAX_TRAN   = "tran 1 3000 0 100"
RELAX_END    = 3000.0
RELAX_WINDOW = 1000.0

# The 100 s steps leave a jitter of a few mV on the integrator nodes (3.4 mV
# on lp at typical), so a drain still under way is told by a 10 mV bound.
RELAX_DRIFT  = 10e-3

# KLU has no matrix entry for a nodeset or .ic on vsrc_dc, which only ideal
# sources touch, and it aborts the analysis, so that node is left out.
HELD_NODES = {"vsrc_dc"}

LP_GAIN_HZ = 1e3

# ---------------------------------------------------------------- tones
# f0 beside the thd figures, from a transient that goes on from the power-up
# state with small tones on integer kHz. Their zero phases put no step on
# vsig at the start.
TONES_KHZ      = (1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 17, 20, 25)
TONE_AMPLITUDE = "3m"
TONES_TRAN     = "tran 1u 2m 0 1u"
TONE_PERIOD    = 1e-3


class PowerupError(Exception):
    pass


# ---------------------------------------------------------------- deck text
def code_states(lines):
    """Distinct (f, q) codes that a deck solves at, in its own order."""
    codes, states, inside = {}, [], False
    for line in lines:
        words = line.replace("=", " = ").split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            inside = True
            if len(codes) != 2:
                raise PowerupError("the deck sets no .param fcode and qcode before its control section")
            states.append((codes["fcode"], codes["qcode"]))
        elif keyword == ".endc":
            inside = False
        elif len(words) == 4 and words[1] in ("fcode", "qcode") and words[2] == "=" \
                and keyword == ("alterparam" if inside else ".param"):
            try:
                codes[words[1]] = int(words[3])
            except ValueError:
                raise PowerupError(f"code that is no integer: {line.strip()}") from None
            if inside:
                states.append((codes["fcode"], codes["qcode"]))
    if not states:
        raise PowerupError("the deck has no control section")
    return list(dict.fromkeys(states))


def read_ic(text):
    """Node voltages of a wrnodev file, by node name."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match:
            raise PowerupError(f"unparsed wrnodev line: {line.strip()}")
        name, value = match.groups()
        try:
            nodes[name] = float(value)
        except ValueError:
            raise PowerupError(f"unparsed wrnodev value: {line.strip()}") from None
        if not math.isfinite(nodes[name]):
            raise PowerupError(f"node {name} is not finite")
    if not nodes:
        raise PowerupError("the wrnodev file holds no node")
    return nodes


def ic_lines(nodes):
    return [f".ic v({name})={value:.9g}" for name, value in nodes.items() if name not in HELD_NODES]


def nodeset_lines(points, card=".nodeset"):
    """.nodeset (or .ic) lines from the settled point of each (f, q) code.

    Where the codes disagree, the value is chosen by fcode and qcode, so
    alterparam and reset in the deck move the nodesets with the codes."""
    states = list(points)
    if not states:
        raise PowerupError("no power-up point")
    names = list(points[states[0]])
    for state in states[1:]:
        if set(points[state]) != set(names):
            raise PowerupError(f"the power-up at f = {state[0]}, q = {state[1]} has other nodes")
    lines = []
    for name in names:
        if name in HELD_NODES:
            continue
        values = [points[state][name] for state in states]
        if len(set(values)) == 1:
            lines.append(f"{card} v({name})={values[0]:.9g}")
            continue
        choice = f"{values[0]:.9g}"
        for (fcode, qcode), value in reversed(list(zip(states[1:], values[1:]))):
            choice = f"fcode == {fcode} && qcode == {qcode} ? {value:.9g} : {choice}"
        lines.append(f"{card} v({name})={{{choice}}}")
    return lines


# ---------------------------------------------------------------- decks
def fixture_lines(header, netlist, fcode, qcode):
    return biquad_fixture(header, netlist, fcode, qcode, "dc 0")


def transient_control(name, tran, nodes):
    vectors = " ".join(nodes)
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {vectors}", tran, f"wrdata {name}.txt {vectors}", f"wrnodev {name}.ic", ".endc", ".end"]


def powerup_deck(header, netlist, fcode, qcode, name):
    return [f"power-up at f = {fcode}, q = {qcode}", *fixture_lines(header, netlist, fcode, qcode),
            *POWERUP_PARAMETERS, *transient_control(name, POWERUP_TRAN, FILTER_NODES + ("v(vcm)",))]


def tones_deck(header, netlist, fcode, qcode, name, start):
    tones = " + ".join(f"{TONE_AMPLITUDE} * sin(2 * pi * {khz}k * time)" for khz in TONES_KHZ)
    lines = [line for line in fixture_lines(header, netlist, fcode, qcode) if not line.startswith("vsig ")]
    return [f"tones at f = {fcode}, q = {qcode}", *lines, f"bsig vsig vsrc_dc v = {tones}", include(start),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save v(lp) v(vsig) v(vsrc_dc)", TONES_TRAN, f"wrdata {name}.txt v(lp) v(vsig) v(vsrc_dc)",
            ".endc", ".end"]


def relax_deck(header, netlist, fcode, qcode, name, start):
    return [f"relaxation at f = {fcode}, q = {qcode}", *fixture_lines(header, netlist, fcode, qcode),
            include(start), *transient_control(name, RELAX_TRAN, FILTER_NODES + WELL_NODES + ("v(vcm)",))]


def transient_only(lines):
    """True if every analysis of the deck is a transient."""
    analyses, inside = [], False
    for line in lines:
        word = line.split()[0].lower() if line.strip() else ""
        if word in (".control", ".endc"):
            inside = word == ".control"
        elif inside and word in crossings.ANALYSES:
            analyses.append(word)
    return bool(analyses) and set(analyses) == {"tran"}


def bench_deck(lines, header, netlist, start):
    """The bench deck with the models and cells of the run and its start before the control section."""
    deck = [lines[0], include(header), include(netlist)]
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            deck.append(include(start))
        deck.append(line)
    return deck


# ---------------------------------------------------------------- figures
def settled_offset_mv(table, nodes, end, window, bound):
    """Worst filter node from vcm at the end of a transient; every node given must have settled over its last window."""
    time = measure.column(table, "time")
    if time[-1] < end * (1 - 1e-9):
        raise PowerupError(f"the transient ends at {time[-1]:.4g} s, short of {end:.4g} s")
    last = time >= time[-1] - window
    vcm = measure.column(table, "v(vcm)")
    for node in nodes:
        drift = float(np.ptp(measure.column(table, node)[last] - vcm[last]))
        if drift > bound:
            raise PowerupError(f"{node} moves {1e3 * drift:.3g} mV over the last {window:g} s")
    return 1e3 * max(abs(float(measure.column(table, node)[-1] - vcm[-1])) for node in FILTER_NODES)


def deck_figures(log):
    """name = value lines that the deck itself prints (print, echo, meas)."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(-?[\d.]+(?:e[-+]?\d+)?)(?:\s|$)", line.strip(), re.I)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def lp_gain_db(folder):
    table = measure.read_table(folder / "resp.txt")
    lowpass = measure.column(table, "v(lp)") / measure.column(table, "v(vsig)")
    return measure.gain_db_at(measure.column(table, "frequency"), lowpass, LP_GAIN_HZ)


def tone_f0(table):
    """f0 from the LP phase at the tones over the last whole period of the transient."""
    time = measure.column(table, "time")
    source = measure.column(table, "v(vsig)") - measure.column(table, "v(vsrc_dc)")
    points = 1000
    output = measure._periodic_bins(time, measure.column(table, "v(lp)"), 1 / TONE_PERIOD, 1, points)
    reference = measure._periodic_bins(time, source, 1 / TONE_PERIOD, 1, points)
    bins = [round(1e3 * khz * TONE_PERIOD) for khz in TONES_KHZ]
    amplitudes = np.abs(reference[bins])
    if np.any(amplitudes < 0.5 * amplitudes.max()):
        raise PowerupError("a tone is missing from vsig")
    response = np.array([output[index] / reference[index] for index in bins])
    return measure.lp_f0(np.array(TONES_KHZ) * 1e3, response)


def node_file(folder, name):
    path = folder / f"{name}.ic"
    if not path.is_file():
        raise PowerupError(f"{path.name}: wrnodev wrote no file")
    return read_ic(path.read_text())


# ---------------------------------------------------------------- bench
def powerup(name):
    header, netlist, folder, _ = environment()
    lines = crossings.inline(ROOT / "benches" / f"{name}.sp")
    relax = not transient_only(lines)

    starts, points, powerup_mv, relaxed_mv, shift_mv = {}, {}, [], [], []
    for fcode, qcode in code_states(lines):
        label = f"f{fcode}_q{qcode}"

        run(folder, f"powerup_{label}", powerup_deck(header, netlist, fcode, qcode, f"powerup_{label}"))
        table = measure.read_table(folder / f"powerup_{label}.txt")
        powerup_mv.append(settled_offset_mv(table, FILTER_NODES, POWERUP_END, POWERUP_WINDOW, POWERUP_DRIFT))
        starts[fcode, qcode] = node_file(folder, f"powerup_{label}")
        if not relax:
            continue

        (folder / f"start_{label}.ic").write_text("\n".join(ic_lines(starts[fcode, qcode])) + "\n")
        run(folder, f"relax_{label}",
            relax_deck(header, netlist, fcode, qcode, f"relax_{label}", folder / f"start_{label}.ic"))
        table = measure.read_table(folder / f"relax_{label}.txt")
        relaxed_mv.append(settled_offset_mv(table, FILTER_NODES + WELL_NODES, RELAX_END, RELAX_WINDOW,
                                            RELAX_DRIFT))
        points[fcode, qcode] = node_file(folder, f"relax_{label}")
        shift_mv += [1e3 * abs(points[fcode, qcode][node[2:-1]] - starts[fcode, qcode][node[2:-1]])
                     for node in WELL_NODES]

    # A transient goes on from the power-up state itself, every node held
    # there by .ic in its first solve; the other analyses start their DC
    # solve from the drained point.
    if relax:
        start = folder / "relaxed.nodeset"
        start.write_text("\n".join(nodeset_lines(points)) + "\n")
    else:
        start = folder / "powerup.ic"
        start.write_text("\n".join(nodeset_lines(starts, ".ic")) + "\n")
    log = run(folder, "run", bench_deck(lines, header, netlist, start))

    measure.check_operating_point(folder)
    figures = deck_figures(log)
    figures.update(measure.BENCHES[MEASURE[name]](folder))
    if name == "resp":
        figures["lp_gain_db"] = lp_gain_db(folder)
    if name == "thd":
        (fcode, qcode), = starts
        run(folder, "tones", tones_deck(header, netlist, fcode, qcode, "tones", start))
        figures["f0_khz"] = tone_f0(measure.read_table(folder / "tones.txt")) / 1e3
    figures["powerup_offset_mv"] = max(powerup_mv)
    if relax:
        figures.update({"relaxed_offset_mv": max(relaxed_mv), "well_shift_mv": max(shift_mv)})
    return figures


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MEASURE:
        print(f"usage: powerup.py {{{'|'.join(MEASURE)}}}", file=sys.stderr)
        return 2
    try:
        figures = powerup(arguments[0])
    except (BenchError, PowerupError, measure.MeasureError) as error:
        print(f"powerup {arguments[0]}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
