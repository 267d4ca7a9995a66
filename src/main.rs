use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use novtile::{cells, gds, lef, netlist};

#[derive(Parser)]
#[command(
    name = "novtile",
    version,
    about = "Tiler, netlister and leaf cells of N-path filters on IHP SG13G2"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw and netlist the cells of an N-path filter
    Npath {
        /// number of paths
        #[arg(long, default_value = "4", allow_hyphen_values = true)]
        paths: String,
        /// clock rate of each path in Hz (500e6, 500meg)
        #[arg(long, default_value = "500e6", allow_hyphen_values = true)]
        fs: String,
        /// series resistance in ohms (1k, 1000)
        #[arg(long, default_value = "1k", allow_hyphen_values = true)]
        rser: String,
        /// bits of the capacitance trim
        #[arg(long, default_value = "3", allow_hyphen_values = true)]
        trim_bits: String,
        /// output folder
        #[arg(long, default_value = "build/np4", allow_hyphen_values = true)]
        out: PathBuf,
    },
}

/// A number with an optional SPICE scale suffix.
pub fn parse_si(text: &str) -> Result<f64, String> {
    let trimmed = text.trim();
    let split = trimmed
        .char_indices()
        .find(|&(index, c)| c.is_ascii_alphabetic() && !is_exponent(trimmed, index))
        .map_or(trimmed.len(), |(index, _)| index);
    let (number, suffix) = trimmed.split_at(split);
    let value: f64 = number
        .parse()
        .map_err(|_| format!("'{text}' is not a number"))?;
    let scale = match suffix {
        "" => 1.0,
        "T" | "t" => 1e12,
        "G" | "g" => 1e9,
        "meg" | "Meg" | "MEG" => 1e6,
        "k" | "K" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "M" => {
            return Err(format!(
                "'{text}' is ambiguous: write meg for 1e6 or m for 1e-3"
            ));
        }
        _ => return Err(format!("'{text}' has an unknown suffix '{suffix}'")),
    };
    let scaled = value * scale;
    if !scaled.is_finite() {
        return Err(format!("'{text}' is not a finite number"));
    }
    Ok(scaled)
}

fn is_exponent(text: &str, index: usize) -> bool {
    let bytes = text.as_bytes();
    matches!(bytes[index], b'e' | b'E')
        && index > 0
        && bytes[index - 1].is_ascii_digit()
        && bytes
            .get(index + 1)
            .is_some_and(|next| next.is_ascii_digit() || *next == b'-' || *next == b'+')
}

fn parse_count(name: &str, text: &str, least: u32, most: u32) -> Result<u32, String> {
    let value: u32 = text
        .trim()
        .parse()
        .map_err(|_| format!("--{name} '{text}' is not a whole number"))?;
    if value < least || value > most {
        return Err(format!("--{name} {value} is outside {least} to {most}"));
    }
    Ok(value)
}

struct Output {
    name: String,
    bytes: Vec<u8>,
}

fn npath(paths: &str, fs: &str, rser: &str, trim_bits: &str, out: &Path) -> Result<(), String> {
    parse_count("paths", paths, 2, 16)?;
    let fs = parse_si(fs).map_err(|error| format!("--fs {error}"))?;
    if fs <= 0.0 {
        return Err(format!("--fs {fs} must be above 0 Hz"));
    }
    parse_count("trim-bits", trim_bits, 1, 6)?;
    let ohms = parse_si(rser).map_err(|error| format!("--rser {error}"))?;

    let sizes = cells::Sizes {
        rser_ohms: ohms,
        ..Default::default()
    };
    let masters = cells::leaf_cells(&sizes)?;
    let mut outputs = Vec::new();
    for master in &masters {
        outputs.push(Output {
            name: format!("{}.spice", master.name),
            bytes: netlist::subcircuit(master, &masters)?.into_bytes(),
        });
        let library = gds::library(&master.name, &[master])?;
        outputs.push(Output {
            name: format!("{}.gds", master.name),
            bytes: gds::to_bytes(&library)?,
        });
        outputs.push(Output {
            name: format!("{}.lef", master.name),
            bytes: lef::to_text(&[master])?.into_bytes(),
        });
    }
    write_all(out, &outputs)
}

/// Writes every file beside its final name first, so that a failure leaves nothing new behind.
fn write_all(out: &Path, outputs: &[Output]) -> Result<(), String> {
    // the folders this call creates, deepest first, to be removed again on failure
    let created: Vec<&Path> = out
        .ancestors()
        .take_while(|folder| !folder.as_os_str().is_empty() && !folder.exists())
        .collect();
    if let Err(error) = fs::create_dir_all(out) {
        remove_folders(&created);
        return Err(format!("--out {}: {error}", out.display()));
    }
    let mut staged = Vec::new();
    let mut failure = None;
    for output in outputs {
        let staging = out.join(format!(".{}.partial", output.name));
        match fs::write(&staging, &output.bytes) {
            Ok(()) => staged.push((staging, out.join(&output.name))),
            Err(error) => {
                failure = Some(format!("--out {}: {error}", staging.display()));
                break;
            }
        }
    }
    if failure.is_none() {
        for (staging, target) in &staged {
            if let Err(error) = fs::rename(staging, target) {
                failure = Some(format!("--out {}: {error}", target.display()));
                break;
            }
        }
    }
    if let Some(message) = failure {
        for (staging, _) in &staged {
            let _ = fs::remove_file(staging);
        }
        remove_folders(&created);
        return Err(message);
    }
    Ok(())
}

fn remove_folders(folders: &[&Path]) {
    for folder in folders {
        let _ = fs::remove_dir(folder);
    }
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(error) if !error.use_stderr() => error.exit(),
        Err(error) => {
            let rendered = error.to_string();
            let first = rendered.lines().next().unwrap_or("bad arguments");
            eprintln!("novtile: {}", first.trim_start_matches("error: "));
            return ExitCode::from(2);
        }
    };
    let result = match cli.command {
        Command::Npath {
            paths,
            fs,
            rser,
            trim_bits,
            out,
        } => npath(&paths, &fs, &rser, &trim_bits, &out),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("novtile: {message}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn si_suffixes() {
        assert_eq!(parse_si("1k").unwrap(), 1000.0);
        assert_eq!(parse_si("500e6").unwrap(), 500e6);
        assert_eq!(parse_si("500meg").unwrap(), 500e6);
        assert_eq!(parse_si("2.2k").unwrap(), 2200.0);
        assert_eq!(parse_si("1e-3").unwrap(), 1e-3);
        assert!((parse_si("10f").unwrap() - 10e-15).abs() < 1e-27);
    }

    #[test]
    fn garbled_numbers_fail() {
        for text in ["abc", "", "1kk", "k", "1x", "500M", "1e999", "nan"] {
            assert!(parse_si(text).is_err(), "{text}");
        }
    }

    #[test]
    fn counts_have_limits() {
        assert!(parse_count("paths", "1", 2, 16).is_err());
        assert!(parse_count("paths", "17", 2, 16).is_err());
        assert_eq!(parse_count("paths", "2", 2, 16).unwrap(), 2);
        assert!(parse_count("paths", "four", 2, 16).is_err());
    }
}
