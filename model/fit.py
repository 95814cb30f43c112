# ----------------------------------------------------------------------------
# fit.py  model parameters from the block characterisation
# ----------------------------------------------------------------------------
"""Turns the figures that the characterisation decks print into the
parameters of model/ddccta.va and model/tune_bank.va.

Each deck prints its figures as lines of words: `NAME = VALUE` for the DDCC,
`ta CURRENT NAME VALUE` for the transconductor and `bank NAME VALUE ...` for
the tune bank. A missing, doubled or unparsed figure raises FitError.
"""
import math

import numpy as np
from scipy.optimize import curve_fit

I_NOMINAL = 100e-9
IREF = 100e-9
DDCC_FIGURES = ("x_offset", "gain_yp1", "gain_yp2", "gain_yn1", "gain_yn2", "lag100k_yp1", "lag100k_yp2",
                "lag100k_yn1", "lag100k_yn2", "well_yp1", "c_b", "r_x")
TA_FIGURES = ("g", "k_on", "probe", "lag_op", "lag_on", "c_tp", "r_op", "c_op", "r_on", "c_on")
LEGS = 6
# A pole read from a lag below this is taken as lying at probe / tan(it):
# the lag of op is a few hundredths of a degree and sometimes a lead.
LEAST_LAG_DEG = 0.02


class FitError(Exception):
    pass


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise FitError(f"{where}: unparsed value {word!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{where}: value {word!r} is not finite")
    return value


# ---------------------------------------------------------------- deck output
def ddcc_figures(log):
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 2 and words[1] == "=" and words[0] in DDCC_FIGURES:
            if len(words) != 3:
                raise FitError(f"ddcc: no value in {line!r}")
            if words[0] in figures:
                raise FitError(f"ddcc: {words[0]} printed twice")
            figures[words[0]] = _number(words[2], f"ddcc {words[0]}")
    missing = [name for name in DDCC_FIGURES if name not in figures]
    if missing:
        raise FitError(f"ddcc: no figure for {', '.join(missing)}")
    return figures


def ta_figures(log):
    """{current: {name: value}}, every current with every figure."""
    table = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "ta":
            continue
        if len(words) != 4 or words[2] not in TA_FIGURES:
            raise FitError(f"ta: unparsed line {line!r}")
        current = _number(words[1], "ta current")
        row = table.setdefault(current, {})
        if words[2] in row:
            raise FitError(f"ta: {words[2]} printed twice at {words[1]} A")
        row[words[2]] = _number(words[3], f"ta {words[2]} at {words[1]} A")
    if len(table) < 3:
        raise FitError(f"ta: {len(table)} bias currents, at least 3 needed for the fit")
    for current, row in table.items():
        missing = [name for name in TA_FIGURES if name not in row]
        if missing:
            raise FitError(f"ta: no figure for {', '.join(missing)} at {current:g} A")
    return table


def bank_figures(log):
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "bank":
            continue
        if len(words) < 3:
            raise FitError(f"bank: unparsed line {line!r}")
        if words[1] in figures:
            raise FitError(f"bank: {words[1]} printed twice")
        figures[words[1]] = [_number(word, f"bank {words[1]}") for word in words[2:]]
    wanted = ["f_on", "iset2_f0", "ib", "ibias", "iset1_f19", "iset2_f19", "q_on"]
    wanted += [f"f_leg{bit}" for bit in range(LEGS)] + [f"q_leg{bit}" for bit in range(LEGS)]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FitError(f"bank: no figure for {', '.join(missing)}")
    return figures


# ---------------------------------------------------------------- DDCC
def pole_from_lag(frequency, lag_deg):
    return frequency / math.tan(math.radians(max(lag_deg, LEAST_LAG_DEG)))


def ddcc_parameters(figures):
    """Tracking gains (sign of the port taken out), output resistance, follower pole, input network."""
    parameters = {}
    for port, sign in (("yp1", 1), ("yp2", 1), ("yn1", -1), ("yn2", -1)):
        gain = sign * figures[f"gain_{port}"]
        if not 0.5 < gain < 1.5:
            raise FitError(f"ddcc: gain from {port} is {figures[f'gain_{port}']:g}, no follower")
        parameters[f"gain_{port}"] = gain
    lag = np.mean([figures[f"lag100k_{port}"] for port in ("yp1", "yp2", "yn1", "yn2")])
    parameters["f_x"] = pole_from_lag(100e3, lag)
    parameters["x_offset"] = figures["x_offset"]
    if figures["r_x"] <= 0 or figures["c_b"] <= 0:
        raise FitError("ddcc: the output resistance and the input capacitance must be positive")
    parameters["r_x"] = figures["r_x"]
    parameters["c_b"] = figures["c_b"]
    parameters["well_a"] = 3.0 * figures["well_yp1"]
    return parameters


# ---------------------------------------------------------------- TA
def quadratic_in_log(currents, values):
    """Coefficients (c0, c1, c2) of values = c0 + c1 L + c2 L^2, L = ln(current / I_NOMINAL)."""
    level = np.log(np.asarray(currents) / I_NOMINAL)
    return tuple(float(c) for c in np.polyfit(level, values, 2)[::-1])


def evaluate_quadratic(coefficients, current):
    level = math.log(current / I_NOMINAL)
    return coefficients[0] + coefficients[1] * level + coefficients[2] * level * level


def tanh_curve(voltage, g, v_linear, even, offset):
    return g * v_linear * np.tanh((voltage + even * voltage * voltage) / v_linear) + offset


def large_signal(voltage, current, g_small):
    """v_linear and the even term of I = g vl tanh((v + e v^2) / vl), g held at its small-signal value."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 9 or voltage.shape != current.shape:
        raise FitError("ta curve: fewer than 9 points, or the columns do not pair up")
    if g_small <= 0:
        raise FitError("ta curve: the small-signal g is not positive")

    # fitted in units of the largest current, so that every parameter is of order one
    scale = float(np.max(np.abs(current)))
    if scale == 0:
        raise FitError("ta curve: no current")

    def shape(v, v_linear, even, offset):
        return tanh_curve(v, g_small / scale, v_linear, even, offset)

    span = float(np.max(np.abs(voltage)))
    try:
        (v_linear, even, offset), _ = curve_fit(shape, voltage, current / scale, p0=(span, 0.0, 0.0),
                                                bounds=((0.01, -20.0, -2.0), (50.0, 20.0, 2.0)))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"ta curve: no fit ({error})") from None
    residual = current / scale - shape(voltage, v_linear, even, offset)
    return float(v_linear), float(even), float(np.sqrt(np.mean(residual**2)))


def ta_parameters(table, curve_voltage, curve_current, window_voltage, window_current, vdd):
    currents = sorted(table)
    rows = [table[current] for current in currents]
    for current, row in zip(currents, rows):
        for name in ("g", "r_op", "r_on", "probe"):
            if row[name] <= 0:
                raise FitError(f"ta: {name} is {row[name]:g} at {current:g} A")
    poles_op = [pole_from_lag(row["probe"], row["lag_op"]) for row in rows]
    poles_on = [pole_from_lag(row["probe"], row["lag_on"] - row["lag_op"]) for row in rows]

    parameters = {"i_nominal": I_NOMINAL}
    for prefix, values in (("g", np.log([row["g"] for row in rows])),
                           ("rop", np.log([row["r_op"] for row in rows])),
                           ("ron", np.log([row["r_on"] for row in rows])),
                           ("fg", np.log(poles_op)),
                           ("fo", np.log(poles_on)),
                           ("kon", [row["k_on"] for row in rows])):
        for index, coefficient in enumerate(quadratic_in_log(currents, values)):
            parameters[f"{prefix}_{index}"] = coefficient
    for name in ("c_tp", "c_op", "c_on"):
        parameters[name] = float(np.mean([row[name] for row in rows]))

    g_nominal = math.exp(evaluate_quadratic([parameters[f"g_{k}"] for k in range(3)], I_NOMINAL))
    v_linear, even, residual = large_signal(curve_voltage, curve_current, g_nominal)
    parameters["v_linear"] = v_linear
    parameters["even"] = even
    r_nominal = math.exp(evaluate_quadratic([parameters[f"rop_{k}"] for k in range(3)], I_NOMINAL))
    parameters.update(output_edges(window_voltage, window_current, r_nominal, vdd))
    fitted = [math.exp(evaluate_quadratic([parameters[f"g_{k}"] for k in range(3)], current))
              for current in currents]
    g_error = max(abs(fit / row["g"] - 1) for fit, row in zip(fitted, rows))
    return parameters, {"ta_g_fit_err_pct": 100 * g_error, "ta_curve_fit_err_pct": 100 * residual}


def output_edges(voltage, current, r_op, vdd, near=0.25):
    """Rail currents of op and their decay lengths from the compliance sweep.

    voltage is op against vcm and current the current out of op, at the
    input's two levels, one block after the other as ngspice writes a nested
    sweep. Their mean, less the linear part of r_op, is taken within near of
    each rail and fitted as A exp(-distance / length) in log form.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    half = voltage.size // 2
    if voltage.size < 16 or voltage.size % 2 or not np.allclose(voltage[:half], voltage[half:]):
        raise FitError("ta window: the two blocks of the sweep do not pair up")
    level = voltage[:half] + vdd / 2
    excess = (current[:half] + current[half:]) / 2 + voltage[:half] / r_op
    parameters = {}
    for side, distance, sign in (("low", level, 1.0), ("high", vdd - level, -1.0)):
        chosen = (distance < near) & (sign * excess > 0)
        if np.count_nonzero(chosen) < 2:
            raise FitError(f"ta window: fewer than two points carry a {side} edge current")
        slope, intercept = np.polyfit(distance[chosen], np.log(sign * excess[chosen]), 1)
        if slope >= 0:
            raise FitError(f"ta window: the {side} edge current does not fall away from the rail")
        parameters[f"edge_{side}"] = float(math.exp(intercept))
        parameters[f"v_edge_{side}"] = float(-1.0 / slope)
    return parameters


# ---------------------------------------------------------------- tune bank
def bank_parameters(figures):
    """Leg weights: iset1 against iref, iset3 against iset1 at f = 19."""
    single = {name: values[0] for name, values in figures.items()}
    f_on = single["f_on"]
    iset1 = single["iset1_f19"]
    q_on = single["q_on"]
    if f_on <= 0 or iset1 <= 0 or q_on <= 0:
        raise FitError("bank: a current that is not positive")
    parameters = {"f_on": f_on / IREF, "q_on": q_on / iset1,
                  "iset2_ratio": single["iset2_f19"] / iset1,
                  "ib_ratio": single["ib"] / IREF, "ibias_ratio": single["ibias"] / IREF}
    for bit in range(LEGS):
        parameters[f"f_w{bit}"] = (single[f"f_leg{bit}"] - f_on) / IREF
        if len(figures[f"q_leg{bit}"]) != 2:
            raise FitError(f"bank: q_leg{bit} needs iset3 and iset1")
        leg_q, leg_f = figures[f"q_leg{bit}"]
        parameters[f"q_w{bit}"] = (leg_q - q_on) / leg_f
    return parameters


def model_lines(ddcc, ta, bank, bias):
    """.model lines of the three model cells."""
    def line(name, kind, parameters):
        words = [f"{key}={value:.9g}" for key, value in parameters.items()]
        rows = [f".model {name} {kind}"]
        for start in range(0, len(words), 4):
            rows.append("+ " + " ".join(words[start:start + 4]))
        return rows

    return (line("ddccta_model", "ddccta_va", {**ddcc, **ta})
            + line("tune_bank_model", "tune_bank_va", bank)
            + line("bias_model", "bias_va", bias))
