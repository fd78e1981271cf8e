use kagstack::{check, read_sweep, write, Params};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: kagstack build CELL... --out DIR | kagstack sweep FILE.toml --out DIR";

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
    let at = rest.iter().position(|a| a == "--out").ok_or(USAGE)?;
    let out = PathBuf::from(rest.get(at + 1).ok_or(USAGE)?);
    let items: Vec<&String> = rest.iter().enumerate().filter(|(i, _)| *i != at && *i != at + 1).map(|(_, a)| a).collect();
    if items.is_empty() {
        return Err(USAGE.into());
    }
    let cells: Vec<Params> = match command.as_str() {
        "build" => items.iter().map(|name| Params::from_name(name)).collect::<Result<_, _>>().map_err(|e| e.to_string())?,
        "sweep" if items.len() == 1 => read_sweep(items[0].as_ref()).map_err(|e| e.to_string())?,
        _ => return Err(USAGE.into()),
    };

    // every cell is drawn, checked and rendered before the first file is written
    let mut made = Vec::new();
    for params in &cells {
        let cell = params.build().map_err(|e| format!("{}: {e}", params.name()))?;
        let faults = check::all(&cell);
        if !faults.is_empty() {
            return Err(faults.join("\n"));
        }
        let views = write::views(&cell).map_err(|e| e.to_string())?;
        made.push((cell.name, views));
    }
    for (name, views) in &made {
        write::write_made(name, views, &out).map_err(|e| e.to_string())?;
        let sizes: Vec<String> = views.iter().map(|v| format!("{} B", v.len())).collect();
        println!("{name} {}", sizes.join(" "));
    }
    Ok(())
}
