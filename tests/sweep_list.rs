use kagstack::read_sweep;
use std::path::Path;

#[test]
fn sweep_and_random_points_equal_signoff_cell_list() {
    let text = std::fs::read_to_string("signoff/primitives.toml").unwrap();
    let config: toml::Value = toml::from_str(&text).unwrap();
    let listed: Vec<String> = config["library"]["cells"]
        .as_array()
        .expect("[library] cells")
        .iter()
        .map(|v| v.as_str().unwrap().to_string())
        .collect();
    let names = |file: &str| -> Vec<String> { read_sweep(Path::new(file)).unwrap().iter().map(|p| p.name()).collect() };
    let swept = names("tests/cases/sweep.toml");
    assert!(swept.len() >= 12, "{} sweep points", swept.len());
    let mut cases = swept;
    cases.extend(names("tests/cases/random_points.toml"));
    assert_eq!(listed, cases);
}
