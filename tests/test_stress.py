import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stress  # noqa: E402
from stress import StressError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = {"kq_demo", "kq_group"}


def library():
    return stress.read_subcircuits((CASES / "stress_netlist.spice").read_text())


def flat(lines, blocks=BLOCKS):
    return {device.path: device for device in stress.flatten(lines, library(), blocks)}


def waves(**terminals):
    return {name: np.asarray(values, dtype=float) for name, values in terminals.items()}


# netlist flattening

def test_flatten_maps_ports_and_inner_nets():
    devices = flat(["xg a b vdd 0 kq_group"])
    assert len(devices) == 2 * 4
    first = devices["xg.x1.xm1"]
    assert first.kind == "lv" and first.block == "kq_demo"
    assert first.nodes == {"d": "xg.node", "g": "a", "s": "0", "b": "0"}
    second = devices["xg.x2.xq1"]
    assert second.kind == "npn"
    assert second.nodes == {"c": "vdd", "b": "xg.x2.mid", "e": "b", "sub": "0"}


def test_kit_cell_devices_belong_to_the_enclosing_block():
    devices = flat(["xg a b vdd 0 kq_group"])
    pmos = devices["xg.x2.xinv.xp0"]
    assert pmos.block == "kq_demo"
    assert pmos.nodes == {"d": "xg.node", "g": "xg.x2.mid", "s": "vdd", "b": "vdd"}


def test_covered_blocks_sees_nested_cells():
    assert stress.covered_blocks(["xg a b vdd 0 kq_group"], library(), BLOCKS | {"kq_other"}) == BLOCKS


@pytest.mark.parametrize("line, message", [
    ("xg a b vdd 0 kq_missing", "no subcircuit"),
    ("xw a 0 kq_wrong", "ports"),
    ("xb a 0 kq_bare", "bare device"),
    ("xg a b vdd kq_group", "ports"),
])
def test_flatten_fails_on_bad_hierarchy(line, message):
    with pytest.raises(StressError, match=message):
        stress.flatten([line], library(), BLOCKS | {"kq_bare", "kq_wrong"})


def test_unclosed_subcircuit_fails():
    with pytest.raises(StressError, match="never closed"):
        stress.read_subcircuits(".subckt kq_demo a b\nXM1 a b 0 0 sg13_lv_nmos\n")


# ratings

def test_lv_drain_source_against_1v5():
    result = stress.device_stress("lv", waves(d=[0, 1.2], g=[0, 0], s=[0, 0], b=[0, 0]))
    assert result.pair == "vds"
    assert result.ratio == pytest.approx(0.8)


def test_lv_pair_against_1v6_and_sign_of_pmos():
    # gate at 1.5 V under a source at -0.1 V: the pair rule (1.6 V) binds, not Vds
    result = stress.device_stress("lv", waves(d=[1.0, 1.0], g=[1.5, 1.5], s=[-0.1, -0.1], b=[0, 0]))
    assert result.pair == "vgs"
    assert result.ratio == pytest.approx(1.0)
    pmos = stress.device_stress("lv", waves(d=[0, 0], g=[0, 0], s=[1.2, 1.2], b=[1.2, 1.2]))
    assert pmos.ratio == pytest.approx(0.8)


def test_hv_gate_source_against_3v():
    result = stress.device_stress("hv", waves(d=[1.0, 1.0], g=[0, 2.4], s=[0, 0], b=[0, 0]))
    assert result.pair == "vgs"
    assert result.ratio == pytest.approx(0.8)


def test_npn_vce_high_impedance_and_listed():
    volts = waves(c=[0.5, 1.4], b=[0.8, 0.8], e=[0, 0], sub=[0, 0])
    assert stress.device_stress("npn", volts).ratio == pytest.approx(1.0)
    listed = stress.device_stress("npn", volts, base_ohm=60.0, collector_amps=1e-3)
    assert listed.ratio == pytest.approx(0.7)
    assert listed.base_ohm == pytest.approx(60.0)
    assert stress.device_stress("npnv", volts).ratio == pytest.approx(1.4 / 2.2)


@pytest.mark.parametrize("ohms, ratio, limit", [
    ([60.0, 60.0], 1.8 / 2.0, 2.0),
    ([60.0, np.inf], 1.8 / 1.4, 1.4),
    ([np.inf, 60.0], 1.8 / 1.4, 1.4),
    ([100.0, 100.0], 1.8 / 2.0, 2.0),
    ([101.0, 101.0], 1.8 / 1.4, 1.4),
])
def test_listed_pair_is_held_to_1v4_where_its_follower_is_off(ohms, ratio, limit):
    # at 1 mA the 0.1 V bound falls at exactly 100 ohm
    volts = waves(c=[1.8, 1.8], b=[0.8, 0.8], e=[0, 0], sub=[0, 0])
    result = stress.device_stress("npn", volts, base_ohm=np.array(ohms), collector_amps=1e-3)
    assert result.ratio == pytest.approx(ratio)
    assert result.limit == limit


def test_listed_pair_takes_the_worst_sample_not_the_highest_voltage():
    # 1.9 V while driven is 0.95 of 2.0 V, 1.5 V while the follower is off is 1.07 of 1.4 V
    volts = waves(c=[1.9, 1.5], b=[0.8, 0.8], e=[0, 0], sub=[0, 0])
    result = stress.device_stress("npn", volts, base_ohm=np.array([40.0, np.inf]), collector_amps=1e-3)
    assert result.volts == pytest.approx(1.5)
    assert result.ratio == pytest.approx(1.5 / 1.4)
    assert result.base_ohm == np.inf


def test_npn_swapped_collector_and_emitter_reads_differently():
    right = stress.device_stress("npn", waves(c=[1.26], b=[0.8], e=[0], sub=[0]))
    swapped = stress.device_stress("npn", waves(c=[0], b=[0.8], e=[1.26], sub=[0]))
    assert right.pair == "vce" and right.ratio == pytest.approx(0.9)
    assert swapped.pair == "veb" and swapped.ratio == pytest.approx(0.46)


def test_npn_reverse_base_emitter_against_1v():
    result = stress.device_stress("npn", waves(c=[1.0], b=[0.5], e=[1.2], sub=[0]))
    assert result.pair == "veb"
    assert result.ratio == pytest.approx(0.7)


def test_unknown_kind_fails():
    with pytest.raises(StressError):
        stress.device_stress("bjt", waves(c=[1], b=[0], e=[0], sub=[0]))


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_worst_in_both_orders(first, second):
    stresses = {"a": stress.Stress(first, "vds", 0, 1), "b": stress.Stress(second, "vds", 0, 1)}
    path, result = stress.worst(stresses)
    assert result.ratio == 0.9
    assert path == ("a" if first > second else "b")


@pytest.mark.parametrize("order", [("power", "band0"), ("band0", "power")])
def test_keep_worst_across_cases_in_both_orders(order):
    cases = {"power": {"a": stress.Stress(1.2, "vce", 1.68, 1.4), "b": stress.Stress(0.5, "vds", 0.75, 1.5)},
             "band0": {"a": stress.Stress(0.8, "vce", 1.12, 1.4), "b": stress.Stress(0.9, "vds", 1.35, 1.5)}}
    table = {}
    for name in order:
        stress.keep_worst(table, cases[name], name)
    assert table["a"][1] == "power" and table["a"][0].ratio == 1.2
    assert table["b"][1] == "band0" and table["b"][0].ratio == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(StressError):
        stress.worst({})


def test_judge_uses_ground_and_fails_on_a_missing_node():
    devices = flat(["xg a b vdd 0 kq_group"])
    device = devices["xg.x1.xm1"]
    t = np.array([0.0, 1e-9])
    result = stress.judge([device], {"xg.node": np.array([0.0, 1.2]), "a": np.zeros(2)}, t, {})
    assert result[device.path].ratio == pytest.approx(0.8)
    with pytest.raises(StressError, match="xg.node"):
        stress.judge([device], {"a": np.zeros(2)}, t, {})


# followers and base source resistance

def pair_library():
    return stress.read_subcircuits((CASES / "stress_pair.spice").read_text())


def pair_devices():
    return stress.flatten(["x1 inp inn out vcc 0 kq_pair"], pair_library(), {"kq_pair"})


def test_base_resistance_is_thermal_voltage_over_summed_current():
    # 1 mA at 25 C is 25.7 ohm; two followers at 0.5 mA each are the same; the sign is ignored
    assert stress.base_resistance([[1e-3]], 25.0)[0] == pytest.approx(25.69, abs=0.01)
    assert stress.base_resistance([[-5e-4], [-5e-4]], 25.0)[0] == pytest.approx(25.69, abs=0.01)
    assert stress.base_resistance([[5e-4]], 25.0)[0] == pytest.approx(51.38, abs=0.02)
    assert stress.base_resistance([[1e-3]], 125.0)[0] == pytest.approx(34.31, abs=0.01)
    assert stress.base_resistance([[0.0]], 25.0)[0] == np.inf


def test_followers_are_found_on_the_pair_base():
    driven = stress.followers(pair_devices())
    assert driven == {"x1.fp": ["x1.xqf1", "x1.xqf2"]}


def rc_devices():
    library = stress.read_subcircuits((CASES / "stress_pair_rc.spice").read_text())
    return stress.flatten(["x1 inp inn out vcc 0 kq_pair_rc"], library, {"kq_pair_rc"})


def test_follower_behind_a_collector_resistor_is_still_a_follower():
    # a diode on the same base is no follower, and a follower needs no supply on its collector
    driven = stress.followers(rc_devices())
    assert driven == {"x1.fp": ["x1.xqf1", "x1.xqf2"]}


def test_listing_accepts_a_follower_behind_a_resistor_and_refuses_a_diode(monkeypatch):
    monkeypatch.setattr(stress, "LOW_IMPEDANCE", {("kq_pair_rc", "xqa"): ("xqf1", "xqf2")})
    assert stress.low_impedance_paths(rc_devices()) == {
        "x1.xqa": ["@q.x1.xqf1.qnpn13g2[ie]", "@q.x1.xqf2.qnpn13g2[ie]"]}
    monkeypatch.setattr(stress, "LOW_IMPEDANCE", {("kq_pair_rc", "xqa"): ("xqd",)})
    with pytest.raises(StressError, match="not a follower"):
        stress.low_impedance_paths(rc_devices())


def test_listed_pair_gets_its_followers(monkeypatch):
    monkeypatch.setattr(stress, "LOW_IMPEDANCE", {("kq_pair", "xqa"): ("xqf1", "xqf2")})
    assert stress.low_impedance_paths(pair_devices()) == {
        "x1.xqa": ["@q.x1.xqf1.qnpn13g2[ie]", "@q.x1.xqf2.qnpn13g2[ie]"]}


@pytest.mark.parametrize("ohms, amps, limit", [
    ([40.0, 40.0], [3e-3, 2e-3], 1.4),
    ([40.0, 40.0], [2e-3, 3e-3], 1.4),
    ([40.0, 40.0], [2e-3, 2e-3], 2.0),
    ([1000.0, 1000.0], [-5e-5, -5e-5], 2.0),
    ([1000.0, 1000.0], [2e-4, 2e-4], 1.4),
])
def test_listed_pair_allowance_is_current_times_base_resistance(ohms, amps, limit):
    # 40 ohm at 3 mA is 0.12 V and loses the allowance, 2 mA is 0.08 V and keeps it, in either sample
    volts = waves(c=[1.8, 1.8], b=[0.8, 0.8], e=[0, 0], sub=[0, 0])
    result = stress.device_stress("npn", volts, base_ohm=np.array(ohms), collector_amps=np.array(amps))
    assert result.limit == limit
    assert result.ratio == pytest.approx(1.8 / limit)


@pytest.mark.parametrize("amps", [None, np.array([np.nan, 1e-3])])
def test_listed_pair_without_a_current_fails(amps):
    volts = waves(c=[1.8, 1.8], b=[0.8, 0.8], e=[0, 0], sub=[0, 0])
    with pytest.raises(StressError, match="current"):
        stress.device_stress("npn", volts, base_ohm=np.array([40.0, 40.0]), collector_amps=amps)


@pytest.mark.parametrize("listing, message", [
    ({("kq_pair", "xqa"): ("xqb",)}, "not a follower"),
    ({("kq_pair", "xqb"): ("xqf1",)}, "not a follower"),
    ({("kq_pair", "xqa"): ("xqf9",)}, "not a follower"),
    ({("kq_pair", "xqz"): ("xqf1",)}, "not in the netlist"),
])
def test_wrong_listing_fails(monkeypatch, listing, message):
    monkeypatch.setattr(stress, "LOW_IMPEDANCE", listing)
    with pytest.raises(StressError, match=message):
        stress.low_impedance_paths(pair_devices())


def test_judge_listed_pair_from_saved_follower_current():
    devices = {device.path: device for device in pair_devices()}
    pair = devices["x1.xqa"]
    t = np.array([0.0, 1e-9, 2e-9])
    first, second = (stress.current_name(devices[path]) for path in ("x1.xqf1", "x1.xqf2"))
    own = stress.current_name(pair)
    data = {"out": np.array([1.9, 1.9, 1.9]), "x1.fp": np.full(3, 0.8), "x1.tail": np.zeros(3),
            first: np.array([-5e-4, -5e-4, 0.0]), second: np.array([-5e-4, -5e-4, 0.0]),
            own: np.array([-1e-3, -1e-3, -1e-3])}
    listed = {"x1.xqa": [first, second]}
    each = stress.judge([pair], data, t, listed, 25.0, per_sample=True)["x1.xqa"]
    assert each.limit == 1.4 and each.ratio == pytest.approx(1.9 / 1.4)
    mean = stress.judge([pair], data, t, listed, 25.0, per_sample=False)["x1.xqa"]
    assert mean.limit == 2.0 and mean.ratio == pytest.approx(0.95)
    assert mean.base_ohm == pytest.approx(25.69 / 0.75, rel=1e-3)
    del data[second]
    with pytest.raises(StressError, match="xqf2"):
        stress.judge([pair], data, t, listed, 25.0)
    data[second] = data[first]
    del data[own]
    with pytest.raises(StressError, match="xqa"):
        stress.judge([pair], data, t, listed, 25.0)


def test_current_name_follows_the_kit_model():
    assert stress.current_name(stress.Device("x1.xq", "npn", "kq_pair", {})) == "@q.x1.xq.qnpn13g2[ie]"
    assert stress.current_name(stress.Device("x1.xq", "npnv", "kq_pair", {})) == "@q.x1.xq.qnpn13g2v[ie]"


def test_time_average_weights_by_time():
    t = np.array([0.0, 1.0, 3.0])
    assert stress.time_average(t, np.array([0.0, 2.0, 2.0])) == pytest.approx(5.0 / 3.0)
    with pytest.raises(StressError):
        stress.time_average(np.array([0.0]), np.array([1.0]))


def test_describe_base():
    devices = {device.path: device for device in pair_devices()}
    driven = stress.followers(list(devices.values()))
    listed = stress.Stress(0.9, "vce", 1.8, 2.0, 40.0, 0.08)
    assert "low impedance, 40 ohm and Ic x R 0.080 V" in stress.describe_base(devices["x1.xqa"], listed, driven, {})
    heavy = stress.Stress(1.29, "vce", 1.8, 1.4, 40.0, 0.12)
    assert "high impedance, 40 ohm" in stress.describe_base(devices["x1.xqa"], heavy, driven, {})
    unlisted = stress.Stress(1.2, "vce", 1.7, 1.4)
    text = stress.describe_base(devices["x1.xqa"], unlisted, driven, {"x1.fp": 51.0})
    assert "follower x1.xqf1 x1.xqf2" in text and "51 ohm" in text
    assert "high impedance" in stress.describe_base(devices["x1.xqb"], unlisted, driven, {})


# raw files

def test_read_ascii_raw():
    t, data = stress.read_raw(CASES / "stress_ascii.txt")
    assert np.allclose(t, [0, 1e-9, 2e-9], rtol=0, atol=1e-21)
    assert np.allclose(data["in"], [0.1, 0.3, 0.5])
    assert np.allclose(data["xg.x1.node"], [2.0, 1.5, 1.0])


def test_read_binary_raw(tmp_path):
    header = ("Title: * binary\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    path = tmp_path / "two.raw"
    path.write_bytes(header.encode() + struct.pack("<4d", 0.0, 0.25, 1e-9, 2.5))
    t, data = stress.read_raw(path)
    assert np.allclose(t, [0, 1e-9], rtol=0, atol=1e-21)
    assert np.allclose(data["out"], [0.25, 2.5])


def test_short_binary_raw_fails(tmp_path):
    header = ("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
              "\t1\tv(out)\tvoltage\nBinary:\n")
    path = tmp_path / "short.raw"
    path.write_bytes(header.encode() + struct.pack("<3d", 0.0, 0.25, 1e-9))
    with pytest.raises(StressError, match="bytes"):
        stress.read_raw(path)


def test_read_raw_names_currents_without_their_wrapper():
    t, data = stress.read_raw(CASES / "stress_current.txt")
    assert np.allclose(data["@q.x1.xqf1.qnpn13g2[ie]"], [-5e-4, -2.5e-4])
    assert np.allclose(data["x1.fp"], [0.8, 0.9])


@pytest.mark.parametrize("name", ["stress_short.txt", "stress_text.txt", "stress_header.txt",
                                  "empty.dat", "no_such_file.raw"])
def test_garbled_or_missing_raw_fails(name):
    with pytest.raises(StressError):
        stress.read_raw(CASES / name)


# case checks

def test_check_case_fails_when_the_ring_stands_still():
    t = np.linspace(0, 5e-9, 501)
    still = {"p": np.full(t.size, 2.1), "n": np.full(t.size, 2.1)}
    with pytest.raises(StressError, match="ring did not run"):
        stress.check_case("band0", t, still, [], [("p", "n", 2e-9, 4.5e-9, 0.1)])
    running = {"p": 2.1 + 0.2 * np.sin(2e10 * t), "n": 2.1 - 0.2 * np.sin(2e10 * t)}
    stress.check_case("band0", t, running, [], [("p", "n", 2e-9, 4.5e-9, 0.1)])


def test_check_case_fails_when_the_bias_is_off():
    t = np.linspace(0, 3e-6, 301)
    with pytest.raises(StressError, match="nb"):
        stress.check_case("power", t, {"nb": np.zeros(t.size)}, [("nb", 1.45e-6, 0.5, None)], [])


def test_after_keeps_the_case_and_drops_the_warm_up():
    t = np.array([0.0, 1e-6, 1.2e-6, 1.3e-6])
    kept, data = stress.after(t, {"a": np.array([9.0, 9.0, 1.0, 2.0])}, 1.2e-6)
    assert np.allclose(kept, [1.2e-6, 1.3e-6], rtol=0, atol=1e-18) and np.allclose(data["a"], [1.0, 2.0])
    with pytest.raises(StressError):
        stress.after(t, {"a": np.zeros(4)}, 1.3e-6)


def test_check_case_fails_when_the_run_stops_early():
    t = np.linspace(0, 3e-9, 31)
    with pytest.raises(StressError, match="out of time points"):
        stress.check_case("band0", t, {}, [], [], [], stop=4e-9)
    stress.check_case("band0", t, {}, [], [], [], stop=3e-9)


@pytest.mark.parametrize("change, fails", [(0.1, False), (-0.1, True), (0.3, True)])
def test_check_case_moves_by_sign_and_size(change, fails):
    t = np.linspace(0, 2e-9, 21)
    data = {"vtune": 0.6 + 0.1e9 * t}
    if fails:
        with pytest.raises(StressError, match="vtune moved"):
            stress.check_case("band0", t, data, [], [], [("vtune", 0.0, 2e-9, change)])
    else:
        stress.check_case("band0", t, data, [], [], [("vtune", 0.0, 2e-9, change)])
    falling = {"vtune": 1.8 - 0.1e9 * t}
    stress.check_case("band15", t, falling, [], [], [("vtune", 0.0, 2e-9, -0.1)])


# decks

@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def element_names(text):
    body = text.split(".control")[0].splitlines()[1:]
    return [line.split()[0].lower() for line in body if line.strip() and not line.startswith((".", "*", "+"))]


@pytest.mark.parametrize("index", range(7))
def test_every_case_deck_has_unique_elements_and_a_point_limit(signoff_env, index):
    case = stress.cases()[index]
    text = stress.deck(case, {"v(vtune)"}, "case.raw")
    names = element_names(text)
    assert len(names) == len(set(names))
    assert f"stop after {case.points}" in text
    assert text.startswith("* stress bench")


def test_only_the_ramp_cases_tighten_the_truncation_error(signoff_env):
    decks = [stress.deck(case, {"v(vtune)"}, "case.raw") for case in stress.cases()]
    options = [line for text in decks for line in text.splitlines() if line.startswith(".options")]
    assert options[:3] == [".options method=gear rshunt=1e9 trtol=1"] * 3
    assert options[3:] == [".options method=gear rshunt=1e9"] * 4


def test_global_vss_is_tied_to_ground_and_other_globals_fail():
    text = ".subckt kq_demo a vss\nXM1 a a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    assert stress.global_ties(text) == []
    assert stress.global_ties(text + ".GLOBAL vcc\n.GLOBAL vss\n.GLOBAL vdd\n") == ["vglobal_vss vss 0 0"]
    with pytest.raises(StressError, match="bias"):
        stress.global_ties(text + ".GLOBAL bias\n")


def test_groups_feed_every_bias_output():
    outputs = stress.CLOCK_OUTPUTS + stress.CHARGE_OUTPUTS
    for name, group in stress.GROUPS.items():
        lines = stress.group_lines(group)
        stand_ins = {line.split()[1] for line in lines if line.startswith("rstand_")}
        used = {word for line in group.instances[1:] for word in line.split()}
        for net in outputs:
            assert (net in used) != (net in stand_ins), (name, net)


def test_case_names_and_groups():
    assert [(case.name, case.group) for case in stress.cases()] == [
        ("power", "chain"), ("standby", "chain"), ("vcc_only", "chain"), ("band0", "clock"), ("band0", "charge"),
        ("band15", "clock"), ("band15", "charge")]
    assert stress.GROUPS["chain"].instances[:3] == [stress.BIAS, stress.CHARGE, stress.CLOCK]


# held-off HBTs

def test_held_off_samples_take_the_supply_and_the_rest_their_rating():
    # 2.5 V while held off is 2.5 of 2.6 V; 1.5 V while conducting is 1.5 of 1.4 V
    volts = waves(c=[2.5, 1.5], b=[0, 0.8], e=[0, 0], sub=[0, 0])
    result = stress.device_stress("npn", volts, held_off=np.array([True, False]), supply=2.6)
    assert result.volts == pytest.approx(1.5) and result.limit == 1.4
    assert not result.held_off
    quiet = stress.device_stress("npn", waves(c=[2.5, 1.0], b=[0, 0.8], e=[0, 0], sub=[0, 0]),
                                 held_off=np.array([True, False]), supply=2.6)
    assert quiet.ratio == pytest.approx(2.5 / 2.6) and quiet.held_off
    npnv = stress.device_stress("npnv", waves(c=[2.0], b=[0.8], e=[0], sub=[0]), held_off=[False], supply=2.6)
    assert npnv.ratio == pytest.approx(2.0 / 2.2)


def test_held_off_device_over_the_supply_fails_and_needs_a_supply():
    volts = waves(c=[2.7], b=[0], e=[0], sub=[0])
    assert stress.device_stress("npn", volts, held_off=[True], supply=2.5).ratio == pytest.approx(1.08)
    with pytest.raises(StressError, match="supply"):
        stress.device_stress("npn", volts, held_off=[True])
    with pytest.raises(StressError, match="listed pair"):
        stress.device_stress("npn", volts, base_ohm=60.0, collector_amps=1e-3, held_off=[True], supply=2.5)


def clamped_devices():
    nodes = {"d": None, "g": "pd", "s": "0", "b": "0"}
    return [stress.Device("x.xqtr", "npn", "kq_ring", {"c": "x.c", "b": "vd", "e": "x.e", "sub": "0"}),
            stress.Device("x.xmcd", "hv", "kq_ring", {**nodes, "d": "vd"}),
            stress.Device("x.xmcer", "hv", "kq_ring", {**nodes, "d": "x.e"})]


@pytest.mark.parametrize("amps, gate, held", [
    (0.5e-6, 2.0, True), (-0.5e-6, 2.0, True), (2e-6, 2.0, False), (0.5e-6, 1.7, False),
])
def test_held_off_needs_no_current_and_every_clamp_on(amps, gate, held):
    devices = clamped_devices()
    clamps = devices[1:]
    waves_in = {"ic": np.array([amps]), "pd": np.array([gate])}
    assert stress.held_off_samples(waves_in, 1, "ic", clamps)[0] == held
    with pytest.raises(StressError, match="not saved"):
        stress.held_off_samples({"pd": np.array([gate])}, 1, "ic", clamps)


def test_held_off_paths_check_the_clamps(monkeypatch):
    monkeypatch.setattr(stress, "HELD_OFF", {("kq_ring", "xqtr"): ("xmcd", "xmcer")})
    collector, clamps = stress.held_off_paths(clamped_devices())["x.xqtr"]
    assert collector == "@q.x.xqtr.qnpn13g2[ic]"
    assert [clamp.path for clamp in clamps] == ["x.xmcd", "x.xmcer"]
    monkeypatch.setattr(stress, "HELD_OFF", {("kq_ring", "xqtr"): ("xmcd",)})
    with pytest.raises(StressError, match="emitter"):
        stress.held_off_paths(clamped_devices())
    monkeypatch.setattr(stress, "HELD_OFF", {("kq_ring", "xqtr"): ("xmcd", "xmissing")})
    with pytest.raises(StressError, match="not a MOS"):
        stress.held_off_paths(clamped_devices())
    monkeypatch.setattr(stress, "HELD_OFF", {("kq_ring", "xqgone"): ("xmcd",)})
    with pytest.raises(StressError, match="not in the netlist"):
        stress.held_off_paths(clamped_devices())


def test_judge_and_peaks_of_a_held_off_device():
    devices = clamped_devices()
    by_path = {device.path: device for device in devices}
    t = np.array([0.0, 1.0, 2.0])
    run = {"vd": np.array([0.8, 0, 0]), "x.c": np.array([1.2, 2.4, 2.5]), "x.e": np.array([0.1, 0, 0]),
           "pd": np.array([0, 2.5, 2.5]), "vcc": np.array([2.6, 2.6, 2.6]),
           "@q.x.xqtr.qnpn13g2[ic]": np.array([5e-4, 1e-6 / 2, 1e-7])}
    clamped = {"x.xqtr": ("@q.x.xqtr.qnpn13g2[ic]", devices[1:])}
    result = stress.judge(devices[:1], run, t, {}, held_off=clamped)["x.xqtr"]
    assert result.ratio == pytest.approx(2.5 / 2.6) and result.held_off
    assert stress.held_off_peaks(t, run, clamped, by_path) == {"x.xqtr": pytest.approx(2.5)}
    run["pd"] = np.zeros(3)
    assert stress.judge(devices[:1], run, t, {}, held_off=clamped)["x.xqtr"].ratio == pytest.approx(2.5 / 1.4)
    assert stress.held_off_peaks(t, run, clamped, by_path) == {"x.xqtr": None}


def test_vcc_only_case_keeps_vdd_and_every_switch_at_zero():
    case = stress.cases()[2]
    assert case.name == "vcc_only" and case.from_zero and not case.warm
    assert "vvdd vdd 0 0" in case.lines and "vvdd_drive vdd_drive 0 0" in case.lines
    assert "ven_source en_source 0 0" in case.lines and "vring_en_source ring_en_source 0 0" in case.lines
    assert ("vdd", 1.1e-6, None, 0.01) in case.levels and ("vcc", 1.1e-6, 2.0, None) in case.levels
