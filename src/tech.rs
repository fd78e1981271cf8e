//! Layers and design rules of SKY130 used by the generators.
//!
//! Every value is in nanometres (areas in square nanometres) and carries the
//! name of the rule in the kit's periphery rule manual that sets it. The
//! thick-oxide (5 V) values are overrides of the base table.

use crate::geom::Layer;

pub const GRID: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub value: i64,
    pub name: &'static str,
}

const fn rule(value: i64, name: &'static str) -> Rule {
    Rule { value, name }
}

#[derive(Clone, Copy, Debug)]
pub struct Rules {
    pub diff_width: Rule,
    pub gate_width: Rule,
    pub diff_space: Rule,
    pub diff_tap_space: Rule,
    pub ndiff_ptap_space: Rule,
    pub nwell_diff_space: Rule,
    pub nwell_ptap_space: Rule,
    pub nwell_pdiff_enclosure: Rule,
    pub nwell_ntap_enclosure: Rule,
    pub nwell_width: Rule,
    pub nwell_space: Rule,
    pub gate_length: Rule,
    pub poly_width: Rule,
    pub poly_space: Rule,
    pub poly_diff_space: Rule,
    pub diff_past_gate: Rule,
    pub poly_endcap: Rule,
    pub licon_size: Rule,
    pub licon_space: Rule,
    pub diff_licon_enclosure: Rule,
    pub diff_licon_enclosure_one: Rule,
    pub tap_licon_enclosure_one: Rule,
    pub poly_licon_enclosure: Rule,
    pub poly_licon_enclosure_one: Rule,
    pub licon_gate_space: Rule,
    pub poly_licon_ndiff_space: Rule,
    pub poly_licon_pdiff_space: Rule,
    pub licon_npc_space: Rule,
    pub npc_licon_enclosure: Rule,
    pub npc_width: Rule,
    pub li_width: Rule,
    pub li_space: Rule,
    pub li_licon_enclosure_one: Rule,
    pub li_area: Rule,
    pub mcon_size: Rule,
    pub mcon_space: Rule,
    pub met1_width: Rule,
    pub met1_space: Rule,
    pub met1_mcon_enclosure: Rule,
    pub met1_mcon_enclosure_adjacent: Rule,
    pub met1_area: Rule,
    pub via_size: Rule,
    pub via_space: Rule,
    pub met1_via_enclosure: Rule,
    pub met1_via_enclosure_adjacent: Rule,
    pub met2_width: Rule,
    pub met2_space: Rule,
    pub met2_via_enclosure: Rule,
    pub met2_via_enclosure_adjacent: Rule,
    pub implant_enclosure: Rule,
    pub hvi_enclosure: Rule,
    pub hvntm_enclosure: Rule,
}

pub const BASE: Rules = Rules {
    diff_width: rule(150, "difftap.1"),
    gate_width: rule(420, "difftap.2"),
    diff_space: rule(270, "difftap.3"),
    diff_tap_space: rule(270, "difftap.3"),
    ndiff_ptap_space: rule(270, "difftap.3"),
    nwell_diff_space: rule(340, "difftap.9"),
    nwell_ptap_space: rule(130, "difftap.11"),
    nwell_pdiff_enclosure: rule(180, "difftap.8"),
    nwell_ntap_enclosure: rule(180, "difftap.10"),
    nwell_width: rule(840, "nwell.1"),
    nwell_space: rule(1270, "nwell.2a"),
    gate_length: rule(150, "poly.1a"),
    poly_width: rule(150, "poly.1a"),
    poly_space: rule(210, "poly.2"),
    poly_diff_space: rule(75, "poly.4"),
    diff_past_gate: rule(250, "poly.7"),
    poly_endcap: rule(130, "poly.8"),
    licon_size: rule(170, "licon.1"),
    licon_space: rule(170, "licon.2"),
    diff_licon_enclosure: rule(40, "licon.5a"),
    diff_licon_enclosure_one: rule(60, "licon.5c"),
    tap_licon_enclosure_one: rule(120, "licon.7"),
    poly_licon_enclosure: rule(50, "licon.8"),
    poly_licon_enclosure_one: rule(80, "licon.8a"),
    licon_gate_space: rule(55, "licon.11"),
    poly_licon_ndiff_space: rule(190, "licon.14"),
    poly_licon_pdiff_space: rule(235, "licon.9"),
    licon_npc_space: rule(90, "licon.4"),
    npc_licon_enclosure: rule(100, "licon.15"),
    npc_width: rule(270, "npc.1"),
    li_width: rule(170, "li.1"),
    li_space: rule(170, "li.3"),
    li_licon_enclosure_one: rule(80, "li.5"),
    li_area: rule(56_100, "li.6"),
    mcon_size: rule(170, "ct.1"),
    mcon_space: rule(190, "ct.2"),
    met1_width: rule(140, "m1.1"),
    met1_space: rule(140, "m1.2"),
    met1_mcon_enclosure: rule(30, "m1.4"),
    met1_mcon_enclosure_adjacent: rule(60, "m1.5"),
    met1_area: rule(83_000, "m1.6"),
    via_size: rule(150, "via.1a"),
    via_space: rule(170, "via.2"),
    met1_via_enclosure: rule(55, "via.4a"),
    met1_via_enclosure_adjacent: rule(85, "via.5a"),
    met2_width: rule(140, "m2.1"),
    met2_space: rule(140, "m2.2"),
    met2_via_enclosure: rule(55, "m2.4"),
    met2_via_enclosure_adjacent: rule(85, "m2.5"),
    implant_enclosure: rule(125, "nsd.5a"),
    hvi_enclosure: rule(185, "hvi over MV diff and tap, as Magic writes it"),
    hvntm_enclosure: rule(185, "hvntm.3"),
};

/// Thick-oxide (g5v0d10v5) values, drawn inside hvi.
pub const MV: Rules = Rules {
    diff_width: rule(290, "difftap.14"),
    diff_space: rule(300, "difftap.15a"),
    ndiff_ptap_space: rule(370, "difftap.15b"),
    nwell_pdiff_enclosure: rule(330, "difftap.17"),
    nwell_ntap_enclosure: rule(330, "difftap.19"),
    nwell_space: rule(2000, "nwell.8"),
    nwell_diff_space: rule(430, "HVNdiff_nwell_SP"),
    nwell_ptap_space: rule(430, "HVPtap_nwell_SP"),
    gate_length: rule(500, "poly.13"),
    ..BASE
};

/// Reach of a tap contact for latch-up: 15 um, which Magic's deck grows from the contact in steps
/// (17 x 840 nm and 635 nm from a p-tap, 11 x 1270 nm and 945 nm from an n-tap).
pub const LATCHUP_N: Rule = rule(14_915, "LU.2");
pub const LATCHUP_P: Rule = rule(14_915, "LU.3");

/// Bins of the kit's g5v0d10v5 models: gate length and width of one finger.
pub const MODEL_L_MIN: Rule = rule(500, "model bin lmin");
pub const MODEL_L_MAX: Rule = rule(20_200, "model bin lmax");
pub const MODEL_W_MIN: Rule = rule(420, "model bin wmin");
pub const MODEL_W_MAX: Rule = rule(1_010_000, "model bin wmax");

/// GDS layer and datatype of each drawn layer.
pub fn gds_layer(layer: Layer) -> (i16, i16) {
    match layer {
        Layer::Diff => (65, 20),
        Layer::Tap => (65, 44),
        Layer::Nwell => (64, 20),
        Layer::Poly => (66, 20),
        Layer::Licon => (66, 44),
        Layer::Li => (67, 20),
        Layer::Mcon => (67, 44),
        Layer::Met1 => (68, 20),
        Layer::Via => (68, 44),
        Layer::Met2 => (69, 20),
        Layer::Nsdm => (93, 44),
        Layer::Psdm => (94, 20),
        Layer::Npc => (95, 20),
        Layer::Hvi => (75, 20),
        Layer::Hvntm => (125, 20),
    }
}

/// GDS label and pin datatypes of a routing layer.
pub fn gds_label(layer: Layer) -> Option<(i16, i16, i16)> {
    match layer {
        Layer::Li => Some((67, 5, 16)),
        Layer::Met1 => Some((68, 5, 16)),
        Layer::Met2 => Some((69, 5, 16)),
        _ => None,
    }
}

pub fn lef_layer(layer: Layer) -> Option<&'static str> {
    match layer {
        Layer::Li => Some("li1"),
        Layer::Met1 => Some("met1"),
        Layer::Met2 => Some("met2"),
        _ => None,
    }
}
