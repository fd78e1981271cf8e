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
