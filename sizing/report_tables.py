import math

from sizing import common_mode, forecast, kit, limits, operating_point, ota, regulated_cascode
from sizing.toml_files import CRATE_DEVICE, LADDERS, PASSIVES

# figures of the document

ROWS = (
    ("gain_db", "gain", "DC gain at unity feedback", "dB"),
    ("ugf_mhz", "ugf", "unity-gain frequency at unity feedback", "MHz"),
    ("pm_deg", "phase_margin", "phase margin at unity feedback", "deg"),
    ("settle_ns", "settling", "settling to 0.1 % of a 1 V step, beta = 0.5", "ns"),
    ("noise_nv", "noise", "input-referred noise at 1 MHz, flicker included", "nV/rtHz"),
    ("idd_ma", "supply_current", "supply current", "mA"),
    ("vpp_diff_v", "swing", "differential swing within 6 dB of the gain at zero output", "V"),
    ("offset_mv", "offset_sigma", "sigma of the input offset from threshold mismatch", "mV"),
)


def number(value, digits=3):
    if isinstance(value, float) and not math.isfinite(value):
        return "none"
    return f"{value:.{digits}g}"


def figure_table(predictions):
    names = [prediction.corner for prediction in predictions]
    lines = ["| Row | Figure | Limit | " + " | ".join(names) + " | Least margin |",
             "|---|---|---|" + "---|" * len(names) + "---|"]
    for key, row, about, unit in ROWS:
        sense, bound = limits.LIMITS[key]
        kind = "binding" if key in limits.BINDING else "stretch"
        corner, least = limits.worst(predictions, key)
        values = " | ".join(number(prediction.figures[key]) for prediction in predictions)
        verdict = "" if least >= 0 else ", fails"
        lines.append(f"| {row} ({kind}) | {about} | {sense} {bound:g} {unit} | {values} | "
                     f"{number(least)} {unit} at {corner}{verdict} |")
    corner, least = limits.worst(predictions, "gain_db", limits.STRETCH_GAIN)
    values = " | ".join(number(prediction.figures["gain_db"]) for prediction in predictions)
    sense, bound = limits.STRETCH_GAIN
    lines.append(f"| gain_stretch (stretch) | DC gain | {sense} {bound:g} dB | {values} | "
                 f"{number(least)} dB at {corner} |")
    return "\n".join(lines)


def corner_table(predictions, header, rows):
    """One row per figure, its text columns first and then its value at each corner."""
    names = [prediction.corner for prediction in predictions]
    lines = ["| " + " | ".join([*header, *names]) + " |", "|" + "---|" * (len(header) + len(names))]
    for key, *text in rows:
        values = " | ".join(number(prediction.figures[key]) for prediction in predictions)
        lines.append("| " + " | ".join(text) + f" | {values} |")
    return "\n".join(lines)


def window_table(predictions):
    rows = (
        ("beta_w5_mhz", "beta w5, closed-loop bandwidth at beta = 0.5", "MHz"),
        ("w4_p_mhz", "w4 of aux_p", "MHz"),
        ("w4_n_mhz", "w4 of aux_n", "MHz"),
        ("w6_p_mhz", "folding-node pole (M4)", "MHz"),
        ("w6_n_mhz", "pole at the M5 source", "MHz"),
        ("w6_mhz", "w6, the lower of the two", "MHz"),
        ("b0_p_db", "DC gain B0 of aux_p", "dB"),
        ("b0_n_db", "DC gain B0 of aux_n", "dB"),
        ("doublet_p_zero_mhz", "zero of the aux_p doublet", "MHz"),
        ("doublet_p_pole_mhz", "pole of the aux_p doublet", "MHz"),
        ("doublet_n_zero_mhz", "zero of the aux_n doublet", "MHz"),
        ("doublet_n_pole_mhz", "pole of the aux_n doublet", "MHz"),
        ("w4_p_position", "w4_position of aux_p", ""),
        ("w4_n_position", "w4_position of aux_n", ""),
        ("aux_p_pm_deg", "phase margin of the aux_p loop", "deg"),
        ("aux_n_pm_deg", "phase margin of the aux_n loop", "deg"),
        ("share_p", "compensation share at the aux_p output", ""),
        ("share_n", "compensation share at the aux_n output", ""),
        ("growth_per_us", "fastest growing mode at unity feedback, 0 when every mode decays", "1/us"),
        ("m3_to_tail", "M3 current over the tail current", ""),
        ("flicker_share", "flicker part of the noise power at 1 MHz", ""),
        ("ladder_ua", "current of both ladders", "uA"),
        ("switch_kohm", "on-resistance of one cmfb transmission gate at vdd/2", "kohm"),
        ("switch_tau_ns", "time constant of Cs through two gates", "ns"),
        ("switch_settled_bits", "settling of Cs in a 48 ns phase, in bits", ""),
        ("vpp_vdsat_v", "differential swing with every output device at its saturation voltage", "V"),
        ("slew_v_us", "slew rate of each output", "V/us"),
        ("pm_reciprocal_m1_deg", "phase margin with the capacitances of M1 reciprocal", "deg"),
        ("pm_reciprocal_deg", "phase margin with the capacitances of every device reciprocal", "deg"),
    )
    return corner_table(predictions, ("Figure", "Unit"), rows)


def bias_table(predictions):
    rows = (
        ("ncas0_v", "ncas0, the cascode gate of the main NMOS line", "V"),
        ("ncas_v", "ncas, the NMOS cascode gates", "V"),
        ("pcas_v", "pcas, the PMOS cascode gates", "V"),
        ("vref_p_v", "vref_p, where the aux_p common-mode loop holds f", "V"),
        ("vref_n_v", "vref_n, where the aux_n common-mode loop holds s5", "V"),
        ("vbm6_v", "vbm6, the gate of the M6 replica", "V"),
        ("tail_margin_v", "tail node above the saturation voltages of M0 and m0c", "V"),
        ("m0_margin_v", "M0 above its saturation voltage", "V"),
        ("m0c_margin_v", "m0c above its saturation voltage", "V"),
        ("bst_vgs_v", "vgs of the start-up device bst", "V"),
        ("copy_drain_mv", "largest drain offset of p3, n6, p6 or n3 from the reference of its line", "mV"),
    )
    return corner_table(predictions, ("Figure", "Unit"), rows)


CM_ROWS = (
    ("cm_main_ugf_mhz", "unity-gain frequency of the cmfb loop", "MHz", ""),
    ("cm_main_pm_deg", "phase margin of the cmfb loop, the lower of the two phases", "deg",
     f">= {common_mode.CM_MARGIN:g}"),
    ("cm_main_gain_db", "DC loop gain of the cmfb loop", "dB", f">= {common_mode.CM_GAIN:g}"),
    ("cm_p_ugf_mhz", "unity-gain frequency of the aux_p common-mode loop", "MHz", ""),
    ("cm_p_pm_deg", "phase margin of the aux_p common-mode loop", "deg", f">= {common_mode.CM_MARGIN:g}"),
    ("cm_p_gain_db", "DC loop gain of the aux_p common-mode loop", "dB", f">= {common_mode.CM_GAIN:g}"),
    ("cm_n_ugf_mhz", "unity-gain frequency of the aux_n common-mode loop", "MHz", ""),
    ("cm_n_pm_deg", "phase margin of the aux_n common-mode loop", "deg", f">= {common_mode.CM_MARGIN:g}"),
    ("cm_n_gain_db", "DC loop gain of the aux_n common-mode loop", "dB", f">= {common_mode.CM_GAIN:g}"),
    ("cm_growth_per_us", "fastest growing common-mode mode, 0 when every mode decays", "1/us", "0"),
    ("sense_p_margin_mv", "margin of the aux_p sense pair above its saturation voltage", "mV",
     f">= {limits.SATURATION_MV:g}"),
    ("sense_p_offset_mv", "offset of f from vref_p that the copy error of pcmm leaves", "mV", ""),
    ("sense_p_sigma_mv", "sigma of that offset from threshold mismatch of the pair, pcmd and pcmm", "mV", ""),
    ("sense_n_margin_mv", "margin of the aux_n sense pair above its saturation voltage", "mV",
     f">= {limits.SATURATION_MV:g}"),
    ("sense_n_offset_mv", "offset of s5 from vref_n that the copy error of ncmm leaves", "mV", ""),
    ("sense_n_sigma_mv", "sigma of that offset from threshold mismatch of the pair, ncmd and ncmm", "mV", ""),
)


def cm_table(predictions):
    return corner_table(predictions, ("Figure", "Unit", "Target"), CM_ROWS)


def cm_fails(prediction):
    """Names of the common-mode loops that miss a project target in one prediction."""
    figures = prediction.figures
    failed = [name for name in common_mode.CM_LOOPS
              if figures[f"cm_{name}_pm_deg"] < common_mode.CM_MARGIN
              or figures[f"cm_{name}_gain_db"] < common_mode.CM_GAIN]
    if figures["cm_growth_per_us"] != 0:
        failed.append("growing common mode")
    return failed


def sense_fails(prediction):
    """The sense pairs, as aux_p or aux_n, that hold less than the saturation goal in one prediction."""
    return [f"aux_{name}" for name in common_mode.SENSE_STAGES
            if prediction.figures[f"sense_{name}_margin_mv"] < limits.SATURATION_MV]


def sense_text(predictions):
    """The least margin of each sense pair over every prediction."""
    parts = []
    for name in common_mode.SENSE_STAGES:
        least = min(predictions, key=lambda p: p.figures[f"sense_{name}_margin_mv"])
        parts.append(f"aux_{name} {number(least.figures[f'sense_{name}_margin_mv'])} mV at {least.corner}")
    return (f"Over the corners and the crossings the least margins of the sense pairs are {' and '.join(parts)}, "
            f"against the goal of {limits.SATURATION_MV:g} mV that every device is held to.")


def sense_attempt_table(found):
    lines = ["| Attempt | pcm1 W x L (um) | pcmd, pcmr, pcmm W x L (um) | vgs of pcm1, pcmd (V) | pcm1 margin (mV) | "
             "offset of f (mV) | sigma of the offset (mV) | UGF (MHz) | phase margin (deg) | DC loop gain (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for about, design, prediction, point in found:
        pair, diode = design.sizes["pcm1"], design.sizes["pcmd"]
        figures = prediction.figures
        lines.append(f"| {about} | {pair.w:.3g} x {pair.l:g} | {diode.w:.3g} x {diode.l:g} | "
                     f"{figures['sense_p_pair_vgs_v']:.3f}, {figures['sense_p_diode_vgs_v']:.3f} | "
                     f"{number(figures['sense_p_margin_mv'])} | {number(figures['sense_p_offset_mv'])} | "
                     f"{number(figures['sense_p_sigma_mv'])} | {number(figures['cm_p_ugf_mhz'])} | "
                     f"{number(figures['cm_p_pm_deg'])} | {number(figures['cm_p_gain_db'])} |")
    return "\n".join(lines)


def size_table(design):
    lines = ["| Block | Role | Device | Finger w (um) | L (um) | Fingers | Count | Current (uA) | Purpose |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in ota.ROLES:
        size = design.sizes[entry.name]
        current = f"{entry.current * 1e6:g}" if entry.current else ""
        lines.append(f"| {entry.block} | {entry.name} | {CRATE_DEVICE[size.device]} | {size.finger:g} | "
                     f"{size.l:g} | {size.fingers} | {entry.count} | {current} | {entry.about} |")
    corner = kit.corner(ota.SIZING_CORNER)
    for owner, name, label, count, about in PASSIVES:
        plate = design.capacitors[name]
        lines.append(f"| {owner} | {label} | MimM3 | {plate.w:g} | {plate.l:g} | 1 | {count} | | "
                     f"{about}, {plate.capacitance(corner) * 1e15:.4g} fF |")
    for owner, label, about in LADDERS:
        segment = design.ladder[0]
        lines.append(f"| {owner} | {label} | ResXhighPo | {segment.w:g} | {segment.l:g} | 1 | "
                     f"{len(design.ladder)} | | {about}, segments in series |")
    return "\n".join(lines)


def cascode_table(bench):
    measured, inputs = bench
    units = {"rout": "Rout (ohm)", "gain": "DC gain magnitude", "zero": "zero of Zout (rad/s)"}
    lines = ["| Figure | Model | ngspice | Model / ngspice |", "|---|---|---|---|"]
    for name, (model, found) in regulated_cascode.pairs(measured, inputs).items():
        ratio = regulated_cascode.compare(model, found)
        lines.append(f"| {units[name]} | {model:.4g} | {found:.4g} | {ratio:.3f} |")
    return "\n".join(lines)


def tail_text(predictions):
    """The least margins of M0 and m0c over every prediction, and the split at the corner of bcas0."""
    split = next(p.figures for p in predictions if p.corner == operating_point.SPLIT_CORNER)
    parts = []
    for key, name in (("m0_margin_v", "M0"), ("m0c_margin_v", "m0c")):
        least = min(predictions, key=lambda p: p.figures[key])
        parts.append(f"{name} {number(least.figures[key] * 1e3)} mV at {least.corner}")
    return (f"At {operating_point.SPLIT_CORNER} M0 keeps {number(split['m0_margin_v'] * 1e3)} mV and m0c "
            f"{number(split['m0c_margin_v'] * 1e3)} mV of the tail's {number(split['tail_margin_v'] * 1e3)} mV. "
            f"Over the corners and the crossings the least margins are {' and '.join(parts)}, and the vgs of "
            f"bst stays between {number(min(p.figures['bst_vgs_v'] for p in predictions), 2)} and "
            f"{number(max(p.figures['bst_vgs_v'] for p in predictions), 2)} V.")


def attempt_table(found):
    lines = ["| Attempt | M1 W x L (um) | M1 gate capacitance (pF) | offset sigma (mV) | noise (nV/rtHz) | "
             "settling (ns) | UGF (MHz) |", "|---|---|---|---|---|---|---|"]
    for about, design, prediction, point in found:
        size = design.sizes["m1"]
        figures = prediction.figures
        lines.append(f"| {about} | {size.w:.0f} x {size.l:g} | {point.small['m1'].cgg * 1e12:.2f} | "
                     f"{number(figures['offset_mv'])} | {number(figures['noise_nv'])} | "
                     f"{number(figures['settle_ns'])} | {number(figures['ugf_mhz'])} |")
    return "\n".join(lines)


def swing_table(found):
    lines = ["| Attempt | swing (V) | swing at vdsat (V) | noise (nV/rtHz) | settling (ns) | w4_position p, n | "
             "gain (dB) |", "|---|---|---|---|---|---|---|"]
    for about, design, prediction, point in found:
        figures = prediction.figures
        lines.append(f"| {about} | {number(figures['vpp_diff_v'])} | {number(figures['vpp_vdsat_v'])} | "
                     f"{number(figures['noise_nv'])} | {number(figures['settle_ns'])} | "
                     f"{number(figures['w4_p_position'], 2)}, {number(figures['w4_n_position'], 2)} | "
                     f"{number(figures['gain_db'])} |")
    return "\n".join(lines)


CROSSING_ROWS = ("gain_db", "ugf_mhz", "pm_deg", "settle_ns", "noise_nv", "idd_ma", "vpp_diff_v")


def crossing_fails(prediction):
    """Rows, margins and loops that one crossing misses."""
    figures = prediction.figures
    failed = [key for key in CROSSING_ROWS if limits.fails(prediction, key)]
    if min(figures["m0_margin_v"], figures["m0c_margin_v"]) <= 0:
        failed.append("tail margin")
    if figures["bst_vgs_v"] >= 0:
        failed.append("start-up")
    if not all(0 < figures[key] < 1 for key in ("w4_p_position", "w4_n_position")):
        failed.append("window")
    failed += [f"{name} sense margin" for name in sense_fails(prediction)]
    return failed + cm_fails(prediction)


def crossing_table(crossed):
    lines = ["| Crossing | Process | VDD (V) | T (C) | R and C | " +
             " | ".join(key for key in CROSSING_ROWS) + " | margins of M0, m0c (V) | bst vgs (V) | "
             "w4_position p, n | common-mode pm main, p, n (deg) | sense pair margins p, n (mV) | Rows failed |",
             "|---|---|---|---|---|" + "---|" * len(CROSSING_ROWS) + "---|---|---|---|---|---|"]
    for prediction in crossed:
        corner = next(entry for entry in forecast.CROSSINGS if entry.name == prediction.corner)
        figures = prediction.figures
        failed = crossing_fails(prediction)
        values = " | ".join(number(figures[key]) for key in CROSSING_ROWS)
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.res} | "
                     f"{values} | {number(figures['m0_margin_v'], 2)}, {number(figures['m0c_margin_v'], 2)} | "
                     f"{number(figures['bst_vgs_v'], 2)} | "
                     f"{number(figures['w4_p_position'], 2)}, {number(figures['w4_n_position'], 2)} | "
                     f"{', '.join(number(figures[f'cm_{name}_pm_deg']) for name in common_mode.CM_LOOPS)} | "
                     f"{', '.join(number(figures[f'sense_{name}_margin_mv']) for name in common_mode.SENSE_STAGES)} | "
                     f"{', '.join(failed) if failed else 'none'} |")
    return "\n".join(lines)
