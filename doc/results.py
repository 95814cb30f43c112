#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py  results and comparison tables from a sign-off run
# ----------------------------------------------------------------------------
"""Writes the results tables of README.md and doc/datasheet.rst, and the
datasheet's comparison with the 1 V original.

    python3 doc/results.py [--partial] RUN_FOLDER RUN_NAME

RUN_FOLDER is the folder of one `signoff run signoff/biquad.toml`, for
example build/signoff/biquad. Its spec/values.csv gives the figures and its
spec/table.md the status of every row. RUN_NAME names the run in the text
under each table, for example "the clean-clone .ci/run of commit 1234abc".

--partial takes the folder of a `signoff sim` of some benches instead. A row
whose bench was not run there is printed as not run; without it, every row
must be in the run's table.

Each table replaces the text between its marker lines, "results: begin" and
"results: end" in both files and "comparison: begin" and "comparison: end"
in the datasheet, so the rest of each file is written by hand. The dynamic
range comes from doc/records/dynamic_range.csv; while that record does not
exist, its cells say "no record".
"""
import csv
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from record import RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = (ROOT / "signoff" / "biquad.limits.toml", ROOT / "signoff" / "biquad.toml")
CORNERS = ("typical", "slow_cold", "fast_hot")
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"
DYNAMIC_RANGE = ROOT / "doc" / "records" / "dynamic_range.csv"
MODEL_BENCH = "model"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
EXTRACTED_NETLISTS = {"layout", "configured"}


class ResultsError(Exception):
    pass


# ---------------------------------------------------------------- rows
def spec_rows(paths=CONFIGS):
    """Every [[spec]] row of the configuration files, in their order."""
    rows = []
    for path in paths:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


STATISTICS = {"mean": "mean", "sigma": "standard deviation", "sigma/mean": "standard deviation over the mean",
              "3sigma": "three standard deviations about the mean"}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        raise ResultsError(f"row {row['name']} has no limit")
    if "statistic" in row:
        if row["statistic"] not in STATISTICS or "samples" not in row:
            raise ResultsError(f"row {row['name']}: statistic {row['statistic']!r} without samples, or unknown")
        text += f", {STATISTICS[row['statistic']]} of {row['samples']} samples"
    return text + (" (stretch)" if row.get("stretch") else "")


def margin(row, value):
    """Distance inside the nearer bound; negative outside."""
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    if not bounds:
        raise ResultsError(f"row {row['name']} has no limit")
    return min(bounds)


def bench_of(row):
    return row["figure"].rpartition(".")[0]


# ---------------------------------------------------------------- run files
@dataclass
class Figure:
    value: float
    corner: str
    where: str
    netlist: str

    @property
    def place(self):
        sample = re.search(r"\bsample (\d+)$", self.where)
        return f"{self.corner}, sample {sample[1]}" if sample else self.corner


def value_records(folder):
    """Each record of the run's values.csv with its value as a number."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUES_HEADER:
            raise ResultsError(f"{path}: header {reader.fieldnames} is not {VALUES_HEADER}")
        for number, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise ResultsError(f"{path}: line {number} does not have {len(VALUES_HEADER)} cells")
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: line {number}: unparsed value {record['value']!r}") from None
            yield record, value


def read_values(folder):
    """Figures of every row of the run: {name: [Figure, ...]} in the file's order."""
    values = {}
    for record, value in value_records(folder):
        corner = re.split(r"[ ,]", record["where"], maxsplit=1)[0]
        if corner not in CORNERS:
            raise ResultsError(f"{Path(folder) / 'spec' / 'values.csv'}: unknown corner in {record['where']!r}")
        figure = Figure(value, corner, record["where"], record["netlist"])
        values.setdefault(record["row"], []).append(figure)
    return values


def read_status(folder):
    """Status of every row of spec/table.md by its description."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if lines[:2] != [TABLE_HEADER, "|---" * 8 + "|"]:
        raise ResultsError(f"{path}: the header is not signoff's")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8 or not STATUS.fullmatch(cells[7]):
            raise ResultsError(f"{path}: unparsed line {line!r}")
        key = cells[0].replace("\\|", "|")
        if key in status:
            raise ResultsError(f"{path}: two rows are described as {key!r}")
        status[key] = cells[7]
    return status


# ---------------------------------------------------------------- results table
@dataclass
class Result:
    name: str
    limit: str
    least: str
    typical: str
    greatest: str
    worst: str
    source: str
    status: str

    def cells(self):
        return [self.name, self.limit, self.least, self.typical, self.greatest, self.worst, self.source, self.status]


HEADER = ["Row", "Limit", "Min", "Typical", "Max", "Worst at", "Source", "Status"]


def number_text(value):
    return f"{value:.4g}"


def range_text(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number_text(low) if low == high else f"{number_text(low)} to {number_text(high)}"


def worst_figure(row, figures):
    """The figure of least margin, the first of equals in the run's order."""
    return min(figures, key=lambda figure: margin(row, figure.value))


def source_of(row, status, figures):
    if bench_of(row) == MODEL_BENCH:
        return "model"
    if not figures:
        return ""
    schematic = " on the schematic" in status
    netlists = {figure.netlist for figure in figures}
    agree = netlists == {"schematic"} if schematic else netlists <= EXTRACTED_NETLISTS
    if not agree:
        raise ResultsError(f"row {row['name']}: status {status!r} and netlists {', '.join(sorted(netlists))} disagree")
    return "schematic" if schematic else "extracted"


def result_of(row, status, figures):
    limit = limit_text(row)
    if not figures:
        return Result(row["name"], limit, "", "no figure", "", "", source_of(row, status, figures), status)
    numbers = [figure.value for figure in figures]
    typical = [figure.value for figure in figures if figure.corner == "typical"]
    return Result(row["name"], limit, number_text(min(numbers)), range_text(typical), number_text(max(numbers)),
                  worst_figure(row, figures).place, source_of(row, status, figures), status)


def ran_benches(folder):
    spec = Path(folder) / "spec"
    return {path.name for path in spec.iterdir() if path.is_dir()} if spec.is_dir() else set()


def table_results(folder, rows=None, partial=False):
    """One Result for every row of the configuration, from the run in folder."""
    rows = spec_rows() if rows is None else rows
    values, status = read_values(folder), read_status(folder)
    known = {row["name"] for row in rows}
    if unknown := [name for name in values if name not in known]:
        raise ResultsError(f"the run has figures of rows that the configuration lacks: {', '.join(unknown)}")

    benches = ran_benches(folder) if partial else set()
    results = []
    for row in rows:
        key = row.get("about") or row["name"]
        figures = values.get(row["name"], [])
        if key in status:
            if bool(figures) == status[key].startswith("not measured"):
                raise ResultsError(f"row {row['name']} is {status[key]} in the run's table, "
                                   f"with {len(figures)} figures in its values")
            results.append(result_of(row, status[key], figures))
        elif partial and bench_of(row) not in benches and not figures:
            results.append(result_of(row, "not run", []))
        else:
            raise ResultsError(f"row {row['name']} is not in the run's table")
    return results


def table_rows(folder, rows=None, partial=False):
    return [result.cells() for result in table_results(folder, rows, partial)]


NOTE = ("Min and Max are the least and the greatest figure over the corners, the mismatch samples and the "
        "conditions of the row, and Typical gives the figures at the typical corner. A row whose limit names a "
        "statistic has one figure a corner, taken over its samples, so its Max is not the worst single sample. "
        "Worst at names the corner, "
        "and the sample, of the figure with the least margin to the limit. The status is signoff's. Source "
        "'schematic' means that the bench holds cells simulated from their netlists (the tune bank and the bias), "
        "'extracted' that every cell of the bench was extracted from its layout, and 'model' marks the Verilog-A "
        "model against the transistors.")


def markdown(rows, run_name):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", f"Generated by doc/results.py from {run_name}. {NOTE}"]
    return lines


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def wrapped(text):
    return textwrap.wrap(text, 78, break_on_hyphens=False)


def restructured(rows, run_name):
    lines = ["", *list_table("Table 3. Performance on transistors", HEADER, rows)]
    lines += ["", *wrapped(f"Generated by doc/results.py from {run_name}. {NOTE}"), ""]
    return lines


# ---------------------------------------------------------------- comparison
# Source paper, section 3 and Table 4.
ORIGINAL = {"power_uw": 374.0, "f0_khz": 10.0, "noise_uvrms": 156.5, "thd_pct": 0.983, "thd_input_mv": 170.0,
            "dr_db": 57.7, "f0_low_khz": 4.36, "f0_high_khz": 15.0}


def figure_of_merit_pj(power_uw, f0_khz, dr_db):
    """P / (2 f0 DR), with DR as a ratio of voltages, in pJ."""
    return power_uw * 1e-6 / (2 * f0_khz * 1e3 * 10 ** (dr_db / 20)) * 1e12


def typical_figure(rows, values, name):
    """The figure of least margin at the typical corner, or None."""
    row = next((row for row in rows if row["name"] == name), None)
    if row is None:
        raise ResultsError(f"the comparison needs row {name}, which the configuration lacks")
    figures = [figure for figure in values.get(name, []) if figure.corner == "typical"]
    return worst_figure(row, figures).value if figures else None


def dynamic_range(path=DYNAMIC_RANGE):
    """(LP amplitude in mV, LP DR in dB, run, BP amplitude in mV, BP DR in dB) of the record,
    or None while it does not exist."""
    if not Path(path).exists():
        return None
    try:
        record = read_record(path, ["amplitude_1pct_mv", "noise_uvrms", "dr_db", "bp_amplitude_1pct_mv", "bp_dr_db"])
    except RecordError as error:
        raise ResultsError(str(error)) from None
    if len(record) != 1:
        raise ResultsError(f"{path}: {len(record)} data rows, one expected")
    return (record["amplitude_1pct_mv"][0], record["dr_db"][0], record.run,
            record["bp_amplitude_1pct_mv"][0], record["bp_dr_db"][0])


def comparison_rows(folder, rows=None, record=DYNAMIC_RANGE):
    rows = spec_rows() if rows is None else rows
    values = read_values(folder)
    power = typical_figure(rows, values, "power")
    f0 = typical_figure(rows, values, "centre_typical")
    noise = typical_figure(rows, values, "noise_lp")
    thd = typical_figure(rows, values, "thd_lp")
    low, high = typical_figure(rows, values, "f0_reach_low"), typical_figure(rows, values, "f0_reach_high")
    measured = dynamic_range(record)

    def shown(value, form):
        return "no figure" if value is None else form.format(value)

    if low is None or high is None:
        reach = "no figure"
    else:
        reach = f"{low:.3g} kHz to {high:.3g} kHz (f0 code 0 to 63)"
    if measured is None:
        dr, merit, bp_range = "no record", "no record", "no record"
    else:
        dr = f"{measured[1]:.1f} dB"
        bp_range = f"{measured[4]:.1f} dB ({measured[3]:.3g} mV peak in for 1 % THD)"
        merit = "no figure" if None in (power, f0) else f"{figure_of_merit_pj(power, f0, measured[1]):.3g} pJ"

    original = ORIGINAL
    return [
        ["Process", "0.18 um CMOS", "SKY130, 130 nm"],
        ["Supply", "+-0.5 V", "1.8 V (1.6 V to 1.95 V)"],
        ["C1, C2", "0.26 nF", "10 pF"],
        ["f0 tuning", f"{original['f0_low_khz']:g} kHz to {original['f0_high_khz']:g} kHz (Iset 1.5 uA to 10 uA)", reach],
        ["Power at f0 of 10 kHz", f"{original['power_uw']:g} uW", shown(power, "{:.3g} uW")],
        ["LP output noise", f"{original['noise_uvrms']:g} uVrms (to 10 kHz)", shown(noise, "{:.4g} uVrms (10 Hz to 20 kHz)")],
        ["LP THD", f"{original['thd_pct']:g} % at {original['thd_input_mv']:g} mV input",
         shown(thd, "{:.3g} % at 150 mVpp, 1 kHz")],
        ["Dynamic range (voltage mode)", f"{original['dr_db']:g} dB", dr],
        ["BP range at f0, Q 0.708", "not given", bp_range],
        ["FOM = P / (2 f0 DR)", f"{figure_of_merit_pj(original['power_uw'], original['f0_khz'], original['dr_db']):.3g} pJ",
         merit],
    ], measured


def comparison(folder, run_name, rows=None, record=DYNAMIC_RANGE):
    table, measured = comparison_rows(folder, rows, record)
    if measured is None:
        source = "The dynamic-range record is not written yet, so DR and FOM say no record."
    else:
        source = (f"DR is the LP input for 1 % THD at 1 kHz on transistors, {measured[0]:.4g} mV peak, over the LP "
                  "noise, and the BP range the BP output at 1 % THD at 10 kHz over the BP circuit noise, from the "
                  f"dynamic-range record, {measured[2]}. The model, which lacks the forward conduction of the "
                  "input-side junctions of the pair wells, stays below 1 % LP THD up to 800 mV.")
    note = (f"Generated by doc/results.py from {run_name}. The figures of this IP are at the typical corner, and "
            f"its f0 in the FOM is the centre_typical figure. DR enters the FOM as a ratio of voltages. {source}")
    header = ["Figure", "1 V original", "This IP, typical"]
    return ["", *list_table("Table 8. Comparison with the 1 V original", header, table, (30, 35, 35)),
            "", *wrapped(note), ""]


# ---------------------------------------------------------------- documents
def replace_block(path, begin, end, lines):
    text = path.read_text()
    pattern = re.compile(rf"(^{re.escape(begin)}\n).*?(^{re.escape(end)}$)", re.S | re.M)
    if len(pattern.findall(text)) != 1:
        raise ResultsError(f"{path}: expected one block between {begin!r} and {end!r}")
    path.write_text(pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text))


def main(arguments):
    partial = "--partial" in arguments
    arguments = [argument for argument in arguments if argument != "--partial"]
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, run_name = Path(arguments[0]), arguments[1]
    try:
        rows = table_rows(folder, partial=partial)
        compared = comparison(folder, run_name)
        replace_block(README, "<!-- results: begin -->", "<!-- results: end -->", markdown(rows, run_name))
        replace_block(DATASHEET, ".. results: begin", ".. results: end", restructured(rows, run_name))
        replace_block(DATASHEET, ".. comparison: begin", ".. comparison: end", compared)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
