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
    refused(&pair("Nfet5v", 1875, 2770, 64, 2, "AA/BB", "PTap"), "pattern", "A and B units in every row");
    refused(&pair("Pfet5v", 13720, 935, 60, 1, "BBBBBB/AAAAAA", "NTap"), "pattern", "A and B units in every row");
    accepted(&pair("Nfet5v", 1000, 500, 4, 1, "AB/BA", "PTap"));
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

#[test]
fn devices_by_their_pdk_names() {
    accepted(&mos("nfet_g5v0d10v5", 1000, 500, 1, 1));
    accepted(&pair("pfet_g5v0d10v5", 1000, 500, 4, 1, "Abba", "NTap"));
    refused(&mos("cap_mim_m3_1", 1000, 500, 1, 1), "device", "MOSFET");
    refused(&mos("res_xhigh_po", 1000, 500, 1, 1), "device", "MOSFET");
    refused(&mos("sky130_fd_pr__nfet_g5v0d10v5", 1000, 500, 1, 1), "device", "nfet_g5v0d10v5");
    let by_kit = parse_sweep(&mos("nfet_g5v0d10v5", 1000, 500, 1, 1)).unwrap();
    let by_crate = parse_sweep(&mos("Nfet5v", 1000, 500, 1, 1)).unwrap();
    assert_eq!(by_kit, by_crate);
}

#[test]
fn cell_names_with_pdk_device_names() {
    for (given, canonical) in [
        ("mos_nfet_g5v0d10v5_w1000_l500_f1_m1_d1_ptap", "mos_n_w1000_l500_f1_m1_d1_ptap"),
        ("pair_pfet_g5v0d10v5_abba_w3000_l1000_f8_m1_d1_ntap", "pair_p_abba_w3000_l1000_f8_m1_d1_ntap"),
    ] {
        assert_eq!(Params::from_name(given).unwrap().name(), canonical);
    }
    assert!(Params::from_name("mos_nokit_w1000_l500_f1_m1_d1_ptap").is_err());
    assert!(Params::from_name("ring_nfet_g5v0d10v5_5000x5000").is_err());

    let out = std::env::temp_dir().join(format!("kagstack-kitname-{}", std::process::id()));
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_kagstack"))
        .args(["build", "mos_pfet_g5v0d10v5_w1000_l500_f1_m1_d1_ntap", "--out", out.to_str().unwrap()])
        .output()
        .unwrap();
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stderr));
    assert!(out.join("gds/mos_p_w1000_l500_f1_m1_d1_ntap.gds").exists());
    std::fs::remove_dir_all(&out).unwrap();
}

fn ring(kind: &str, width: i64, height: i64) -> String {
    format!("[[cell]]\nkind = \"ring\"\nring = \"{kind}\"\nwidth = {width}\nheight = {height}\n")
}

#[test]
fn ring_interiors() {
    // 330 nm of well past the tap on each side, and a hole of 2000 nm (nwell.8)
    accepted(&ring("NTap", 2660, 2660));
    refused(&ring("NTap", 2655, 5000), "width", "2660");
    refused(&ring("NTap", 5000, 2655), "height", "2660");
    refused(&ring("NTap", 840, 840), "width", "2660");
    accepted(&ring("PTap", 840, 840));
    accepted(&ring("Double", 840, 840));
    refused(&ring("PTap", 835, 5000), "width", "840");
    refused(&ring("Double", 5000, 835), "height", "840");
}

#[test]
fn refused_points_name_their_parameter_and_rule() {
    let text = std::fs::read_to_string("tests/cases/refused_points.toml").unwrap();
    let cases: toml::Value = toml::from_str(&text).unwrap();
    let points = cases["point"].as_array().expect("[[point]] tables");
    assert!(points.len() >= 6);
    for point in points {
        let name = point["name"].as_str().unwrap();
        let error = Params::from_name(name).and_then(|p| p.made().map(|_| ()));
        match error {
            Err(Error::Param { param, rule, limit, .. }) => {
                assert_eq!(param, point["param"].as_str().unwrap(), "{name}");
                assert_eq!(rule, point["rule"].as_str().unwrap(), "{name}");
                if let Some(quoted) = point.get("limit") {
                    let quoted = quoted.as_str().unwrap();
                    assert!(limit.contains(quoted), "{name}: the limit '{limit}' does not quote '{quoted}'");
                }
            }
            other => panic!("{name}: expected a refusal, got {other:?}"),
        }
        if let Some(inside) = point.get("inside") {
            let inside = inside.as_str().unwrap();
            let (cell, _) = Params::from_name(inside).and_then(|p| p.made()).unwrap_or_else(|e| panic!("{inside}: {e}"));
            assert!(kagstack::check::all(&cell).is_empty(), "{inside}");
        }
    }
}

/// A ringless point is refused alone by the rule its untied body breaks, while its ringed twin is written
/// and the library still draws the ringless cell for a block that taps it.
fn ringless(index: usize) {
    let text = std::fs::read_to_string("tests/cases/ringless_points.toml").unwrap();
    let cases: toml::Value = toml::from_str(&text).unwrap();
    let point = &cases["point"].as_array().expect("[[point]] tables")[index];
    let name = point["name"].as_str().unwrap();
    let params = Params::from_name(name).unwrap();
    match params.made() {
        Err(Error::Param { param, rule, .. }) => {
            assert_eq!(param, "ring", "{name}");
            assert_eq!(rule, point["rule"].as_str().unwrap(), "{name}");
        }
        other => panic!("{name}: expected a refusal, got {:?}", other.map(|(cell, _)| cell.name)),
    }
    let cell = params.build().unwrap_or_else(|e| panic!("{name}: {e}"));
    assert!(cell.rings.is_empty(), "{name}");
    let ringed = point["ringed"].as_str().unwrap();
    let (cell, _) = Params::from_name(ringed).and_then(|p| p.made()).unwrap_or_else(|e| panic!("{ringed}: {e}"));
    assert!(kagstack::check::all(&cell).is_empty(), "{ringed}");
}

#[test]
fn ringless_pair_n_seq_baabbaab() {
    ringless(0);
}

#[test]
fn ringless_mos_p_w3925() {
    ringless(1);
}

#[test]
fn ringless_mos_n_w1770() {
    ringless(2);
}

#[test]
fn ringless_mos_n_w420() {
    ringless(3);
}

#[test]
fn ringless_pair_p_inter_w76890() {
    ringless(4);
}

#[test]
fn ringless_points_are_five() {
    let text = std::fs::read_to_string("tests/cases/ringless_points.toml").unwrap();
    let cases: toml::Value = toml::from_str(&text).unwrap();
    assert_eq!(cases["point"].as_array().unwrap().len(), 5);
}

#[test]
fn a_refused_fourth_point_leaves_no_file() {
    let dir = std::env::temp_dir().join(format!("kagstack-fourth-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let out = dir.join("build");
    let run = |text: String| {
        let sweep = dir.join("sweep.toml");
        std::fs::write(&sweep, text).unwrap();
        std::process::Command::new(env!("CARGO_BIN_EXE_kagstack"))
            .args(["sweep", sweep.to_str().unwrap(), "--out", out.to_str().unwrap()])
            .output()
            .unwrap()
    };
    let good = mos("Nfet5v", 1000, 500, 1, 1) + &mos("Nfet5v", 2000, 500, 2, 1) + &ring("PTap", 5000, 5000);

    // refused when parsed
    let status = run(good.clone() + &ring("NTap", 840, 840));
    assert!(!status.status.success());
    assert!(String::from_utf8_lossy(&status.stderr).contains("nwell.8"));
    assert!(!out.exists(), "files were written");

    // refused only when drawn
    let status = run(good.clone() + &mos("Nfet5v", 100_000, 20_000, 4, 1));
    assert!(!status.status.success());
    assert!(String::from_utf8_lossy(&status.stderr).contains("LU.2"));
    assert!(!out.exists(), "files were written");

    // and all four are written once every point is good
    let status = run(good + &mos("Nfet5v", 3000, 500, 2, 1));
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stderr));
    assert_eq!(std::fs::read_dir(out.join("gds")).unwrap().count(), 4);
    std::fs::remove_dir_all(&dir).unwrap();
}

fn mirror(device: &str, fingers: &[u32], cascode: &[u32], cascode_l: i64, ring: &str) -> String {
    format!(
        "[[cell]]\nkind = \"mirror\"\ndevice = \"{device}\"\nw = 1000\nl = 1000\nfingers = {fingers:?}\ncascode_w = 1000\n\
         cascode_l = {cascode_l}\ncascode_fingers = {cascode:?}\npattern = \"CommonCentroid\"\ndummies = 1\nring = \"{ring}\"\n"
    )
}

fn stack(w: i64, fingers: u32, cascode_w: i64, cascode_fingers: u32, dummies: u32) -> String {
    format!(
        "[[cell]]\nkind = \"stack\"\ndevice = \"Pfet5v\"\nw = {w}\nl = 20200\nfingers = {fingers}\ncascode_w = {cascode_w}\n\
         cascode_l = 20200\ncascode_fingers = {cascode_fingers}\ndummies = {dummies}\nring = \"Double\"\n"
    )
}

/// The error of one entry when it is drawn, which must name the parameter and the limit.
fn refused_when_drawn(text: &str, param: &str, limit: &str) {
    let cells = parse_sweep(text).unwrap_or_else(|e| panic!("{e} on\n{text}"));
    match cells[0].build() {
        Err(Error::Param { param: p, limit: l, .. }) => {
            assert_eq!(p, param, "{text}");
            assert!(l.contains(limit), "{l} does not name {limit}");
        }
        other => panic!("expected an error on {param}, got {:?}", other.map(|c| c.name)),
    }
}

#[test]
fn mirror_counts() {
    accepted(&mirror("Nfet5v", &[2, 60], &[4, 120], 1000, "PTap"));
    accepted(&mirror("Nfet5v", &[2, 4, 4, 4, 4], &[2, 4, 4, 4, 4], 1000, "PTap"));
    refused(&mirror("Nfet5v", &[2], &[2], 1000, "PTap"), "fingers", "1 to 4 outputs");
    refused(&mirror("Nfet5v", &[2, 4, 4, 4, 4, 4], &[2, 4, 4, 4, 4, 4], 1000, "PTap"), "fingers", "1 to 4 outputs");
    refused(&mirror("Nfet5v", &[2, 60], &[4, 121], 1000, "PTap"), "cascode_fingers", "ratio");
    refused(&mirror("Nfet5v", &[2, 60], &[4, 60], 1000, "PTap"), "cascode_fingers", "ratio");
    refused(&mirror("Nfet5v", &[2, 60], &[4], 1000, "PTap"), "cascode_fingers", "ratio");
    refused(&mirror("Nfet5v", &[3, 90], &[3, 90], 1000, "PTap"), "fingers", "even");
    refused(&mirror("Nfet5v", &[2, 2], &[2, 2], 1000, "PTap"), "fingers", "centroid");
    refused(&mirror("Nfet5v", &[2, 6, 6], &[2, 6, 6], 1000, "PTap"), "cascode_fingers", "at most one cascode");
    accepted(&mirror("Nfet5v", &[2, 6, 6], &[4, 12, 12], 1000, "PTap"));
    refused(&mirror("Nfet5v", &[2, 60], &[4, 120], 495, "PTap"), "cascode_l", "500");
    refused(&mirror("Pfet5v", &[2, 60], &[4, 120], 1000, "PTap"), "ring", "NTap");
    let bad_pattern = mirror("Nfet5v", &[2, 60], &[4, 120], 1000, "PTap").replace("CommonCentroid", "Abba");
    refused(&bad_pattern, "pattern", "Grouped");
}

#[test]
fn stack_counts_and_reach() {
    accepted(&stack(1000, 4, 1000, 4, 1));
    accepted(&stack(1000, 6, 1000, 4, 1));
    refused(&stack(1000, 27, 1000, 12, 1), "fingers", "even");
    refused(&stack(1000, 2, 1000, 4, 1), "fingers", "centroid");
    refused(&stack(1000, 4, 1000, 6, 1), "cascode_fingers", "at most one cascode");
    refused(&stack(1000, 4, 1000, 4, 0), "dummies", "at least 1");

    // the widest finger of each row that the ring and the strip between the rows reach, and one step past it
    let largest = parse_sweep(&stack(26_680, 8, 25_760, 8, 1)).unwrap();
    largest[0].build().unwrap();
    refused_when_drawn(&stack(26_685, 8, 25_760, 8, 1), "w", "at most 26680 nm");
    refused_when_drawn(&stack(26_680, 8, 25_765, 8, 1), "cascode_w", "at most 25760 nm");
    refused_when_drawn(&stack(40_000, 8, 40_000, 8, 1), "w", "at most");
}

#[test]
fn mirror_and_stack_names_read_back() {
    for name in [
        "mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap",
        "mirror_p_grp_w23460_l20200_f2-4-4-4-4_cw23460_cl20200_cf2_d1_double",
        "stack_p_w5645_l2000_f84_cw6135_cl500_cf16_d2_ntap",
    ] {
        assert_eq!(Params::from_name(name).unwrap().name(), name);
    }
    let Params::Mirror(tail) = Params::from_name("mirror_n_cc_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap").unwrap() else {
        panic!("not a mirror")
    };
    assert_eq!(tail.cascode_fingers, vec![4, 120]);
    assert_eq!(
        Params::from_name("stack_pfet_g5v0d10v5_w5645_l2000_f84_cw6135_cl500_cf16_d2_ntap").unwrap().name(),
        "stack_p_w5645_l2000_f84_cw6135_cl500_cf16_d2_ntap"
    );
    for bad in [
        "mirror_n_cc_w4525_l1000_f2-x_cw4815_cl1000_cf4_d2_ptap",
        "mirror_n_cc_w4525_l1000_f4-6_cw4815_cl1000_cf3_d2_ptap",
        "mirror_n_xx_w4525_l1000_f2-60_cw4815_cl1000_cf4_d2_ptap",
        "stack_n_w4300_l2000_f28_cw5800_cl1000_d2_ptap",
    ] {
        assert!(Params::from_name(bad).is_err(), "{bad}");
    }
}
