use kagstack::write::{gds, lef, spice, write_views};
use kagstack::{read_sweep, Params};
use std::path::Path;

const LIMIT: u64 = 50_000;

#[test]
fn written_views_stay_under_50_kb() {
    let out = std::env::temp_dir().join(format!("kagstack-views-{}", std::process::id()));
    let mut largest = (0, String::new());
    for params in read_sweep(Path::new("tests/cases/sweep.toml")).unwrap() {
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
    let write = || {
        let mut bytes = Vec::new();
        gds::library(&params.build().unwrap()).write(&mut bytes).unwrap();
        bytes
    };
    assert_eq!(write(), write());
}

#[test]
fn netlist_ports_follow_lef_pins() {
    for params in read_sweep(Path::new("tests/cases/sweep.toml")).unwrap() {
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
        let lib = gds::library(&cell);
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
    let lib = gds::library(&cell);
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
