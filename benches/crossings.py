#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  benches at the process, supply and temperature crossings
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/biquad.toml"
OUT = Path("build/crossings")
PASSIVE_CONFIG = OUT / "passive.toml"


# ---------------------------------------------------------------- crossings
# name: (corner it runs from, process, temp, vdd, res and cap)
# A crossing with its own res and cap is a corner of the passive
# configuration, because --at moves only temperature and supply.
CROSSINGS = {
    "ss_hot_low":      ("slow_cold", "ss", 85, 1.6, None),
    "ss_hot_high":     ("slow_cold", "ss", 85, 1.95, None),
    "ss_cold_high":    ("slow_cold", "ss", -40, 1.95, None),
    "ff_cold_low":     ("fast_hot", "ff", -40, 1.6, None),
    "ff_cold_high":    ("fast_hot", "ff", -40, 1.95, None),
    "ff_hot_low":      ("fast_hot", "ff", 85, 1.6, None),
    "tt_cold":         ("typical", "tt", -40, 1.8, None),
    "tt_hot":          ("typical", "tt", 85, 1.8, None),
    "ff_passive_high": ("ff_passive_high", "ff", 27, 1.8, "high"),
    "ss_passive_low":  ("ss_passive_low", "ss", 27, 1.8, "low"),
    "ss_cold_low":     ("slow_cold", "ss", -40, 1.6, None),
    "ff_hot_high":     ("fast_hot", "ff", 85, 1.95, None),
}

# ---------------------------------------------------------------- benches
# Run order: resp first, then the short block benches, then the other
# biquad benches from the shortest to the longest. bank_codes goes last
# because its 256 solves take about 18 min a crossing.
BIQUAD = ["resp", "well", "lowcode", "power", "qmatch", "tune", "qstep", "qhigh",
          "loop", "noise", "kick", "thd", "bpthd"]
BLOCKS = ["ddcc_gain", "ta_block", "bias_block", "bank_codes"]
ORDER = ["resp"] + BLOCKS[:3] + BIQUAD[1:] + BLOCKS[3:]

# Operating-point runs: every biquad deck with each analysis replaced by an
# op and the filter nodes printed, and the block benches whole. The decks are
# written under OP_OUT from the benches, so they follow every change.
OP_OUT = Path("build/crossings-op")
OP_CONFIG = OP_OUT / "op.toml"
OP_BIQUAD = BIQUAD + ["noise47", "gpbias"]
OP_ORDER = OP_BIQUAD + BLOCKS
OP_NODES = ("xdut.a", "lp", "xdut.r", "hp", "bp", "notch")
ANALYSES = ("ac", "noise", "tran", "op", "dc")

# signoff sim refuses --samples 1, and --samples 0 leaves out the mismatch
# rows of qmatch and lowcode, so each runs once without mismatch and no row
# judges it; the table shows its figure.
SAMPLED = {"qmatch": "q", "lowcode": "node_offset_mv"}

# Power-up starts: biquad decks solved from their power-up state by
# benches/powerup.py, a command bench of a configuration written under
# POWERUP_OUT. resp, power, qmatch (without mismatch), tune and qstep run at
# the cold crossings where plain decks lost their point, noise and thd at
# every crossing.
POWERUP_OUT        = Path("build/crossings-powerup")
POWERUP_CONFIG     = POWERUP_OUT / "powerup.toml"
POWERUP_ORDER      = ["resp", "power", "qmatch", "tune", "qstep", "noise", "thd"]
POWERUP_COLD       = ("ff_cold_high", "ss_cold_high", "tt_cold")
POWERUP_EVERYWHERE = ("noise", "thd")
POWERUP_CELLS      = '["ddcc", "ta", "tune_bank", "bulk_bias"]'
POWERUP_FIGURES = {"resp":   ("f0_khz", "q", "lp_gain_db"),
                   "power":  ("p_uw",),
                   "qmatch": ("q",),
                   "tune":   ("f0_min_khz", "f0_max_khz"),
                   "qstep":  ("f0_shift_pct",),
                   "noise":  ("vn_uvrms",),
                   "thd":    ("thd_pct", "lp_gain_db", "f0_khz")}


def passive_config():
    lines = [f'include = "{CONFIG}"', ""]
    for name, (_, process, temp, vdd, passives) in CROSSINGS.items():
        if passives is None:
            continue
        lines += ["[[corner]]",
                  f'name    = "{name}"',
                  f'process = "{process}"',
                  f"vdd     = {vdd}",
                  f"temp    = {temp}",
                  f'res     = "{passives}"',
                  f'cap     = "{passives}"',
                  ""]
    return "\n".join(lines)


def inline(deck):
    """Deck lines with bench-local includes read in and cell paths made absolute."""
    lines = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (deck.parent / words[1].strip('"')).resolve()
            if target.parent == deck.parent and target.name != "fixture.sp":
                lines += inline(target)
            else:
                lines.append(f'.include "{target}"')
        else:
            lines.append(line)
    return lines


def op_print(index):
    """Control lines that print the worst filter node offset from vcm and vcm."""
    lines = [f"let offsets = vector({len(OP_NODES)})"]
    lines += [f"let offsets[{k}] = abs(v({node}) - v(vcm))" for k, node in enumerate(OP_NODES)]
    lines += ["let offset_mv = 1e3 * vecmax(offsets)",
              "let vcm_v = v(vcm)",
              f'echo "op{index}_offset_mv = $&offset_mv"',
              f'echo "op{index}_vcm_v = $&vcm_v"']
    return lines


def op_deck(bench):
    """The bench deck with every analysis made an op.

    Code changes (alterparam, reset) and option lines are kept in order, so a
    deck that solves two codes gives two points. Loops, alters of AC sources
    and every output line are dropped."""
    netlist, control, inside, solves = [], [], False, 0
    for line in inline(ROOT / "benches" / f"{bench}.sp"):
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            if word != ".end":
                netlist.append(line)
        elif word in ("alterparam", "reset", "option"):
            control.append(line.strip())
        elif word in ANALYSES:
            solves += 1
            control += [f'echo "{measure.MEASURED}"', "op", *op_print(solves)]
    if not solves:
        raise SystemExit(f"crossings: {bench} has no analysis to make an op")
    return "\n".join(netlist + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def op_config():
    lines = [passive_config(), ""]
    for bench in OP_BIQUAD:
        lines += ["[[bench]]",
                  f'name = "op_{bench}"',
                  f'deck = "{OP_OUT / (bench + ".sp")}"',
                  'post = "python3 benches/measure.py op"',
                  ""]
    return "\n".join(lines)


def powerup_name(bench):
    return f"powerup_{bench}"


def powerup_config():
    """Command benches of every power-up start that the configuration lacks."""
    present = {entry["name"] for entry in tomllib.loads((ROOT / CONFIG).read_text()).get("bench", [])}
    lines = [passive_config(), ""]
    for bench in POWERUP_ORDER:
        if powerup_name(bench) in present:
            continue
        lines += ["[[bench]]",
                  f'name    = "{powerup_name(bench)}"',
                  f'command = "python3 benches/powerup.py {bench}"',
                  f"cell    = {POWERUP_CELLS}",
                  ""]
    return "\n".join(lines)


def planned(bench, crossing, kind):
    """True if a run of the mode is made at the crossing."""
    if kind != "powerup":
        return True
    return bench in POWERUP_EVERYWHERE or crossing in POWERUP_COLD


def mode(kind):
    """Run folder and bench order of the whole runs, the operating-point runs or the power-up starts."""
    return {"whole": (OUT, ORDER), "op": (OP_OUT, OP_ORDER), "powerup": (POWERUP_OUT, POWERUP_ORDER)}[kind]


def kind_of(arguments):
    if arguments.op and arguments.powerup:
        sys.exit("crossings: --op and --powerup exclude each other")
    return "op" if arguments.op else "powerup" if arguments.powerup else "whole"


def command(bench, crossing, kind="whole"):
    corner, _, temp, vdd, passives = CROSSINGS[crossing]
    out = mode(kind)[0] / crossing / bench
    op = kind == "op"
    name = f"op_{bench}" if op and bench in OP_BIQUAD else bench
    arguments = ["signoff", "sim"]
    if op:
        arguments += [str(OP_CONFIG), name, "--corner", corner]
    elif kind == "powerup":
        arguments += [str(POWERUP_CONFIG), powerup_name(bench), "--corner", corner]
    elif passives is None:
        arguments += [CONFIG, name, "--corner", corner]
    else:
        arguments += [str(PASSIVE_CONFIG), name, "--corner", corner]
    if passives is None:
        arguments += ["--at", f"temp={temp}", "--at", f"vdd={vdd}"]
    if bench in SAMPLED and kind == "whole":
        arguments += ["--samples", "0"]
    arguments += ["-j", "1", "--out", str(out)]
    return arguments


# ---------------------------------------------------------------- running
def run_one(bench, crossing, commit="", kind="whole"):
    arguments = command(bench, crossing, kind)
    log = mode(kind)[0] / crossing / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        stream.write("command: " + " ".join(arguments) + "\n")
        stream.write(f"commit: {commit}\n")
        stream.flush()
        process = subprocess.Popen(arguments, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of the run and of every ngspice it waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.write(f"\nexit: {process.returncode}\n"
                     f"cpu_s: {usage.ru_utime + usage.ru_stime:.1f}\n"
                     f"wall_s: {time.monotonic() - start:.1f}\n")
    print(f"{crossing:16s} {bench:11s} exit {process.returncode}", flush=True)
    return process.returncode


def finished_log(log):
    return log.is_file() and "\nexit: " in log.read_text(errors="replace")


def finished(bench, crossing, out=OUT):
    return finished_log(out / crossing / f"{bench}.log")


def run(arguments):
    os.chdir(ROOT)
    OUT.mkdir(parents=True, exist_ok=True)
    PASSIVE_CONFIG.write_text(passive_config())
    kind = kind_of(arguments)
    out, order = mode(kind)
    if kind == "op":
        OP_OUT.mkdir(parents=True, exist_ok=True)
        for bench in OP_BIQUAD:
            (OP_OUT / f"{bench}.sp").write_text(op_deck(bench))
        OP_CONFIG.write_text(op_config())
    elif kind == "powerup":
        POWERUP_OUT.mkdir(parents=True, exist_ok=True)
        POWERUP_CONFIG.write_text(powerup_config())
    benches = arguments.benches.split(",") if arguments.benches else order
    crossings = arguments.crossings.split(",") if arguments.crossings else list(CROSSINGS)
    if not 1 <= arguments.jobs <= 4:
        sys.exit("crossings: at most 4 runs at once")
    for name in benches:
        if name not in order:
            sys.exit(f"crossings: unknown bench {name}")
    for name in crossings:
        if name not in CROSSINGS:
            sys.exit(f"crossings: unknown crossing {name}")

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    with open(out / "runs.txt", "a") as record:
        record.write(f"{time.strftime('%Y-%m-%d %H:%M:%S')} commit {commit}: {','.join(benches)} at {','.join(crossings)}\n")

    jobs = [(bench, crossing) for bench in order if bench in benches for crossing in crossings
            if planned(bench, crossing, kind) and not (arguments.resume and finished(bench, crossing, out))]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        codes = list(pool.map(lambda job: run_one(*job, commit, kind), jobs))
    failed = sum(1 for code in codes if code != 0)
    print(f"crossings: {len(jobs)} runs, {failed} exited non-zero")
    return 1 if failed else 0


# ---------------------------------------------------------------- reading
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed)\b[^:]*: (?P<figure>\S+)(?: (?P<unit>[^\s(]+))? "
                 r"\((?P<limit>[^)]*)\)")
FALLBACK = ("Transient op started", "ngspice fell back to a transient")


class LogError(Exception):
    pass


def bound_rows(config=ROOT / CONFIG):
    """Where each row binds: its own corners, temperatures and supplies.

    A row without such keys binds everywhere and is left out. A corner is
    given by its name and its process, temperature and supply."""
    bound, corners, pending = {}, {}, [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LogError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(ROOT / data["include"])
        for corner in data.get("corner", []):
            corners[corner["name"]] = (corner["process"], corner["temp"], corner["vdd"])
        for row in data.get("spec", []):
            where = {key: row["at"][key] for key in ("temp", "vdd") if key in row.get("at", {})}
            where = {key: value if isinstance(value, list) else [value] for key, value in where.items()}
            if "corners" in row:
                where["corners"] = row["corners"]
            if where:
                bound[row["name"]] = where
    for where in bound.values():
        if "corners" in where:
            where["corners"] = {name: corners.get(name) for name in where["corners"]}
    return bound


def binds(where, crossing):
    """True if a row limited to `where` holds at the crossing."""
    _, process, temp, vdd, passives = CROSSINGS[crossing]
    if "temp" in where and temp not in where["temp"]:
        return False
    if "vdd" in where and vdd not in where["vdd"]:
        return False
    if "corners" in where:
        # temp and vdd of the row's at move its corners there
        return passives is None and any(
            corner is not None and corner[0] == process
            and ("temp" in where or corner[1] == temp) and ("vdd" in where or corner[2] == vdd)
            for corner in where["corners"].values())
    return True


def scope(where):
    parts = []
    if "corners" in where:
        parts.append(", ".join(where["corners"]))
    if "temp" in where:
        parts.append(", ".join(f"{value} C" for value in where["temp"]))
    if "vdd" in where:
        parts.append(", ".join(f"{value} V" for value in where["vdd"]))
    return "row at " + " and ".join(parts)


def read_log(text):
    """Verdict of one run from what it printed: a dict with status and rows."""
    if "\nexit: " not in text:
        raise LogError("the run did not finish (no exit line)")
    code = int(re.search(r"^exit: (-?\d+)$", text, re.M).group(1))
    cpu = re.search(r"^cpu_s: ([\d.]+)$", text, re.M)
    result = {"exit": code, "cpu_s": float(cpu.group(1)) if cpu else 0.0, "rows": [], "status": None,
              "figures": dict(re.findall(r"\b(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)\b", text.split("\n", 1)[-1]))}
    if any(marker in text for marker in FALLBACK):
        result["status"] = "no operating point"
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            result["rows"].append(match.groupdict())
    missed = [row for row in result["rows"] if row["verdict"] == "missed"]
    if result["status"] is None:
        if missed:
            result["status"] = "missed"
        elif code != 0:
            result["status"] = "failed"
        elif result["rows"]:
            result["status"] = "met"
        elif re.search(r"^\w+ \S+.*: \w+=", text, re.M):
            result["status"] = "ran"
        else:
            raise LogError("no row verdict and no figures in the log")
    return result


def figure(row):
    unit = " " + row["unit"] if row["unit"] else ""
    return f"{row['row']} {row['figure']}{unit} ({row['limit']})"


def cell(result, bound=None, crossing=None, bench=None):
    """Table entry of one run. A miss of a row that does not bind at the
    crossing is shown as its figure in brackets, and is no miss."""
    bound = bound or {}
    if result is None:
        return "not run"
    missed = [row for row in result["rows"] if row["verdict"] == "missed"]
    binding = [row for row in missed
               if row["row"] not in bound or crossing is None or binds(bound[row["row"]], crossing)]
    others = [row for row in missed if row not in binding]
    status = result["status"]
    if status == "missed" and not binding:
        status = "met"
    text = {"ran": "ran, no row"}.get(status, status)
    if status == "ran" and bench in SAMPLED and SAMPLED[bench] in result["figures"]:
        text = f"ran, no row: {SAMPLED[bench]} = {result['figures'][SAMPLED[bench]]}"
    if status == "missed":
        text = "missed: " + "; ".join(figure(row) for row in binding)
    if others and status != "no operating point":
        text += " [" + "; ".join(f"{row['row']} {row['figure']}{' ' + row['unit'] if row['unit'] else ''}, "
                                 f"{scope(bound[row['row']])}" for row in others) + "]"
    return text


def fell_back(folder):
    """True if any simulation under folder stands on the transient fallback.

    The block benches have no post that checks this, so every ngspice log of
    a run is read with the same rule as the biquad posts."""
    for log in sorted(folder.rglob("run.log")):
        try:
            measure.check_operating_point(log.parent)
        except measure.MeasureError:
            return True
    return False


def gather(out, partial=False, order=ORDER):
    if not out.is_dir():
        raise LogError(f"{out}: no such folder")
    results, cpu = {}, 0.0
    for crossing in CROSSINGS:
        for bench in order:
            log = out / crossing / f"{bench}.log"
            if not log.is_file() or (partial and not finished_log(log)):
                results[crossing, bench] = None
                continue
            try:
                result = read_log(log.read_text(errors="replace"))
            except LogError as error:
                raise LogError(f"{log}: {error}") from None
            if fell_back(out / crossing / bench):
                result["status"] = "no operating point"
            results[crossing, bench] = result
            cpu += result["cpu_s"]
    return results, cpu


def op_cell(result):
    """Table entry of one operating-point run: the worst node offset from vcm."""
    if result is None:
        return "not run"
    offsets = [float(value) for name, value in result["figures"].items() if re.fullmatch(r"op\d+_offset_mv", name)]
    if result["status"] != "ran" or not offsets:
        return {"ran": "no figures"}.get(result["status"], result["status"])
    return f"solved, {max(offsets):.0f} mV" if len(offsets) == 1 else f"{len(offsets)} solved, {max(offsets):.0f} mV"


def powerup_cell(result, bound, crossing, bench):
    """Table entry of one power-up start: its verdict, and f0 or the noise where the bench gives them."""
    text = cell(result, bound, crossing)
    if result is None or result["status"] not in ("met", "ran"):
        return text
    shown = [f"{name} = {result['figures'][name]}" for name in POWERUP_FIGURES.get(bench, ())
             if name in result["figures"]]
    return ", ".join([text.replace("ran, no row", "ran")] + shown)


def entry(results, bound, crossing, bench, kind):
    if kind == "op" and bench in OP_BIQUAD:
        return op_cell(results[crossing, bench])
    if kind == "powerup":
        if not planned(bench, crossing, kind):
            return "not planned"
        return powerup_cell(results[crossing, bench], bound, crossing, bench)
    return cell(results[crossing, bench], bound, crossing, bench)


TITLES = {"whole": "Benches at the crossings", "op": "Operating points at the crossings",
          "powerup": "Benches from the power-up state at the crossings"}


def list_table(results, bound, order=ORDER, kind="whole"):
    title = TITLES[kind]
    lines = [f".. list-table:: Table 2. {title}",
             "   :header-rows: 1",
             "   :stub-columns: 1",
             "",
             "   * - Crossing"]
    lines += [f"     - {bench}" for bench in order]
    for crossing in CROSSINGS:
        lines.append(f"   * - {crossing}")
        lines += [f"     - {entry(results, bound, crossing, bench, kind)}" for bench in order]
    return "\n".join(lines)


def table(arguments):
    kind = kind_of(arguments)
    out, order = mode(kind)
    out = Path(arguments.out) if arguments.out else ROOT / out
    results, cpu = gather(out, arguments.partial, order)
    bound = bound_rows()
    if arguments.rst:
        print(list_table(results, bound, order, kind))
        return 0
    for crossing in CROSSINGS:
        print(f"{crossing}:")
        for bench in order:
            print(f"  {bench:11s} {entry(results, bound, crossing, bench, kind)}")
    planned_runs = [key for key in results if planned(key[1], key[0], kind)]
    made = sum(1 for key in planned_runs if results[key] is not None)
    print(f"{made} of {len(planned_runs)} runs made, total CPU time {cpu / 60:.1f} min")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    commands = parser.add_subparsers(dest="action", required=True)
    runner = commands.add_parser("run")
    runner.add_argument("--jobs", type=int, default=4)
    runner.add_argument("--benches")
    runner.add_argument("--crossings")
    runner.add_argument("--resume", action="store_true", help="skip runs that have finished")
    runner.add_argument("--op", action="store_true", help="operating points of the biquad decks, block benches whole")
    runner.add_argument("--powerup", action="store_true", help="biquad decks solved from the power-up state")
    reader = commands.add_parser("table")
    reader.add_argument("--out")
    reader.add_argument("--op", action="store_true", help="read the operating-point runs")
    reader.add_argument("--powerup", action="store_true", help="read the power-up starts")
    reader.add_argument("--rst", action="store_true", help="print the table as an RST list-table")
    reader.add_argument("--partial", action="store_true", help="show runs still going as not run")
    arguments = parser.parse_args(argv)
    if arguments.action == "run":
        return run(arguments)
    try:
        return table(arguments)
    except LogError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
