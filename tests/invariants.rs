use kagstack::check;
use kagstack::device::pitch;
use kagstack::geom::{Cell, Layer};
use kagstack::{read_sweep, Params};
use std::path::Path;

fn sweep() -> Vec<Cell> {
    read_sweep(Path::new("tests/cases/sweep.toml")).unwrap().iter().map(|p| p.build().unwrap()).collect()
}

fn cell(name: &str) -> Cell {
    Params::from_name(name).unwrap().build().unwrap()
}

const INPUT_PAIR: &str = "pair_n_cc2d_w6250_l1000_f24_m1_d2_ptap";

#[test]
fn centroid_holds_on_every_sweep_point() {
    let faults: Vec<String> = sweep().iter().flat_map(check::centroid).collect();
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn dummies_hold_on_every_sweep_point() {
    let faults: Vec<String> = sweep().iter().flat_map(check::dummies).collect();
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}

#[test]
fn rings_hold_on_every_sweep_point() {
    let cells = sweep();
    let faults: Vec<String> = cells.iter().flat_map(check::rings).collect();
    assert!(faults.is_empty(), "{}", faults.join("\n"));
    assert!(cells.iter().all(|c| !c.rings.is_empty()), "every sweep cell has a ring");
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
