# ----------------------------------------------------------------------------
# test_model.py  fit and figures of the model bench
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import fit  # noqa: E402

DDCC_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
x_offset = 0.00175
gain_yp1 = 0.99
lag100k_yp1 = 6.5
well_yp1 = 0.29
c_b = 1.1E-12
gain_yp2 = 1.01
lag100k_yp2 = 6.5
gain_yn1 = -1.02
lag100k_yn1 = 6.5
gain_yn2 = -0.98
lag100k_yn2 = 6.5
r_x = 2000
"""


# ---------------------------------------------------------------- DDCC
def test_ddcc_known():
    parameters = fit.ddcc_parameters(fit.ddcc_figures(DDCC_LOG))
    assert parameters["gain_yp1"] == pytest.approx(0.99)
    assert parameters["gain_yn1"] == pytest.approx(1.02)
    assert parameters["gain_yn2"] == pytest.approx(0.98)
    assert parameters["well_a"] == pytest.approx(0.87)
    assert parameters["f_x"] == pytest.approx(100e3 / math.tan(math.radians(6.5)))
    assert parameters["r_x"] == 2000


def test_pole_from_lag_known():
    assert fit.pole_from_lag(100e3, 45.0) == pytest.approx(100e3)
    assert fit.pole_from_lag(100e3, 26.565051) == pytest.approx(200e3, rel=1e-6)


def test_ddcc_sign_slip_is_no_follower():
    with pytest.raises(fit.FitError, match="no follower"):
        fit.ddcc_parameters(fit.ddcc_figures(DDCC_LOG.replace("gain_yn1 = -1.02", "gain_yn1 = 1.02")))


@pytest.mark.parametrize("log", [DDCC_LOG.replace("r_x = 2000\n", ""),
                                 DDCC_LOG + "r_x = 2100\n",
                                 DDCC_LOG.replace("c_b = 1.1E-12", "c_b = 1.1E-1x"),
                                 DDCC_LOG.replace("c_b = 1.1E-12", "c_b =")])
def test_ddcc_garbled(log):
    with pytest.raises(fit.FitError):
        fit.ddcc_parameters(fit.ddcc_figures(log))


# ---------------------------------------------------------------- TA
def ta_log(currents, per_ampere=6.6, drop=None):
    lines = []
    for current in currents:
        row = {"g": per_ampere * current, "k_on": 4.0, "probe": 1e4 * current / 100e-9, "lag_op": 0.2,
               "lag_on": 2.0, "c_tp": 3.3e-13, "r_op": 2.4e9 * 100e-9 / current, "c_op": 2.1e-13,
               "r_on": 1.3e9 * 100e-9 / current, "c_on": 1.5e-13}
        lines += [f"ta {current:g} {name} {value:g}" for name, value in row.items() if name != drop]
    return "\n".join(lines)


CURRENTS = (2e-9, 5e-9, 20e-9, 100e-9, 340e-9, 1.2e-6)


def tanh_table(g, v_linear, even=0.0):
    voltage = np.linspace(-0.2, 0.2, 41)
    return voltage, fit.tanh_curve(voltage, g, v_linear, even, 0.0)


def window_table(vdd=1.8, low=15e-9, high=2e-9, length=0.03, r_op=2.4e9):
    voltage = np.linspace(-(vdd / 2 - 0.05), vdd / 2 - 0.05, 31)
    level = voltage + vdd / 2
    edge = low * np.exp(-level / length) - high * np.exp(-(vdd - level) / length)
    quiet = edge - voltage / r_op
    return np.concatenate([voltage, voltage]), np.concatenate([quiet - 13e-9, quiet + 13e-9])


def test_output_edges_known():
    voltage, current = window_table()
    edges = fit.output_edges(voltage, current, 2.4e9, 1.8)
    assert edges["edge_low"] == pytest.approx(15e-9, rel=1e-6)
    assert edges["edge_high"] == pytest.approx(2e-9, rel=1e-6)
    assert edges["v_edge_low"] == pytest.approx(0.03, rel=1e-6)
    assert edges["v_edge_high"] == pytest.approx(0.03, rel=1e-6)


def test_output_edges_tell_the_rails_apart():
    voltage, current = window_table(low=2e-9, high=15e-9, length=0.06)
    edges = fit.output_edges(voltage, current, 2.4e9, 1.8)
    assert edges["edge_low"] == pytest.approx(2e-9, rel=1e-6)
    assert edges["edge_high"] == pytest.approx(15e-9, rel=1e-6)
    assert edges["v_edge_low"] == pytest.approx(0.06, rel=1e-6)


def test_output_edges_refuse_garbage():
    voltage, current = window_table()
    with pytest.raises(fit.FitError, match="pair up"):
        fit.output_edges(voltage[:-1], current[:-1], 2.4e9, 1.8)
    with pytest.raises(fit.FitError, match="edge current"):
        fit.output_edges(voltage, np.zeros_like(current), 2.4e9, 1.8)


def test_ta_known():
    voltage, current = tanh_table(6.6e-7, 0.3, 0.02)
    parameters, quality = fit.ta_parameters(fit.ta_figures(ta_log(CURRENTS)), voltage, current,
                                            *window_table(r_op=2.4e9), 1.8)
    assert parameters["g_1"] == pytest.approx(1.0, abs=1e-6)
    assert parameters["g_2"] == pytest.approx(0.0, abs=1e-6)
    assert math.exp(parameters["g_0"]) == pytest.approx(6.6e-7)
    assert parameters["rop_1"] == pytest.approx(-1.0, abs=1e-6)
    assert parameters["kon_0"] == pytest.approx(4.0)
    assert parameters["v_linear"] == pytest.approx(0.3, rel=1e-3)
    assert parameters["even"] == pytest.approx(0.02, abs=1e-3)
    assert quality["ta_g_fit_err_pct"] < 1e-6
    assert quality["ta_curve_fit_err_pct"] < 1e-3


def test_ta_curve_tells_a_factor_of_two():
    voltage, current = tanh_table(6.6e-7, 0.15)
    v_linear, _, _ = fit.large_signal(voltage, current, 6.6e-7)
    assert v_linear == pytest.approx(0.15, rel=1e-3)


def test_ta_too_few_currents():
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.ta_figures(ta_log(CURRENTS[:2]))


def test_ta_missing_figure():
    with pytest.raises(fit.FitError, match="no figure for r_on"):
        fit.ta_figures(ta_log(CURRENTS, drop="r_on"))


def test_ta_garbled_line():
    with pytest.raises(fit.FitError, match="unparsed"):
        fit.ta_figures(ta_log(CURRENTS) + "\nta 1e-9 g")


def test_ta_short_curve():
    with pytest.raises(fit.FitError, match="fewer than 9"):
        fit.large_signal([0.0, 0.1], [0.0, 1e-8], 1e-7)


# ---------------------------------------------------------------- tune bank
def bank_log(unit=100e-9 / 19, top_leg=32):
    legs = [1, 2, 4, 8, 16, top_leg]
    iset1 = 20 * unit
    lines = [f"bank f_on {unit:g}", f"bank iset2_f0 {unit:g}", "bank ib 1.06e-6", "bank ibias 4.2e-7",
             f"bank iset1_f19 {iset1:g}", f"bank iset2_f19 {iset1:g}", f"bank q_on {iset1 / 24:g}"]
    lines += [f"bank f_leg{bit} {(1 + units) * unit:g}" for bit, units in enumerate(legs)]
    lines += [f"bank q_leg{bit} {iset1 * (1 + 2**bit) / 24:g} {iset1:g}" for bit in range(6)]
    return "\n".join(lines)


def test_bank_known():
    parameters = fit.bank_parameters(fit.bank_figures(bank_log()))
    assert parameters["f_on"] == pytest.approx(1 / 19, rel=1e-5)
    assert parameters["f_w5"] == pytest.approx(32 / 19, rel=1e-5)
    assert parameters["q_w3"] == pytest.approx(8 / 24, rel=1e-5)
    assert parameters["iset2_ratio"] == pytest.approx(1.0)


def test_bank_tells_a_short_leg():
    parameters = fit.bank_parameters(fit.bank_figures(bank_log(top_leg=16)))
    assert parameters["f_w5"] == pytest.approx(16 / 19, rel=1e-5)


@pytest.mark.parametrize("log", [bank_log().replace("bank q_on", "bank q_none"),
                                 bank_log() + "\nbank f_on 1e-9",
                                 bank_log().replace("bank ib 1.06e-6", "bank ib one")])
def test_bank_garbled(log):
    with pytest.raises(fit.FitError):
        fit.bank_parameters(fit.bank_figures(log))


def test_model_lines_carry_every_parameter():
    lines = fit.model_lines({"gain_yp1": 1.0}, {"g_0": -14.0}, {"f_on": 0.05}, {"r_vcm": 1e4})
    text = "\n".join(lines)
    assert ".model ddccta_model ddccta_va" in text and "gain_yp1=1" in text and "g_0=-14" in text
    assert ".model tune_bank_model tune_bank_va" in text and "f_on=0.05" in text
    assert ".model bias_model bias_va" in text and "r_vcm=10000" in text


# ---------------------------------------------------------------- figures of the sweeps
def test_nearest_codes_known():
    f0 = [500.0 * (code + 1) for code in range(64)]
    assert bench.nearest_codes(f0, [4e3, 10e3, 16e3]) == [7, 19, 31]


def test_agreement_is_a_magnitude_in_both_orders():
    assert bench.agreement_pct([10.0, 4.0], [9.0, 4.0]) == pytest.approx(100 / 9)
    assert bench.agreement_pct([9.0, 4.0], [10.0, 4.0]) == pytest.approx(10.0)
    assert bench.agreement_pct([4.0, 9.0], [4.0, 10.0]) == pytest.approx(10.0)


def test_agreement_refuses_garbage():
    with pytest.raises(bench.BenchError):
        bench.agreement_pct([1.0], [1.0, 2.0])
    with pytest.raises(bench.BenchError):
        bench.agreement_pct([0.0], [1.0])


def test_least_step_known_and_falling():
    assert bench.least_step_pct([1.0, 2.0, 2.5]) == pytest.approx(25.0)
    assert bench.least_step_pct([1.0, 2.0, 1.0]) == pytest.approx(-50.0)
    with pytest.raises(bench.BenchError):
        bench.least_step_pct([1.0])


def test_q_error_known_in_both_orders():
    ideal = [(code + 1) / 24 for code in range(64)]
    high = list(ideal)
    high[20] *= 1.08
    high[40] *= 0.95
    assert bench.q_error_pct(high, first=16) == pytest.approx(8.0)
    low = list(ideal)
    low[20] *= 0.95
    low[40] *= 1.08
    assert bench.q_error_pct(low, first=16) == pytest.approx(8.0)


def test_q_error_skips_codes_without_q_and_below_first():
    values = [None] * 16 + [(code + 1) / 24 for code in range(16, 64)]
    values[0] = 5.0
    assert bench.q_error_pct(values, first=16) == pytest.approx(0.0)
    with pytest.raises(bench.BenchError):
        bench.q_error_pct([None] * 64, first=16)


def test_second_order_drops_q_far_from_the_nominal_f0():
    sweep = [(45.7e3, 13.0), (12.0e3, 0.3), (10.0e3, 0.7), (None, 4.0), (9.6e3, 2.0)]
    kept = bench.second_order(sweep, 10.0e3)
    assert [q for _, q in kept] == [None, 0.3, 0.7, None, 2.0]
    assert kept[0][0] == 45.7e3
    with pytest.raises(bench.BenchError):
        bench.second_order(sweep, None)


# ---------------------------------------------------------------- runs
def test_log_checks():
    bench.check_log("deck", 0, "No. of Data Rows : 1\n")
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.check_log("deck", 1, "")
    with pytest.raises(bench.BenchError, match="transient"):
        bench.check_log("deck", 0, "Note: Transient op started\n")
    with pytest.raises(bench.BenchError, match="aborted"):
        bench.check_log("deck", 0, "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.check_log("deck", 0, "Error: no such vector lp\n")


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not set"):
        bench.environment()


def write_response(folder, name, lowpass, bandpass, frequency):
    columns = {"v(lp)": lowpass, "v(bp)": bandpass, "v(vsig)": np.ones_like(lowpass)}
    rows = ["frequency " + " ".join(f"{column} {column}" for column in columns)]
    for index, f in enumerate(frequency):
        rows.append(f"{f:.10e} " + " ".join(f"{value[index].real:.10e} {value[index].imag:.10e}"
                                           for value in columns.values()))
    (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")


def second_order(frequency, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    denominator = s**2 + s * w0 / q + w0**2
    return w0**2 / denominator, s * w0 / denominator


def test_response_of_a_known_biquad(tmp_path):
    frequency = np.logspace(1, 6.5, 400)
    write_response(tmp_path, "case", *second_order(frequency, 8e3, 1.5), frequency)
    f0, q = bench.response(tmp_path, "case")
    assert f0 == pytest.approx(8e3, rel=1e-3)
    assert q == pytest.approx(1.5, rel=1e-2)


def test_response_refuses_a_peak_away_from_f0(tmp_path):
    frequency = np.logspace(1, 6.5, 400)
    lowpass, _ = second_order(frequency, 8e3, 0.7)
    _, bandpass = second_order(frequency, 40e3, 4.0)
    write_response(tmp_path, "case", lowpass, bandpass, frequency)
    assert bench.response(tmp_path, "case") == (pytest.approx(8e3, rel=1e-3), None)
    write_response(tmp_path, "flat", -lowpass, bandpass, frequency)
    assert bench.response(tmp_path, "flat") == (None, None)
