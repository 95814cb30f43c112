#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  filter figures from ngspice wrdata tables
# ----------------------------------------------------------------------------
"""Figures of the biquad benches: f0, Q, response shape, phase margin, THD and gain.

Each bench writes its vectors with ngspice `wrdata` (wr_singlescale and
wr_vecnames set) into its run folder, and `python3 benches/measure.py BENCH`
prints the figures as `name = value` lines. Any missing, short or garbled
table raises MeasureError, and the command then exits non-zero.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- tables
def read_table(path):
    """Columns of a wrdata file by name; a name given twice is a complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header of {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name} in the table (has {', '.join(table)})")
    return table[name]


def _frequency_axis(frequency, minimum_points=8):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < minimum_points:
        raise MeasureError(f"{frequency.size} frequency points, at least {minimum_points} needed")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return frequency


def _log_crossing(frequency, values, level):
    """First frequency where values crosses level, interpolated in log f."""
    above = values - level
    for index in range(len(values) - 1):
        if above[index] == 0:
            return frequency[index]
        if above[index] * above[index + 1] < 0:
            share = above[index] / (above[index] - above[index + 1])
            low, high = math.log(frequency[index]), math.log(frequency[index + 1])
            return math.exp(low + share * (high - low))
    return None


# ---------------------------------------------------------------- f0 and Q
def lp_f0(frequency, response):
    """f0: where the LP phase, taken from its low-frequency value, reaches -90 deg."""
    frequency = _frequency_axis(frequency)
    response = np.asarray(response, dtype=complex)
    if abs(response[0]) == 0 or abs(np.angle(response[0], deg=True)) > 20:
        raise MeasureError("the low-frequency LP phase is not near 0 deg, so this is no LP response")
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= phase[0] - np.angle(response[0], deg=True)
    crossing = _log_crossing(frequency, phase, -90.0)
    if crossing is None:
        raise MeasureError("the LP phase never reaches -90 deg in the swept range")
    return crossing


def bp_q(frequency, response):
    """Q: centre over the -3 dB width of the BP peak; returns (q, centre)."""
    frequency = _frequency_axis(frequency)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasureError("the BP peak lies at the edge of the swept range")
    level = magnitude[peak] / math.sqrt(2.0)
    upper = _log_crossing(frequency[peak:], magnitude[peak:], level)
    lower = _log_crossing(frequency[peak::-1], magnitude[peak::-1], level)
    if upper is None or lower is None:
        raise MeasureError("the BP response does not fall by 3 dB on both sides of its peak")
    centre = math.sqrt(upper * lower)
    return centre / (upper - lower), centre


def shift_pct(reference, other):
    """Magnitude of the relative change from reference to other, in percent."""
    if reference <= 0 or other <= 0:
        raise MeasureError("a frequency that is not positive")
    return abs(100.0 * (other / reference - 1.0))


# ---------------------------------------------------------------- response shape
def gain_db_at(frequency, response, at):
    """Gain in dB at one frequency inside the sweep, interpolated in log f."""
    frequency = _frequency_axis(frequency)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the response does not pair up with the frequencies, or holds a value that is not finite")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep of {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    index = min(int(np.searchsorted(frequency, at, side="right")), len(frequency) - 1)
    pair = slice(index - 1, index + 1)
    if np.any(magnitude[pair] == 0):
        raise MeasureError(f"the response is zero next to {at:g} Hz")
    return float(np.interp(math.log(at), np.log(frequency[pair]), 20 * np.log10(magnitude[pair])))


def peak_gain_db(frequency, response, above, decades=1.0):
    """Largest gain in dB from a frequency up to the end of the sweep, which must reach decades above it."""
    frequency = _frequency_axis(frequency)
    if frequency[-1] < above * 10**decades:
        raise MeasureError(f"the sweep ends at {frequency[-1]:g} Hz, short of {decades:g} decades above {above:g} Hz")
    edge = gain_db_at(frequency, response, above)
    largest = np.max(np.abs(np.asarray(response, dtype=complex)[frequency >= above]))
    return max(edge, 20 * math.log10(largest))


# ---------------------------------------------------------------- loop
def loop_margin(frequency, loop_gain):
    """Phase margin in deg and its crossing frequency, for a return ratio positive at low frequency.

    Every unity-gain crossing is judged and the one with the least margin is
    returned. The lag is read from the unwrapped phase, not modulo 360 deg,
    so a return ratio that leads its low-frequency phase by more than 90 deg
    below its last crossing is refused: such a lead comes from a right-half-
    plane pole or a probe of the wrong sign, and no margin read from it is
    meaningful.
    """
    frequency = _frequency_axis(frequency)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape:
        raise MeasureError(f"{loop_gain.size} return-ratio points against {frequency.size} frequencies")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasureError("the return ratio holds a value that is zero or not finite")
    if loop_gain[0].real <= 0 or abs(np.angle(loop_gain[0], deg=True)) > 30:
        raise MeasureError("the return ratio is not positive at low frequency (positive feedback or a sign slip)")
    if abs(loop_gain[0]) <= 1:
        raise MeasureError("the return ratio is below unity at the lowest frequency")

    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = []
    for index in range(len(frequency) - 1):
        if magnitude_db[index] >= 0 > magnitude_db[index + 1] or magnitude_db[index] < 0 <= magnitude_db[index + 1]:
            share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
            crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
            crossing = math.exp(math.log(frequency[index])
                                + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
            crossings.append((180.0 + crossing_phase, crossing, index))
    if not crossings:
        raise MeasureError("the return ratio never crosses unity in the swept range")

    last = max(index for _, _, index in crossings)
    lead = np.max(phase[:last + 2] - phase[0])
    if lead > 90.0:
        raise MeasureError(f"the return ratio leads its low-frequency phase by {lead:.0f} deg below its crossing, "
                           "which points to a right-half-plane pole or a wrong sign, so no margin is read")
    margin, crossing, _ = min(crossings)
    return margin, crossing


def phase_margin(frequency, loop_gain):
    """Phase margin in deg of a return ratio that is positive at low frequency."""
    return loop_margin(frequency, loop_gain)[0]


def tian_return_ratio(driver_voltage, load_voltage, load_current):
    """Return ratio from a Tian probe between a loop's driver and its load.

    The voltage run injects 1 V in series (load minus driver) and gives the two
    node voltages; the current run injects 1 A into the driver's node and gives
    the current that flows on into the load.
    """
    driver_voltage, load_voltage, load_current = (np.asarray(value, dtype=complex)
                                                  for value in (driver_voltage, load_voltage, load_current))
    if np.any(load_voltage == 0) or np.any(load_current == 0):
        raise MeasureError("a probe run gave zero at the load, so the probe is not in the loop")
    voltage_ratio = -driver_voltage / load_voltage
    current_ratio = (1 - load_current) / load_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def worst(values, key=abs):
    """The value of values whose key is largest; every value must be a finite number."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no values, or a value that is not finite")
    return max(values, key=key)


# ---------------------------------------------------------------- spectra
def _periodic_bins(time, values, frequency, periods, points):
    """rfft bins of the last `periods` whole periods, resampled uniformly, as amplitudes."""
    time = np.asarray(time, dtype=float)
    if time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise and hold at least 16 points")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"the transient holds less than {periods} periods")
    grid = time[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, time, np.asarray(values, dtype=float))
    return np.fft.rfft(samples - samples.mean()) * 2 / points


def spectrum_figures(time, signal, frequency, periods, harmonics=9, reference=None):
    """THD in percent and the fundamental's amplitude, from the last whole periods.

    The signal is resampled uniformly over exactly `periods` periods, so the
    bins fall on the harmonics and no window is needed. With reference, the
    gain in dB of signal over reference at the fundamental is returned too.
    """
    points = 64 * periods * harmonics
    bins = _periodic_bins(time, signal, frequency, periods, points)
    fundamental = abs(bins[periods])
    if fundamental == 0:
        raise MeasureError("no signal at the fundamental")
    distortion = math.sqrt(sum(abs(bins[periods * order]) ** 2 for order in range(2, harmonics + 1)))
    figures = {"thd_pct": 100 * distortion / fundamental, "amplitude": fundamental}
    if reference is not None:
        reference_bins = _periodic_bins(time, reference, frequency, periods, points)
        if abs(reference_bins[periods]) == 0:
            raise MeasureError("no reference signal at the fundamental")
        figures["gain_db"] = 20 * math.log10(fundamental / abs(reference_bins[periods]))
    return figures


def tracking_error_pct(time, output, source, frequency, periods=2):
    """|gain - 1| or |gain + 1| in percent, whichever is smaller, from complex fundamentals."""
    points = 64 * periods
    source_bin = _periodic_bins(time, source, frequency, periods, points)[periods]
    if abs(source_bin) == 0:
        raise MeasureError("no source signal at the fundamental")
    gain = _periodic_bins(time, output, frequency, periods, points)[periods] / source_bin
    return 100 * min(abs(gain - 1), abs(gain + 1))


# ---------------------------------------------------------------- benches
CELLS = ("u1", "u2", "u3")


def _run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


BAND_EDGE_HZ = 20e3
LP_STOP_HZ = 200e3


def bench_resp(folder):
    table = read_table(folder / "resp.txt")
    frequency = column(table, "frequency")
    source = column(table, "v(vsig)")
    f0 = lp_f0(frequency, column(table, "v(lp)") / source)
    q, centre = bp_q(frequency, column(table, "v(bp)") / source)
    figures = {"f0_khz": f0 / 1e3, "q": q, "bp_centre_khz": centre / 1e3}

    # peaks over the 0 dB that an ideal HP and notch reach above the band
    for output in ("hp", "notch"):
        figures[f"{output}_peak_db"] = peak_gain_db(frequency, column(table, f"v({output})") / source, BAND_EDGE_HZ)
    figures["peak_db"] = worst([figures["hp_peak_db"], figures["notch_peak_db"]], key=lambda gain: gain)
    figures["lp_atten_db"] = -gain_db_at(frequency, column(table, "v(lp)") / source, LP_STOP_HZ)
    return figures


def bench_tune(folder):
    figures = {}
    for code, name in (("low", "f0_min_khz"), ("high", "f0_max_khz")):
        table = read_table(folder / f"tune_{code}.txt")
        figures[name] = lp_f0(column(table, "frequency"), column(table, "v(lp)") / column(table, "v(vsig)")) / 1e3
    return figures


def bench_qstep(folder):
    f0 = {}
    for code in ("q16", "q47"):
        table = read_table(folder / f"qstep_{code}.txt")
        f0[code] = lp_f0(column(table, "frequency"), column(table, "v(lp)") / column(table, "v(vsig)"))
    return {"f0_q16_khz": f0["q16"] / 1e3, "f0_q47_khz": f0["q47"] / 1e3,
            "f0_shift_pct": shift_pct(f0["q16"], f0["q47"])}


def bench_qmatch(folder):
    table = read_table(folder / "qmatch.txt")
    q, centre = bp_q(column(table, "frequency"), column(table, "v(bp)") / column(table, "v(vsig)"))
    return {"q": q, "bp_centre_khz": centre / 1e3}


def bench_bpthd(folder):
    figures = {}
    for code in ("q16", "q47"):
        table = read_table(folder / f"bpthd_{code}.txt")
        bp = column(table, "v(bp)") - column(table, "v(vcm)")
        spectrum = spectrum_figures(column(table, "time"), bp, 10e3, periods=8)
        figures[f"bp_thd_{code}_pct"] = spectrum["thd_pct"]
        figures[f"bp_amplitude_{code}_mv"] = 1e3 * spectrum["amplitude"]
    figures["bp_thd_pct"] = worst([figures["bp_thd_q16_pct"], figures["bp_thd_q47_pct"]])
    return figures


# figure name of each loop and the probe that the loop bench names its tables after
X_LOOPS = {"x_u1": "x_u1", "x_u2": "x_u2", "x_u3": "x_u3"}
LOCAL_LOOPS = {"fvf_u1": "d1_u1", "fvf_u2": "d1_u2", "fvf_u3": "d1_u3", "vcm": "vcm", "vbg": "vbg"}


def probed_return_ratio(folder, probe):
    """Frequency and return ratio of one loop from its two Tian probe runs."""
    voltages = read_table(folder / f"loop_{probe}_v.txt")
    currents = read_table(folder / f"loop_{probe}_i.txt")
    frequency = column(voltages, "frequency")
    if not np.array_equal(frequency, column(currents, "frequency")):
        raise MeasureError(f"the two runs of probe {probe} have different frequencies")
    return frequency, tian_return_ratio(column(voltages, "driver"), column(voltages, "load"), column(currents, "into_load"))


def bench_loop(folder):
    figures, margins = {}, {}
    for name, probe in {**X_LOOPS, **LOCAL_LOOPS}.items():
        try:
            margin, crossing = loop_margin(*probed_return_ratio(folder, probe))
        except MeasureError as error:
            raise MeasureError(f"loop {name}: {error}") from None
        margins[name] = margin
        figures[f"pm_{name}_deg"] = margin
        figures[f"fc_{name}_khz"] = crossing / 1e3
    figures["pm_deg"] = worst([margins[name] for name in X_LOOPS], key=lambda margin: -margin)
    figures["pm_local_deg"] = worst([margins[name] for name in LOCAL_LOOPS], key=lambda margin: -margin)
    return figures


def bench_thd(folder):
    table = read_table(folder / "thd.txt")
    time = column(table, "time")
    lp = column(table, "v(lp)") - column(table, "v(vcm)")
    source = column(table, "v(vsig)") - column(table, "v(vsrc_dc)")
    figures = spectrum_figures(time, lp, 1e3, periods=4, reference=source)
    return {"thd_pct": figures["thd_pct"], "lp_gain_db": figures["gain_db"],
            "lp_amplitude_mv": 1e3 * figures["amplitude"]}


def single_row(table, name):
    values = column(table, name)
    if values.size != 1:
        raise MeasureError(f"{name}: an operating point has one value, the table has {values.size}")
    return float(values[0])


def bench_well(folder):
    """Source-to-well bias of the six pair devices and the x offset that the wells give."""
    table = read_table(folder / "well.txt")
    forward = {f"{cell}{well}": single_row(table, f"fwd_{cell}{well}") for cell in CELLS for well in "ab"}
    error = {f"{cell}{well}": single_row(table, f"err_{cell}{well}") for cell in CELLS for well in "ab"}
    # x = sum of the y inputs + 3 (error of well A - error of well B)
    x_offset = {cell: 3 * (error[cell + "a"] - error[cell + "b"]) for cell in CELLS}
    figures = {f"fwd_{name}_v": value for name, value in forward.items()}
    figures["vsw_fwd_v"] = worst(forward.values(), key=lambda bias: bias)
    figures["well_dc_err_mv"] = 1e3 * abs(worst(error.values()))
    figures["x_offset_mv"] = 1e3 * abs(worst(x_offset.values()))
    return figures


ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
JUNCTION_EMISSION = 1.3632      # njs of the kit's pfet_01v8 source and drain junctions


def junction_shot_current(current, voltage, temperature_c):
    """Shot-noise current density (A2/Hz) of a junction at its DC current and voltage.

    Forward and reverse components both make shot noise, 2 q (I_f + I_r), which
    is 2 q |I| coth(|V| / (2 n U_T)); at zero bias it tends to 4 k T g.
    """
    current, voltage = np.abs(np.asarray(current, dtype=float)), np.abs(np.asarray(voltage, dtype=float))
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))) or current.shape != voltage.shape:
        raise MeasureError("junction currents and voltages must be finite and pair up")
    if not math.isfinite(temperature_c) or temperature_c < -273.15:
        raise MeasureError("the temperature is not physical")
    scale = 2 * JUNCTION_EMISSION * BOLTZMANN * (temperature_c + 273.15) / ELECTRON_CHARGE
    if np.any((voltage == 0) & (current > 0)):
        raise MeasureError("a junction carries current at zero bias")
    bias = np.where(voltage > 0, voltage / scale, 1.0)
    # coth(x) from its series where x is too small for tanh to resolve
    ratio = np.where(bias > 1e-4, 1 / np.tanh(bias), 1 / bias + bias / 3)
    return float(np.sum(np.where(voltage > 0, 2 * ELECTRON_CHARGE * current * ratio, 0.0)))


def shot_noise_rms(frequency, transimpedance, density):
    """RMS output noise of a white current density reaching the output through a transimpedance."""
    frequency = _frequency_axis(frequency)
    if density < 0 or not math.isfinite(density):
        raise MeasureError("a noise density must be a finite magnitude")
    return math.sqrt(np.trapezoid(density * np.abs(np.asarray(transimpedance)) ** 2, frequency))


def _temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a number") from None


def bench_noise(folder, temperature_c=None):
    """.noise of the circuit plus the shot noise of the well junctions, in quadrature, at lp.

    The circuit noise of bp over the same band is printed beside it, without
    a shot term."""
    temperature_c = _temperature() if temperature_c is None else temperature_c
    circuit = single_row(read_table(folder / "noise_total.txt"), "vn_circuit")
    bandpass = single_row(read_table(folder / "noise_bp_total.txt"), "vn_bp_circuit")
    shot, densities = {}, {}
    for cell in CELLS:
        for well in "ab":
            name = cell + well
            junctions = read_table(folder / f"noise_junctions_{name}.txt")
            densities[name] = junction_shot_current(column(junctions, "current"), column(junctions, "voltage"), temperature_c)
            table = read_table(folder / f"noise_well_{name}.txt")
            shot[name] = shot_noise_rms(column(table, "frequency"), column(table, "transimpedance"), densities[name])
    shot_total = math.sqrt(sum(value**2 for value in shot.values()))
    figures = {"vn_circuit_uvrms": 1e6 * circuit, "vn_shot_uvrms": 1e6 * shot_total,
               "vn_uvrms": 1e6 * math.hypot(circuit, shot_total)}
    figures.update({f"shot_{name}_uvrms": 1e6 * value for name, value in shot.items()})
    figures["vn_bp_circuit_uvrms"] = 1e6 * bandpass
    return figures


WARM_UP = "warm-up operating point"
MEASURED = "measured operating point"


def check_operating_point(folder):
    """Refuse a run whose measured analyses stand on ngspice's transient fallback.

    A deck may solve a warm-up point first, between the echoed WARM_UP and
    MEASURED lines; only that stretch of the log may hold the fallback. The
    benches no longer solve one: ngspice starts the operating point of every
    analysis afresh, so a warm-up point does not seed the next solve.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no simulator log")
    first, *warmed = log.read_text(errors="replace").split(WARM_UP)
    measured = [first]
    for piece in warmed:
        if MEASURED not in piece:
            raise MeasureError("a warm-up point is not followed by a measured one")
        measured.append(piece.split(MEASURED, 1)[1])
    if any("Transient op started" in piece for piece in measured):
        raise MeasureError("the operating point failed and ngspice fell back to a transient one")


DDCC_INPUTS = ("yp1", "yp2", "yn1", "yn2")
DDCC_SWINGS = ("yp1", "yn1")


def _tracking_tables(folder, prefix, names):
    """Worst tracking error over the tone tables PREFIX_NAME.txt, one a name."""
    found = sorted(folder.glob(f"{prefix}_*.txt"))
    wanted = [folder / f"{prefix}_{name}.txt" for name in names]
    if sorted(found) != sorted(wanted):
        raise MeasureError(f"{prefix} tables: found {[path.name for path in found]}, "
                           f"expected {[path.name for path in wanted]}")
    errors = []
    for name, path in zip(names, wanted):
        table = read_table(path)
        errors.append(tracking_error_pct(column(table, "time"), column(table, "v(x)"),
                                         column(table, f"v({name})"), 1e3))
    return max(errors)


def bench_ddcc_gain(folder):
    """DDCC tracking errors from the tone transients of the ddcc_gain deck.

    Every run writes ddcc_swing_yp1 and ddcc_swing_yn1, a 0.3 V tone that
    swings x from 0.5 V to 1.1 V. Below 0 C it also writes ddcc_gain_INPUT
    for every input, which gives err_pct; above 0 C the deck prints err_pct
    from AC itself, so those tables may not be there.
    """
    figures = {"swing_err_pct": _tracking_tables(folder, "ddcc_swing", DDCC_SWINGS)}
    if _temperature() > 0:
        if list(folder.glob("ddcc_gain_*.txt")):
            raise MeasureError("transient tables from a warm run")
    else:
        figures["err_pct"] = _tracking_tables(folder, "ddcc_gain", DDCC_INPUTS)
    return figures


RECOVERY_DELAY = 10e-3
HOLD_WINDOW = 0.2e-3
RECOVERY_NODES = ("v(lp)", "v(bp)", "v(hp)", "v(notch)", "v(xdut.a)", "v(xdut.r)")


def bench_recovery(folder):
    """Filter nodes and LP gain 10 ms after the settle pin falls.

    The window is the two periods of the 1 kHz input that start 10 ms after
    settle falls through half of its high level. A node's offset is its mean
    over the window less that of vcm. The supply power and vcm's distance
    from half the supply over the same window show where the bias came to
    rest after the ramp.
    """
    table = read_table(folder / "recovery.txt")
    time = column(table, "time")
    settle = column(table, "v(settle)")
    high = settle.max()
    if high <= 0:
        raise MeasureError("the settle pin never rises")
    first_high = np.flatnonzero(settle > high / 2)[0]
    low_after = np.flatnonzero(settle[first_high:] < high / 2)
    if low_after.size == 0:
        raise MeasureError("the settle pin is never released")
    release = time[first_high + low_after[0]]
    start = release + RECOVERY_DELAY
    stop = start + 2e-3
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the transient ends at {time[-1]:.4g} s, before {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    vcm = column(table, "v(vcm)")[inside].mean()
    offsets = [column(table, name)[inside].mean() - vcm for name in RECOVERY_NODES]
    keep = time <= stop
    lp = column(table, "v(lp)") - column(table, "v(vcm)")
    source = column(table, "v(vsig)") - column(table, "v(vsrc_dc)")
    figures = spectrum_figures(time[keep], lp[keep], 1e3, periods=2, reference=source[keep])
    supply = column(table, "v(vdd_source)")[inside]
    power_w = -np.mean(supply * column(table, "i(vsupply)")[inside])
    vcm_error = vcm - supply.mean() / 2

    # supply power over the last 0.2 ms of the hold
    held = (time >= release - HOLD_WINDOW) & (time < release)
    if np.count_nonzero(held) < 2 or time[first_high] > release - HOLD_WINDOW:
        raise MeasureError(f"settle is held for less than {1e3 * HOLD_WINDOW:g} ms")
    hold_w = -np.mean(column(table, "v(vdd_source)")[held] * column(table, "i(vsupply)")[held])
    return {"node_offset_mv": 1e3 * abs(worst(offsets)), "lp_gain_db": figures["gain_db"],
            "release_ms": 1e3 * release, "supply_uw": 1e6 * power_w, "vcm_err_mv": 1e3 * abs(vcm_error),
            "hold_supply_uw": 1e6 * hold_w}


def bench_op_only(folder):
    """Benches that print their own figures and need only the operating-point check."""
    return {}


BENCHES = {"op": bench_op_only, "resp": bench_resp, "tune": bench_tune, "qstep": bench_qstep, "qmatch": bench_qmatch,
           "loop": bench_loop, "thd": bench_thd, "well": bench_well,
           "noise": bench_noise, "qhigh": bench_qmatch, "bpthd": bench_bpthd,
           "recovery": bench_recovery, "ddcc_gain": bench_ddcc_gain}


def print_figures(figures):
    """Figures as the name = value lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = _run_folder()
        check_operating_point(folder)
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
