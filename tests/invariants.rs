use kagstack::check;
use kagstack::device::pitch;
use kagstack::geom::{Cell, Layer, Rect};
use kagstack::{read_sweep, Params};
use std::path::Path;

/// Every cell of the primitive sweep and of the random points, and the refusal of each that was not drawn.
fn drawn() -> (Vec<Cell>, Vec<String>) {
    let mut cells = Vec::new();
    let mut refused = Vec::new();
    for params in ["tests/cases/sweep.toml", "tests/cases/random_points.toml"].iter().flat_map(|file| read_sweep(Path::new(file)).unwrap()) {
        match params.build() {
            Ok(cell) => cells.push(cell),
            Err(e) => refused.push(format!("{}: refused: {e}", params.name())),
        }
    }
    (cells, refused)
}

/// Faults of one invariant over every drawn cell, after the refusals, which fail it too.
fn judge(invariant: fn(&Cell) -> Vec<String>) -> Vec<String> {
    let (cells, mut faults) = drawn();
    faults.extend(cells.iter().flat_map(invariant));
    faults
}

fn sweep() -> Vec<Cell> {
    let (cells, refused) = drawn();
    assert!(refused.is_empty(), "{}", refused.join("\n"));
    cells
}

fn cell(name: &str) -> Cell {
    Params::from_name(name).unwrap().build().unwrap()
}

// the sweep's first cc2d point, 150 um a side as the plan estimated the input pair, not the
// amplifier's M1 (the primitive library's document, section Differential pair)
const INPUT_PAIR: &str = "pair_n_cc2d_w6250_l1000_f24_m1_d2_ptap";

#[test]
fn centroid_holds_on_every_sweep_point() {
    let faults = judge(check::centroid);
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn dummies_hold_on_every_sweep_point() {
    let faults = judge(check::dummies);
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn rings_hold_on_every_sweep_point() {
    let faults = judge(check::rings);
    assert!(faults.is_empty(), "{}", faults.join("\n"));
    assert!(sweep().iter().all(|c| !c.rings.is_empty()), "every sweep cell has a ring");
}

#[test]
fn sweep_has_matched_arrays() {
    let cells = sweep();
    let matched = cells.iter().filter(|c| c.fingers.iter().any(|f| f.device == "A")).count();
    assert!(matched >= 6, "only {matched} matched arrays in the sweep");
}

fn shift_active(cell: &mut Cell, by: i64) {
    for finger in cell.fingers.iter_mut().filter(|f| !f.is_dummy()) {
        finger.gate = finger.gate.translate(by, 0);
    }
}

#[test]
fn whole_pair_shift_is_caught() {
    // both devices move together, so each stays centred on the matched fingers
    for name in [INPUT_PAIR, "pair_n_abba_w2000_l1000_f4_m1_d1_none"] {
        let mut pair = cell(name);
        assert!(check::centroid(&pair).is_empty(), "{name} before the shift");
        shift_active(&mut pair, pitch(1000));
        let faults = check::centroid(&pair);
        assert_eq!(faults.len(), 2, "{name}: {faults:?}");
    }
}

#[test]
fn one_device_shift_is_caught() {
    let mut pair = cell(INPUT_PAIR);
    for finger in pair.fingers.iter_mut().filter(|f| f.device == "B") {
        finger.gate = finger.gate.translate(0, 5);
    }
    let faults = check::centroid(&pair);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].contains("centroid of B"));
}

#[test]
fn missing_end_dummy_is_caught() {
    for end in [0, 1] {
        let mut pair = cell("pair_p_abba_w3000_l1000_f8_m1_d1_ntap");
        let mut row: Vec<usize> = (0..pair.fingers.len()).filter(|&i| pair.fingers[i].row == 0).collect();
        row.sort_by_key(|&i| pair.fingers[i].gate.x0);
        let at = if end == 0 { row[0] } else { *row.last().unwrap() };
        pair.fingers[at].device = "A".into();
        assert_eq!(check::dummies(&pair).len(), 1, "end {end}");
    }
}

fn drop_side(cell: &mut Cell, layers: &[Layer], cuts: bool, side: usize) {
    let band = cell.rings[0].sides()[side];
    cell.shapes.retain(|s| !(layers.contains(&s.layer) && band.contains(&s.rect)));
    if cuts {
        cell.cuts.retain(|a| !band.contains(&a.bbox()));
    }
}

#[test]
fn broken_ring_is_caught() {
    for side in 0..4 {
        let mut ring = cell("ring_ptap_5000x5000");
        drop_side(&mut ring, &[Layer::Tap], false, side);
        assert!(check::rings(&ring).iter().any(|f| f.contains("tap has a gap")), "side {side}");
    }
    let cases: [(&[Layer], bool, &str); 3] =
        [(&[Layer::Met1], false, "met1 has a gap"), (&[Layer::Li], false, "li has a gap"), (&[], true, "licon row has a gap")];
    for (layers, cuts, says) in cases {
        let mut ring = cell("ring_ntap_5000x5000");
        drop_side(&mut ring, layers, cuts, 1);
        let faults = check::rings(&ring);
        assert!(faults.iter().any(|f| f.contains(says)), "{says}: {faults:?}");
    }
}

#[test]
fn ring_without_pin_is_caught() {
    let mut ring = cell("ring_double_5000x5000");
    ring.pins.retain(|p| p.net != "outer");
    let faults = check::rings(&ring);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].contains("outer has no pin"));
}

#[test]
fn input_pair_ring_is_in_the_sweep() {
    let pair = cell(INPUT_PAIR);
    let interior = pair.rings[0].interior;
    let name = format!("ring_ptap_{}x{}", interior.width(), interior.height());
    let swept: Vec<String> = read_sweep(Path::new("tests/cases/sweep.toml")).unwrap().iter().map(|p| p.name()).collect();
    assert!(swept.contains(&name), "{name} is not a sweep point");
}

#[test]
fn latchup_holds_on_every_sweep_point() {
    let faults = judge(check::latchup);
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

/// Runs of diffusion in each row of a cell.
fn segments(cell: &Cell) -> usize {
    cell.fingers.iter().filter(|f| f.row == 0).map(|f| f.segment).max().map_or(0, |s| s + 1)
}

fn drop_strips(cell: &mut Cell, horizontal: bool) {
    let rings: Vec<Rect> = cell.rings.iter().flat_map(|r| r.sides()).collect();
    let strip = |r: &Rect| !rings.iter().any(|side| side.contains(r)) && (r.width() > r.height()) == horizontal;
    cell.shapes.retain(|s| !(matches!(s.layer, Layer::Tap | Layer::Li) && strip(&s.rect)));
}

#[test]
fn the_strip_between_rows_is_what_reaches() {
    // fingers of 14 um in two rows: the taps of the ring alone leave the middle band out of reach (LU.2)
    let mut pair = cell("pair_n_cc2d_w14000_l500_f40_m1_d1_ptap");
    assert_eq!(segments(&pair), 1);
    assert!(check::latchup(&pair).is_empty());
    drop_strips(&mut pair, true);
    let faults = check::latchup(&pair);
    assert!(!faults.is_empty() && faults.iter().all(|f| f.contains("LU.2")), "{faults:?}");
}

#[test]
fn strips_along_long_fingers_are_what_reaches() {
    for (name, rule) in [("mos_n_w30000_l500_f40_m1_d1_ptap", "LU.2"), ("mos_p_w30000_l500_f40_m1_d1_ntap", "LU.3")] {
        let mut row = cell(name);
        assert!(segments(&row) >= 2, "{name}");
        assert!(check::latchup(&row).is_empty(), "{name}");
        drop_strips(&mut row, false);
        let faults = check::latchup(&row);
        assert!(!faults.is_empty() && faults.iter().all(|f| f.contains(rule)), "{name}: {faults:?}");
    }
}

#[test]
fn the_fewest_runs_are_drawn() {
    // one more finger width than reaches in a single run takes a second one
    let runs = |w: i64| segments(&cell(&format!("mos_n_w{w}_l500_f40_m1_d1_ptap")));
    let mut w = 20_000;
    while runs(w + 5) == 1 {
        w += 5;
    }
    assert_eq!(runs(w), 1);
    assert_eq!(runs(w + 5), 2);
    println!("mos_n_l500_f40: one run up to w = {w} nm");
}

#[test]
fn centroids_and_dummies_hold_with_strips() {
    for name in ["pair_n_cc2d_w30000_l500_f40_m1_d1_ptap", "pair_p_abba_w40000_l1000_f48_m1_d2_double"] {
        let pair = cell(name);
        assert!(segments(&pair) >= 2, "{name}");
        assert!(check::all(&pair).is_empty(), "{name}: {:?}", check::all(&pair));
        let mut shifted = pair.clone();
        shift_active(&mut shifted, pitch(pair.fingers[0].gate.width()));
        assert_eq!(check::centroid(&shifted).len(), 2, "{name}");
        // a middle run of the first row loses its left dummy
        let mut short = pair.clone();
        let middle = segments(&pair) / 2;
        let at = (0..short.fingers.len())
            .filter(|&i| short.fingers[i].row == 0 && short.fingers[i].segment == middle)
            .min_by_key(|&i| short.fingers[i].gate.x0)
            .unwrap();
        short.fingers[at].device = "A".into();
        let faults = check::dummies(&short);
        assert_eq!(faults.len(), 1, "{name}: {faults:?}");
        assert!(faults[0].contains(&format!("segment {middle}")), "{faults:?}");
    }
}

#[test]
fn a_count_that_moves_a_centroid_is_passed_over() {
    // A at 0, 3, 5 and 6 of each tile of eight units, two tiles a row
    let name = "pair_n_seq-abbabaab_w40000_l3000_f16_m1_d1_ptap";
    let Params::Pair(params) = Params::from_name(name).unwrap() else { panic!("{name} is not a pair") };
    let rows = params.validate().unwrap();
    assert_eq!(rows[0].len(), 16);
    let judged = |sizes: &[usize]| {
        let pair = params.draw(&rows, sizes);
        (check::latchup(&pair).is_empty(), check::centroid(&pair).is_empty())
    };
    assert_eq!(judged(&[8, 8]), (false, true));
    assert_eq!(judged(&[4, 4, 4, 4]), (false, true));
    assert_eq!(judged(&[3, 3, 4, 3, 3]), (false, false));
    assert_eq!(judged(&[3, 3, 2, 2, 3, 3]), (true, false));
    assert_eq!(judged(&[3, 2, 2, 2, 2, 2, 3]), (true, false));
    assert_eq!(judged(&[2; 8]), (true, true));
    let pair = cell(name);
    assert_eq!(segments(&pair), 8);
    assert!(check::all(&pair).is_empty(), "{:?}", check::all(&pair));
}

#[test]
fn rows_of_unequal_length_are_refused_by_their_centroid() {
    let pair = cell("pair_n_seq-abba-ab_w40000_l3000_f12_m1_d1_ptap");
    assert!(!check::centroid(&pair).is_empty());
}

const TAIL_MIRROR: &str = "mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap";
const M3_MIRROR: &str = "mirror_p_cc_w5645_l2000_f4-84-84_cw5825_cl500_cf4_d2_ntap";
const M4_STACK: &str = "stack_p_w5645_l2000_f84_cw6135_cl500_cf16_d2_ntap";
const ODD_STACK: &str = "stack_n_w1000_l500_f6_cw1000_cl500_cf4_d1_double";
const TWO_ROW: [&str; 4] = [TAIL_MIRROR, M3_MIRROR, M4_STACK, ODD_STACK];

/// Matched devices of one row of a cell, by finger label.
fn devices_in_row(cell: &Cell, row: usize) -> std::collections::BTreeSet<String> {
    cell.fingers.iter().filter(|f| f.row == row && !f.is_dummy()).map(|f| f.device.clone()).collect()
}

fn move_fingers(cell: &mut Cell, keep: impl Fn(&kagstack::geom::Finger) -> bool) {
    for finger in cell.fingers.iter_mut().filter(|f| !f.is_dummy() && keep(f)) {
        let by = pitch(finger.gate.width());
        finger.gate = finger.gate.translate(by, 0);
    }
}

#[test]
fn whole_row_shift_of_a_mirror_or_stack_is_caught() {
    // every device of the shifted row stays centred on the row's own matched fingers
    for name in TWO_ROW {
        let base = cell(name);
        assert!(check::all(&base).is_empty(), "{name}: {:?}", check::all(&base));
        for row in [0, 1] {
            let mut shifted = base.clone();
            move_fingers(&mut shifted, |f| f.row == row);
            let faults = check::centroid(&shifted);
            assert_eq!(faults.len(), devices_in_row(&base, row).len(), "{name} row {row}: {faults:?}");
        }
        let mut shifted = base.clone();
        move_fingers(&mut shifted, |_| true);
        let all = devices_in_row(&base, 0).len() + devices_in_row(&base, 1).len();
        assert_eq!(check::centroid(&shifted).len(), all, "{name}");
    }
}

#[test]
fn one_device_moved_by_a_pitch_is_caught() {
    for (name, device) in [(M3_MIRROR, "OUT1"), (M3_MIRROR, "REF"), (TAIL_MIRROR, "OUTC"), (M4_STACK, "B"), (M4_STACK, "AC"), (ODD_STACK, "A")] {
        let mut moved = cell(name);
        move_fingers(&mut moved, |f| f.device == device);
        let faults = check::centroid(&moved);
        assert_eq!(faults.len(), 1, "{name} {device}: {faults:?}");
        assert!(faults[0].contains(&format!("centroid of {device} is off")), "{faults:?}");
    }
}

#[test]
fn a_cascode_run_without_its_dummy_is_caught() {
    // the lower row of the tail mirror runs the output's cascode, the reference's and the output's again
    let mut mirror = cell(TAIL_MIRROR);
    assert_eq!(mirror.fingers.iter().filter(|f| f.row == 1).map(|f| f.segment).max(), Some(2));
    let at = (0..mirror.fingers.len())
        .filter(|&i| mirror.fingers[i].row == 1 && mirror.fingers[i].segment == 1)
        .max_by_key(|&i| mirror.fingers[i].gate.x0)
        .unwrap();
    mirror.fingers[at].device = "REFC".into();
    let faults = check::dummies(&mirror);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].contains("row 1 segment 1"), "{faults:?}");
}

#[test]
fn each_row_is_judged_on_its_own_outline() {
    // the tail's cascode row is twice as long as its mirror row, so the two outlines differ
    let mirror = cell(TAIL_MIRROR);
    let [upper, lower] = mirror.row_outlines[..] else { panic!("two row outlines") };
    assert!(lower.width() > 2 * upper.width() - 2 * pitch(1000), "{upper:?} {lower:?}");
    assert!((upper.centre2().0 - lower.centre2().0).abs() <= 5);
    assert!(upper.y0 > lower.y1, "the mirror row stands above the cascode row");
    for row in [0, 1] {
        let outline = mirror.row_outlines[row];
        assert!(mirror.fingers.iter().filter(|f| f.row == row).all(|f| outline.contains(&f.gate)));
    }
}

#[test]
fn fingers_of_the_tree_match_the_netlist() {
    // each device's finger count in the layout equals its nf, and the dummies' likewise
    for name in TWO_ROW {
        let built = cell(name);
        let mut dummies = 0;
        for device in &built.devices {
            let label = device.name.strip_prefix('X').unwrap();
            if label.starts_with("DUMMY") {
                dummies += device.nf as usize;
                continue;
            }
            let drawn = built.fingers.iter().filter(|f| f.device == label).count();
            assert_eq!(drawn, device.nf as usize, "{name} {label}");
        }
        assert_eq!(built.fingers.iter().filter(|f| f.is_dummy()).count(), dummies, "{name}");
    }
}
