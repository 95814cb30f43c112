#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  long model records for the datasheet
# ----------------------------------------------------------------------------
"""Writes the records under doc/records from model bench runs.

    python3 model/records.py FOLDER RUN_NAME

FOLDER holds six signoff runs that `make model-records` makes:
corners/ (the model bench at the three corners), temperature/ (the model
bench at typical over the temperature range), resp-temperature/ (the resp
bench on transistors at typical at -40 C, 27 C and 85 C), noise/ (the noise
bench at typical), thd/ and bpthd/ (the thd and bpthd benches on
transistors at typical over their input amplitude vamp). Each model run folder keeps its fitted model, compiled OSDI files
and corner header, so the records here simulate the very model that the run
fitted. RUN_NAME names the runs in every record's first line.

Records: the f0 and Q codes of each corner, the f0 by Q grid of each corner,
LP THD against amplitude at 1 kHz, BP THD against amplitude at f0 (Q codes
16 and 47), f0 and Q against temperature, and the dynamic range. The model
holds the TA's curve, the op compliance and the clip of x, but not the
forward conduction of the input-side junctions in the pair wells, which
sets the LP distortion of the transistors at large inputs. So the LP THD is
also recorded on transistors, and the dynamic range comes from there.
"""
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402

RECORDS = ROOT / "doc" / "records"
CORNERS = ("typical", "slow_cold", "fast_hot")
LP_AMPLITUDES_MV = (20, 50, 100, 150, 200, 300, 400, 500, 600, 700, 800)
BP_AMPLITUDES_MV = (10, 20, 35, 50, 75, 100, 150, 200, 300)
BP_Q_CODES = (16, 47)
THD_LIMIT_PCT = 1.0
TEMPERATURE = r"^\.temp\s+(\S+)"


class RecordError(Exception):
    pass


# ---------------------------------------------------------------- run folders
class ModelRun:
    """One model bench run folder: its header, fitted model and supply."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        for name in ("header.spice", "model_params.spice", "ddccta.osdi", "tune_bank.osdi", "model_codes.csv"):
            if not (self.folder / name).is_file():
                raise RecordError(f"{self.folder / name}: no such file; run `make model-records`")
        self.vdd = deck_number(self.folder / "header.spice", r"^\.param vdd\s*=\s*(\S+)")
        self.temperature = deck_number(self.folder / "header.spice", TEMPERATURE)
        self.osdi = [self.folder / "ddccta.osdi", self.folder / "tune_bank.osdi"]

    def codes(self):
        """{(sweep, code): (f0_khz, q)}, None where the run has no figure."""
        lines = (self.folder / "model_codes.csv").read_text().splitlines()
        if not lines or lines[0] != "sweep,code,f0_khz,q":
            raise RecordError(f"{self.folder / 'model_codes.csv'}: unexpected header")
        table = {}
        for line in lines[1:]:
            words = line.split(",")
            if len(words) != 4 or words[0] not in ("f", "q"):
                raise RecordError(f"{self.folder / 'model_codes.csv'}: unparsed line {line!r}")
            table[(words[0], int(words[1]))] = tuple(float(word) if word else None for word in words[2:])
        if len(table) != 2 * bench.CODES:
            raise RecordError(f"{self.folder / 'model_codes.csv'}: {len(table)} codes, {2 * bench.CODES} expected")
        q_sweep = [table[("q", code)] for code in range(bench.CODES)]
        for code, figures in enumerate(bench.second_order(q_sweep, table[("q", bench.Q_NOMINAL)][0])):
            table[("q", code)] = figures
        return table

    def simulate(self, name, control):
        work = self.folder / "records"
        work.mkdir(exist_ok=True)
        shutil.copy(self.folder / ".spiceinit", work / ".spiceinit")
        header = self.folder / "header.spice"
        try:
            bench.run(work, name, bench.model_deck(header, self.folder, self.osdi, control))
        except bench.BenchError as error:
            raise RecordError(str(error)) from None
        return work


def deck_number(deck, pattern):
    """The number of the first line of a deck that matches pattern."""
    match = re.search(pattern, Path(deck).read_text() if Path(deck).is_file() else "", re.M)
    if not match:
        raise RecordError(f"{deck}: no line matching {pattern!r}")
    return float(match.group(1))


def model_runs(folder):
    runs = sorted(Path(folder).glob("spec/model/*"))
    if not runs:
        raise RecordError(f"{folder}: no model runs")
    return [ModelRun(run) for run in runs]


def write_record(name, header, rows, comment):
    RECORDS.mkdir(parents=True, exist_ok=True)
    lines = [f"# {comment}", header] + [",".join(row) for row in rows]
    (RECORDS / name).write_text("\n".join(lines) + "\n")


def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


# ---------------------------------------------------------------- codes and grid
def grid(run):
    """f0 and Q at every f0 code and Q code; one deck a f0 code."""
    results = {}
    for f_code in range(bench.CODES):
        sweeps = [(f"grid_{q_code}", f_code, q_code) for q_code in range(bench.CODES)]
        work = run.simulate(f"grid_f{f_code}", bench.sweep_lines(sweeps, run.vdd))
        sweep = [bench.response(work, f"grid_{q_code}") for q_code in range(bench.CODES)]
        for q_code, figures in enumerate(bench.second_order(sweep, sweep[bench.Q_NOMINAL][0])):
            results[(f_code, q_code)] = figures
    return results


def grid_rows(results):
    """A row a f0 code: f0 at Q code 16, worst Q error and worst f0 shift over Q codes 16 to 63."""
    rows = []
    for f_code in range(bench.CODES):
        centre = results[(f_code, bench.Q_NOMINAL)][0]
        if centre is None:
            raise RecordError(f"f0 code {f_code} has no f0 at Q code {bench.Q_NOMINAL}")
        q_values = [results[(f_code, q_code)][1] for q_code in range(bench.CODES)]
        q_error = bench.q_error_pct(q_values, first=bench.Q_NOMINAL)
        shifts = [abs(100 * (results[(f_code, q_code)][0] / centre - 1))
                  for q_code in range(bench.Q_NOMINAL, bench.CODES) if results[(f_code, q_code)][0] is not None]
        without = sum(q is None for q in q_values)
        rows.append([str(f_code), number(centre / 1e3), number(q_error, 4), number(max(shifts), 4), str(without)])
    return rows


# ---------------------------------------------------------------- distortion
def thd_sweep(run, name, amplitudes_mv, frequency, periods, output, step):
    """THD of one output against the peak input amplitude at one frequency."""
    control = []
    for amplitude in amplitudes_mv:
        control += [f"alter @vsig[sin] = [ 0 {amplitude}m {frequency:.6g} ]",
                    f"tran {step} {(periods + 2) / frequency:.6g} 0 {step}",
                    f"wrdata {name}_{amplitude}.txt v({output}) v(vcm)", "destroy all"]
    work = run.simulate(name, control)
    thd = []
    for amplitude in amplitudes_mv:
        table = measure.read_table(work / f"{name}_{amplitude}.txt")
        signal = measure.column(table, f"v({output})") - measure.column(table, "v(vcm)")
        thd.append(measure.spectrum_figures(measure.column(table, "time"), signal, frequency, periods)["thd_pct"])
    return thd


def amplitude_at(amplitudes, thd, level):
    """Input amplitude where THD first reaches level, interpolated in log-log."""
    for index in range(len(thd) - 1):
        if thd[index] < level <= thd[index + 1]:
            share = (math.log(level) - math.log(thd[index])) / (math.log(thd[index + 1]) - math.log(thd[index]))
            return math.exp(math.log(amplitudes[index])
                            + share * (math.log(amplitudes[index + 1]) - math.log(amplitudes[index])))
    return None


def amplitude_runs(folder, bench):
    """(amplitude in mV, run folder) of a bench's runs over vamp at typical, in rising amplitude.

    Every run must stand on a true operating point."""
    runs = sorted((1e3 * float(run.name.rpartition("_")[2]), run)
                  for run in Path(folder).glob(f"spec/{bench}/typical_vamp_*"))
    if len(runs) < 2:
        raise RecordError(f"{folder}: fewer than two {bench} runs over vamp")
    for _, run in runs:
        measure.check_operating_point(run)
    return runs


def transistor_thd(folder):
    """(amplitudes in mV, THD in percent) of the thd runs, one a vamp, in rising amplitude."""
    runs = amplitude_runs(folder, "thd")
    return [amplitude for amplitude, _ in runs], [measure.bench_thd(run)["thd_pct"] for _, run in runs]


def dynamic_range_db(amplitude_peak, noise_rms):
    if amplitude_peak is None or noise_rms <= 0:
        raise RecordError("no amplitude for the THD level, or a noise figure that is not positive")
    return 20 * math.log10(amplitude_peak / math.sqrt(2) / noise_rms)


# ---------------------------------------------------------------- main
def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, run_name = Path(arguments[0]), arguments[1]
    source = f"generated by model/records.py from {run_name}"
    try:
        corners = {run.folder.name: run for run in model_runs(folder / "corners")}
        if sorted(corners) != sorted(CORNERS):
            raise RecordError(f"corner runs {sorted(corners)}, expected {list(CORNERS)}")

        # codes and grid of each corner
        for corner in CORNERS:
            run = corners[corner]
            codes = run.codes()
            rows = [[sweep, str(code), number(codes[(sweep, code)][0]), number(codes[(sweep, code)][1])]
                    for sweep in ("f", "q") for code in range(bench.CODES)]
            write_record(f"codes_{corner}.csv", "sweep,code,f0_khz,q", rows,
                         f"{source}; model at {corner}, f0 codes at Q code 16, Q codes at f0 code 19")
            write_record(f"grid_{corner}.csv", "f,f0_khz,q_err_max_pct,f0_shift_max_pct,q_codes_without_q",
                         grid_rows(grid(run)),
                         f"{source}; model at {corner}, every f0 code over every Q code; errors over Q codes 16 to 63")

        # distortion at typical
        typical = corners["typical"]
        lp_thd = thd_sweep(typical, "thd_lp", LP_AMPLITUDES_MV, 1e3, 4, "lp", "2u")
        write_record("thd_lp.csv", "amplitude_mv,thd_pct",
                     [[str(a), number(t, 4)] for a, t in zip(LP_AMPLITUDES_MV, lp_thd)],
                     f"{source}; model at typical, LP at 1 kHz, f0 code 19, Q code 16, peak input")
        codes = typical.codes()
        bp_rows = []
        for q_code in BP_Q_CODES:
            f0 = codes[("q", q_code)][0]
            if f0 is None:
                raise RecordError(f"no f0 at Q code {q_code}")
            thd = thd_sweep(typical, f"thd_bp_q{q_code}", BP_AMPLITUDES_MV, 1e3 * f0, 8, "bp", "0.2u")
            bp_rows += [[str(q_code), str(a), number(t, 4)] for a, t in zip(BP_AMPLITUDES_MV, thd)]
        write_record("thd_bp.csv", "qcode,amplitude_mv,thd_pct", bp_rows,
                     f"{source}; model at typical, BP at the model's f0 of each Q code, f0 code 19, peak input")
        bp_rows, bp_points = [], []
        for amplitude, run in amplitude_runs(folder / "bpthd", "bpthd"):
            figures = measure.bench_bpthd(run)
            bp_rows += [[str(q_code), f"{amplitude:g}", number(figures[f"bp_thd_q{q_code}_pct"], 4)]
                        for q_code in BP_Q_CODES]
            bp_points.append((amplitude, figures["bp_thd_q16_pct"], figures["bp_amplitude_q16_mv"]))
        write_record("thd_bp_transistor.csv", "qcode,amplitude_mv,thd_pct", sorted(bp_rows, key=lambda row: int(row[0])),
                     f"{source}; bpthd bench on transistors (extracted DDCCTA) at typical, BP at 10 kHz, "
                     "f0 code 19, peak input")

        # temperature
        rows = []
        for run in sorted(model_runs(folder / "temperature"), key=lambda run: run.temperature):
            f0, q = run.codes()[("f", bench.F_NOMINAL)]
            rows.append([f"{run.temperature:g}", number(f0), number(q)])
        write_record("temperature.csv", "temp_c,f0_khz,q", rows,
                     f"{source}; model at the typical process and 1.8 V, 100 nA iref, f0 code 19, Q code 16")

        # f0 and Q against temperature on transistors; a run without a true
        # operating point is recorded as such
        rows = []
        for run in Path(folder / "resp-temperature").glob("spec/resp/typical_temp_*"):
            temperature = deck_number(run / "run.sp", TEMPERATURE)
            try:
                measure.check_operating_point(run)
                figures = measure.bench_resp(run)
                rows.append((temperature, [f"{temperature:g}", number(figures["f0_khz"]), number(figures["q"]), "solved"]))
            except measure.MeasureError as error:
                rows.append((temperature, [f"{temperature:g}", "", "", f"no figure ({error})".replace(",", ";")]))
        if not rows:
            raise RecordError(f"{folder / 'resp-temperature'}: no resp runs")
        write_record("temperature_transistor.csv", "temp_c,f0_khz,q,status", [row for _, row in sorted(rows)],
                     f"{source}; resp bench on transistors (extracted DDCCTA), typical process, 1.8 V, 100 nA iref, "
                     "f0 code 19, Q code 16")

        # dynamic range, from the transistors
        amplitudes, thd = transistor_thd(folder / "thd")
        write_record("thd_lp_transistor.csv", "amplitude_mv,thd_pct",
                     [[f"{a:g}", number(t, 4)] for a, t in zip(amplitudes, thd)],
                     f"{source}; thd bench on transistors (extracted DDCCTA) at typical, LP at 1 kHz, "
                     "f0 code 19, Q code 16, peak input")
        noise_run = folder / "noise" / "spec" / "noise" / "typical"
        measure.check_operating_point(noise_run)
        noise_figures = measure.bench_noise(noise_run, temperature_c=deck_number(noise_run / "run.sp", TEMPERATURE))
        noise = noise_figures["vn_uvrms"]
        amplitude = amplitude_at(amplitudes, thd, THD_LIMIT_PCT)
        if amplitude is None:
            raise RecordError(f"the transistor LP THD does not reach {THD_LIMIT_PCT} % between "
                              f"{amplitudes[0]:g} mV and {amplitudes[-1]:g} mV")
        model_amplitude = amplitude_at(LP_AMPLITUDES_MV, lp_thd, THD_LIMIT_PCT)
        model_text = ("the model reaches it at {:.0f} mV".format(model_amplitude) if model_amplitude
                      else f"the model stays below it up to {LP_AMPLITUDES_MV[-1]} mV")
        # BP at f0 from its output amplitude where the q = 16 THD reaches 1 %
        bp_output = amplitude_at([point[2] for point in bp_points], [point[1] for point in bp_points], THD_LIMIT_PCT)
        bp_input = amplitude_at([point[0] for point in bp_points], [point[1] for point in bp_points], THD_LIMIT_PCT)
        if bp_output is None or bp_input is None:
            raise RecordError(f"the transistor BP THD at Q code 16 does not reach {THD_LIMIT_PCT} % over the runs")
        write_record("dynamic_range.csv",
                     "amplitude_1pct_mv,noise_uvrms,dr_db,bp_amplitude_1pct_mv,bp_output_1pct_mv,bp_noise_uvrms,bp_dr_db",
                     [[number(amplitude, 4), number(noise, 4),
                       number(dynamic_range_db(1e-3 * amplitude, 1e-6 * noise), 4),
                       number(bp_input, 4), number(bp_output, 4), number(noise_figures["vn_bp_circuit_uvrms"], 4),
                       number(dynamic_range_db(1e-3 * bp_output, 1e-6 * noise_figures["vn_bp_circuit_uvrms"]), 4)]],
                     f"{source}; LP input for 1 % THD at 1 kHz from the thd bench on transistors ({model_text}), "
                     "LP noise from the noise bench on transistors; BP at 10 kHz, Q code 16, from the bpthd bench, "
                     "its range from the BP output at 1 % THD over the BP circuit noise; all at typical")
    except (RecordError, bench.BenchError, measure.MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
