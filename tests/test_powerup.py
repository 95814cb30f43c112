# ----------------------------------------------------------------------------
# test_powerup.py  power-up start: node files, nodesets, decks
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
import powerup  # noqa: E402
from powerup import PowerupError  # noqa: E402

IC = """* Intermediate Transient Solution
* Circuit: power-up at f = 19, q = 16
* Recorded at simulation time: 0.0111
.ic v(vsig) = 0.975
.ic v(vsrc_dc) = 0.975
.ic v(vdd) = 1.94997
.ic v(xdut.xu1.wella) = 0.979953
.ic v(xdut.xbank.xsf0.bitb) = 3.67251e-09
.ic v(settle) = -7.19365e-06
"""


# ---------------------------------------------------------------- node files
def test_ic_file_gives_nodesets():
    nodes = powerup.read_ic(IC)
    assert nodes["xdut.xbank.xsf0.bitb"] == 3.67251e-09
    assert powerup.nodeset_lines({(19, 16): nodes}) == [
        ".nodeset v(vsig)=0.975",
        ".nodeset v(vdd)=1.94997",
        ".nodeset v(xdut.xu1.wella)=0.979953",
        ".nodeset v(xdut.xbank.xsf0.bitb)=3.67251e-09",
        ".nodeset v(settle)=-7.19365e-06",
    ]


def test_nodesets_follow_the_codes():
    low = {"lp": 0.756, "vcm": 0.975}
    high = {"lp": 0.974, "vcm": 0.975}
    assert powerup.nodeset_lines({(0, 16): low, (63, 16): high}) == [
        ".nodeset v(lp)={fcode == 63 && qcode == 16 ? 0.974 : 0.756}",
        ".nodeset v(vcm)=0.975",
    ]


def test_three_codes_nest():
    points = {(19, 16): {"a": 1.0}, (19, 47): {"a": 2.0}, (63, 47): {"a": 3.0}}
    assert powerup.nodeset_lines(points) == [
        ".nodeset v(a)={fcode == 19 && qcode == 47 ? 2 : fcode == 63 && qcode == 47 ? 3 : 1}"]


@pytest.mark.parametrize("text, message", [
    ("", "holds no node"),
    ("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n", "holds no node"),
    (IC + ".ic v(lp) = 0.97 extra\n", "unparsed wrnodev line"),
    (IC + ".ic v(lp) = abc\n", "unparsed wrnodev value"),
    (IC + ".ic v(lp) = nan\n", "not finite"),
    (IC + "v(lp) 0.97\n", "unparsed wrnodev line"),
    (IC + ".ic v(xdut.xu1.we", "unparsed wrnodev line"),
])
def test_garbled_or_empty_ic_fails(text, message):
    with pytest.raises(PowerupError, match=message):
        powerup.read_ic(text)


def test_codes_with_other_nodes_fail():
    with pytest.raises(PowerupError, match="other nodes"):
        powerup.nodeset_lines({(0, 16): {"a": 1.0}, (63, 16): {"b": 1.0}})


def test_no_point_fails():
    with pytest.raises(PowerupError, match="no power-up point"):
        powerup.nodeset_lines({})


# ---------------------------------------------------------------- decks
def deck(name):
    return crossings.inline(ROOT / "benches" / f"{name}.sp")


@pytest.mark.parametrize("name, states", [
    ("resp", [(19, 16)]),
    ("tune", [(0, 16), (63, 16)]),
    ("qstep", [(19, 16), (19, 47)]),
    ("qmatch", [(19, 47)]),
    ("noise47", [(19, 47)]),
])
def test_codes_of_the_decks(name, states):
    assert powerup.code_states(deck(name)) == states


def test_deck_without_codes_fails():
    with pytest.raises(PowerupError, match="no .param fcode"):
        powerup.code_states(["title", ".param fcode = 19", ".control", "op", ".endc", ".end"])


def test_code_that_is_no_integer_fails():
    with pytest.raises(PowerupError, match="no integer"):
        powerup.code_states(["title", ".param fcode = 19", ".param qcode = 16", ".control",
                             "alterparam fcode = {f}", ".endc"])


def test_bench_deck_takes_the_nodesets_before_its_control_section():
    lines = powerup.bench_deck(deck("tune"), Path("/h.spice"), Path("/n.spice"), Path("/p.nodeset"))
    assert lines[:3] == [deck("tune")[0], '.include "/h.spice"', '.include "/n.spice"']
    control = lines.index(".control")
    assert lines[control - 1] == '.include "/p.nodeset"'
    assert lines[3:control - 1] + lines[control:] == deck("tune")[1:]


def test_powerup_deck_ends_with_the_node_file():
    lines = powerup.powerup_deck(Path("/h.spice"), Path("/n.spice"), 0, 16, "powerup_f0_q16")
    assert ".param fcode = 0" in lines and ".param qcode = 16" in lines
    assert lines.index(".param settle_release = 1.1m") > lines.index(f'.include "{ROOT}/benches/fixture.sp"')
    assert powerup.POWERUP_TRAN in lines
    assert lines[-3:] == ["wrnodev powerup_f0_q16.ic", ".endc", ".end"]


def test_relax_deck_starts_from_the_power_up_state():
    lines = powerup.relax_deck(Path("/h.spice"), Path("/n.spice"), 63, 16, "relax_f63_q16", Path("/s.ic"))
    assert lines.index('.include "/s.ic"') > lines.index(f'.include "{ROOT}/benches/fixture.sp"')
    assert not any(line.startswith(".param settle") for line in lines)
    assert powerup.RELAX_TRAN in lines and "uic" not in powerup.RELAX_TRAN
    assert lines[-3] == "wrnodev relax_f63_q16.ic"


def test_ic_lines_leave_out_the_held_node():
    assert powerup.ic_lines(powerup.read_ic(IC))[:2] == [".ic v(vsig)=0.975", ".ic v(vdd)=1.94997"]


# ---------------------------------------------------------------- figures
def transient(drift, end, nodes=powerup.FILTER_NODES):
    time = np.linspace(0, end, 1221)
    vcm = np.full_like(time, 0.975)
    table = {"time": time, "v(vcm)": vcm}
    for node in nodes:
        table[node] = vcm + 0.001
    table["v(lp)"] = vcm - 0.2 + drift * time / time[-1]
    return table


def test_settled_offset():
    table = transient(0.0, powerup.POWERUP_END)
    assert powerup.settled_offset_mv(table, powerup.FILTER_NODES, powerup.POWERUP_END,
                                     powerup.POWERUP_WINDOW, powerup.POWERUP_DRIFT) == pytest.approx(200.0)


def test_transient_still_moving_fails():
    table = transient(0.02, powerup.POWERUP_END)
    with pytest.raises(PowerupError, match="moves"):
        powerup.settled_offset_mv(table, powerup.FILTER_NODES, powerup.POWERUP_END, powerup.POWERUP_WINDOW,
                                  powerup.POWERUP_DRIFT)


def test_well_still_draining_fails():
    nodes = powerup.FILTER_NODES + powerup.WELL_NODES
    table = transient(0.0, powerup.RELAX_END, nodes)
    table["v(xdut.xu2.wellb)"] = table["v(xdut.xu2.wellb)"] - 0.05 * table["time"] / powerup.RELAX_END
    with pytest.raises(PowerupError, match="moves"):
        powerup.settled_offset_mv(table, nodes, powerup.RELAX_END, powerup.RELAX_WINDOW, powerup.RELAX_DRIFT)


def test_short_transient_fails():
    table = {name: values[:600] for name, values in transient(0.0, powerup.POWERUP_END).items()}
    with pytest.raises(PowerupError, match="ends at"):
        powerup.settled_offset_mv(table, powerup.FILTER_NODES, powerup.POWERUP_END, powerup.POWERUP_WINDOW,
                                  powerup.POWERUP_DRIFT)


def test_missing_table_column_fails():
    table = transient(0.0, powerup.RELAX_END)
    with pytest.raises(powerup.measure.MeasureError, match="no vector"):
        powerup.settled_offset_mv(table, powerup.WELL_NODES, powerup.RELAX_END, powerup.RELAX_WINDOW,
                                  powerup.RELAX_DRIFT)


def tone_table(f0, q, tones=powerup.TONES_KHZ):
    time = np.arange(0, 2e-3, 1e-6)
    source = sum(3e-3 * np.sin(2 * np.pi * khz * 1e3 * time) for khz in tones)
    output = np.zeros_like(time)
    for khz in tones:
        ratio = khz * 1e3 / f0
        gain = 1 / (1 - ratio**2 + 1j * ratio / q)
        output += 3e-3 * abs(gain) * np.sin(2 * np.pi * khz * 1e3 * time + np.angle(gain))
    return {"time": time, "v(lp)": 0.975 + output, "v(vsig)": 0.975 + source,
            "v(vsrc_dc)": np.full_like(time, 0.975)}


@pytest.mark.parametrize("f0", [9.95e3, 12.0e3, 15.3e3])
def test_tone_f0_of_a_second_order_lowpass(f0):
    assert powerup.tone_f0(tone_table(f0, 0.7)) == pytest.approx(f0, rel=5e-3)


def test_tone_missing_from_the_source_fails():
    with pytest.raises(PowerupError, match="tone is missing"):
        powerup.tone_f0(tone_table(12e3, 0.7, tones=powerup.TONES_KHZ[:-1]))


def test_tones_replace_the_fixture_source():
    lines = powerup.tones_deck(Path("/h.spice"), Path("/n.spice"), 19, 16, "tones", Path("/s.ic"))
    sources = [line for line in lines if line.split()[:1] in (["vsig"], ["bsig"])]
    assert len(sources) == 1 and sources[0].startswith("bsig vsig vsrc_dc v = ")
    assert sources[0].count("sin(") == len(powerup.TONES_KHZ)


@pytest.mark.parametrize("name, transient", [("thd", True), ("power", True), ("resp", False), ("noise", False)])
def test_transient_decks_go_on_from_the_power_up_state(name, transient):
    assert powerup.transient_only(deck(name)) == transient


def test_ic_start_of_a_transient():
    assert powerup.nodeset_lines({(19, 16): {"lp": 0.97, "vsrc_dc": 0.975}}, ".ic") == [".ic v(lp)=0.97"]


def test_deck_figures_read_print_and_meas_lines():
    log = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "supply_current      =  -3.11812e-05 from=  1.00000e-03 to=  2.00000e-03\n"
           "p_uw = 6.080000e+01\n"
           "v(lp) = 9.3e-01\n")
    assert powerup.deck_figures(log) == {"supply_current": -3.11812e-05, "p_uw": 60.8}


def test_unknown_bench_is_refused(capsys):
    assert powerup.main(["loop"]) == 2
    assert "usage" in capsys.readouterr().err


# ---------------------------------------------------------------- crossings mode
def test_powerup_runs_where_planned():
    assert crossings.planned("tune", "ff_cold_high", "powerup")
    assert not crossings.planned("tune", "tt_hot", "powerup")
    assert crossings.planned("thd", "tt_hot", "powerup")
    assert crossings.planned("tune", "tt_hot", "whole")


def test_powerup_config_adds_the_missing_benches():
    text = crossings.powerup_config()
    assert 'name    = "powerup_resp"' not in text and 'name    = "powerup_thd"' not in text
    assert 'command = "python3 benches/powerup.py noise"' in text
    assert text.count("[[bench]]") == len(crossings.POWERUP_ORDER) - 2


def test_powerup_command():
    arguments = crossings.command("tune", "tt_cold", "powerup")
    assert arguments[:6] == ["signoff", "sim", str(crossings.POWERUP_CONFIG), "powerup_tune", "--corner", "typical"]
    assert "--samples" not in arguments


def test_row_at_a_corner_moved_in_temperature_binds_at_the_moved_crossing():
    where = {"temp": [-40], "corners": {"fast_hot": ("ff", 85, 1.95)}}
    assert crossings.binds(where, "ff_cold_high")
    assert not crossings.binds(where, "ff_cold_low")
    assert not crossings.binds(where, "ff_hot_high")
    assert not crossings.binds(where, "ss_cold_high")


def test_powerup_entry_shows_figures():
    log = ("command: signoff sim build/crossings-powerup/powerup.toml powerup_noise --corner typical\n"
           "powerup_noise typical temp=85.0: vn_uvrms=210.5, powerup_offset_mv=0.8\n"
           "\nexit: 0\ncpu_s: 80.0\nwall_s: 81.0\n")
    results = {("tt_hot", "noise"): crossings.read_log(log), ("tt_hot", "tune"): None}
    assert crossings.entry(results, {}, "tt_hot", "noise", "powerup") == "ran, vn_uvrms = 210.5"
    assert crossings.entry(results, {}, "tt_hot", "tune", "powerup") == "not planned"
