# ----------------------------------------------------------------------------
# test_plots.py  sweep-record reader and datasheet curves
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402
from record import RecordError, read_record  # noqa: E402

THD_LP = "# a test run\n# second comment\namplitude_mv,thd_pct\n10,0.01\n100, 0.4\n\n300,2.5\n"
SHEET = "Title\n\n.. plot {plot}: begin\n\nold sentence\n\n.. plot {plot}: end\n"


# ---------------------------------------------------------------- helpers
def write(path, text):
    path.write_text(text)
    return path


def codes_text(sweeps=("f", "q")):
    lines = ["# a test run", "sweep,code,f0_khz,q"]
    if "f" in sweeps:
        lines += [f"f,{code},{0.5 * (code + 1):g},0.7" for code in range(64)]
    if "q" in sweeps:
        lines += [f"q,{code},10,{(code + 1) / 24:.4f}" for code in range(64)]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- record reader
def test_record_known_answer(tmp_path):
    record = read_record(write(tmp_path / "thd_lp.csv", THD_LP), ["amplitude_mv", "thd_pct"])
    assert record["amplitude_mv"] == [10.0, 100.0, 300.0]
    assert record["thd_pct"] == [0.01, 0.4, 2.5]
    assert record.comments == ["a test run", "second comment"]
    assert len(record) == 3


def test_record_word_column(tmp_path):
    record = read_record(write(tmp_path / "codes.csv", codes_text()), ["code", "q"], words=["sweep"])
    assert record["sweep"][:1] == ["f"] and record["sweep"][-1] == "q"
    assert record["code"][63] == 63.0


@pytest.mark.parametrize("text, message", [
    ("amplitude_mv,thd_pct\n10,0.01\n", "no comment line"),
    ("# a test run\namplitude_mv,thd_pct\n", "no data rows"),
    ("# a test run\namplitude_mv,distortion\n10,0.01\n", "no column thd_pct"),
    ("# a test run\namplitude_mv,thd_pct\n10,0.01\n20\n", "line 4 has 1 cells"),
    ("# a test run\namplitude_mv,thd_pct\n10,0.01\n20,0.0x\n", "line 4: unparsed thd_pct"),
    ("# a test run\namplitude_mv,thd_pct\n10,0.01\n20,nan\n", "not finite"),
    ("# a test run\namplitude_mv,thd_pct,thd_pct\n10,0.01,0.02\n", "named twice"),
])
def test_record_garbled(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_record(write(tmp_path / "thd_lp.csv", text), ["amplitude_mv", "thd_pct"])


def test_record_missing(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_record(tmp_path / "thd_lp.csv", ["amplitude_mv"])


def test_record_empty_word(tmp_path):
    with pytest.raises(RecordError, match="has no sweep"):
        read_record(write(tmp_path / "codes.csv", "# a test run\nsweep,code\n,3\n"), ["code"], words=["sweep"])


# ---------------------------------------------------------------- code sweeps
def test_code_sweeps_split(tmp_path):
    sweeps = plots.code_sweeps(write(tmp_path / "codes.csv", codes_text()))
    codes, f0 = sweeps["f"]
    assert list(codes[:3]) == [0, 1, 2] and f0[19] == 10.0
    codes, q = sweeps["q"]
    assert q[16] == pytest.approx(17 / 24, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (codes_text(sweeps=("f",)), "no rows of sweep q"),
    (codes_text() + "g,1,10,0.7\n", "unknown sweep g"),
])
def test_code_sweeps_garbled(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        plots.code_sweeps(write(tmp_path / "codes.csv", text))


# ---------------------------------------------------------------- drawing
def test_thd_plot_and_sentence(tmp_path):
    write(tmp_path / "thd_lp.csv", THD_LP)
    write(tmp_path / "thd_lp_transistor.csv", THD_LP.replace("0.4", "0.6"))
    write(tmp_path / "thd_bp_transistor.csv", "# a test run\nqcode,amplitude_mv,thd_pct\n16,25,0.5\n16,50,1.1\n")
    write(tmp_path / "thd_bp.csv", "# a test run\nqcode,amplitude_mv,thd_pct\n16,10,0.02\n16,100,0.9\n47,10,0.05\n47,100,2\n")
    sheet = write(tmp_path / "sheet.rst", SHEET.format(plot="thd"))
    plots.draw("thd", tmp_path, "a test run", tmp_path, sheet)
    assert (tmp_path / "thd.png").stat().st_size > 0
    assert "Drawn by doc/plots.py from the THD sweeps of the model, a test run." in sheet.read_text()


def test_blank_cell_only_where_allowed(tmp_path):
    text = "# a test run\nsweep,code,f0_khz,q\nq,0,,\nq,1,0.5,0.08\n"
    record = read_record(write(tmp_path / "codes.csv", text), ["code", "f0_khz", "q"], words=["sweep"],
                         blanks=["f0_khz", "q"])
    assert math.isnan(record["q"][0]) and record["q"][1] == 0.08
    with pytest.raises(RecordError, match="unparsed"):
        read_record(tmp_path / "codes.csv", ["code", "f0_khz", "q"], words=["sweep"], blanks=["q"])


def test_log_axis_refuses_zero(tmp_path):
    write(tmp_path / "thd_lp.csv", THD_LP.replace("10,0.01", "10,0"))
    write(tmp_path / "thd_lp_transistor.csv", THD_LP)
    write(tmp_path / "thd_bp_transistor.csv", "# a test run\nqcode,amplitude_mv,thd_pct\n16,25,0.5\n16,50,1.1\n")
    write(tmp_path / "thd_bp.csv", "# a test run\nqcode,amplitude_mv,thd_pct\n16,10,0.02\n")
    sheet = write(tmp_path / "sheet.rst", SHEET.format(plot="thd"))
    with pytest.raises(PlotError, match="at or below zero"):
        plots.draw("thd", tmp_path, "a test run", tmp_path, sheet)


def test_missing_sentence_leaves_no_plot(tmp_path):
    write(tmp_path / "temperature.csv", "# a test run\ntemp_c,f0_khz,q\n-40,9.8,0.70\n85,10.2,0.71\n")
    sheet = write(tmp_path / "sheet.rst", SHEET.format(plot="thd"))
    with pytest.raises(PlotError, match="expected one block"):
        plots.draw("temperature", tmp_path, "a test run", tmp_path, sheet)
    assert not (tmp_path / "f0_temperature.png").exists()


def test_temperature_plot_with_a_transistor_point_missing(tmp_path):
    write(tmp_path / "temperature.csv", "# a test run\ntemp_c,f0_khz,q\n-40,9.8,0.70\n85,10.2,0.71\n")
    write(tmp_path / "temperature_transistor.csv",
          "# a test run\ntemp_c,f0_khz,q,status\n-40,,,no figure\n85,10.1,0.70,solved\n")
    sheet = write(tmp_path / "sheet.rst", SHEET.format(plot="temperature")
                  + "\n.. temperature table: begin\n\n.. temperature table: end\n")
    plots.draw("temperature", tmp_path, "a test run", tmp_path, sheet)
    assert (tmp_path / "f0_temperature.png").stat().st_size > 0
    text = sheet.read_text()
    assert "   * - -40 C\n     - no figure\n     -\n     - 9.800" in text
    assert "   * - 85 C\n     - 10.100\n     - 0.700\n     - 10.200\n     - 0.710" in text


def test_noise_spectrum(tmp_path):
    write(tmp_path / "noise_spectrum.txt", " frequency onoise_spectrum\n 1.0e1 1.5e-6\n 1.0e3 1.4e-6\n 1.0e5 2.0e-8\n")
    sheet = write(tmp_path / "sheet.rst", SHEET.format(plot="noise"))
    plots.draw("noise", tmp_path, "a test run", tmp_path, sheet)
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_command_fails_on_a_missing_record(tmp_path):
    assert plots.main(["codes", str(tmp_path), "a test run"]) == 1
    assert plots.main(["unknown", str(tmp_path), "a test run"]) == 1
    assert plots.main(["codes"]) == 2
