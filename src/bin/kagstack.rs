use kagstack::block::{self, Sizes};
use kagstack::{check, read_sweep, write, Params};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str =
    "usage: kagstack build CELL... --out DIR | kagstack build BLOCK... --sizes SIZES.toml --out DIR | kagstack sweep FILE.toml --out DIR";

fn main() -> ExitCode {
    match run(std::env::args().skip(1).collect()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("kagstack: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: Vec<String>) -> Result<(), String> {
    let (command, rest) = args.split_first().ok_or(USAGE)?;
    let (out, rest) = option(rest, "--out")?;
    let out = PathBuf::from(out.ok_or(USAGE)?);
    let (sizes, items) = option(&rest, "--sizes")?;
    if items.is_empty() {
        return Err(USAGE.into());
    }
    if let Some(sizes) = sizes {
        if command != "build" {
            return Err(USAGE.into());
        }
        return build_blocks(&items, &sizes, &out);
    }
    let items: Vec<&String> = items.iter().collect();
    let cells: Vec<Params> = match command.as_str() {
        "build" => items.iter().map(|name| Params::from_name(name)).collect::<Result<_, _>>().map_err(|e| e.to_string())?,
        "sweep" if items.len() == 1 => read_sweep(items[0].as_ref()).map_err(|e| e.to_string())?,
        _ => return Err(USAGE.into()),
    };

    // every cell is drawn, checked and rendered before the first file is written
    let mut made = Vec::new();
    for params in &cells {
        let (cell, views) = params.made().map_err(|e| format!("{}: {e}", params.name()))?;
        let faults = check::all(&cell);
        if !faults.is_empty() {
            return Err(faults.join("\n"));
        }
        made.push((cell.name, views));
    }
    for (name, views) in &made {
        write::write_made(name, views, &out).map_err(|e| e.to_string())?;
        let sizes: Vec<String> = views.iter().map(|v| format!("{} B", v.len())).collect();
        println!("{name} {}", sizes.join(" "));
    }
    Ok(())
}

/// The value of `flag` and the arguments without it; a flag given twice or without a value is refused.
fn option(args: &[String], flag: &str) -> Result<(Option<String>, Vec<String>), String> {
    let at: Vec<usize> = args.iter().enumerate().filter(|(_, a)| *a == flag).map(|(i, _)| i).collect();
    match at.as_slice() {
        [] => Ok((None, args.to_vec())),
        [i] => {
            let value = args.get(i + 1).filter(|v| !v.starts_with("--")).ok_or(USAGE)?.clone();
            let rest = args.iter().enumerate().filter(|(j, _)| j != i && *j != i + 1).map(|(_, a)| a.clone()).collect();
            Ok((Some(value), rest))
        }
        _ => Err(format!("{flag} is given more than once")),
    }
}

/// Schematics of the named blocks and every block below them, each written only once all are made.
fn build_blocks(names: &[String], sizes: &str, out: &std::path::Path) -> Result<(), String> {
    let table = Sizes::read(sizes.as_ref()).map_err(|e| e.to_string())?;
    let mut wanted: Vec<&str> = Vec::new();
    for name in names {
        for block in block::with_subblocks(name).map_err(|e| e.to_string())? {
            if !wanted.contains(&block) {
                wanted.push(block);
            }
        }
    }
    let mut made = Vec::new();
    for name in wanted {
        let schematic = block::schematic(name, &table).map_err(|e| format!("{name}: {e}"))?;
        made.push((name, schematic.netlist(sizes)));
    }
    let folder = out.join("spice");
    std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
    for (name, text) in &made {
        std::fs::write(folder.join(format!("{name}.spice")), text).map_err(|e| e.to_string())?;
        println!("{name} {} B", text.len());
    }
    Ok(())
}
