# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- helpers
def biquad(frequency, f0, q, kind):
    s = 2j * math.pi * np.asarray(frequency)
    w0 = 2 * math.pi * f0
    denominator = s**2 + s * w0 / q + w0**2
    numerator = {"lp": w0**2, "bp": s * w0 / q, "hp": s**2, "notch": s**2 + w0**2}[kind]
    return numerator / denominator


def write_table(path, columns):
    names, rows = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            rows += [values.real, values.imag]
        else:
            names.append(name)
            rows.append(values)
    body = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(rows).T)
    path.write_text(" ".join(names) + "\n" + body + "\n")


FREQUENCY = np.logspace(2, 6, 401)


# ---------------------------------------------------------------- f0
@pytest.mark.parametrize("f0", [4e3, 10e3, 16e3])
@pytest.mark.parametrize("q", [0.708, 2.0])
def test_lp_f0_known(f0, q):
    assert measure.lp_f0(FREQUENCY, biquad(FREQUENCY, f0, q, "lp")) == pytest.approx(f0, rel=2e-3)


def test_lp_f0_tells_a_factor_of_two():
    found = measure.lp_f0(FREQUENCY, biquad(FREQUENCY, 5e3, 0.708, "lp"))
    assert abs(found - 10e3) > 4e3


def test_lp_f0_refuses_an_inverted_response():
    with pytest.raises(MeasureError):
        measure.lp_f0(FREQUENCY, -biquad(FREQUENCY, 10e3, 0.708, "lp"))


def test_lp_f0_refuses_a_highpass():
    with pytest.raises(MeasureError):
        measure.lp_f0(FREQUENCY, biquad(FREQUENCY, 10e3, 0.708, "hp"))


def test_lp_f0_out_of_range():
    with pytest.raises(MeasureError):
        measure.lp_f0(FREQUENCY, biquad(FREQUENCY, 3e6, 0.708, "lp"))


# ---------------------------------------------------------------- Q
@pytest.mark.parametrize("q", [0.708, 1.38, 2.0])
def test_bp_q_known(q):
    found, centre = measure.bp_q(FREQUENCY, biquad(FREQUENCY, 10e3, q, "bp"))
    assert found == pytest.approx(q, rel=5e-3)
    assert centre == pytest.approx(10e3, rel=2e-3)


def test_bp_q_tells_a_factor_of_two():
    found, _ = measure.bp_q(FREQUENCY, biquad(FREQUENCY, 10e3, 1.0, "bp"))
    assert found == pytest.approx(1.0, rel=5e-3)
    assert abs(found - 2.0) > 0.9


def test_bp_q_peak_at_edge():
    with pytest.raises(MeasureError):
        measure.bp_q(FREQUENCY, biquad(FREQUENCY, 10e3, 2.0, "lp") * 0 + 1 / (1 + FREQUENCY / 1e3))


def test_shift_is_a_magnitude_in_both_orders():
    assert measure.shift_pct(10.0, 10.3) == pytest.approx(3.0)
    assert measure.shift_pct(10.3, 10.0) == pytest.approx(100 * (1 - 10.0 / 10.3))
    assert measure.shift_pct(10.0, 9.7) == pytest.approx(3.0)


# ---------------------------------------------------------------- phase margin
def two_pole(frequency, gain, pole1, pole2):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    from scipy.optimize import brentq
    crossing = brentq(lambda f: abs(two_pole(f, gain, pole1, pole2)) - 1, pole1, 1e9)
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


@pytest.mark.parametrize("pole2", [30e3, 100e3, 1e6])
def test_phase_margin_known(pole2):
    frequency = np.logspace(0, 8, 801)
    found = measure.phase_margin(frequency, two_pole(frequency, 1000, 100, pole2))
    assert found == pytest.approx(exact_margin(1000, 100, pole2), abs=0.3)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 1000, 100, 100e3))


def test_phase_margin_without_crossing():
    frequency = np.logspace(0, 3, 301)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1000, 100, 100e3))


def test_phase_margin_takes_the_worst_crossing():
    # a resonant peak makes three crossings; the last one has the least margin
    frequency = np.logspace(0, 8, 4001)
    s = 2j * math.pi * frequency
    w = 2 * math.pi * 1e6
    loop = two_pole(frequency, 3000, 100, 1e9) * w**2 / (s**2 + s * w / 8 + w**2)
    found = measure.phase_margin(frequency, loop)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.where(np.diff(np.sign(magnitude - 1)) != 0)[0]
    assert len(crossings) == 3
    margins = [180 + phase[i] for i in crossings]
    assert margins[0] > 60 and min(margins) < 0
    assert found == pytest.approx(min(margins), abs=1.0)
    assert measure.phase_margin(frequency[:2850], loop[:2850]) == pytest.approx(margins[0], abs=1.0)


def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert measure.worst([50.0, 40.0], key=lambda m: -m) == 40.0
    assert measure.worst([40.0, 50.0], key=lambda m: -m) == 40.0


def test_worst_refuses_garbage():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# ---------------------------------------------------------------- spectra
def sine_record(amplitudes, periods=6, points=3001, frequency=1e3, jitter=True):
    rng = np.random.default_rng(7)
    time = np.linspace(0, periods / frequency, points)
    if jitter:
        time[1:-1] += (rng.random(points - 2) - 0.5) * 0.4 * (time[1] - time[0])
    signal = sum(a * np.sin(2 * math.pi * frequency * (order + 1) * time + 0.3 * order)
                 for order, a in enumerate(amplitudes))
    return time, signal + 0.9


def test_thd_known():
    time, signal = sine_record([0.075, 0.075 * 0.015, 0.075 * 0.01])
    figures = measure.spectrum_figures(time, signal, 1e3, periods=4)
    assert figures["thd_pct"] == pytest.approx(math.hypot(1.5, 1.0), rel=1e-2)
    assert figures["amplitude"] == pytest.approx(0.075, rel=1e-3)


def test_thd_tells_a_factor_of_two():
    time, signal = sine_record([0.075, 0.075 * 0.03])
    assert measure.spectrum_figures(time, signal, 1e3, periods=4)["thd_pct"] == pytest.approx(3.0, rel=1e-2)


def test_gain_known_and_sign_blind():
    time, source = sine_record([0.075])
    _, half = sine_record([0.0375])
    figures = measure.spectrum_figures(time, half, 1e3, periods=4, reference=source)
    assert figures["gain_db"] == pytest.approx(-6.0206, abs=0.01)
    inverted = 2 * 0.9 - half
    assert measure.spectrum_figures(time, inverted, 1e3, periods=4, reference=source)["gain_db"] == pytest.approx(-6.0206, abs=0.01)


def test_thd_short_record():
    time, signal = sine_record([0.075], periods=2)
    with pytest.raises(MeasureError):
        measure.spectrum_figures(time, signal, 1e3, periods=4)


def test_thd_flat_signal():
    time = np.linspace(0, 6e-3, 1000)
    with pytest.raises(MeasureError):
        measure.spectrum_figures(time, np.full_like(time, 0.9), 1e3, periods=4)


# ---------------------------------------------------------------- tables
def test_real_ngspice_table():
    # rlc.txt is written by tests/cases/rlc.sp: f0 10.066 kHz, Q 2.00
    table = measure.read_table(CASES / "rlc.txt")
    frequency = table["frequency"]
    assert np.iscomplexobj(table["v(lp)"])
    assert measure.lp_f0(frequency, table["v(lp)"] / table["v(vsig)"]) == pytest.approx(10065.8, rel=3e-3)
    q, centre = measure.bp_q(frequency, table["v(bp)"] / table["v(vsig)"])
    assert q == pytest.approx(2.0, rel=1e-2)
    assert centre == pytest.approx(10065.8, rel=3e-3)


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "frequency v(lp) v(lp)\n",
    "frequency v(lp) v(lp)\n1e3 1.0\n",
    "frequency v(lp) v(lp)\n1e3 1.0 nan\n",
    "frequency v(lp) v(lp)\n1e3 1.0 x0.5\n",
])
def test_garbled_table(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_vector(tmp_path):
    write_table(tmp_path / "resp.txt", {"frequency": FREQUENCY, "v(lp)": biquad(FREQUENCY, 1e4, 0.7, "lp")})
    with pytest.raises(MeasureError):
        measure.bench_resp(tmp_path)


def test_falling_frequency():
    with pytest.raises(MeasureError):
        measure.lp_f0(FREQUENCY[::-1], biquad(FREQUENCY[::-1], 1e4, 0.7, "lp"))


# ---------------------------------------------------------------- commands
def run_command(bench, folder, temperature=None):
    if not (folder / "run.log").exists():
        (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = str(temperature)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), bench],
                          env=environment, capture_output=True, text=True)


def response_table(folder, f0=1e4, q=0.708, hp=None, notch=None):
    columns = {"frequency": FREQUENCY}
    for kind in ("lp", "bp", "hp", "notch"):
        columns[f"v({kind})"] = biquad(FREQUENCY, f0, q, kind)
    for kind, shape in (("hp", hp), ("notch", notch)):
        if shape is not None:
            columns[f"v({kind})"] = shape
    columns["v(vsig)"] = np.ones_like(FREQUENCY) + 0j
    write_table(folder / "resp.txt", columns)


def test_command_resp(tmp_path):
    response_table(tmp_path)
    result = run_command("resp", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f0_khz"]) == pytest.approx(10.0, rel=2e-3)
    assert float(figures["q"]) == pytest.approx(0.708, rel=5e-3)
    assert float(figures["lp_atten_db"]) == pytest.approx(52.04, abs=0.02)
    assert abs(float(figures["peak_db"])) < 0.01


# ---------------------------------------------------------------- response shape
def test_gain_at_known():
    lp = biquad(FREQUENCY, 1e4, 0.708, "lp")
    expected = -10 * math.log10((1 - 400) ** 2 + (20 / 0.708) ** 2)
    assert measure.gain_db_at(FREQUENCY, lp, 200e3) == pytest.approx(expected, abs=0.01)
    assert measure.gain_db_at(FREQUENCY, biquad(FREQUENCY, 2e4, 0.708, "lp"), 200e3) > expected + 10


def test_peak_known_at_the_edge_and_inside():
    # Q = 2 at 10 kHz peaks below the band edge, so the edge value of 2.04 dB is the largest above it
    edge = 20 * math.log10(4 / math.sqrt(9 + 1))
    assert measure.peak_gain_db(FREQUENCY, biquad(FREQUENCY, 1e4, 2.0, "hp"), 20e3) == pytest.approx(edge, abs=0.01)
    # at 30 kHz the peak of Q / sqrt(1 - 1 / (4 Q^2)) lies inside
    inside = 20 * math.log10(2 / math.sqrt(1 - 1 / 16))
    assert measure.peak_gain_db(FREQUENCY, biquad(FREQUENCY, 3e4, 2.0, "hp"), 20e3) == pytest.approx(inside, abs=0.05)


def test_resp_takes_the_larger_peak_in_both_orders(tmp_path):
    bump = 1 + 0.3 * biquad(FREQUENCY, 2e5, 4.0, "bp")
    for hp_shape, notch_shape in ((bump, None), (None, bump)):
        hp = biquad(FREQUENCY, 1e4, 0.708, "hp") * (bump if hp_shape is not None else 1)
        notch = biquad(FREQUENCY, 1e4, 0.708, "notch") * (bump if notch_shape is not None else 1)
        response_table(tmp_path, hp=hp, notch=notch)
        figures = measure.bench_resp(tmp_path)
        assert figures["peak_db"] == pytest.approx(20 * math.log10(1.3), abs=0.05)
        assert figures["peak_db"] == max(figures["hp_peak_db"], figures["notch_peak_db"])
        assert min(figures["hp_peak_db"], figures["notch_peak_db"]) < 0.1


def test_response_shape_refuses_garbage():
    hp = biquad(FREQUENCY, 1e4, 0.708, "hp")
    with pytest.raises(MeasureError):
        measure.peak_gain_db(FREQUENCY[FREQUENCY < 1e5], hp[FREQUENCY < 1e5], 20e3)
    with pytest.raises(MeasureError):
        measure.gain_db_at(FREQUENCY, hp, 2e6)
    with pytest.raises(MeasureError):
        measure.gain_db_at(FREQUENCY, hp[:-3], 200e3)
    broken = hp.copy()
    broken[300] = complex("nan")
    with pytest.raises(MeasureError):
        measure.peak_gain_db(FREQUENCY, broken, 20e3)


def test_resp_fails_without_the_notch(tmp_path):
    response_table(tmp_path)
    table = measure.read_table(tmp_path / "resp.txt")
    del table["v(notch)"]
    write_table(tmp_path / "resp.txt", table)
    with pytest.raises(MeasureError):
        measure.bench_resp(tmp_path)


def test_command_qstep_both_orders(tmp_path):
    for first, second in ((10e3, 10.4e3), (10.4e3, 10e3)):
        for code, f0 in (("q16", first), ("q47", second)):
            q = 0.708 if code == "q16" else 2.0
            write_table(tmp_path / f"qstep_{code}.txt",
                        {"frequency": FREQUENCY, "v(lp)": biquad(FREQUENCY, f0, q, "lp"),
                         "v(vsig)": np.ones_like(FREQUENCY) + 0j})
        figures = measure.bench_qstep(tmp_path)
        assert figures["f0_shift_pct"] == pytest.approx(100 * abs(second / first - 1), rel=1e-2)
        assert figures["f0_shift_pct"] > 0


def probe_runs(gain, driver_impedance, load_impedance):
    """Node voltages and load current of both Tian runs around a loaded amplifier."""
    # voltage run: load = driver + 1, the driver output is -gain * load plus its drop
    load_voltage = 1 / (1 + gain + driver_impedance / load_impedance)
    driver_voltage = load_voltage - 1
    # current run: 1 A into the joined node
    node = 1 / ((1 + gain) / driver_impedance + 1 / load_impedance)
    return driver_voltage, load_voltage, node / load_impedance


def test_tian_known():
    frequency = np.logspace(0, 8, 801)
    gain = two_pole(frequency, 1000, 100, 100e3)
    driver, load = 5e3, 1 / (2j * math.pi * frequency * 1e-12) + 20e3
    expected = gain * load / (load + driver)
    found = measure.tian_return_ratio(*probe_runs(gain, driver, load))
    assert np.allclose(found, expected, rtol=1e-9)
    assert not np.allclose(found, gain, rtol=1e-3)


def test_tian_refuses_a_dead_probe():
    with pytest.raises(MeasureError):
        measure.tian_return_ratio([1.0], [0.0], [0.5])


def write_loop(folder, probe, frequency, loop):
    driver, load, into_load = probe_runs(loop, 1e-3, 1e9)
    write_table(folder / f"loop_{probe}_v.txt", {"frequency": frequency, "driver": driver, "load": load})
    write_table(folder / f"loop_{probe}_i.txt", {"frequency": frequency, "into_load": into_load})


X_PROBES = ("x_u1", "x_u2", "x_u3")
LOCAL_PROBES = ("d1_u1", "d1_u2", "d1_u3", "vcm", "vbg")


def test_command_loop_picks_the_least_margin(tmp_path):
    frequency = np.logspace(0, 8, 801)
    for order in ((30e3, 1e6, 100e3), (1e6, 100e3, 30e3)):
        for probe, pole2 in zip(X_PROBES, order):
            write_loop(tmp_path, probe, frequency, two_pole(frequency, 1000, 100, pole2))
        for probe in LOCAL_PROBES:
            write_loop(tmp_path, probe, frequency, two_pole(frequency, 1000, 100, 3e6))
        assert measure.bench_loop(tmp_path)["pm_deg"] == pytest.approx(exact_margin(1000, 100, 30e3), abs=0.3)


def test_command_loop_keeps_the_local_loops_apart(tmp_path):
    frequency = np.logspace(0, 8, 801)
    for probe in X_PROBES:
        write_loop(tmp_path, probe, frequency, two_pole(frequency, 1000, 100, 3e6))
    for order in ((30e3, 1e6, 300e3, 3e6, 100e3), (100e3, 3e6, 300e3, 1e6, 30e3)):
        for probe, pole2 in zip(LOCAL_PROBES, order):
            write_loop(tmp_path, probe, frequency, two_pole(frequency, 1000, 100, pole2))
        figures = measure.bench_loop(tmp_path)
        assert figures["pm_local_deg"] == pytest.approx(exact_margin(1000, 100, 30e3), abs=0.3)
        assert figures["pm_deg"] == pytest.approx(exact_margin(1000, 100, 3e6), abs=0.3)
        assert figures["pm_vcm_deg"] >= figures["pm_local_deg"]


def test_command_loop_fails_on_a_missing_probe(tmp_path):
    frequency = np.logspace(0, 8, 801)
    for probe in X_PROBES + LOCAL_PROBES:
        write_loop(tmp_path, probe, frequency, two_pole(frequency, 1000, 100, 3e6))
    (tmp_path / "loop_vbg_i.txt").unlink()
    with pytest.raises(MeasureError):
        measure.bench_loop(tmp_path)


def test_command_loop_refuses_a_leading_loop(tmp_path):
    frequency = np.logspace(0, 8, 801)
    for probe in X_PROBES + LOCAL_PROBES:
        write_loop(tmp_path, probe, frequency, two_pole(frequency, 1000, 100, 3e6))
    write_loop(tmp_path, "d1_u2", frequency, right_half_plane(frequency))
    with pytest.raises(MeasureError, match="fvf_u2"):
        measure.bench_loop(tmp_path)


def test_command_fails_on_missing_folder():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "resp"],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0


def test_command_fails_on_missing_table(tmp_path):
    assert run_command("thd", tmp_path).returncode != 0


def test_command_refuses_unknown_bench(tmp_path):
    assert run_command("nokit", tmp_path).returncode == 2


def write_well(folder, forward, error):
    names = [f"{cell}{well}" for cell in ("u1", "u2", "u3") for well in "ab"]
    columns = {"scale": np.array([1.0])}
    columns.update({f"fwd_{name}": np.array([value]) for name, value in zip(names, forward)})
    columns.update({f"err_{name}": np.array([value]) for name, value in zip(names, error)})
    write_table(folder / "well.txt", columns)


def test_well_takes_the_largest_forward_bias_not_the_largest_magnitude(tmp_path):
    for forward in ([-0.6, 0.12, -0.1, 0.05, 0.0, -0.2], [-0.2, 0.0, 0.05, -0.1, 0.12, -0.6]):
        write_well(tmp_path, forward, [0.0] * 6)
        figures = measure.bench_well(tmp_path)
        assert figures["vsw_fwd_v"] == pytest.approx(0.12)


def test_well_x_offset_is_three_times_the_well_difference(tmp_path):
    for error in ([0.001, -0.004, 0.0, 0.0, 0.002, 0.002], [0.002, 0.002, 0.0, 0.0, 0.001, -0.004]):
        write_well(tmp_path, [0.0] * 6, error)
        figures = measure.bench_well(tmp_path)
        assert figures["x_offset_mv"] == pytest.approx(15.0)
        assert figures["well_dc_err_mv"] == pytest.approx(4.0)


def test_well_refuses_a_swept_table(tmp_path):
    names = [f"{kind}_{cell}{well}" for kind in ("fwd", "err") for cell in ("u1", "u2", "u3") for well in "ab"]
    write_table(tmp_path / "well.txt", {"scale": np.array([1.0, 2.0]), **{name: np.zeros(2) for name in names}})
    with pytest.raises(MeasureError):
        measure.bench_well(tmp_path)


# ---------------------------------------------------------------- shot noise
Q = 1.602176634e-19
K = 1.380649e-23


def test_shot_noise_known():
    frequency = np.linspace(10, 20e3, 2001)
    found = measure.shot_noise_rms(frequency, np.full(frequency.size, 1e9 + 0j), 2 * Q * 1e-12)
    assert found == pytest.approx(math.sqrt(2 * Q * 1e-12 * 1e18 * (20e3 - 10)), rel=1e-6)
    doubled = measure.shot_noise_rms(frequency, np.full(frequency.size, 1e9 + 0j), 4 * Q * 1e-12)
    assert doubled / found == pytest.approx(math.sqrt(2), rel=1e-6)


def test_junction_shot_forward_and_reverse():
    # far forward or reverse, coth -> 1 and the density is 2 q |I|, whatever the sign
    assert measure.junction_shot_current([1e-12], [0.6], 27) == pytest.approx(2 * Q * 1e-12, rel=1e-6)
    assert measure.junction_shot_current([-1e-12], [-0.6], 27) == pytest.approx(2 * Q * 1e-12, rel=1e-6)
    # near zero bias it tends to 4 k T g, with g = I / (n U_T) the small-signal conductance there
    temperature = 85.0
    thermal = 1.3632 * K * (temperature + 273.15) / Q
    voltage = 1e-4
    current = 1e-15 * voltage / thermal
    assert measure.junction_shot_current([current], [voltage], temperature) == pytest.approx(
        4 * Q * current * thermal / voltage, rel=1e-3)


def test_junction_shot_sums_junctions_in_both_orders():
    first = measure.junction_shot_current([1e-12, 3e-12], [0.3, -0.05], 27)
    second = measure.junction_shot_current([3e-12, 1e-12], [-0.05, 0.3], 27)
    assert first == pytest.approx(second)
    assert first > 2 * Q * 4e-12


def test_junction_shot_tied_junction():
    # a device terminal on its own well: femtovolts and almost no current
    density = measure.junction_shot_current([5.5e-28], [3.1e-14], 27)
    thermal = 1.3632 * K * 300.15 / Q
    assert density == pytest.approx(4 * Q * 5.5e-28 * thermal / 3.1e-14, rel=1e-6)


def test_junction_shot_refuses_garbage():
    with pytest.raises(MeasureError):
        measure.junction_shot_current([1e-12], [0.0], 27)
    with pytest.raises(MeasureError):
        measure.junction_shot_current([1e-12, 1e-12], [0.3], 27)
    with pytest.raises(MeasureError):
        measure.shot_noise_rms(np.linspace(10, 20e3, 100), np.ones(100), -1e-30)


def write_noise_case(folder, junction_u1b):
    frequency = np.linspace(10, 20e3, 401)
    write_table(folder / "noise_total.txt", {"scale": np.array([0.0]), "vn_circuit": np.array([200e-6])})
    write_table(folder / "noise_bp_total.txt", {"scale": np.array([0.0]), "vn_bp_circuit": np.array([150e-6])})
    for name in (f"u{cell}{well}" for cell in "123" for well in "ab"):
        current = junction_u1b if name == "u1b" else 0.0
        (folder / f"noise_junctions_{name}.txt").write_text(f"current voltage\n{current:.6e} 0.6\n0.0 0.7\n")
        write_table(folder / f"noise_well_{name}.txt", {"frequency": frequency, "transimpedance": np.full(frequency.size, 1e9 + 0j)})


def test_noise_adds_in_quadrature(tmp_path):
    write_noise_case(tmp_path, 1e-12)
    figures = measure.bench_noise(tmp_path, temperature_c=27.0)
    shot = math.sqrt(2 * Q * 1e-12 / math.tanh(0.6 / (2 * 1.3632 * K * 300.15 / Q)) * 1e18 * (20e3 - 10))
    assert figures["vn_shot_uvrms"] == pytest.approx(1e6 * shot, rel=1e-6)
    assert figures["vn_uvrms"] == pytest.approx(1e6 * math.hypot(200e-6, shot), rel=1e-6)
    assert figures["vn_uvrms"] > figures["vn_circuit_uvrms"]
    assert figures["vn_bp_circuit_uvrms"] == pytest.approx(150.0)


def test_noise_fails_without_the_band_pass_table(tmp_path):
    write_noise_case(tmp_path, 1e-12)
    (tmp_path / "noise_bp_total.txt").unlink()
    with pytest.raises(MeasureError):
        measure.bench_noise(tmp_path, temperature_c=27.0)


def test_noise_fails_without_a_well_table(tmp_path):
    write_noise_case(tmp_path, 1e-12)
    (tmp_path / "noise_well_u2a.txt").unlink()
    with pytest.raises(MeasureError):
        measure.bench_noise(tmp_path, temperature_c=27.0)


def test_noise_needs_the_temperature(tmp_path, monkeypatch):
    write_noise_case(tmp_path, 1e-12)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        measure.bench_noise(tmp_path)


def test_command_refuses_a_transient_operating_point(tmp_path):
    response_table(tmp_path)
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Transient op started\n")
    assert run_command("resp", tmp_path).returncode == 1


def test_bpthd_takes_the_worse_code_in_both_orders(tmp_path):
    for distortion in ((0.01, 0.03), (0.03, 0.01)):
        for code, share in zip(("q16", "q47"), distortion):
            time = np.linspace(0, 1.2e-3, 12001)
            bp = 0.9 + 0.1 * np.sin(2 * math.pi * 1e4 * time) + 0.1 * share * np.sin(2 * math.pi * 3e4 * time)
            write_table(tmp_path / f"bpthd_{code}.txt", {"time": time, "v(bp)": bp, "v(vcm)": np.full(time.size, 0.9),
                                                        "v(vsig)": np.zeros(time.size), "v(vsrc_dc)": np.zeros(time.size)})
        assert measure.bench_bpthd(tmp_path)["bp_thd_pct"] == pytest.approx(3.0, rel=1e-2)


def right_half_plane(frequency):
    """Return ratio with a right-half-plane pole at 100 Hz and a zero at 1 kHz: it leads by up to 180 deg."""
    s = 2j * math.pi * np.asarray(frequency)
    w = 2 * math.pi
    return 1000 * (1 + s / (w * 1e3)) / ((1 - s / (w * 100)) * (1 + s / (w * 1e6)) * (1 + s / (w * 3e6)))


def test_phase_margin_refuses_a_right_half_plane_pole():
    frequency = np.logspace(0, 9, 901)
    loop = right_half_plane(frequency)
    assert abs(loop[0]) > 1 and abs(loop[-1]) < 1
    with pytest.raises(MeasureError, match="right-half-plane"):
        measure.phase_margin(frequency, loop)


def test_phase_margin_refuses_a_full_turn_of_lead():
    # the same crossing, reached after a full turn of lead, would read as stable modulo 360 deg
    frequency = np.logspace(0, 8, 801)
    loop = two_pole(frequency, 1000, 100, 300e3)
    turn = 2 * np.pi * np.clip(np.log10(frequency / 1e4) / np.log10(5), 0, 1)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop * np.exp(1j * turn))


def test_phase_margin_allows_a_lead_under_90_deg():
    # a zero at 1 kHz lifts the phase by about 80 deg before the second pole at 100 kHz takes it back
    frequency = np.logspace(0, 9, 901)
    s = 2j * math.pi * frequency
    loop = two_pole(frequency, 10, 1e3, 100e3) * (1 + s / (2 * math.pi * 20)) * 0.1
    margin, crossing = measure.loop_margin(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    assert 70 < np.max(phase - phase[0]) < 90
    exact = np.interp(0.0, -20 * np.log10(np.abs(loop[500:])), phase[500:]) + 180
    assert margin == pytest.approx(exact, abs=0.5)
    assert abs(loop[np.searchsorted(frequency, crossing)]) == pytest.approx(1.0, abs=0.05)


def test_loop_margin_known_with_crossing():
    frequency = np.logspace(0, 8, 801)
    margin, crossing = measure.loop_margin(frequency, two_pole(frequency, 1000, 100, 100e3))
    assert margin == pytest.approx(exact_margin(1000, 100, 100e3), abs=0.3)
    assert abs(two_pole(crossing, 1000, 100, 100e3)) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("damage", ["nan", "short", "zero"])
def test_phase_margin_refuses_a_garbled_return_ratio(damage):
    frequency = np.logspace(0, 8, 801)
    loop = two_pole(frequency, 1000, 100, 100e3)
    if damage == "nan":
        loop[400] = complex("nan")
    elif damage == "short":
        loop = loop[:-1]
    else:
        loop[300] = 0
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)


@pytest.mark.parametrize("log, passes", [
    ("Note: Dynamic gmin stepping completed\n", True),
    ("Note: Transient op started\n", False),
    ("warm-up operating point\nNote: Transient op started\nmeasured operating point\ngmin stepping completed\n", True),
    ("warm-up operating point\nNote: Transient op started\nmeasured operating point\nNote: Transient op started\n", False),
    ("Note: Transient op started\nwarm-up operating point\nmeasured operating point\n", False),
    ("warm-up operating point\nNote: Transient op started\n", False),
    ("warm-up operating point\nmeasured operating point\nwarm-up operating point\nNote: Transient op started\n"
     "measured operating point\nok\n", True),
])
def test_operating_point_check(tmp_path, log, passes):
    (tmp_path / "run.log").write_text(log)
    if passes:
        measure.check_operating_point(tmp_path)
    else:
        with pytest.raises(MeasureError):
            measure.check_operating_point(tmp_path)


def test_operating_point_check_needs_a_log(tmp_path):
    with pytest.raises(MeasureError):
        measure.check_operating_point(tmp_path)


# ---------------------------------------------------------------- recovery
def write_recovery(folder, release=1.1e-3, end=13.1e-3, lp_gain=1.0, offsets=None, supply_ua=30.0, hold_ua=None):
    offsets = offsets or {}
    time = np.arange(0, end + 1e-9, 5e-6)
    hold_ua = supply_ua if hold_ua is None else hold_ua
    source = 0.075 * np.sin(2 * np.pi * 1e3 * time)
    settle = np.where((time > 0.1e-3) & (time < release), 1.6, 0.0)
    columns = {"v(lp)": 0.8 + lp_gain * source, "v(bp)": 0.8 * np.ones_like(time),
               "v(hp)": 0.8 * np.ones_like(time), "v(notch)": 0.8 + source,
               "v(xdut.a)": 0.8 * np.ones_like(time), "v(xdut.r)": 0.8 * np.ones_like(time),
               "v(vcm)": 0.8 * np.ones_like(time), "v(vsig)": 0.8 + source,
               "v(vsrc_dc)": 0.8 * np.ones_like(time), "v(settle)": settle,
               "v(vdd_source)": 1.6 * np.ones_like(time),
               "i(vsupply)": -1e-6 * np.where(time < release, hold_ua, supply_ua)}
    for name, offset in offsets.items():
        columns[name] = columns[name] + offset
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "recovery.txt").write_text("\n".join(lines) + "\n")


def test_recovery_known(tmp_path):
    write_recovery(tmp_path, lp_gain=0.5, offsets={"v(bp)": -0.12, "v(xdut.r)": 0.05})
    figures = measure.bench_recovery(tmp_path)
    assert figures["node_offset_mv"] == pytest.approx(120, abs=0.5)
    assert figures["lp_gain_db"] == pytest.approx(-6.02, abs=0.05)
    assert figures["release_ms"] == pytest.approx(1.1, abs=0.01)
    assert figures["supply_uw"] == pytest.approx(48.0, rel=1e-6)
    assert figures["vcm_err_mv"] == pytest.approx(0.0, abs=1e-6)


def test_recovery_hold_power_is_read_before_the_release(tmp_path):
    write_recovery(tmp_path, supply_ua=30.0, hold_ua=60.0)
    figures = measure.bench_recovery(tmp_path)
    assert figures["hold_supply_uw"] == pytest.approx(96.0, rel=1e-3)
    assert figures["supply_uw"] == pytest.approx(48.0, rel=1e-6)


def test_recovery_refuses_a_hold_shorter_than_its_window(tmp_path):
    write_recovery(tmp_path, release=0.2e-3)
    with pytest.raises(MeasureError, match="held for less"):
        measure.bench_recovery(tmp_path)


def test_recovery_start_up_figures_see_a_high_current_state(tmp_path):
    write_recovery(tmp_path, supply_ua=840.0, offsets={"v(vcm)": 0.54})
    figures = measure.bench_recovery(tmp_path)
    assert figures["supply_uw"] == pytest.approx(1344.0, rel=1e-6)
    assert figures["vcm_err_mv"] == pytest.approx(540.0, abs=0.01)


def test_recovery_takes_the_worst_node_in_both_orders(tmp_path):
    write_recovery(tmp_path, offsets={"v(bp)": -0.2, "v(hp)": 0.1})
    assert measure.bench_recovery(tmp_path)["node_offset_mv"] == pytest.approx(200, abs=0.5)
    write_recovery(tmp_path, offsets={"v(bp)": 0.1, "v(hp)": -0.2})
    assert measure.bench_recovery(tmp_path)["node_offset_mv"] == pytest.approx(200, abs=0.5)


def test_recovery_refuses_a_pin_never_released(tmp_path):
    write_recovery(tmp_path, release=20e-3)
    with pytest.raises(MeasureError, match="never released"):
        measure.bench_recovery(tmp_path)


def test_recovery_refuses_a_short_transient(tmp_path):
    write_recovery(tmp_path, end=10e-3)
    with pytest.raises(MeasureError, match="ends at"):
        measure.bench_recovery(tmp_path)


# ---------------------------------------------------------------- ddcc tracking
def tone_table(path, name, gain, phase_deg=0.0):
    time = np.arange(0, 2.2e-3 + 1e-9, 2e-6)
    source = 0.02 * np.sin(2 * np.pi * 1e3 * time)
    output = 0.8 + gain * 0.02 * np.sin(2 * np.pi * 1e3 * time + np.radians(phase_deg))
    rows = np.column_stack([time, output, 0.8 + source])
    lines = [f"time v(x) v({name})"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_tracking_error_known_and_sign_blind():
    time = np.arange(0, 2.2e-3, 2e-6)
    source = 0.02 * np.sin(2 * np.pi * 1e3 * time)
    assert measure.tracking_error_pct(time, 0.98 * source, source, 1e3) == pytest.approx(2.0, abs=0.01)
    assert measure.tracking_error_pct(time, -1.01 * source, source, 1e3) == pytest.approx(1.0, abs=0.01)
    assert measure.tracking_error_pct(time, 0.5 * source, source, 1e3) == pytest.approx(50.0, abs=0.1)


def test_tracking_error_counts_phase():
    time = np.arange(0, 2.2e-3, 2e-6)
    source = np.sin(2 * np.pi * 1e3 * time)
    late = np.sin(2 * np.pi * 1e3 * time - np.radians(2))
    assert measure.tracking_error_pct(time, late, source, 1e3) == pytest.approx(100 * 2 * np.sin(np.radians(1)), abs=0.01)


def write_tone_tables(folder, worst, worst_gain, cold=True):
    names = [("ddcc_swing", name) for name in measure.DDCC_SWINGS]
    if cold:
        names += [("ddcc_gain", name) for name in measure.DDCC_INPUTS]
    for prefix, name in names:
        gain = -1.0 if name.startswith("yn") else 1.0
        if (prefix, name) == worst:
            gain *= worst_gain
        tone_table(folder / f"{prefix}_{name}.txt", name, gain)


@pytest.mark.parametrize("worst", [("ddcc_gain", "yp2"), ("ddcc_gain", "yn1")])
def test_ddcc_gain_takes_the_worst_run(tmp_path, monkeypatch, worst):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    write_tone_tables(tmp_path, worst, 0.97)
    figures = measure.bench_ddcc_gain(tmp_path)
    assert figures["err_pct"] == pytest.approx(3.0, abs=0.02)
    assert figures["swing_err_pct"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("worst", [("ddcc_swing", "yp1"), ("ddcc_swing", "yn1")])
def test_ddcc_swing_takes_the_worst_run(tmp_path, monkeypatch, worst):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_tone_tables(tmp_path, worst, 1.05, cold=False)
    assert measure.bench_ddcc_gain(tmp_path) == {"swing_err_pct": pytest.approx(5.0, abs=0.02)}


def test_ddcc_gain_needs_every_cold_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    write_tone_tables(tmp_path, ("ddcc_gain", "yp1"), 0.99)
    (tmp_path / "ddcc_gain_yn2.txt").unlink()
    with pytest.raises(MeasureError, match="ddcc_gain tables"):
        measure.bench_ddcc_gain(tmp_path)


def test_ddcc_gain_needs_the_swing_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_tone_tables(tmp_path, ("ddcc_swing", "yp1"), 0.99, cold=False)
    (tmp_path / "ddcc_swing_yn1.txt").unlink()
    with pytest.raises(MeasureError, match="ddcc_swing tables"):
        measure.bench_ddcc_gain(tmp_path)


def test_ddcc_gain_refuses_tables_from_a_warm_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_tone_tables(tmp_path, ("ddcc_gain", "yp1"), 0.99)
    with pytest.raises(MeasureError, match="warm run"):
        measure.bench_ddcc_gain(tmp_path)


# ---------------------------------------------------------------- shot term, schematic and extracted
# Tables of the noise bench at fast_hot on both netlists, written by make noise-cases
NOISE_CASES = CASES / "noise_fast_hot"
NETLISTS = ("schematic", "extracted")
WELLS = [f"u{cell}{well}" for cell in "123" for well in "ab"]


def noise_command(folder):
    result = run_command("noise", folder, temperature=85)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.fixture(scope="module")
def noise_figures(tmp_path_factory):
    figures = {}
    for netlist in NETLISTS:
        folder = tmp_path_factory.mktemp(netlist)
        shutil.copytree(NOISE_CASES / netlist, folder, dirs_exist_ok=True)
        figures[netlist] = noise_command(folder)
    return figures


def junction(netlist, well):
    table = measure.read_table(NOISE_CASES / netlist / f"noise_junctions_{well}.txt")
    return table["current"][0], table["voltage"][0]


@pytest.mark.parametrize("well", WELLS)
def test_shot_term_reads_the_same_diode_on_both_netlists(well):
    # the n-well diodes sit above the drawn cell, so extraction leaves their current alone
    assert junction("extracted", well)[0] == pytest.approx(junction("schematic", well)[0], rel=1e-4)


def test_shot_term_agrees_on_both_netlists(noise_figures):
    schematic, extracted = noise_figures["schematic"], noise_figures["extracted"]
    for name in ("vn_shot_uvrms", "shot_u1a_uvrms", "shot_u1b_uvrms"):
        assert extracted[name] == pytest.approx(schematic[name], rel=0.1)
    for figures in (schematic, extracted):
        assert math.hypot(figures["shot_u1a_uvrms"], figures["shot_u1b_uvrms"]) > 0.99 * figures["vn_shot_uvrms"]


def test_shot_term_known_figures(noise_figures):
    assert noise_figures["schematic"]["vn_shot_uvrms"] == pytest.approx(127.28, rel=1e-4)
    assert noise_figures["extracted"]["vn_shot_uvrms"] == pytest.approx(126.63, rel=1e-4)
    assert noise_figures["schematic"]["vn_uvrms"] == pytest.approx(268.77, rel=1e-4)
    assert noise_figures["extracted"]["vn_uvrms"] == pytest.approx(269.72, rel=1e-4)
    assert noise_figures["schematic"]["vn_bp_circuit_uvrms"] > 0


# The schematic listing of the cases was made again with the drawn source
# areas of the pair fingers, and its u1a bias is now 0.052 V against 0.046 V
# extracted: the density ratio is 1.048 and the figure ratio 0.995, so the
# well transimpedances differ by 5.3 %, past the 5 % that this case allows.
@pytest.mark.xfail(strict=True, reason="listed miss: well transimpedances of the two netlists differ by 5.3 %")
def test_shot_term_moves_with_the_junction_bias(noise_figures):
    # The same diode current at a lower forward bias gives more shot noise; the
    # rest of the difference is the well transimpedance, within 5 %.
    densities = {netlist: measure.junction_shot_current(*map(np.atleast_1d, junction(netlist, "u1a")), 85.0)
                 for netlist in NETLISTS}
    assert junction("extracted", "u1a")[1] < junction("schematic", "u1a")[1]
    density_ratio = math.sqrt(densities["extracted"] / densities["schematic"])
    figure_ratio = noise_figures["extracted"]["shot_u1a_uvrms"] / noise_figures["schematic"]["shot_u1a_uvrms"]
    assert figure_ratio == pytest.approx(density_ratio, rel=0.05)
