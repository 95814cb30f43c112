#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py  model bench: characterise, fit, sweep, compare
# ----------------------------------------------------------------------------
"""Command bench of the Verilog-A DDCCTA, run by signoff once a corner.

It characterises the DDCC, the TA and the tune bank from the netlist that
signoff hands it ($SIGNOFF_NETLIST, the drawn cells extracted) at the corner
of $SIGNOFF_HEADER, fits the model, compiles it with OpenVAF, sweeps the model
biquad over all 64 f0 codes and all 64 Q codes, runs the transistor biquad at
the codes whose model f0 lies nearest 4, 10 and 16 kHz, and prints the
figures. Every ngspice run goes into $SIGNOFF_DIR; a run that fails, falls
back to a transient operating point or prints an error stops the bench with
a non-zero exit.

    python3 model/bench.py            the bench, as signoff runs it
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import measure  # noqa: E402

CODES = 64
F_NOMINAL = 19
Q_NOMINAL = 16
TARGETS_KHZ = (4.0, 10.0, 16.0)
SWEEP = "ac dec 40 10 3meg"
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1")
BIQUAD_CELLS = ("cells/ddccta.spice", "cells/ddcc_wells.spice", "cells/bias_loops.spice", "cells/biquad.spice")
# vcm of the model is half the supply behind the buffer's output resistance
BIAS = {"vcm_ratio": 0.5, "r_vcm": 10e3, "v_bg": 0.36, "r_bg": 10e3, "r_ibias": 1e6}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- runs
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is no number") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return header, netlist, folder, vdd


def include(path):
    return f'.include "{path}"'


def run(folder, name, lines):
    """Runs one deck in folder and returns its log, or raises BenchError."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(name, result.returncode, log)
    return log


def check_log(name, returncode, log):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}")
    if "Transient op started" in log:
        raise BenchError(f"{name}: an operating point failed and ngspice fell back to a transient one")
    if "simulation(s) aborted" in log:
        raise BenchError(f"{name}: an analysis was aborted ({log.split('simulation(s) aborted')[0].splitlines()[-1]})")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")


def cell_deck(title, header, netlist, body):
    return [title, include(header), include(netlist), include(ROOT / "model" / body), ".end"]


def compile_model(folder, source):
    target = folder / f"{Path(source).stem}.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / source), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf {source}: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


# ---------------------------------------------------------------- characterisation
def characterise(header, netlist, folder, vdd):
    ddcc_log = run(folder, "ddcc_char", cell_deck("ddcc characterisation", header, netlist, "ddcc_char.sp"))
    ta_log = run(folder, "ta_char", cell_deck("ta characterisation", header, netlist, "ta_char.sp"))
    bank_log = run(folder, "bank_char", cell_deck("tune bank characterisation", header, netlist, "bank_char.sp"))

    ddcc = fit.ddcc_parameters(fit.ddcc_figures(ddcc_log))
    curve = measure.read_table(folder / "ta_curve.txt")
    voltage = measure.column(curve, "v-sweep")
    window = measure.read_table(folder / "ta_window.txt")
    ta, quality = fit.ta_parameters(fit.ta_figures(ta_log), voltage, measure.column(curve, "i(vop)"),
                                    measure.column(window, "v-sweep"), measure.column(window, "i(vop)"), vdd)
    bank = fit.bank_parameters(fit.bank_figures(bank_log))
    return ddcc, ta, bank, quality


# ---------------------------------------------------------------- biquad runs
def code_pins(prefix, code, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(6)]


def sweep_lines(sweeps, vdd):
    """One AC run and table a (name, f code, q code) entry."""
    lines = []
    for name, f_code, q_code in sweeps:
        lines += code_pins("f", f_code, vdd) + code_pins("q", q_code, vdd)
        lines += [SWEEP, f"wrdata {name}.txt v(lp) v(bp) v(vsig)", "destroy all"]
    return lines


def model_deck(header, folder, osdi, control):
    """The model biquad in the bench fixture, at the nominal codes until control moves the pins."""
    lines = ["model biquad", include(header), include(folder / "model_params.spice"),
             include(ROOT / "model" / "cells.spice"), include(ROOT / "cells" / "biquad.spice"),
             f".param fcode = {F_NOMINAL}", f".param qcode = {Q_NOMINAL}",
             "vsig vsig vsrc_dc dc 0 ac 1 sin(0 0 1k)", include(ROOT / "benches" / "fixture_circuit.sp"),
             ".control", *[f"pre_osdi {path}" for path in osdi],
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    return lines + control + [".endc", ".end"]


def biquad_fixture(header, netlist, fcode, qcode, source):
    """The transistor biquad of the run in the bench fixture, at its codes, with vsig as given."""
    return [include(header), include(netlist), *[include(ROOT / path) for path in BIQUAD_CELLS],
            f".param fcode = {fcode}", f".param qcode = {qcode}", f"vsig vsig vsrc_dc {source}",
            include(ROOT / "benches" / "fixture.sp")]


def transistor_deck(header, netlist, codes):
    lines = ["transistor biquad at the comparison codes",
             *biquad_fixture(header, netlist, codes[0], Q_NOMINAL, "dc 0 ac 1"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, code in enumerate(codes):
        if index:
            lines += [f"alterparam fcode = {code}", "reset"]
        lines += [f'echo "{measure.MEASURED}"', SWEEP, f"wrdata transistor_f{code}.txt v(lp) v(bp) v(vsig)"]
    return lines + [".endc", ".end"]


def response(folder, name):
    """f0 from the LP phase and Q from the BP width of one wrdata table.

    Either is None where the response has no such figure: at the lowest Q
    codes node r, held by TA3 alone, has its pole near f0, the response is no
    longer second order, and the band-pass peak, if any, lies away from f0.
    Q is taken only from a peak within 25 % of the LP f0."""
    table = measure.read_table(folder / f"{name}.txt")
    frequency = measure.column(table, "frequency")
    source = measure.column(table, "v(vsig)")
    lowpass = measure.column(table, "v(lp)") / source
    bandpass = measure.column(table, "v(bp)") / source
    try:
        f0 = measure.lp_f0(frequency, lowpass)
    except measure.MeasureError:
        return None, None
    try:
        q, centre = measure.bp_q(frequency, bandpass)
    except measure.MeasureError:
        return f0, None
    return f0, (q if abs(centre / f0 - 1) <= 0.25 else None)


def second_order(sweep, nominal):
    """(f0, Q) of each code of a Q sweep, with Q dropped where f0 is more than 25 % from nominal.

    Far from the nominal f0 the pole of node r has joined the loop (at the
    lowest Q codes), the LP phase crosses -90 deg at that resonance instead,
    and a band-pass peak there gives no Q of the filter."""
    if nominal is None or nominal <= 0:
        raise BenchError("no f0 at the nominal Q code to judge the sweep against")
    return [(f0, q if f0 is not None and abs(f0 / nominal - 1) <= 0.25 else None) for f0, q in sweep]


def csv_number(value):
    return "" if value is None else f"{value:.6g}"


# ---------------------------------------------------------------- figures
def nearest_codes(f0_by_code, targets_hz):
    """The f0 code whose f0 lies nearest each target."""
    f0 = np.asarray(f0_by_code, dtype=float)
    return [int(np.argmin(np.abs(f0 - target))) for target in targets_hz]


def agreement_pct(model_f0, transistor_f0):
    """Worst |model / transistor - 1| in percent over paired f0 figures."""
    if len(model_f0) != len(transistor_f0) or not model_f0:
        raise BenchError("the model and transistor f0 figures do not pair up")
    if min(model_f0) <= 0 or min(transistor_f0) <= 0:
        raise BenchError("an f0 that is not positive")
    return max(abs(100.0 * (model / transistor - 1.0)) for model, transistor in zip(model_f0, transistor_f0))


def least_step_pct(f0_by_code):
    """Smallest rise of f0 from one code to the next, in percent; negative where f0 falls."""
    f0 = np.asarray(f0_by_code, dtype=float)
    if f0.size < 2 or np.any(f0 <= 0):
        raise BenchError("fewer than two codes, or an f0 that is not positive")
    return float(np.min(100.0 * (f0[1:] / f0[:-1] - 1.0)))


def q_error_pct(q_by_code, first=0):
    """Worst |Q / ((q + 1) / 24) - 1| in percent over the Q codes from first on that have a Q.

    The bench takes it from Q code 16 (Q 0.708) up. Below about Q code 6 the
    pole of node r, which TA3 alone holds, comes near f0, the band-pass
    response gains a third pole, and its width no longer gives Q."""
    errors = [abs(100.0 * (q * 24.0 / (code + 1) - 1.0))
              for code, q in enumerate(q_by_code) if code >= first and q is not None]
    if not errors:
        raise BenchError(f"no Q code from {first} on has a band-pass response to measure")
    return max(errors)


def main():
    try:
        header, netlist, folder, vdd = environment()
        ddcc, ta, bank, quality = characterise(header, netlist, folder, vdd)
        (folder / "model_params.spice").write_text("\n".join(fit.model_lines(ddcc, ta, bank, BIAS)) + "\n")
        (folder / "model_parameters.json").write_text(json.dumps({"ddcc": ddcc, "ta": ta, "bank": bank,
                                                                  "bias": BIAS}, indent=1) + "\n")
        osdi = [compile_model(folder, "ddccta.va"), compile_model(folder, "tune_bank.va")]

        sweeps = [(f"model_f{code}", code, Q_NOMINAL) for code in range(CODES)]
        sweeps += [(f"model_q{code}", F_NOMINAL, code) for code in range(CODES)]
        run(folder, "model_sweeps", model_deck(header, folder, osdi, sweep_lines(sweeps, vdd)))
        by_f = [response(folder, f"model_f{code}") for code in range(CODES)]
        by_q = second_order([response(folder, f"model_q{code}") for code in range(CODES)], by_f[F_NOMINAL][0])
        rows = ["sweep,code,f0_khz,q"]
        for sweep, results in (("f", by_f), ("q", by_q)):
            rows += [f"{sweep},{code},{csv_number(f0 and f0 / 1e3)},{csv_number(q)}"
                     for code, (f0, q) in enumerate(results)]
        (folder / "model_codes.csv").write_text("\n".join(rows) + "\n")

        f0_model = [f0 for f0, _ in by_f]
        if None in f0_model:
            raise BenchError(f"f0 codes {[code for code, f0 in enumerate(f0_model) if f0 is None]} "
                             "give no LP response at Q code 16")
        codes = nearest_codes(f0_model, [1e3 * target for target in TARGETS_KHZ])
        if len(set(codes)) != len(codes):
            raise BenchError(f"the codes nearest {TARGETS_KHZ} kHz are not distinct: {codes}")
        run(folder, "transistor_points", transistor_deck(header, netlist, codes))
        f0_transistor = [response(folder, f"transistor_f{code}")[0] for code in codes]

        figures = {"f0_err_pct": agreement_pct([f0_model[code] for code in codes], f0_transistor),
                   "model_f0_min_khz": f0_model[0] / 1e3, "model_f0_max_khz": f0_model[-1] / 1e3,
                   "f0_step_min_pct": least_step_pct(f0_model),
                   "q_err_pct": q_error_pct([q for _, q in by_q], first=Q_NOMINAL),
                   "model_centre_khz": f0_model[F_NOMINAL] / 1e3, **quality}
        for target, code, transistor in zip(TARGETS_KHZ, codes, f0_transistor):
            label = f"{target:g}k"
            figures[f"code_{label}"] = code
            figures[f"model_f0_{label}_khz"] = f0_model[code] / 1e3
            figures[f"transistor_f0_{label}_khz"] = transistor / 1e3
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
