# ----------------------------------------------------------------------------
# test_samples.py  per-sample table of a mismatch run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import samples  # noqa: E402
from results import ResultsError  # noqa: E402
from samples import SamplesError  # noqa: E402

BENCH = "recovery_mismatch"
DOCUMENT = "Title\n\n.. samples: begin\nold table\n.. samples: end\n\nAfter.\n"


def write_run(folder, values, count=3):
    for sample in range(1, count + 1):
        (folder / "spec" / BENCH / f"slow_cold_sample_{sample}").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},slow_cold sample {sample},{value},mV,schematic" for (row, sample), value in values.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def table(folder):
    text = "\n".join(samples.table_lines(folder, BENCH, "a test run"))
    return [line.strip() for line in text.splitlines()]


def both_rows(nodes, gains):
    values = {("recovery_nodes_mismatch", sample): value for sample, value in enumerate(nodes, 1)}
    values.update({("recovery_lp_gain_mismatch", sample): value for sample, value in enumerate(gains, 1)})
    return values


# ---------------------------------------------------------------- table
def test_every_sample_met(tmp_path):
    write_run(tmp_path, both_rows([14.3, 47.5, 34.2], [-0.08, -0.06, -0.11]))
    lines = table(tmp_path)
    assert "- 47.5" in lines
    assert "Every sample meets every row." in " ".join(lines)


def test_a_miss_stays_in_the_table(tmp_path):
    write_run(tmp_path, both_rows([14.3, 312.0, 34.2], [-0.08, -1.2, -0.11]))
    lines = table(tmp_path)
    assert "- 312 (missed)" in lines
    assert "- -1.2 (missed)" in lines
    assert "2 figures miss their limit or are absent." in " ".join(lines)


def test_a_failed_sample_has_no_figure(tmp_path):
    values = both_rows([14.3, 47.5, 34.2], [-0.08, -0.06, -0.11])
    del values[("recovery_nodes_mismatch", 3)], values[("recovery_lp_gain_mismatch", 3)]
    write_run(tmp_path, values)
    lines = table(tmp_path)
    assert lines.count("- no figure") == 2


def test_no_sample_folders(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SamplesError):
        samples.table_lines(tmp_path, BENCH, "a test run")


def test_unknown_bench(tmp_path):
    with pytest.raises(SamplesError):
        samples.sampled_rows("nobench")


# ---------------------------------------------------------------- document
def test_block_is_replaced_once(tmp_path):
    document = tmp_path / "results.rst"
    document.write_text(DOCUMENT)
    samples.replace_block(document, ["new table"])
    assert document.read_text() == "Title\n\n.. samples: begin\nnew table\n.. samples: end\n\nAfter.\n"


def test_block_markers_missing(tmp_path):
    document = tmp_path / "results.rst"
    document.write_text("Title\n")
    with pytest.raises(ResultsError):
        samples.replace_block(document, ["new table"])
