# ----------------------------------------------------------------------------
# test_crossings.py  reading of the crossing runs' logs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
from crossings import LogError  # noqa: E402

HEAD = "command: signoff sim signoff/biquad.toml resp --corner typical\n"
TAIL = "\nexit: {code}\ncpu_s: 12.5\nwall_s: 13.0\n"

MET = ("resp typical temp=-40.0 vdd=1.8: f0_khz=10.1, q=0.70\n"
       "row centre_typical, met on the schematic: 10.1 kHz (at least 9.5, at most 10.5) at typical\n")
MISSED = ("thd fast_hot temp=-40.0 vdd=1.6: thd_pct=2.5, lp_gain_db=-1.4\n"
          "row thd_lp, missed on the schematic: 2.5 % (at most 2) at fast_hot temp=-40.0 vdd=1.6\n"
          "row function_lp_gain, missed on the schematic: -1.4 dB (at least -1, at most 1) at fast_hot\n")
BOUND = ("resp slow_cold temp=85.0 vdd=1.6: f0_khz=8.2, q=0.70\n"
         "row centre_typical, missed on the schematic: 8.2 kHz (at least 9.5, at most 10.5) at slow_cold\n")
FALLBACK = "Note: Transient op started\nmeasure resp: the operating point failed and ngspice fell back to a transient one\n"


# ---------------------------------------------------------------- known answers
def test_met_row():
    result = crossings.read_log(HEAD + MET + TAIL.format(code=0))
    assert result["status"] == "met"
    assert result["cpu_s"] == 12.5
    assert crossings.cell(result) == "met"


def test_missed_rows_give_figure_and_limit():
    result = crossings.read_log(HEAD + MISSED + TAIL.format(code=1))
    assert result["status"] == "missed"
    assert crossings.cell(result) == ("missed: thd_lp 2.5 % (at most 2); "
                                      "function_lp_gain -1.4 dB (at least -1, at most 1)")


def test_row_bound_to_other_corners_is_no_miss():
    result = crossings.read_log(HEAD + BOUND + TAIL.format(code=1))
    bound = {"centre_typical": {"corners": {"typical": ("tt", 27, 1.8)}}}
    text = crossings.cell(result, bound, "ss_hot_low")
    assert text == "met [centre_typical 8.2 kHz, row at typical]"


def test_row_bound_to_a_temperature_binds_there_only():
    log = ("well slow_cold: x_offset_mv=54.9\n"
           "row well_x_offset, missed on the schematic: 54.9 mV (at most 30) at slow_cold temp=-40.0\n")
    result = crossings.read_log(HEAD + log + TAIL.format(code=1))
    bound = {"well_x_offset": {"temp": [85]}}
    assert crossings.cell(result, bound, "ss_cold_high") == "met [well_x_offset 54.9 mV, row at 85 C]"
    assert crossings.cell(result, bound, "ss_hot_low") == "missed: well_x_offset 54.9 mV (at most 30)"


def test_row_bound_to_a_corner_binds_at_the_same_conditions():
    bound = {"q_high_code": {"corners": {"slow_cold": ("ss", -40, 1.6)}}}
    assert crossings.binds(bound["q_high_code"], "ss_cold_low")
    assert not crossings.binds(bound["q_high_code"], "ss_cold_high")


def test_fallback_outranks_figures():
    result = crossings.read_log(HEAD + FALLBACK + TAIL.format(code=1))
    assert crossings.cell(result) == "no operating point"


def test_block_bench_without_row():
    result = crossings.read_log(HEAD + "bias_block typical: vcm_v=0.9, vbg_v=0.44\n" + TAIL.format(code=0))
    assert crossings.cell(result) == "ran, no row"


def test_unjudged_bench_shows_its_figure():
    log = "qmatch fast_hot temp=-40.0 vdd=1.6: q=1.9712, bp_centre_khz=12.1\n"
    result = crossings.read_log(HEAD + log + TAIL.format(code=0))
    assert crossings.cell(result, bench="qmatch") == "ran, no row: q = 1.9712"


def test_run_not_made():
    assert crossings.cell(None) == "not run"


def test_passive_config_holds_both_corners():
    text = crossings.passive_config()
    assert text.startswith('include = "signoff/biquad.toml"')
    assert 'name    = "ff_passive_high"' in text and 'name    = "ss_passive_low"' in text


def test_bound_rows_read_from_the_configuration():
    bound = crossings.bound_rows()
    assert bound["centre_typical"] == {"corners": {"typical": ("tt", 27, 1.8)}}
    assert bound["ddcc_gain"] == {"vdd": [1.6]}
    assert "thd_lp" not in bound


# ---------------------------------------------------------------- bad input
def test_unfinished_log_fails():
    with pytest.raises(LogError, match="did not finish"):
        crossings.read_log(HEAD + MET)


def test_log_without_verdict_or_figures_fails():
    with pytest.raises(LogError, match="no row verdict"):
        crossings.read_log(HEAD + "Segmentation fault\n" + TAIL.format(code=0))


def test_crash_is_a_failure():
    result = crossings.read_log(HEAD + "resp typical: f0_khz=10.1\n" + TAIL.format(code=2))
    assert crossings.cell(result) == "failed"


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(LogError, match="no such folder"):
        crossings.gather(tmp_path / "absent")


# ---------------------------------------------------------------- simulator logs
def write_run(root, crossing, bench, text, simulator_log):
    folder = root / crossing / bench / "spec" / bench / "corner"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(simulator_log)
    (root / crossing / f"{bench}.log").write_text(HEAD + text + TAIL.format(code=0))


def test_block_bench_fallback_is_found(tmp_path):
    write_run(tmp_path, "tt_cold", "bias_block", "bias_block typical: vcm_v=0.9\n",
              "Warning: source stepping failed\nNote: Transient op started\n")
    write_run(tmp_path, "tt_hot", "bias_block", "bias_block typical: vcm_v=0.9\n", "No. of Data Rows : 1\n")
    results, cpu = crossings.gather(tmp_path)
    assert crossings.cell(results["tt_cold", "bias_block"]) == "no operating point"
    assert crossings.cell(results["tt_hot", "bias_block"]) == "ran, no row"
    assert results["ss_hot_low", "resp"] is None
    assert cpu == 25.0


def test_fallback_in_warm_up_is_allowed(tmp_path):
    simulator_log = ("warm-up operating point\nNote: Transient op started\n"
                     "measured operating point\nNo. of Data Rows : 1\n")
    write_run(tmp_path, "tt_cold", "resp", MET, simulator_log)
    results, _ = crossings.gather(tmp_path)
    assert crossings.cell(results["tt_cold", "resp"]) == "met"


def test_list_table_has_a_row_a_crossing_and_a_column_a_bench(tmp_path):
    write_run(tmp_path, "tt_cold", "resp", MET, "No. of Data Rows : 1\n")
    results, _ = crossings.gather(tmp_path)
    text = crossings.list_table(results, {})
    rows = [line for line in text.splitlines() if line.startswith("   * - ")]
    assert len(rows) == len(crossings.CROSSINGS) + 1
    assert text.count("     - ") == (len(crossings.CROSSINGS) + 1) * len(crossings.ORDER)
    assert "   * - tt_cold\n     - met\n" in text
