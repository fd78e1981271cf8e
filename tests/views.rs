use kagstack::write::{gds, lef, spice, views, write_views, VIEW_LIMIT};
use kagstack::{read_sweep, Error, Params};
use std::path::Path;

const LIMIT: u64 = 50_000;
const CASES: [&str; 2] = ["tests/cases/sweep.toml", "tests/cases/random_points.toml"];

fn cases() -> Vec<Params> {
    CASES.iter().flat_map(|file| read_sweep(Path::new(file)).unwrap()).collect()
}

#[test]
fn written_views_stay_under_50_kb() {
    assert_eq!(VIEW_LIMIT as u64, LIMIT);
    let out = std::env::temp_dir().join(format!("kagstack-views-{}", std::process::id()));
    let mut largest = (0, String::new());
    for params in cases() {
        let cell = params.build().unwrap();
        for path in write_views(&cell, &out).unwrap() {
            let size = std::fs::metadata(&path).unwrap().len();
            assert!(size < LIMIT, "{} is {size} bytes", path.display());
            if size > largest.0 {
                largest = (size, path.display().to_string());
            }
        }
    }
    std::fs::remove_dir_all(&out).unwrap();
    println!("largest view: {} bytes, {}", largest.0, largest.1);
}

#[test]
fn equal_parameters_give_equal_bytes() {
    let params = Params::from_name("pair_n_abba_w2000_l1000_f4_m1_d1_ptap").unwrap();
    let write = || gds::bytes(&params.build().unwrap()).unwrap();
    assert_eq!(write(), write());
}

#[test]
fn netlist_ports_follow_lef_pins() {
    for params in cases() {
        let cell = params.build().unwrap();
        let netlist = spice::netlist(&cell);
        let header = netlist.lines().find(|l| l.starts_with(".subckt")).unwrap();
        let ports: Vec<&str> = header.split_whitespace().skip(2).collect();
        let lef_text = lef::abstract_view(&cell).unwrap();
        let pins: Vec<&str> = lef_text.lines().filter_map(|l| l.trim().strip_prefix("PIN ")).map(str::trim).collect();
        assert_eq!(ports, pins, "{}", cell.name);
        assert!(lef_text.contains("CLASS BLOCK"), "{}", cell.name);
        assert!(!netlist.contains(" m="), "{}", cell.name);
    }
}

#[test]
fn every_port_is_labelled_on_metal_in_the_top_cell() {
    for params in read_sweep(Path::new("tests/cases/sweep.toml")).unwrap() {
        let cell = params.build().unwrap();
        let lib = gds::library(&cell).unwrap();
        let top = lib.structs.iter().find(|s| s.name == cell.name).expect("top cell");
        for port in &cell.ports {
            let labelled = top.elems.iter().any(|e| match e {
                gds21::GdsElement::GdsTextElem(t) => &t.string == port && [67, 68, 69].contains(&t.layer),
                _ => false,
            });
            assert!(labelled, "{}: port {port} has no label", cell.name);
        }
    }
}

#[test]
fn contact_rows_are_array_references() {
    let cell = Params::from_name("pair_n_cc2d_w6250_l1000_f24_m1_d2_ptap").unwrap().build().unwrap();
    let lib = gds::library(&cell).unwrap();
    let top = lib.structs.iter().find(|s| s.name == cell.name).unwrap();
    let arrays = top.elems.iter().filter(|e| matches!(e, gds21::GdsElement::GdsArrayRef(_))).count();
    let single_cuts = top
        .elems
        .iter()
        .filter(|e| matches!(e, gds21::GdsElement::GdsBoundary(b) if b.layer == 66 && b.datatype == 44))
        .count();
    assert!(arrays >= 8, "{arrays} array references");
    assert_eq!(single_cuts, 0, "licons drawn one by one");
}

#[test]
fn gds_reads_back() {
    let dir = std::env::temp_dir().join(format!("kagstack-read-{}", std::process::id()));
    let cell = Params::from_name("mos_n_w1000_l500_f1_m1_d1_ptap").unwrap().build().unwrap();
    let paths = write_views(&cell, &dir).unwrap();
    let lib = gds21::GdsLibrary::load(&paths[1]).unwrap();
    assert_eq!(lib.structs.last().unwrap().name, cell.name);
    std::fs::remove_dir_all(&dir).unwrap();
}

fn sizes(name: &str) -> [usize; 3] {
    let cell = Params::from_name(name).unwrap().build().unwrap();
    let made = views(&cell).unwrap();
    [made[0].len(), made[1].len(), made[2].len()]
}

/// Bytes that each further finger adds to the GDS and the LEF, between `fingers` and twice as many.
fn cost_per_finger(family: &str, fingers: u32) -> (f64, f64) {
    let small = sizes(&family.replace("{f}", &fingers.to_string()));
    let large = sizes(&family.replace("{f}", &(2 * fingers).to_string()));
    ((large[1] - small[1]) as f64 / fingers as f64, (large[2] - small[2]) as f64 / fingers as f64)
}

#[test]
fn a_finger_costs_a_few_bytes() {
    // the plan's M3 row (168 fingers) and the sweep's 150 um pair; neither needs tap strips at these widths
    for (family, fingers) in [("mos_p_w5645_l2000_f{f}_m1_d2_ntap", 168), ("pair_n_cc2d_w6250_l1000_f{f}_m1_d2_ptap", 96)] {
        let (gds, lef) = cost_per_finger(family, fingers);
        println!("{family}: {gds:.2} B of GDS and {lef:.2} B of LEF a finger, from f{fingers} to f{}", 2 * fingers);
        assert!(gds < 2.0 && lef < 1.0, "{family}: {gds} B of GDS and {lef} B of LEF a finger");
    }
}

/// The largest finger count of a family up to `most` whose views are made, and why the next is refused.
fn largest_that_fits(family: &str, most: u32) -> (u32, String) {
    let make = |f: u32| {
        let params = Params::from_name(&family.replace("{f}", &f.to_string())).unwrap();
        params.build().and_then(|cell| views(&cell)).map(|_| ())
    };
    assert!(make(1).is_ok(), "{family}: f1 is refused");
    let Err(refusal) = make(most) else {
        return (most, format!("f{most} fits too, the largest count tried"));
    };
    let (mut fits, mut fails, mut why) = (1, most, refusal.to_string());
    while fails - fits > 1 {
        let middle = (fits + fails) / 2;
        match make(middle) {
            Ok(()) => fits = middle,
            Err(e) => (fails, why) = (middle, e.to_string()),
        }
    }
    (fits, why)
}

#[test]
fn largest_finger_count_that_fits() {
    // a row without strips grows only in the counts of its arrays; one whose fingers need a strip
    // each grows by a run of diffusion and a strip a finger
    let (fits, why) = largest_that_fits("mos_p_w5645_l2000_f{f}_m1_d2_ntap", 40_000);
    println!("mos_p_w5645_l2000: f{fits} fits; past it: {why}");
    assert!(fits >= 10 * 168, "the amplifier's M3 family fits only f{fits}");
    let (fits, why) = largest_that_fits("mos_n_w60000_l10000_f{f}_m1_d1_ptap", 400);
    println!("mos_n_w60000_l10000: f{fits} fits; past it: {why}");
    assert!((8..400).contains(&fits), "f{fits}");
    assert!(why.contains("GDS would be"), "{why}");
}

#[test]
fn a_cell_over_the_limit_is_refused_by_name() {
    let cell = Params::from_name("mos_n_w60000_l10000_f60_m1_d1_ptap").unwrap().build().unwrap();
    match views(&cell) {
        Err(Error::ViewSize { cell: name, view, bytes, limit }) => {
            assert_eq!(name, cell.name);
            assert_eq!(view, "GDS");
            assert!(bytes >= limit && limit == 50_000, "{bytes} B");
        }
        other => panic!("expected a refusal of the GDS size, got {:?}", other.map(|v| v.map(|b| b.len()))),
    }
}

#[test]
fn units_are_written_once_and_flipped_rows_get_their_own() {
    let cell = Params::from_name("pair_n_cc2d_w6250_l1000_f24_m1_d2_ptap").unwrap().build().unwrap();
    let lib = gds::library(&cell).unwrap();
    let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
    let mut unique = names.clone();
    unique.sort();
    unique.dedup();
    assert_eq!(unique.len(), names.len(), "{names:?}");
    assert!(names.contains(&"kagstack_gate_l1000_w6250_t0") && names.contains(&"kagstack_gate_l1000_w6250_t0_flip"), "{names:?}");
    // the mirrored unit's poly hangs below its origin
    let flipped = lib.structs.iter().find(|s| s.name == "kagstack_gate_l1000_w6250_t0_flip").unwrap();
    let lowest = flipped
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsBoundary(b) if b.layer == 66 && b.datatype == 20 => b.xy.iter().map(|p| p.y).min(),
            _ => None,
        })
        .min()
        .unwrap();
    assert!(lowest < -6250, "{lowest}");
}
