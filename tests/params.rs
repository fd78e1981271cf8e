use kagstack::{parse_sweep, Error, Params};

fn pair(device: &str, w: i64, l: i64, fingers: u32, dummies: u32, pattern: &str, ring: &str) -> String {
    format!(
        "[[cell]]\nkind = \"pair\"\ndevice = \"{device}\"\nw = {w}\nl = {l}\nfingers = {fingers}\npattern = \"{pattern}\"\ndummies = {dummies}\nring = \"{ring}\"\n"
    )
}

fn mos(device: &str, w: i64, l: i64, fingers: u32, multiplier: u32) -> String {
    format!("[[cell]]\nkind = \"mos\"\ndevice = \"{device}\"\nw = {w}\nl = {l}\nfingers = {fingers}\nmultiplier = {multiplier}\ndummies = 1\nring = \"PTap\"\n")
}

/// The error of one entry, which must name the parameter and the limit.
fn refused(text: &str, param: &str, limit: &str) {
    match parse_sweep(text) {
        Err(Error::Param { param: p, limit: l, .. }) => {
            assert_eq!(p, param, "{text}");
            assert!(l.contains(limit), "{l} does not name {limit}");
        }
        other => panic!("expected an error on {param}, got {other:?}"),
    }
}

fn accepted(text: &str) {
    parse_sweep(text).unwrap_or_else(|e| panic!("{e} on\n{text}"));
}

#[test]
fn width_limits() {
    accepted(&mos("Nfet5v", 420, 500, 1, 1));
    refused(&mos("Nfet5v", 415, 500, 1, 1), "w", "420");
    accepted(&mos("Nfet5v", 1_010_000, 500, 1, 1));
    refused(&mos("Nfet5v", 1_010_005, 500, 1, 1), "w", "1010000");
}

#[test]
fn length_limits() {
    accepted(&mos("Nfet5v", 1000, 500, 1, 1));
    refused(&mos("Nfet5v", 1000, 495, 1, 1), "l", "500");
    refused(&pair("Pfet5v", 1000, 495, 4, 1, "Abba", "NTap"), "l", "500");
    accepted(&mos("Nfet5v", 1000, 20_200, 1, 1));
    refused(&mos("Nfet5v", 1000, 20_205, 1, 1), "l", "20200");
}

#[test]
fn off_grid() {
    refused(&mos("Nfet5v", 1002, 500, 1, 1), "w", "5 nm");
    refused(&mos("Nfet5v", 1000, 503, 1, 1), "l", "5 nm");
    let ring = "[[cell]]\nkind = \"ring\"\nring = \"PTap\"\nwidth = 5001\nheight = 5000\n";
    refused(ring, "width", "5 nm");
}

#[test]
fn counts() {
    refused(&mos("Nfet5v", 1000, 500, 0, 1), "fingers", "at least 1");
    refused(&mos("Nfet5v", 1000, 500, 1, 0), "multiplier", "at least 1");
    refused(&pair("Nfet5v", 1000, 500, 4, 0, "Abba", "PTap"), "dummies", "at least 1");
    accepted(&pair("Nfet5v", 1000, 500, 4, 1, "Abba", "PTap"));
    refused(&pair("Nfet5v", 1000, 500, 6, 1, "Abba", "PTap"), "fingers", "multiple of 4");
    refused(&pair("Nfet5v", 1000, 500, 6, 1, "CommonCentroid2d", "PTap"), "fingers", "multiple of 4");
}

#[test]
fn devices_and_kinds() {
    refused(&mos("nokit", 1000, 500, 1, 1), "device", "Nfet5v");
    refused(&mos("MimM3", 1000, 500, 1, 1), "device", "MOSFET");
    refused(&pair("Pfet5v", 1000, 500, 4, 1, "Abba", "PTap"), "ring", "NTap");
    refused(&pair("Nfet5v", 1000, 500, 4, 1, "Abba", "NTap"), "ring", "PTap");
    refused(&pair("Nfet5v", 1000, 500, 4, 1, "ABCA", "PTap"), "pattern", "ABBA/BAAB");
    refused(&pair("Nfet5v", 1000, 500, 4, 1, "AABA", "PTap"), "pattern", "as many A as B");
    refused(&pair("Nfet5v", 1000, 500, 4, 1, "Abba", "Triple"), "ring", "PTap");
}

#[test]
fn garbled_input_fails() {
    assert!(parse_sweep("[[cell]]\nkind = \"mos\"\ndevice = \"Nfet5v\"\n").is_err(), "missing fields");
    assert!(parse_sweep(&(mos("Nfet5v", 1000, 500, 1, 1) + "colour = 1\n")).is_err(), "unknown key");
    assert!(parse_sweep("[[cell]]\nkind = \"capacitor\"\n").is_err(), "unknown kind");
    assert!(parse_sweep("[[cell]\n").is_err(), "broken table");
    assert!(parse_sweep("").is_err(), "no cells");
}

#[test]
fn names_read_back() {
    for name in ["mos_n_w1000_l500_f1_m1_d1_ptap", "pair_p_seq-abba-baab_w4000_l1000_f8_m1_d1_ntap", "ring_double_5000x5000"] {
        assert_eq!(Params::from_name(name).unwrap().name(), name);
    }
    for bad in ["mos_n_w1000_l500_f1_m1_d1", "mos_x_w1000_l500_f1_m1_d1_ptap", "pair_n_abba_w1000_l400_f4_m1_d1_ptap", "nokit_1"] {
        assert!(Params::from_name(bad).is_err(), "{bad}");
    }
}

#[test]
fn a_refused_cell_writes_no_file() {
    let dir = std::env::temp_dir().join(format!("kagstack-refused-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let sweep = dir.join("sweep.toml");
    std::fs::write(&sweep, mos("Nfet5v", 1000, 495, 1, 1)).unwrap();
    let out = dir.join("build");
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_kagstack"))
        .args(["sweep", sweep.to_str().unwrap(), "--out", out.to_str().unwrap()])
        .output()
        .unwrap();
    assert!(!status.status.success());
    assert!(String::from_utf8_lossy(&status.stderr).contains("l = 495"));
    assert!(!out.exists(), "files were written");
    std::fs::remove_dir_all(&dir).unwrap();
}
