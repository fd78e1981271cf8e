import math
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from sizing import (common_mode, devices, forecast, kit, large_signal, limits, operating_point, ota, report,
                    report_faults, small_signal, toml_files)
from sizing.network import Network, NetworkError, log_grid
from sizing.tests.test_devices import direct_noise


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    design, predictions, crossed = report.run(folder)
    points = {corner.name: forecast.at_corner(design, corner, folder)[1] for corner in kit.corners()[:1]}
    return design, {prediction.corner: prediction for prediction in predictions}, points, crossed


def fake(corner, **figures):
    return forecast.Prediction(corner=corner, figures=figures)


# picking the worst

def test_margin_just_past_each_limit():
    assert limits.margin(84.99, (">=", 85.0)) < 0 < limits.margin(85.01, (">=", 85.0))
    assert limits.margin(40.01, ("<=", 40.0)) < 0 < limits.margin(39.99, ("<=", 40.0))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "85"])
def test_margin_refuses_a_garbled_figure(value):
    with pytest.raises(ota.SizingError):
        limits.margin(value, (">=", 85.0))


def test_margin_refuses_an_unknown_sense():
    with pytest.raises(ota.SizingError):
        limits.margin(1.0, ("==", 1.0))


def test_worst_of_a_minimum_in_both_orders():
    low, high = fake("slow_hot", gain_db=86.0), fake("tt", gain_db=100.0)
    assert limits.worst([low, high], "gain_db") == ("slow_hot", pytest.approx(1.0))
    assert limits.worst([high, low], "gain_db") == ("slow_hot", pytest.approx(1.0))


def test_worst_of_a_maximum_in_both_orders():
    slow, fast = fake("slow_hot", settle_ns=39.0), fake("fast_cold", settle_ns=20.0)
    assert limits.worst([slow, fast], "settle_ns")[0] == "slow_hot"
    assert limits.worst([fast, slow], "settle_ns")[0] == "slow_hot"


def test_worst_needs_every_figure():
    with pytest.raises(ota.SizingError):
        limits.worst([fake("tt", gain_db=90.0), fake("slow_hot")], "gain_db")
    with pytest.raises(ota.SizingError):
        limits.worst([], "gain_db")


def test_fails_just_past_the_limit():
    assert limits.fails(fake("tt", noise_nv=15.01), "noise_nv")
    assert not limits.fails(fake("tt", noise_nv=14.99), "noise_nv")


# window position

def test_position_at_the_geometric_centre_is_one_half():
    assert small_signal.position(math.sqrt(60 * 700), 60, 700) == pytest.approx(0.5)


def test_position_outside_the_window():
    assert small_signal.position(800, 60, 700) > 1
    assert small_signal.position(50, 60, 700) < 0


@pytest.mark.parametrize("w4, low, high", [(100, 60, 60), (0, 60, 700), (100, -60, 700)])
def test_position_refuses_a_bad_window(w4, low, high):
    with pytest.raises(ota.SizingError):
        small_signal.position(w4, low, high)


# fingers and mirrors

def test_fold_keeps_fingers_short_and_whole_multiples():
    size = ota.fold(135.0, 1.0, "nfet", 30)
    assert size.fingers % 30 == 0 and size.finger <= ota.FINGER
    assert size.w == pytest.approx(135.0, abs=size.fingers * ota.GRID)


@pytest.mark.parametrize("width", [0.0, -1.0])
def test_fold_refuses_no_width(width):
    with pytest.raises(ota.SizingError):
        ota.fold(width, 1.0, "nfet")


def test_copy_is_a_whole_count_of_fingers():
    # p4 carries 35 uA in 7 fingers of 5 uA: 10 uA is two of them, 12 uA and 2.5 uA are not whole
    assert ota.copy_fingers(ota.role("p4"), 7, 10e-6) == 2
    for current in (12e-6, 2.5e-6):
        with pytest.raises(ota.SizingError):
            ota.copy_fingers(ota.role("p4"), 7, current)
    assert ota.finger_multiple(ota.role("p4"), 10e-6) == 7
    assert ota.finger_multiple(ota.role("m0"), 10e-6) == 30


def test_copies_have_the_finger_of_the_copied_device(sized):
    design, _, _, _ = sized
    for copy, target in ota.MIRRORS.items():
        size, copied = design.sizes[copy], design.sizes[target]
        assert (size.device, size.finger, size.l) == (copied.device, copied.finger, copied.l), copy
        per_finger = ota.role(target).current / copied.fingers
        assert size.fingers * per_finger == pytest.approx(ota.role(copy).current), copy
    # fingers of the auxiliary lines that the netlist draws
    for name, target, fingers in (("p3", "bauxp", 17), ("n3", "bauxn", 14), ("pcm0", "bauxn", 4),
                                  ("bauxpc", "p4", 2), ("bauxnc", "n4", 1),
                                      ("bnx", "bref", design.sizes["m0"].fingers // 30)):
        assert design.sizes[name].finger == design.sizes[target].finger, name
        assert design.sizes[name].fingers == fingers, name


def test_roles_that_the_netlist_reads():
    bias = {entry.name: entry.count for entry in ota.ROLES if entry.block == "bias"}
    assert bias == {"bref": 1, "brefc": 1, "bcas0": 1, "bn3": 1, "bn3c": 1, "bnx": 2, "bnxc": 2, "bp3": 1,
                    "bp3c": 1, "bauxp": 1, "bauxpc": 1, "bpx": 4, "bpxc": 4, "bauxn": 1, "bauxnc": 1,
                    "bcas": 1, "bcasp": 1, "br6": 1, "br5": 1, "bst": 1}
    names = {entry.name for entry in ota.ROLES}
    assert {"p0c", "pcm0c", "pcmr", "n0c", "ncm0c", "ncmr"} <= names
    assert not {"bn6", "bp6"} & names


# the sized amplifier

def test_committed_sizes_match_the_generator(sized):
    design, _, _, _ = sized
    assert toml_files.toml_differences(toml_files.SIZES.read_text(), toml_files.sizes_toml(design)) == []


def test_committed_predictions_match_the_generator(sized):
    _, predictions, _, _ = sized
    generated = toml_files.predictions_toml(list(predictions.values()))
    assert toml_files.toml_differences(toml_files.PREDICTIONS.read_text(), generated) == []


def test_sizes_hold_every_device_of_the_five_blocks(sized):
    data = toml_files.read_sizes()
    for entry in ota.ROLES:
        fields = data[entry.block][entry.name]
        assert fields["device"] in ("Nfet5v", "Pfet5v")
        assert fields["w"] >= 420 and fields["l"] >= 500 and fields["fingers"] >= 1
        assert fields["multiplier"] == 1 and fields["w"] % 5 == 0
    for block in ("cmfb", "aux_p", "aux_n"):
        assert any(fields["device"] == "MimM3" for fields in data[block].values())
    assert any(fields["device"] == "ResXhighPo" for fields in data["bias"].values())


def test_missing_block_in_sizes_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('[ota_core.m1]\ndevice = "Nfet5v"\n')
    with pytest.raises(ota.SizingError):
        toml_files.read_sizes(path)
    path.write_text("[ota_core.m1\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        toml_files.read_sizes(path)


def test_lengths_of_the_review(sized):
    design, _, _, _ = sized
    # M5 at 1 um or more so that the halved-length fault still builds, and M1, M3, M6 for flicker
    for name in ("m1", "m3", "m5", "m6"):
        assert design.sizes[name].l >= 1.0


def test_binding_rows_at_every_corner(sized):
    _, predictions, _, _ = sized
    for name in limits.BINDING:
        for prediction in predictions.values():
            assert not limits.fails(prediction, name), (prediction.corner, name, prediction.figures[name])


def test_binding_rows_at_every_crossing(sized):
    _, _, _, crossed = sized
    for prediction in crossed:
        for name in limits.BINDING:
            assert not limits.fails(prediction, name), (prediction.corner, name, prediction.figures[name])
        assert prediction.figures["tail_margin_v"] > 0, prediction.corner


def test_tail_margin_shared_at_the_split_corner(sized):
    # bcas0 puts the M0 drain at the middle of the tail's margin where it is least, and elsewhere both
    # devices keep some of it
    _, predictions, _, crossed = sized
    split = predictions[operating_point.SPLIT_CORNER].figures
    assert split["m0_margin_v"] == pytest.approx(split["tail_margin_v"] / 2, abs=0.005), split
    for prediction in list(predictions.values()) + crossed:
        figures = prediction.figures
        assert figures["m0_margin_v"] > 0 and figures["m0c_margin_v"] > 0, prediction.corner
        assert figures["m0_margin_v"] + figures["m0c_margin_v"] == pytest.approx(figures["tail_margin_v"])


def test_shared_drain_and_tail_margins():
    assert operating_point.shared_drain(0.5, 0.2, 0.1) == pytest.approx(0.3)
    margins = operating_point.tail_figures({"tail_node": 0.5, "m0_drain": 0.3, "m0_vdsat": 0.2, "m0c_vdsat": 0.15})
    assert margins == {"m0_margin_v": pytest.approx(0.1), "m0c_margin_v": pytest.approx(0.05),
                       "tail_margin_v": pytest.approx(0.15)}
    # just past: a drain 60 mV higher leaves the cascode under its saturation voltage
    assert operating_point.tail_figures({"tail_node": 0.5, "m0_drain": 0.36, "m0_vdsat": 0.2,
                             "m0c_vdsat": 0.15})["m0c_margin_v"] < 0


def test_bias_lines_leave_the_headroom_at_tt(sized):
    # bcas, bcasp, bp3c and br5 are sized so that the tighter device of each pair sits HEADROOM above
    # its saturation voltage at tt, in the operating point that the bias deck gives
    _, _, points, _ = sized
    point = points["tt"]
    nodes, small = point.nodes, point.small
    vdd = nodes["vdd"]
    margins = {"m3": vdd - nodes["f"] - small["m3"].vdsat, "m6": nodes["s5"] - small["m6"].vdsat,
               "p3": vdd - nodes["pf"] - small["p3"].vdsat, "n6": vdd - nodes["ns"] - small["n6"].vdsat,
               "p6": nodes["ps"] - small["p6"].vdsat, "n3": nodes["nf"] - small["n3"].vdsat}
    for group in (("m3",), ("m6",), ("p3", "n6"), ("p6", "n3")):
        least = min(margins[name] for name in group)
        assert least == pytest.approx(operating_point.HEADROOM, abs=0.005), (group, margins)


def test_bias_width_search_meets_its_voltage_and_refuses_an_unreachable_one(sized, tmp_path):
    design, _, _, _ = sized
    corner = kit.corner("tt")
    target = 1.3
    size = operating_point.widths_for(design, corner, {"bcas": (target, target, 0.0)}, tmp_path)["bcas"]
    found = devices.small_signal(corner, devices.Bias(size.device, size.finger, size.l,
                                                      ota.role("bcas").current / size.fingers, target), tmp_path)
    assert found.vgs == pytest.approx(target, abs=0.003)
    with pytest.raises(ota.SizingError):
        operating_point.widths_for(design, corner, {"bcas": (0.2, 0.2, 0.0)}, tmp_path)


def test_start_up_device_is_off(sized):
    _, predictions, _, crossed = sized
    for prediction in list(predictions.values()) + crossed:
        assert prediction.figures["bst_vgs_v"] < 0, prediction.corner
        assert prediction.figures["bst_current_na"] < 1.0, prediction.corner


def test_copies_sit_near_the_drain_of_their_reference(sized):
    # before the cascoded lines the copies sat 1.0 to 1.2 V from their diode and carried 9 to 11 % less
    _, predictions, _, crossed = sized
    for prediction in list(predictions.values()) + crossed:
        assert prediction.figures["copy_drain_mv"] <= 50, prediction.corner


@pytest.mark.parametrize("largest", ["p6", "n3"])
def test_copy_drain_takes_the_largest_offset_in_both_orders(largest):
    nodes = {"pf": 2.95, "ns": 2.96, "ps": 0.36 if largest == "p6" else 0.34,
             "nf": 0.34 if largest == "p6" else 0.36}
    point = operating_point.Point(corner=kit.corner("tt"), currents={}, small={}, nodes=nodes)
    mirrors = {"auxp_drain": 2.955, "auxn_drain": 0.32}
    assert operating_point.copy_drain_figure(point, mirrors) == pytest.approx(0.04)


def test_no_growing_mode_at_unity_feedback(sized):
    _, predictions, _, crossed = sized
    for prediction in list(predictions.values()) + crossed:
        assert prediction.figures["growth_per_us"] == 0, prediction.corner


def test_common_mode_loops_at_every_corner_and_crossing(sized):
    # the three common-mode loops of the second review's case S2, each with every other loop closed
    _, predictions, _, crossed = sized
    for prediction in list(predictions.values()) + crossed:
        figures = prediction.figures
        for name in common_mode.CM_LOOPS:
            assert figures[f"cm_{name}_pm_deg"] >= common_mode.CM_MARGIN, (prediction.corner, name)
            assert figures[f"cm_{name}_gain_db"] >= common_mode.CM_GAIN, (prediction.corner, name)
        assert figures["cm_growth_per_us"] == 0, prediction.corner


def test_weakest_crossing_in_both_orders():
    low, high = (30e6, 48.0, 100.0), (20e6, 70.0, 120.0)
    assert common_mode.weakest([low, high]) == common_mode.weakest([high, low]) == low
    for bad in ([], [low, (20e6, float("nan"), 1.0)], [(20e6, None, 1.0)]):
        with pytest.raises(ota.SizingError):
            common_mode.weakest(bad)


def test_both_ladders_inside_10_ua(sized):
    _, predictions, _, crossed = sized
    for prediction in list(predictions.values()) + crossed:
        assert prediction.figures["ladder_ua"] <= 10.0, prediction.corner


def test_cmfb_switches_settle_cs_in_one_phase(sized):
    # 0.1 % of a step in the 48 ns of a phase asks for a time constant of 6.9 ns or less
    _, predictions, _, crossed = sized
    for prediction in list(predictions.values()) + crossed:
        assert prediction.figures["switch_tau_ns"] <= common_mode.PHASE / math.log(1000) * 1e9, prediction.corner


def test_m3_current_above_the_tail_at_every_corner(sized):
    _, predictions, _, _ = sized
    for prediction in predictions.values():
        assert prediction.figures["m3_to_tail"] >= limits.M3_TO_TAIL, prediction.corner


def test_compensation_share_at_every_corner(sized):
    _, predictions, _, _ = sized
    for prediction in predictions.values():
        for name in ("share_p", "share_n"):
            assert prediction.figures[name] >= limits.COMPENSATION_SHARE, (prediction.corner, name)


def test_noise_with_flicker_at_slow_hot(sized):
    _, predictions, _, _ = sized
    assert predictions["slow_hot"].figures["noise_nv"] <= limits.NOISE_SLOW_HOT
    assert predictions["slow_hot"].figures["flicker_share"] > 0.2


def test_window_inside_at_every_corner(sized):
    _, predictions, _, _ = sized
    for prediction in predictions.values():
        for name in ("w4_p_position", "w4_n_position"):
            assert 0 < prediction.figures[name] < 1, (prediction.corner, name)


def test_doublet_sits_near_w4(sized):
    # two ways to the same place: the probe of the aux loop, and the regulated-cascode model
    _, predictions, _, _ = sized
    figures = predictions["tt"].figures
    for name in ("p", "n"):
        assert devices.within(figures[f"doublet_{name}_zero_mhz"], figures[f"w4_{name}_mhz"], 0.25), name
        assert figures[f"doublet_{name}_zero_mhz"] != figures[f"doublet_{name}_pole_mhz"]


def test_faults_move_the_right_way(sized, capsys):
    _, predictions, _, _ = sized
    for prediction in predictions.values():
        figures = prediction.figures
        assert figures["fault_l5_gain_db"] < figures["gain_db"]
        assert figures["fault_p_w4_mhz"] > figures["w4_p_mhz"]
        assert figures["fault_n_w4_mhz"] > figures["w4_n_mhz"]
        print(f"{prediction.corner}: gain with L5 halved {figures['fault_l5_gain_db']:.1f} dB, "
              f"aux_p w4 without compensation {figures['fault_p_w4_mhz']:.0f} MHz")


def falls_through_one(loop):
    magnitude = np.abs(loop)
    return int(np.count_nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1)))


def test_fault_main_margin_refused_where_a_dense_sweep_falls_twice(sized):
    design, predictions, points, _ = sized
    point = points["tt"]
    figures = predictions["tt"].figures
    network = small_signal.with_unity_feedback_load(small_signal.half_circuit(design, point, aux_p_compensation=False),
                                                    point)
    falls = falls_through_one(-network.solve(log_grid(10.0, 1e11, 400), "in", "out"))
    if falls > 1:
        assert math.isnan(figures["fault_p_pm_deg"])
        assert "more than once" in figures["fault_p_pm_note"]
    else:
        assert falls == 1 and math.isfinite(figures["fault_p_pm_deg"])


# loop and window benches on the schematic with the aux_p compensation removed, at tt, 100 points a decade
FAULTED_BENCH = {"pm_deg": 84.3, "peak": 0.51, "peak_mhz": 813.0, "aux_p_pm_deg": 12.1}


def test_faulted_loops_without_junctions_against_the_schematic_bench(sized, tmp_path, monkeypatch):
    # the schematic netlists write no drain or source geometry; with none in the devices of the sizing
    # either, its faulted loops must read as the benches read them
    design, _, _, _ = sized
    monkeypatch.setattr(devices, "diffusion", lambda w, nf=1: dict.fromkeys(("ad", "as", "pd", "ps"), 0.0))
    corner = kit.corner("tt")
    first = operating_point.operating(design, corner, folder=tmp_path)
    mirrors = operating_point.mirrors_at(design, corner, first, tmp_path)
    point = operating_point.operating(design, corner, mirrors, folder=tmp_path, start=first)
    fault = {"aux_p_compensation": False}
    assert small_signal.loop_figures(design, point, **fault)["pm_deg"] == \
        pytest.approx(FAULTED_BENCH["pm_deg"], abs=0.5)
    assert small_signal.window_figures(design, point, **fault)["aux_p_pm_deg"] == \
        pytest.approx(FAULTED_BENCH["aux_p_pm_deg"], abs=1.0)
    network = small_signal.with_unity_feedback_load(small_signal.half_circuit(design, point, **fault), point)
    frequencies = log_grid(3e8, 3e9, 200)
    magnitude = np.abs(network.solve(frequencies, "in", "out"))
    assert magnitude.max() == pytest.approx(FAULTED_BENCH["peak"], rel=0.05)
    assert frequencies[magnitude.argmax()] / 1e6 == pytest.approx(FAULTED_BENCH["peak_mhz"], rel=0.05)


def test_fault_text_names_a_refused_margin():
    sound = dict(fault_l5_gain_db=110.0, fault_p_settle_ns=24.0, fault_n_settle_ns=21.0, fault_p_position=0.9,
                 fault_n_position=0.8, fault_p_pm_deg=84.6, fault_n_pm_deg=81.5)
    predictions = [fake("tt", **{**sound, "fault_p_pm_deg": math.nan}), fake("slow_hot", **sound)]
    lines = report_faults.faults_text(predictions)
    assert "phase_margin at tt" in lines[1] and "slow_hot" not in lines[1]
    assert "more than once at tt," in lines[1]
    assert "no row is predicted to fail" in lines[2]


# second figures by hand at tt

def test_gain_against_the_hand_formula(sized):
    _, predictions, points, _ = sized
    small = points["tt"].small

    def parallel(a, b):
        return a * b / (a + b)

    def cascode(device, below):
        return (small[device].gm + small[device].gmb) / small[device].gds * below

    # each auxiliary amplifier is a folded cascode, B0 = gm of its pair times its output resistance
    aux_p = small["p1"].gm * parallel(cascode("p4", 1 / (small["p1"].gds + small["p3"].gds)),
                                      cascode("p5", 1 / (small["p6"].gds + small["p6c"].gds)))
    aux_n = small["n1"].gm * parallel(cascode("n4", 1 / (small["n1"].gds + small["n3"].gds)),
                                      cascode("n5", 1 / (small["n6"].gds + small["n6c"].gds)))
    upper = (small["m4"].gm * (1 + aux_p) + small["m4"].gmb) / small["m4"].gds / (small["m1"].gds + small["m3"].gds)
    lower = (small["m5"].gm * (1 + aux_n) + small["m5"].gmb) / small["m5"].gds / small["m6"].gds
    hand = small["m1"].gm * parallel(upper, lower)
    gain = 10 ** (predictions["tt"].figures["gain_db"] / 20)
    assert devices.within(gain, hand, 0.25) or pytest.fail(f"gain {gain:.4g} against {hand:.4g} by hand")


def test_ugf_against_the_hand_formula(sized):
    _, predictions, points, _ = sized
    small = points["tt"].small
    load = small_signal.LOAD + ota.SENSE + small["m1"].cgg + small["m4"].cdb + small["m5"].cdb
    hand = small["m1"].gm / (2 * math.pi * load) / 1e6
    assert devices.within(predictions["tt"].figures["ugf_mhz"], hand, 0.25)


def test_slew_against_the_hand_figure(sized):
    _, predictions, _, _ = sized
    hand = ota.TAIL / 2 / (small_signal.LOAD + ota.SENSE + 0.3e-12) / 1e6
    assert devices.within(predictions["tt"].figures["slew_v_us"], hand, 0.25)


def test_phase_margin_against_the_folding_node_pole(sized):
    # one non-dominant pole at the folding node; the boost only moves it higher, so the model may
    # sit a few degrees above, and a sign or factor-of-2 slip in the pole moves it by 10 or more
    figures = sized[1]["tt"].figures
    hand = 90 - math.degrees(math.atan(figures["ugf_mhz"] / figures["w6_p_mhz"]))
    assert hand - 3 <= figures["pm_deg"] <= hand + 10, (figures["pm_deg"], hand)


def test_phase_margin_lag_of_the_input_pair_against_ngspice(sized, tmp_path):
    # one finger of M1 at its operating point, gate driven and drain held: ngspice's phase of the drain
    # current at the UGF against the sizing's capacitance matrix. The margin with M1 made reciprocal
    # must rise by the lag that the reciprocal gate-drain capacitance misses
    design, predictions, points, _ = sized
    point = points["tt"]
    figures = predictions["tt"].figures
    size = design.sizes["m1"]
    corner = kit.corner("tt")
    tail, fold = point.nodes["tail"], point.nodes["f"]
    deck = "\n".join([
        "* input device at its operating point",
        kit.header(corner).rstrip(),
        f"vsource s 0 {tail:.6f}",
        f"vdrain d 0 {fold:.6f}",
        f"vgate g 0 dc {tail + point.small['m1'].vgs:.6f} ac 1",
        devices.instance("m1", size.device, "d", "g", "s", "0", size.finger, size.l, 1),
        ".control",
        f"ac lin 1 {figures['ugf_mhz'] * 1e6:.6g} {figures['ugf_mhz'] * 1e6:.6g}",
        "let lag_deg = -180 / pi * ph(-i(vdrain))",
        "print lag_deg",
        ".endc",
        ".end",
        "",
    ])
    measured = kit.figures(kit.run(deck, tmp_path, "lag"), ["lag_deg"])["lag_deg"]
    assert measured == pytest.approx(figures["m1_lag_deg"], abs=0.3)
    missed = measured - figures["m1_lag_reciprocal_deg"]
    assert missed > 1.5, (measured, figures["m1_lag_reciprocal_deg"])
    assert figures["pm_reciprocal_m1_deg"] - figures["pm_deg"] == pytest.approx(missed, abs=0.5)


@pytest.mark.parametrize("name", ["p", "n"])
def test_sense_halves_drain_into_equal_diodes(sized, name, tmp_path):
    # the four-device sense pair at tt with every gate on the reference: each half drains into its own
    # diode and they carry one current; with the reference half on a rail they part by several percent
    design, _, points, _ = sized
    corner = kit.corner("tt")
    sizes = design.sizes
    if name == "p":
        pair, diodes, level, rail, bulk = "pcm1", ("pcmd", "pcmr"), points["tt"].nodes["f"], "vdd", "0"
        tail = f"itail common 0 {ota.role('pcm0').current:g}"
    else:
        pair, diodes, level, rail, bulk = "ncm1", ("ncmd", "ncmr"), points["tt"].nodes["s5"], "0", "vdd"
        tail = f"itail vdd common {ota.role('ncm0').current:g}"

    def instances(label, size, drain, gate, source, body):
        return [devices.instance(f"{label}_{finger}", size.device, drain, gate, source, body, size.finger, size.l, 1)
                for finger in range(size.fingers)]

    def deck(railed):
        lines = ["* common-mode sense pair", kit.header(corner).rstrip(), f"vsupply vdd 0 {corner.vdd}",
                 f"vlevel level 0 {level:.6f}", tail]
        for half, diode in zip(("sense", "reference"), diodes):
            for index in range(2):
                lines += instances(f"{half}{index}", sizes[pair], f"{half}_drain", "level", "common", bulk)
            if half == "reference" and railed:
                lines.append(f"vmeter{half} {half}_drain {rail} 0")
            else:
                lines.append(f"vmeter{half} {half}_drain {half}_diode 0")
                lines += instances(f"{half}diode", sizes[diode], f"{half}_diode", f"{half}_diode", rail,
                                   "vdd" if rail == "vdd" else "0")
        lines += [".control", "op", "let share = i(vmetersense) / i(vmeterreference)", "print share",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    balanced = kit.figures(kit.run(deck(False), tmp_path, "balanced"), ["share"])["share"]
    assert balanced == pytest.approx(1.0, abs=0.005)
    railed = kit.figures(kit.run(deck(True), tmp_path, "railed"), ["share"])["share"]
    assert abs(railed - 1.0) > 0.02, railed


@pytest.mark.parametrize("name", ["p", "n"])
def test_sense_stage_against_ngspice(sized, name, tmp_path):
    # every gate of the pair on the sensed node's level: the margin of a reference device, and the current of
    # the mirror against that of the sense diode with the mirror's drain where the controlled devices' diode
    # holds it
    design, predictions, points, _ = sized
    corner = kit.corner("tt")
    point = points["tt"]
    figures = predictions["tt"].figures
    cm = common_mode.cm_operating(design, point, tmp_path)
    pair, diode, mirror, _ = common_mode.SENSE_STAGES[name]
    sizes = design.sizes
    if name == "p":
        level, rail, reference, control = point.nodes["f"], "vdd", "pcmr", cm["pcmn"].vgs
        tail = f"itail common 0 {ota.role('pcm0').current:g}"
    else:
        level, rail, reference, control = point.nodes["s5"], "0", "ncmr", corner.vdd - cm["ncmp"].vgs
        tail = f"itail vdd common {ota.role('ncm0').current:g}"
    bulk = "0" if sizes[pair].device == "nfet" else "vdd"

    def instances(label, size, drain, gate, source, body):
        return [devices.instance(f"{label}_{finger}", size.device, drain, gate, source, body, size.finger, size.l, 1)
                for finger in range(size.fingers)]

    lines = ["* common-mode sense stage", kit.header(corner).rstrip(), f"vsupply vdd 0 {corner.vdd}",
             f"vlevel level 0 {level:.6f}", f"vcontrol control 0 {control:.6f}", tail]
    for half, load in (("sense", diode), ("reference", reference)):
        for index in range(2):
            lines += instances(f"{half}{index}", sizes[pair], f"{half}_drain", "level", "common", bulk)
        lines.append(f"vmeter{half} {half}_drain {half}_diode 0")
        lines += instances(f"{half}diode", sizes[load], f"{half}_diode", f"{half}_diode", rail, rail)
    lines.append("vmetermirror control mirror_drain 0")
    lines += instances("mirror", sizes[mirror], "mirror_drain", "sense_diode", rail, rail)
    device = sizes[pair].device
    lines += [".control", "op",
              f"let margin_mv = 1e3 * (abs({devices.probe('reference0_0', device, 'vds')}) - "
              f"abs({devices.probe('reference0_0', device, 'vdsat')}))",
              "let copy = abs(i(vmetermirror) / i(vmetersense)) - 1", "print margin_mv copy", ".endc", ".end", ""]
    measured = kit.figures(kit.run("\n".join(lines), tmp_path, "sense"), ["margin_mv", "copy"])
    assert measured["margin_mv"] == pytest.approx(figures[f"sense_{name}_margin_mv"], abs=10.0), measured
    assert devices.within(figures[f"sense_{name}_copy_error"], measured["copy"]), measured


def test_sense_pairs_hold_the_saturation_goal(sized):
    _, predictions, _, crossed = sized
    for prediction in list(predictions.values()) + crossed:
        for name in common_mode.SENSE_STAGES:
            assert prediction.figures[f"sense_{name}_margin_mv"] >= limits.SATURATION_MV, (prediction.corner, name)


def test_settling_against_the_hand_figure(sized):
    # one pole at beta gm1 / C, slewing at half the tail current until the linear rate falls to it
    _, predictions, points, _ = sized
    small = points["tt"].small
    load = small_signal.LOAD + ota.SENSE + small_signal.FEEDBACK * small_signal.BETA + small["m4"].cdb + small["m5"].cdb
    tau = load / (small_signal.BETA * small["m1"].gm)
    slew = ota.TAIL / 2 / load
    final = small_signal.STEP / 2
    start = min(final, slew * tau)
    hand = ((final - start) / slew + tau * math.log(start / (final * small_signal.ACCURACY))) * 1e9
    figures = predictions["tt"].figures
    assert devices.within(figures["settle_ns"], hand, 0.25), (figures["settle_ns"], hand)
    assert devices.within(figures["beta_w5_mhz"], 1 / (2 * math.pi * tau) / 1e6, 0.25)


@pytest.mark.parametrize("name, pair, cascode, below", [("p", "p1", "m4", ("m1", "m3")),
                                                        ("n", "n1", "m5", ("m6",))])
def test_window_against_the_hand_figures(sized, name, pair, cascode, below):
    # w4: the aux pair's gm into its output node, times the cascode's follower gain to the sensed node;
    # w6: gm of the cascode over the capacitance of the node it senses
    design, predictions, points, _ = sized
    small = points["tt"].small
    figures = predictions["tt"].figures
    fold = {"p": ("p4", "p5"), "n": ("n4", "n5")}[name]
    follower = small[cascode].gm / (small[cascode].gm + small[cascode].gmb + small[cascode].gds +
                                    sum(small[device].gds for device in below))
    node = design.compensation[f"aux_{name}"] + small[cascode].cgg + \
        sum(small[device].cdb + small[device].cgd for device in fold)
    w4 = follower * small[pair].gm / (2 * math.pi * node) / 1e6
    assert devices.within(figures[f"w4_{name}_mhz"], w4, 0.25), (figures[f"w4_{name}_mhz"], w4)
    assert devices.within(figures[f"share_{name}"], design.compensation[f"aux_{name}"] / node, 0.25)
    sensed = small[cascode].cgs + small[cascode].csb + small[pair].cgg + \
        sum(small[device].cdb + small[device].cgd for device in below)
    w6 = small[cascode].gm / (2 * math.pi * sensed) / 1e6
    assert devices.within(figures[f"w6_{name}_mhz"], w6, 0.25), (figures[f"w6_{name}_mhz"], w6)


@pytest.mark.parametrize("name, sense, diode, mirror, controlled, cascode, below",
                         [("p", "pcm1", "pcmd", "pcmm", "p6c", "m4", ("m1", "m3")),
                          ("n", "ncm1", "ncmd", "ncmm", "n6c", "m5", ("m6",))])
def test_auxiliary_common_mode_loop_against_the_hand_figure(sized, name, sense, diode, mirror, controlled,
                                                           cascode, below, tmp_path):
    # two sense devices on the sensed nodes give gm of one device per volt of common mode, the
    # mirror copies it into the diode of the controlled devices, whose current charges the
    # aux output node, and the main cascode follows it back to the sensed node
    design, predictions, points, _ = sized
    small = points["tt"].small
    cm = common_mode.cm_operating(design, points["tt"], tmp_path)
    diode_of = {"p": "pcmn", "n": "ncmp"}[name]
    fold = {"p": ("p4", "p5"), "n": ("n4", "n5")}[name]
    follower = small[cascode].gm / (small[cascode].gm + small[cascode].gmb + small[cascode].gds +
                                    sum(small[device].gds for device in below))
    node = design.compensation[f"aux_{name}"] + small[cascode].cgg + \
        sum(small[device].cdb + small[device].cgd for device in fold)
    transconductance = cm[sense].gm * cm[mirror].gm / cm[diode].gm * small[controlled].gm / cm[diode_of].gm
    hand = transconductance * follower / (2 * math.pi * node) / 1e6
    figure = predictions["tt"].figures[f"cm_{name}_ugf_mhz"]
    assert devices.within(figure, hand, 0.25), (figure, hand)


def test_main_common_mode_loop_against_the_hand_figure(sized):
    # Cc divides the output common mode onto the M6 gates, and M6 drives the outputs' load, the
    # feedback network and the part of Cc that the divider leaves
    _, predictions, points, _ = sized
    small = points["tt"].small
    divider = ota.SENSE / (ota.SENSE + small["m6"].cgg)
    sampling = small_signal.FEEDBACK * (1 - small_signal.BETA) / small_signal.BETA
    load = small_signal.LOAD + small_signal.FEEDBACK * sampling / (small_signal.FEEDBACK + sampling) + \
        ota.SENSE * (1 - divider)
    hand = small["m6"].gm * divider / (2 * math.pi * load) / 1e6
    figure = predictions["tt"].figures["cm_main_ugf_mhz"]
    assert devices.within(figure, hand, 0.25), (figure, hand)


def test_swing_against_the_saturation_voltages(sized):
    # both sides of a differential output, each from vdd less the four saturation voltages of its
    # stack; the model also keeps the bias headroom of f and s5, so it may only be lower. The swing of
    # the specification, within 6 dB of the gain, comes earlier but not by a factor of 2
    _, predictions, points, _ = sized
    small = points["tt"].small
    hand = 2 * (points["tt"].nodes["vdd"] - sum(small[name].vdsat for name in ("m3", "m4", "m5", "m6")))
    figures = predictions["tt"].figures
    assert 0.75 * hand <= figures["vpp_vdsat_v"] <= hand, (figures["vpp_vdsat_v"], hand)
    assert 0.7 * figures["vpp_vdsat_v"] <= figures["vpp_diff_v"] <= 1.1 * figures["vpp_vdsat_v"], figures


def test_supply_current_counts_every_branch_from_vdd(sized):
    # M3 of both sides, aux_p 170 uA and its common-mode stage 30 uA, aux_n 140 uA and its 15 uA,
    # ibias 10 uA, bn3 20 uA, two bnx 20 uA, four bpx 40 uA, and both ladders
    currents = {entry.name: entry.current for entry in ota.ROLES if entry.current > 0}
    nominal = operating_point.Point(corner=kit.corner("tt"), currents=currents, small={}, nodes={})
    assert forecast.supply_current(None, None, nominal, 3e-6) == pytest.approx(1285e-6 + 6e-6)
    _, predictions, points, _ = sized
    figures = predictions["tt"].figures
    hand = 2 * points["tt"].currents["m3"] + 445e-6 + figures["ladder_ua"] * 1e-6
    assert figures["idd_ma"] == pytest.approx(hand * 1e3, rel=1e-3)


def test_supply_current_against_the_budget_of_the_plan(sized):
    # the plan's budget: 2 x 400 uA of M3, 190 uA aux_p, 130 uA aux_n, 150 uA bias and ladder
    hand = (2 * 400 + 190 + 130 + 150) * 1e-3
    assert devices.within(sized[1]["tt"].figures["idd_ma"], hand, 0.25)


def test_mirror_ratio_against_the_finger_count(sized):
    design, predictions, _, _ = sized
    hand = (design.sizes["m3"].fingers / design.sizes["bp3"].fingers * 20e-6) / \
        (design.sizes["m0"].fingers / design.sizes["bref"].fingers * 10e-6)
    assert predictions["tt"].figures["m3_to_tail"] == pytest.approx(hand, rel=0.05)


def test_scaled_fingers_against_the_table(sized):
    design, _, points, _ = sized
    size = design.sizes["m1"]
    small = points["tt"].small["m1"]
    point = devices.at("nfet", "tt", size.l, 1.0, id_w=small.id / size.w)
    assert devices.within(small.gm / small.id, point.gm_id, 0.15)


def test_offset_against_the_hand_formula(sized):
    design, predictions, points, _ = sized
    size = design.sizes["m1"]
    alone = math.sqrt(2) * 8.2 / math.sqrt(size.w * size.l)
    figure = predictions["tt"].figures["offset_mv"]
    assert alone < figure < 2 * alone


@pytest.mark.parametrize("name", ["m6", "m3"])
def test_current_source_noise_against_ngspice(sized, name, tmp_path):
    # the sizing's own figure of the device, against .noise of one finger scaled to the whole device
    design, _, points, _ = sized
    point = points["tt"]
    size = design.sizes[name]
    vds = min(max(point.small[name].vdsat + operating_point.HEADROOM, 0.4), 1.0)
    thermal, flicker = devices.table_noise(size.device, "tt", size.w, size.l, point.currents[name], vds)
    finger = operating_point._bias(design, name, point.currents[name], vds)
    measured = direct_noise(finger, tmp_path) / (size.fingers * size.multiplier)
    assert devices.within(thermal + flicker, measured), (thermal + flicker, measured)


# the network with whole capacitance matrices

SMALL = devices.Small(vgs=1.0, vth=0.7, vdsat=0.2, id=1e-4, gm=1e-3, gds=1e-5, gmb=2e-4, cgg=70e-15, cgs=50e-15,
                      cgd=10e-15, cdb=20e-15, csb=5e-15)


def test_circuit_with_a_reciprocal_matrix_matches_the_two_terminal_network():
    frequencies = [1e6, 1e8, 1e9]
    plain, circuit = Network(), small_signal.Circuit()
    plain.mos("d", "g", "s", "0", SMALL)
    circuit.mos("d", "g", "s", "0", small_signal.reciprocal(SMALL))
    for network in (plain, circuit):
        network.conductance("s", "0", 1e-3)
        network.capacitance("d", "0", 100e-15)
    assert np.allclose(plain.solve(frequencies, "g", "d"), circuit.solve(frequencies, "g", "d"))
    for node in ("d", "s"):
        assert circuit.capacitance_at(node) == pytest.approx(plain.capacitance_at(node))


def test_drain_that_follows_the_gate_lags_the_current():
    # a drain charge of -100 fF per gate volt gives a drain current gm - j w 100 fF
    coupling = 100e-15
    matrix = np.zeros((4, 4))
    matrix[1, 0], matrix[1, 1], matrix[3, 0], matrix[3, 1] = -coupling, coupling, coupling, -coupling
    device = replace(SMALL, gds=0.0, gmb=0.0, matrix=tuple(matrix.ravel()))
    circuit = small_signal.Circuit()
    circuit.mos("d", "g", "0", "0", device)
    circuit.conductance("d", "0", 1e3)
    frequency = 1e9
    current = -1e3 * circuit.solve([frequency], "g", "d")[0]
    lag = math.degrees(math.atan(2 * math.pi * frequency * coupling / SMALL.gm))
    assert -math.degrees(np.angle(current)) == pytest.approx(lag, abs=0.01)


def test_circuit_refuses_a_device_without_its_matrix_and_a_garbled_value():
    with pytest.raises(ota.SizingError):
        small_signal.Circuit().mos("d", "g", "0", "0", SMALL)
    with pytest.raises(NetworkError):
        small_signal.Circuit().transcapacitance("d", "g", float("nan"))


# picks inside the model, each with unequal values in both orders

def test_lowest_in_both_orders():
    assert small_signal.lowest(700.0, 900.0) == small_signal.lowest(900.0, 700.0) == 700.0
    with pytest.raises(ota.SizingError):
        small_signal.lowest(700.0, float("nan"))


def test_nearest_on_a_log_scale_in_both_orders():
    assert small_signal.nearest([1e6, 3e8, 1e9], 2.5e8) == 3e8
    assert small_signal.nearest([1e9, 3e8, 1e6], 2.5e8) == 3e8
    # 9e8 is nearer than 1e8 to 4e8 on a log scale, though further on a linear one
    assert small_signal.nearest([1e8, 9e8], 4e8) == small_signal.nearest([9e8, 1e8], 4e8) == 9e8
    with pytest.raises(ota.SizingError):
        small_signal.nearest([], 1.0)


def test_compensation_takes_the_larger_of_window_and_share():
    floor = limits.SHARE_TARGET / (1 - limits.SHARE_TARGET) * 100e-15
    assert forecast.compensation_for(50e-15, 100e-15) == pytest.approx(floor)
    assert forecast.compensation_for(500e-15, 100e-15) == pytest.approx(500e-15)
    with pytest.raises(ota.SizingError):
        forecast.compensation_for(float("nan"), 100e-15)


SHIFTS = [0.0, 0.1, 0.2, 0.3, 0.4]


def test_six_db_swing_interpolates_in_db():
    # the mean gain falls by a factor of sqrt(2) per step, so it reaches one half exactly at the third step
    gains = [1000.0 * 0.5 ** (index / 2) for index in range(5)]
    assert large_signal.six_db_swing(SHIFTS, gains, gains) == pytest.approx(4 * 0.2)


def test_six_db_swing_just_inside_and_just_past():
    inside = [100.0, 90.0, 50.001, 40.0, 30.0]
    past = [100.0, 90.0, 49.999, 40.0, 30.0]
    assert 4 * 0.2 < large_signal.six_db_swing(SHIFTS, inside, inside) < 4 * 0.3
    assert 4 * 0.1 < large_signal.six_db_swing(SHIFTS, past, past) <= 4 * 0.2


def test_six_db_swing_takes_the_harmonic_mean_of_the_sides_in_both_orders():
    # a side at under a third of its gain beside a whole one falls past 6 dB, although the plain
    # average (59.5 of 90) would not; a collapsed side takes the whole gain
    third = [90.0, 90.0, 29.0, 29.0, 29.0]
    kept = [90.0] * 5
    assert large_signal.six_db_swing(SHIFTS, third, kept) == large_signal.six_db_swing(SHIFTS, kept, third)
    assert 4 * 0.1 < large_signal.six_db_swing(SHIFTS, third, kept) < 4 * 0.2
    collapsed = [100.0, 100.0, 0.0, 0.0, 0.0]
    whole = [100.0] * 5
    assert large_signal.six_db_swing(SHIFTS, collapsed, whole) == large_signal.six_db_swing(SHIFTS, whole, collapsed)
    assert large_signal.six_db_swing(SHIFTS, collapsed, whole) == pytest.approx(4 * 0.1)


def test_six_db_swing_takes_the_first_fall():
    dip = [100.0, 40.0, 80.0, 30.0, 20.0]
    assert large_signal.six_db_swing(SHIFTS, dip, dip) < 4 * 0.1


@pytest.mark.parametrize("shifts, upper, lower", [
    (SHIFTS, [100.0, 90.0, 80.0, 70.0, 60.0], [100.0, 90.0, 80.0, 70.0, 60.0]),
    (SHIFTS, [100.0, float("nan"), 10.0, 1.0, 0.0], [100.0] * 5),
    (SHIFTS, [100.0, -1.0, 10.0, 1.0, 0.0], [100.0] * 5),
    (SHIFTS, [0.0] * 5, [0.0] * 5),
    (SHIFTS[:4], [100.0] * 5, [100.0] * 5),
    ([0.1, 0.2], [100.0, 10.0], [100.0, 10.0]),
])
def test_six_db_swing_refuses_an_undecided_or_garbled_scan(shifts, upper, lower):
    with pytest.raises(ota.SizingError):
        large_signal.six_db_swing(shifts, upper, lower)


# the upper side binds in the first case, the lower side in the second
@pytest.mark.parametrize("f, s5, expected", [(2.9, 0.3, 4 * (2.7 - 1.65)), (3.0, 0.5, 4 * (1.65 - 0.7))])
def test_swing_takes_the_tighter_side(f, s5, expected):
    class Device:
        vdsat = 0.2

    point = operating_point.Point(corner=kit.corner("tt"), currents={}, small={"m4": Device, "m5": Device},
                      nodes={"f": f, "s5": s5, "out": 1.65})
    assert large_signal.swing_figure(point) == pytest.approx(expected)


def test_switch_time_constant_against_a_transient(sized, tmp_path):
    # Cs charged through both gates by a 10 mV step, time to 63 % against the sizing's 2 Ron Cs
    design, predictions, _, _ = sized
    corner = kit.corner("tt")
    level = corner.vdd / 2
    plate = design.capacitors["refresh"]

    def gate(name, left, right):
        lines = []
        for device, control, bulk in (("sn", "vdd", "0"), ("sp", "0", "vdd")):
            size = design.sizes[device]
            lines += [devices.instance(f"{name}{device}{index}", size.device, left, control, right, bulk,
                                       size.finger, size.l, 1) for index in range(size.fingers)]
        return lines

    deck = "\n".join([
        "* refresh capacitor through two transmission gates",
        kit.header(corner).rstrip(),
        f"vsupply vdd 0 {corner.vdd}",
        f"vstep source 0 pwl(0 {level} 10p {level + 0.01})",
        f"vhold hold 0 {level}",
        *gate("a", "source", "top"),
        f"xcs top bottom {kit.MIM} w={plate.w} l={plate.l}",
        *gate("b", "bottom", "hold"),
        ".control",
        "tran 5p 5n 0 5p",
        "let across = v(top) - v(bottom)",
        "meas tran reach when across = 6.32e-3 rise = 1",
        "print reach",
        ".endc",
        ".end",
        "",
    ])
    reach = kit.figures(kit.run(deck, tmp_path, "switch"), ["reach"])["reach"]
    assert devices.within(predictions["tt"].figures["switch_tau_ns"], (reach - 5e-12) * 1e9)


def test_matched_devices_have_the_finger_counts_their_cells_need():
    # the pair and the two-row cells draw units of two fingers, and a copy of a matched device is a mirror's reference
    data = toml_files.read_sizes()
    blocks = {entry.name: entry.block for entry in ota.ROLES}
    need = {name: math.lcm(ota.PAIRS.get(name, 1), ota.MATCHED.get(name, 1)) for name in {*ota.PAIRS, *ota.MATCHED}}
    need.update({copy: 2 for copy, target in ota.MIRRORS.items() if target in ota.MATCHED})
    for name, multiple in need.items():
        fingers = data[blocks[name]][name]["fingers"]
        assert fingers % multiple == 0, f"{name}: {fingers} fingers, not a multiple of {multiple}"
