import math
from dataclasses import dataclass, field, replace

from sizing import devices, kit, passives
from sizing.common_mode import cm_figures, switch_figures
from sizing.large_signal import settling_figures, swing_6db_figure, swing_figure
from sizing.limits import SHARE_TARGET
from sizing.network import NetworkError
from sizing.operating_point import (BIAS_NODES, HEADROOM, _bias, copy_drain_figure, mirrors_at, operating, size_bias,
                                    tail_figures)
from sizing.ota import (BIAS_BRANCHES, LADDERS, REFERENCE, REFERENCE_DECOUPLING, REFRESH, SENSE, SIZING_CORNER,
                        VCM_DECOUPLING, SizingError, role, size_all)
from sizing.small_signal import (doublet_figures, growth_figure, half_circuit, input_lag_figures, loop_figures,
                                 position, reciprocal, window_figures)

# crossings of the plan, run outside CI by make crossings, with the skewed process corners of the second
# review at every end of supply and temperature
CROSSINGS = (
    kit.Corner("ss_30v_cold", "ss", 3.0, -40.0, "nom", "nom"),
    kit.Corner("ss_36v_hot", "ss", 3.6, 125.0, "nom", "nom"),
    kit.Corner("ff_30v_hot", "ff", 3.0, 125.0, "nom", "nom"),
    kit.Corner("ff_36v_cold", "ff", 3.6, -40.0, "nom", "nom"),
) + tuple(
    kit.Corner(f"{process}_{vdd * 10:.0f}v_{'cold' if temp < 0 else 'hot'}", process, vdd, temp, "nom", "nom")
    for process in ("sf", "fs") for vdd in (3.0, 3.6) for temp in (-40.0, 125.0)
) + (
    kit.Corner("tt_passives_low", "tt", 3.3, 27.0, "low", "low"),
    kit.Corner("tt_passives_high", "tt", 3.3, 27.0, "high", "high"),
    kit.Corner("ss_30v_hot_passives_low", "ss", 3.0, 125.0, "low", "low"),
    kit.Corner("ff_36v_cold_passives_high", "ff", 3.6, -40.0, "high", "high"),
)


@dataclass
class Prediction:
    corner: str
    figures: dict = field(default_factory=dict)


def noise_figure(design, point, folder=None):
    """Differential input-referred noise at 1 MHz in nV/rtHz, thermal and flicker included.

    At a locked corner the densities come from the tables, elsewhere from ngspice .noise of one
    finger, whose density is the whole device's times its finger count."""
    total = 0.0
    parts = {}
    gm1 = point.small["m1"].gm
    tabled = point.corner.name in [entry.name for entry in kit.corners()]
    for name in ("m1", "m3", "m6"):
        size = design.sizes[name]
        vds = min(max(point.small[name].vdsat + HEADROOM, 0.4), 1.0)
        if tabled:
            thermal, flicker = devices.table_noise(size.device, point.corner.name, size.w, size.l,
                                                   point.currents[name], vds)
        else:
            count = size.fingers * size.multiplier
            thermal, flicker = devices.simulated_noise(point.corner, _bias(design, name, point.currents[name], vds),
                                                       folder)
            thermal, flicker = thermal / count, flicker / count
        gain = point.small[name].gm / gm1
        parts[name] = (thermal + flicker) * gain ** 2
        parts[name + "_flicker"] = flicker * gain ** 2
        total += parts[name]
    return math.sqrt(2 * total) * 1e9, parts


def offset_figure(design, point):
    """Sigma of the input-referred offset from threshold mismatch of M1, M3 and M6, in mV."""
    gm1 = point.small["m1"].gm
    total = 0.0
    for name in ("m1", "m3", "m6"):
        size = design.sizes[name]
        sigma = devices.MISMATCH[size.device] / math.sqrt(size.w * size.l)
        total += 2 * (sigma * point.small[name].gm / gm1) ** 2
    return math.sqrt(total) * 1e3


def supply_current(design, corner, point, ladder_current):
    """Every branch from vdd: M3 of both sides, both auxiliary amplifiers with their common-mode
    stages, ibias and the bias copies, and the ladders."""
    aux = sum(point.currents[name] for name in ("p0", "pcm0", "pcmm", "n0", "ncm0", "ncmm"))
    aux += 2 * sum(point.currents[name] for name in ("p6", "p6c", "n6", "n6c"))
    bias = REFERENCE + sum(role(name).current * role(name).count for name in BIAS_BRANCHES)
    core = 2 * point.currents["m3"]
    return core + aux + bias + LADDERS * ladder_current


def predict(design, corner, folder=None):
    """Every predicted figure at one corner."""
    first = operating(design, corner, folder=folder)
    mirrors = mirrors_at(design, corner, first, folder)
    point = operating(design, corner, mirrors, folder=folder, start=first)
    figures = {}
    figures.update(loop_figures(design, point))
    figures.update(settling_figures(design, point))
    figures.update(window_figures(design, point))
    figures.update(doublet_figures(design, point))
    figures.update(cm_figures(design, point, folder))
    figures.update(switch_figures(design, corner, folder))
    for name in ("p", "n"):
        figures[f"w4_{name}_position"] = position(figures[f"w4_{name}_mhz"], figures["beta_w5_mhz"],
                                                  figures["w6_mhz"])
    noise, parts = noise_figure(design, point, folder)
    figures["noise_nv"] = noise
    figures["flicker_share"] = sum(value for key, value in parts.items() if key.endswith("_flicker")) / \
        sum(value for key, value in parts.items() if not key.endswith("_flicker"))
    ladder = passives.ladder_current(design.ladder, corner, folder)
    figures["ladder_ua"] = ladder * 1e6 * LADDERS
    figures["idd_ma"] = supply_current(design, corner, point, ladder) * 1e3
    figures["vpp_diff_v"] = swing_6db_figure(design, point, folder)
    figures["vpp_vdsat_v"] = swing_figure(point)
    figures["offset_mv"] = offset_figure(design, point)
    figures["m3_to_tail"] = mirrors["source"] / mirrors["tail"]
    figures.update(tail_figures(mirrors))
    figures.update({f"{name}_v": mirrors[name] for name in BIAS_NODES + ("vbm6",)})
    figures["bst_vgs_v"] = mirrors["bst_vgs"]
    figures["bst_current_na"] = mirrors["bst_current"] * 1e9
    figures["copy_drain_mv"] = copy_drain_figure(point, mirrors) * 1e3
    figures.update(input_lag_figures(point, figures["ugf_mhz"] * 1e6))
    figures["pm_reciprocal_m1_deg"] = loop_figures(design, replace(
        point, small={**point.small, "m1": reciprocal(point.small["m1"])}))["pm_deg"]
    figures["pm_reciprocal_deg"] = loop_figures(design, replace(
        point, small={name: reciprocal(value) for name, value in point.small.items()}))["pm_deg"]

    # faults: M5 at half its length, and each auxiliary amplifier without its compensation
    halved = operating(design, corner, mirrors, l5=design.sizes["m5"].l / 2, folder=folder, start=point)
    figures["fault_l5_gain_db"] = loop_figures(design, halved)["gain_db"]
    for name in ("p", "n"):
        fault = {f"aux_{name}_compensation": False}
        # a loop gain that falls through 1 more than once has no margin to forecast
        try:
            figures[f"fault_{name}_pm_deg"] = loop_figures(design, point, **fault)["pm_deg"]
        except NetworkError as error:
            figures[f"fault_{name}_pm_deg"] = math.nan
            figures[f"fault_{name}_pm_note"] = str(error)
        window = window_figures(design, point, **fault)
        try:
            settle = settling_figures(design, point, **fault)["settle_ns"]
        except NetworkError as error:
            settle = math.inf
            figures[f"fault_{name}_note"] = str(error)
        figures[f"fault_{name}_w4_mhz"] = window[f"w4_{name}_mhz"]
        figures[f"fault_{name}_position"] = position(window[f"w4_{name}_mhz"], figures["beta_w5_mhz"],
                                                     figures["w6_mhz"])
        figures[f"fault_{name}_growth_per_us"] = growth_figure(design, point, **fault)
        figures[f"fault_{name}_aux_pm_deg"] = window[f"aux_{name}_pm_deg"]
        figures[f"fault_{name}_settle_ns"] = settle
    return Prediction(corner=corner.name, figures=figures), point


# compensation of the auxiliary amplifiers

def compensation_for(wanted, other):
    """The capacitor that w4 asks for, but never less than the share target allows.

    The share comes first: w4 moves below the centre rather than ride on gate capacitance."""
    if not (math.isfinite(wanted) and other > 0):
        raise SizingError(f"compensation of {wanted} F beside {other} F")
    return max(wanted, SHARE_TARGET / (1 - SHARE_TARGET) * other)

def compensate(design, point, rounds=4):
    """Compensation capacitors that put each w4 at the geometric centre of its window, as MiM plates."""
    design.compensation = {"aux_p": 0.3e-12, "aux_n": 0.3e-12}
    for _ in range(rounds):
        window = window_figures(design, point)
        closed = settling_figures(design, point)
        centre = math.sqrt(closed["beta_w5_mhz"] * window["w6_mhz"])
        for name, gate in (("p", "g4"), ("n", "g5")):
            total = half_circuit(design, point).capacitance_at(gate)
            other = total - design.compensation[f"aux_{name}"]
            wanted = total * window[f"w4_{name}_mhz"] / centre - other
            design.compensation[f"aux_{name}"] = compensation_for(wanted, other)
    plates = {}
    for name in ("aux_p", "aux_n"):
        plates[name] = passives.mim_for(design.compensation[name], point.corner)
        design.compensation[name] = plates[name].capacitance(point.corner)
    return plates


def design_all(folder=None):
    design = size_all()
    corner = kit.corner(SIZING_CORNER)
    point = operating(design, corner, folder=folder)
    size_bias(design, point, folder)
    design.capacitors = compensate(design, point)
    for name, value in (("sense", SENSE), ("refresh", REFRESH), ("vcm_decoupling", VCM_DECOUPLING),
                        ("reference_decoupling", REFERENCE_DECOUPLING)):
        design.capacitors[name] = passives.mim_for(value, corner)
    return design


def _local(design, corner):
    """The design with the compensation plates' capacitance at one corner."""
    return replace(design, compensation={name: design.capacitors[name].capacitance(corner)
                                         for name in ("aux_p", "aux_n")})


def at_corner(design, corner, folder=None):
    """Predictions at one corner, with the compensation plates' capacitance at that corner."""
    return predict(_local(design, corner), corner, folder)


def common_mode_at(design, corner, folder=None):
    """The common-mode figures alone at one corner, for attempts that change only the common-mode stages."""
    local = _local(design, corner)
    first = operating(local, corner, folder=folder)
    mirrors = mirrors_at(local, corner, first, folder)
    point = operating(local, corner, mirrors, folder=folder, start=first)
    return Prediction(corner=corner.name, figures=cm_figures(local, point, folder)), point


def condition(name):
    """A locked corner or a crossing, by name."""
    for entry in list(kit.corners()) + list(CROSSINGS):
        if entry.name == name:
            return entry
    raise SizingError(f"no corner or crossing {name}")
