use kagstack::read_sweep;
use std::path::Path;

#[test]
fn sweep_equals_signoff_cell_list() {
    let text = std::fs::read_to_string("signoff/primitives.toml").unwrap();
    let config: toml::Value = toml::from_str(&text).unwrap();
    let listed: Vec<String> = config["library"]["cells"]
        .as_array()
        .expect("[library] cells")
        .iter()
        .map(|v| v.as_str().unwrap().to_string())
        .collect();
    let swept: Vec<String> = read_sweep(Path::new("tests/cases/sweep.toml")).unwrap().iter().map(|p| p.name()).collect();
    assert!(swept.len() >= 12, "{} sweep points", swept.len());
    assert_eq!(listed, swept);
}
