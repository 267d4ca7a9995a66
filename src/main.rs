use std::fs;
use std::ops::RangeInclusive;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::error::{ContextKind, ContextValue, ErrorKind};
use clap::{CommandFactory, Parser, Subcommand, ValueEnum};
use novtile::harmonics::Complex;
use novtile::model::{self, Accuracy, Filter, Window, Windows};
use novtile::settle::{self, Timing, Waveform};
use novtile::{cells, clkgen, gds, lef, netlist};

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
    /// Harmonic transfer functions of an ideal N-path filter, integrated and in closed form
    Model {
        /// number of paths, 2 to 64
        #[arg(long, default_value = "4", allow_hyphen_values = true)]
        paths: String,
        /// window over time constant of a path, tau/RC with tau = Ts/N, at least 1e-9 (20m, 0.02)
        #[arg(long, default_value = "0.02", allow_hyphen_values = true)]
        gamma: String,
        /// harmonic indices, A..B with A at most B, or one index
        #[arg(long, default_value = "-8..8", allow_hyphen_values = true)]
        k: String,
        /// input tones in units of fs, a comma list (0,1fs,2.5)
        #[arg(long, default_value = "0,1fs,2fs,4fs,8fs", allow_hyphen_values = true)]
        fin: String,
        /// time steps a period, a multiple of 2N up to 1000000 [default: 2000, raised to a multiple of 2N]
        #[arg(long, allow_hyphen_values = true)]
        steps: Option<String>,
        /// periods integrated from rest, at least 1 [default: enough for a transient below 1e-6]
        #[arg(long, allow_hyphen_values = true)]
        periods: Option<String>,
        /// measured switch windows, START:END a path in periods, each edge from -1 to 2 (0:0.255,0.255:0.5,...) [default: equal windows of 1/N]
        #[arg(long, allow_hyphen_values = true)]
        windows: Option<String>,
        /// table for reading, or csv with one row per value
        #[arg(long, value_enum, default_value = "table")]
        format: Format,
    },
    /// Draw and netlist the cells of an N-path filter
    Npath {
        /// number of paths, 2 to 16; only 4 is built yet
        #[arg(long, default_value = "4", allow_hyphen_values = true)]
        paths: String,
        /// clock rate of each path in Hz (500e6, 500meg); only 500 MHz is built yet
        #[arg(long, default_value = "500e6", allow_hyphen_values = true)]
        fs: String,
        /// series resistance in ohms, 100 to 103939 (1k, 1000)
        #[arg(long, default_value = "1k", allow_hyphen_values = true)]
        rser: String,
        /// bits of the capacitance trim, 1 to 6; only 3 is built yet
        #[arg(long, default_value = "3", allow_hyphen_values = true)]
        trim_bits: String,
        /// output folder
        #[arg(long, default_value = "build/np4", allow_hyphen_values = true)]
        out: PathBuf,
    },
    /// Bandwidth and steady state of np4 from the settling of a short transient
    #[command(after_help = SETTLE_OUTPUT)]
    Settle {
        /// clock rate of each path in Hz (500e6, 500meg)
        #[arg(long, default_value = "500e6", allow_hyphen_values = true)]
        fs: String,
        /// time of the first sampled period boundary in seconds (4n)
        #[arg(long, value_name = "TIME", allow_hyphen_values = true)]
        start: String,
        /// periods fitted, at least 6
        #[arg(long, value_name = "P", allow_hyphen_values = true)]
        periods: String,
        /// the four path node columns in phase order
        #[arg(
            long,
            value_name = "LIST",
            default_value = "v(ck0),v(ck1),v(ck2),v(ck3)",
            allow_hyphen_values = true
        )]
        nodes: String,
        /// the output column
        #[arg(
            long,
            value_name = "NAME",
            default_value = "v(out)",
            allow_hyphen_values = true
        )]
        output: String,
        /// input tone as a whole multiple of fs (1fs, 4fs), required with three runs
        #[arg(long, allow_hyphen_values = true)]
        tone: Option<String>,
        /// peak input in volts (50m)
        #[arg(
            long,
            value_name = "V",
            default_value = "50m",
            allow_hyphen_values = true
        )]
        amplitude: String,
        /// harmonic indices to print, a comma list of indices or ranges A..B (-2,0)
        #[arg(
            long,
            value_name = "LIST",
            default_value = "0",
            allow_hyphen_values = true
        )]
        k: String,
        /// ngspice wrdata files (wr_singlescale, wr_vecnames): one run, or the cosine, negated cosine and sine runs
        #[arg(value_name = "RUN", required = true)]
        runs: Vec<PathBuf>,
    },
}

const SETTLE_OUTPUT: &str = "\
Output, one figure a line:
  periods            periods fitted
  rank               directions of the whole-period differences kept by the fit of A_q
  fit_residual       rms of D1 - A_q D0 over rms of D1
  band_fraction      energy of the quarter mode of the band in the pattern e^(+j pi j/2)
  pair_radius        r = |mu|^4, the decay of the band in one period
  pair_angle_rad     4 (arg mu - pi/2), the turn of the band in one period
  bw_hz              full -3 dB bandwidth
  centre_shift_hz    centre of the band less fs
  steady NAME        extrapolated steady state of each path node at the sampling point
  transient_left     largest |last period of the output - steady output| over the amplitude
With three runs, for each k:
  hK_mag, hK_db, hK_deg   H_k of the tone (h0_mag, h-2_db)
A_q is the map of one quarter period with the paths relabelled, and mu the band's
eigenvalue in it. The modes of A_q extrapolate the path nodes. The output is fitted at
every print offset to a constant and the powers of the eigenvalues of the map of one
period, and the constant is its steady value. A run without a mode of the band at fs
fails. Three runs at a tone other than 1fs give no band, and the five band lines are
left out.";

#[derive(Clone, Copy, ValueEnum)]
enum Format {
    Table,
    Csv,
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

// what the leaf cells are drawn for; the tiler will take the other values
const BUILT_PATHS: u32 = 4;
const BUILT_FS: f64 = 500e6;
const BUILT_TRIM_BITS: u32 = 3;

fn npath(paths: &str, fs: &str, rser: &str, trim_bits: &str, out: &Path) -> Result<(), String> {
    let paths = parse_count("paths", paths, 2, 16)?;
    if paths != BUILT_PATHS {
        return Err(format!(
            "--paths {paths} is not built yet: the library draws the cells of {BUILT_PATHS} paths only"
        ));
    }
    let hertz = parse_si(fs).map_err(|error| format!("--fs {error}"))?;
    if hertz <= 0.0 {
        return Err(format!("--fs {} must be above 0 Hz", fs.trim()));
    }
    if hertz != BUILT_FS {
        return Err(format!(
            "--fs {} is not built yet: the library draws the cells for 500 MHz (500e6) only",
            fs.trim()
        ));
    }
    let trim_bits = parse_count("trim-bits", trim_bits, 1, 6)?;
    if trim_bits != BUILT_TRIM_BITS {
        return Err(format!(
            "--trim-bits {trim_bits} is not built yet: the library draws a trim of {BUILT_TRIM_BITS} bits only"
        ));
    }
    let ohms = parse_si(rser).map_err(|error| format!("--rser {error}"))?;

    let sizes = cells::Sizes {
        rser_ohms: ohms,
        ..Default::default()
    };
    let mut masters = cells::leaf_cells(&sizes)?;
    masters.push(clkgen::np_clkgen()?);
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

/// Harmonic indices written A..B, or a single index.
fn parse_harmonics(text: &str) -> Result<RangeInclusive<i64>, String> {
    let trimmed = text.trim();
    let index = |part: &str| {
        part.trim()
            .parse::<i64>()
            .map_err(|_| format!("--k '{text}' is not a range A..B of whole numbers"))
    };
    let (first, last) = match trimmed.split_once("..") {
        Some((first, last)) => (index(first)?, index(last)?),
        None => {
            let only = index(trimmed)?;
            (only, only)
        }
    };
    if first > last {
        return Err(format!(
            "--k {trimmed} runs backwards: write {last}..{first}"
        ));
    }
    Ok(first..=last)
}

/// Tones as a comma list of numbers in units of fs, each with an optional 'fs'.
fn parse_tones(text: &str) -> Result<Vec<f64>, String> {
    text.split(',')
        .map(|item| {
            let item = item.trim();
            let number = item.strip_suffix("fs").unwrap_or(item).trim();
            match number.parse::<f64>() {
                Ok(value) if value.is_finite() && !number.is_empty() => Ok(value),
                _ => Err(format!(
                    "--fin '{text}': '{item}' is not a tone such as 2fs or 0.5"
                )),
            }
        })
        .collect()
}

/// Switch windows as a comma list of START:END pairs in periods.
fn parse_windows(text: &str) -> Result<Vec<Window>, String> {
    text.split(',')
        .map(|item| {
            let garbled = || {
                format!(
                    "--windows '{text}': '{}' is not a window START:END such as 0.25:0.5",
                    item.trim()
                )
            };
            let (start, end) = item.split_once(':').ok_or_else(garbled)?;
            let number = |part: &str| part.trim().parse::<f64>().map_err(|_| garbled());
            Ok(Window {
                start: number(start)?,
                end: number(end)?,
            })
        })
        .collect()
}

fn decibels(value: Complex) -> String {
    if value.abs() == 0.0 {
        "-inf".into()
    } else {
        format!("{:.6}", value.db())
    }
}

fn model(
    paths: &str,
    gamma: &str,
    harmonics: &str,
    tones: &str,
    steps: Option<&str>,
    periods: Option<&str>,
    windows: Option<&str>,
    format: Format,
) -> Result<(), String> {
    let paths = parse_count("paths", paths, 2, model::MOST_PATHS as u32)? as usize;
    let gamma = parse_si(gamma).map_err(|error| format!("--gamma {error}"))?;
    let filter = Filter::new(paths, gamma)?;
    let harmonics = parse_harmonics(harmonics)?;
    let tones = parse_tones(tones)?;
    let windows = match windows {
        Some(text) => Some(Windows::new(&filter, parse_windows(text)?)?),
        None => None,
    };

    let mut accuracy = match &windows {
        Some(windows) => Accuracy::for_windows(&filter, windows),
        None => Accuracy::default_for(&filter),
    };
    if let Some(steps) = steps {
        accuracy.steps = parse_count("steps", steps, 1, model::MOST_STEPS as u32)? as usize;
    }
    if let Some(periods) = periods {
        accuracy.periods = periods
            .trim()
            .parse()
            .map_err(|_| format!("--periods '{periods}' is not a whole number"))?;
    }
    let left = match &windows {
        Some(windows) => {
            accuracy.check_windows(&filter, windows, &tones, &harmonics)?;
            windows.transient_left(&filter, accuracy.periods)
        }
        None => {
            accuracy.check(&filter, &tones, &harmonics)?;
            filter.transient_left(accuracy.periods)
        }
    };
    if left > model::SETTLED {
        eprintln!(
            "novtile: note: after {} periods the start-up transient is still {left:.2e} of the capacitor voltage, above {:.0e}",
            accuracy.periods,
            model::SETTLED
        );
    }

    // frequency, H_k, and the integrated and Eq. 29 samples for the equal windows
    let mut results = Vec::new();
    for tone in &tones {
        results.push(match &windows {
            Some(windows) => {
                let found = model::windowed(&filter, windows, *tone, harmonics.clone(), &accuracy)?;
                (found.frequency, found.harmonics, None)
            }
            None => {
                let found = model::tone(&filter, *tone, harmonics.clone(), &accuracy)?;
                (
                    found.frequency,
                    found.harmonics,
                    Some((found.sampled, found.closed)),
                )
            }
        });
    }
    let left_out = "sampled response left out: Eq. 29 holds for equal windows only";

    let mut text = String::new();
    match format {
        Format::Csv => {
            text.push_str("route,fin_fs,k,re,im,db\n");
            for (fin, harmonics, samples) in &results {
                for (k, value) in harmonics {
                    text.push_str(&format!(
                        "htf,{fin},{k},{:.12e},{:.12e},{}\n",
                        value.re,
                        value.im,
                        decibels(*value)
                    ));
                }
                let Some((sampled, closed)) = samples else {
                    continue;
                };
                for (route, value) in [("sampled", *sampled), ("closed", *closed)] {
                    text.push_str(&format!(
                        "{route},{fin},,{:.12e},{:.12e},{}\n",
                        value.re,
                        value.im,
                        decibels(value)
                    ));
                }
            }
            if windows.is_some() {
                eprintln!("novtile: note: {left_out}");
            }
        }
        Format::Table => {
            text.push_str(&format!(
                "ideal {paths}-path filter, gamma {gamma}, {} steps a period, {} periods from rest\n\n",
                accuracy.steps, accuracy.periods
            ));
            text.push_str("harmonic transfer functions H_k (review, 3.4, Eq. 36)\n");
            text.push_str(&format!(
                "{:>8} {:>5} {:>14} {:>14} {:>12}\n",
                "fin/fs", "k", "re", "im", "dB"
            ));
            for (fin, harmonics, _) in &results {
                for (k, value) in harmonics {
                    text.push_str(&format!(
                        "{:>8} {k:>5} {:>14.6e} {:>14.6e} {:>12}\n",
                        fin,
                        value.re,
                        value.im,
                        decibels(*value)
                    ));
                }
            }
            if windows.is_some() {
                text.push_str(&format!("\n{left_out}\n"));
            } else {
                text.push_str("\nsampled response of path 0 at the end of its window\n");
                text.push_str(&format!(
                    "{:>8} {:>14} {:>14} {:>14}\n",
                    "fin/fs", "integrated dB", "Eq. 29 dB", "difference"
                ));
            }
            for (fin, _, samples) in &results {
                let Some((sampled, closed)) = samples else {
                    continue;
                };
                let difference = (*sampled - *closed).abs() / closed.abs();
                text.push_str(&format!(
                    "{:>8} {:>14} {:>14} {:>14.2e}\n",
                    fin,
                    decibels(*sampled),
                    decibels(*closed),
                    difference
                ));
            }
        }
    }
    print!("{text}");
    Ok(())
}

// settle refuses more periods than this to bound the work
const MOST_SETTLE_PERIODS: u32 = 100_000;

/// Harmonic indices as a comma list of indices and ranges A..B.
fn parse_indices(text: &str) -> Result<Vec<i64>, String> {
    let mut indices = Vec::new();
    for item in text.split(',') {
        let range = parse_harmonics(item).map_err(|_| {
            format!(
                "--k '{text}': '{}' is not an index or a range A..B such as -2 or -2..2",
                item.trim()
            )
        })?;
        if range.end() - range.start() > 1000 {
            return Err(format!("--k '{text}' asks for more than 1000 indices"));
        }
        indices.extend(range);
    }
    Ok(indices)
}

/// A tone written as a whole multiple of fs, with or without 'fs'.
fn parse_multiple(text: &str) -> Result<u32, String> {
    let item = text.trim();
    let number = item.strip_suffix("fs").unwrap_or(item).trim();
    match number.parse::<u32>() {
        Ok(value) if value >= 1 => Ok(value),
        _ => Err(format!(
            "--tone '{text}' is not a whole multiple of fs such as 1fs or 4fs"
        )),
    }
}

fn parse_nodes(text: &str) -> Result<Vec<String>, String> {
    let names: Vec<String> = text
        .split(',')
        .map(|name| name.trim().to_string())
        .collect();
    if names.len() != settle::PATHS || names.iter().any(|name| name.is_empty()) {
        return Err(format!(
            "--nodes '{text}' must name {} columns in phase order, such as v(ck0),v(ck1),v(ck2),v(ck3)",
            settle::PATHS
        ));
    }
    for (index, name) in names.iter().enumerate() {
        if names[..index].contains(name) {
            return Err(format!("--nodes '{text}' names {name} twice"));
        }
    }
    Ok(names)
}

#[allow(clippy::too_many_arguments)]
fn settle(
    fs: &str,
    start: &str,
    periods: &str,
    nodes: &str,
    output: &str,
    tone: Option<&str>,
    amplitude: &str,
    k: &str,
    runs: &[PathBuf],
) -> Result<(), String> {
    let hertz = parse_si(fs).map_err(|error| format!("--fs {error}"))?;
    if hertz <= 0.0 {
        return Err(format!("--fs {} must be above 0 Hz", fs.trim()));
    }
    let start = parse_si(start).map_err(|error| format!("--start {error}"))?;
    let count: u32 = periods
        .trim()
        .parse()
        .map_err(|_| format!("--periods '{periods}' is not a whole number"))?;
    if count < settle::LEAST_PERIODS as u32 {
        return Err(format!(
            "--periods {count} is too few: the fit needs at least {}",
            settle::LEAST_PERIODS
        ));
    }
    if count > MOST_SETTLE_PERIODS {
        return Err(format!("--periods {count} is above {MOST_SETTLE_PERIODS}"));
    }
    let mut names = parse_nodes(nodes)?;
    let output = output.trim();
    if output.is_empty() {
        return Err("--output must name a column".into());
    }
    if names.iter().any(|name| name == output) {
        return Err(format!("--output {output} is one of the path nodes"));
    }
    names.push(output.to_string());
    let multiple = tone.map(parse_multiple).transpose()?;
    let volts = parse_si(amplitude).map_err(|error| format!("--amplitude {error}"))?;
    if volts <= 0.0 {
        return Err(format!(
            "--amplitude {} must be above 0 V",
            amplitude.trim()
        ));
    }
    let indices = parse_indices(k)?;
    let multiple = match (runs.len(), multiple) {
        (1, multiple) => multiple,
        (3, Some(multiple)) => Some(multiple),
        (3, None) => {
            return Err(
                "--tone is needed with three runs, to know which line of the spectrum is H_0"
                    .into(),
            );
        }
        (other, _) => {
            return Err(format!(
                "{other} runs were given: give one, or three (cosine, negated cosine and sine)"
            ));
        }
    };

    let timing = Timing {
        start,
        period: 1.0 / hertz,
        periods: count as usize,
    };
    let mut settled = Vec::new();
    for run in runs {
        let waveform = Waveform::read(run, &names)?;
        settled.push(settle::settle(&waveform, &timing)?);
    }
    let first = &settled[0];
    // a tone at a higher multiple of fs excites the band at fs only through the start-up, whose fit
    // reads another bandwidth, so the band comes from the runs at fs alone
    let band = if runs.len() == 3 && multiple != Some(1) {
        None
    } else {
        let band = settle::band(&first.fit, timing.period)
            .map_err(|error| format!("{}: {error}", runs[0].display()))?;
        Some(band)
    };
    let transfer = if runs.len() == 3 {
        let tone = multiple.unwrap_or(1) as f64 * hertz;
        Some(settle::transfer(
            [&settled[0], &settled[1], &settled[2]],
            tone,
            hertz,
            volts,
            &indices,
        )?)
    } else {
        None
    };

    let mut text = String::new();
    text.push_str(&format!("periods {}\n", timing.periods));
    text.push_str(&format!("rank {}\n", first.fit.rank()));
    text.push_str(&format!("fit_residual {:.6e}\n", first.fit.residual));
    if let Some(band) = &band {
        text.push_str(&format!("band_fraction {:.9e}\n", band.fraction));
        text.push_str(&format!("pair_radius {:.9e}\n", band.radius));
        text.push_str(&format!("pair_angle_rad {:.9e}\n", band.angle));
        text.push_str(&format!("bw_hz {:.9e}\n", band.bandwidth));
        text.push_str(&format!("centre_shift_hz {:.9e}\n", band.centre_shift));
    }
    for (name, value) in names.iter().zip(&first.fit.steady) {
        text.push_str(&format!("steady {name} {value:.9e}\n"));
    }
    text.push_str(&format!(
        "transient_left {:.6e}\n",
        first.transient_left() / volts
    ));
    for (k, value) in transfer.iter().flatten() {
        text.push_str(&format!("h{k}_mag {:.9e}\n", value.abs()));
        text.push_str(&format!("h{k}_db {}\n", decibels(*value)));
        text.push_str(&format!("h{k}_deg {:.6}\n", value.arg().to_degrees()));
    }
    print!("{text}");
    Ok(())
}

/// Writes every file beside its final name first, so that a failure leaves nothing new behind,
/// and an earlier build in the folder stays whole.
fn write_all(out: &Path, outputs: &[Output]) -> Result<(), String> {
    for output in outputs {
        let target = out.join(&output.name);
        if fs::symlink_metadata(&target).is_ok_and(|found| found.is_dir()) {
            return Err(format!(
                "--out {} is a folder, where novtile writes a file; nothing was written",
                target.display()
            ));
        }
    }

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
    let result = match failure {
        Some(message) => Err(message),
        None => commit(&staged),
    };
    if result.is_err() {
        for (staging, _) in &staged {
            let _ = fs::remove_file(staging);
        }
        remove_folders(&created);
    }
    result
}

/// Renames staged files onto their targets. A rename that fails puts every earlier file back,
/// from a link kept beside it, so the folder holds either the old build or the new one.
fn commit(staged: &[(PathBuf, PathBuf)]) -> Result<(), String> {
    let keep = |target: &Path| {
        let name = target.file_name().unwrap_or_default().to_string_lossy();
        target.with_file_name(format!(".{name}.previous"))
    };

    let mut kept = Vec::new();
    let mut failure = None;
    for (_, target) in staged {
        if !target.exists() {
            continue;
        }
        let copy = keep(target);
        let _ = fs::remove_file(&copy);
        match fs::hard_link(target, &copy).or_else(|_| fs::copy(target, &copy).map(|_| ())) {
            Ok(()) => kept.push(target.clone()),
            Err(error) => {
                failure = Some(format!("--out {}: {error}", copy.display()));
                break;
            }
        }
    }

    let mut placed = Vec::new();
    if failure.is_none() {
        for (staging, target) in staged {
            if let Err(error) = fs::rename(staging, target) {
                failure = Some(format!("--out {}: {error}", target.display()));
                break;
            }
            placed.push(target.clone());
        }
    }

    if let Some(message) = failure {
        for target in &placed {
            if kept.contains(target) {
                let _ = fs::rename(keep(target), target);
            } else {
                let _ = fs::remove_file(target);
            }
        }
        for target in &kept {
            let _ = fs::remove_file(keep(target));
        }
        return Err(message);
    }
    for target in &kept {
        let _ = fs::remove_file(keep(target));
    }
    Ok(())
}

fn remove_folders(folders: &[&Path]) {
    for folder in folders {
        let _ = fs::remove_dir(folder);
    }
}

/// A bad value ends with one line; a call that clap cannot read shows its usage and the commands.
fn refusal(error: &clap::Error) -> String {
    let rendered = error.render().to_string();
    let supplied = error
        .get(ContextKind::InvalidValue)
        .is_some_and(|value| !matches!(value, ContextValue::String(text) if text.is_empty()));
    if error.kind() == ErrorKind::InvalidValue && supplied {
        let lines: Vec<&str> = rendered
            .lines()
            .map(str::trim)
            .take_while(|line| !line.is_empty())
            .collect();
        return format!(
            "novtile: {}\n",
            lines.join(" ").trim_start_matches("error: ")
        );
    }

    // clap leaves out the usage after a missing value, and the commands after a wrong one
    let tip = "For more information, try '--help'.";
    let mut text = rendered.replace(tip, "").trim_end().to_string();
    let mut cli = Cli::command();
    cli.build();
    if !text.contains("Usage:") {
        let named = std::env::args()
            .skip(1)
            .find(|argument| cli.find_subcommand(argument).is_some());
        let usage = match named.and_then(|name| cli.find_subcommand_mut(name)) {
            Some(command) => command.render_usage(),
            None => cli.render_usage(),
        };
        text.push_str(&format!("\n\n{usage}"));
    }
    if !text.contains("Commands:") {
        text.push_str("\n\nCommands:\n");
        for command in cli.get_subcommands() {
            let about = command.get_about().map(|about| about.to_string());
            text.push_str(&format!(
                "  {:<7}{}\n",
                command.get_name(),
                about.unwrap_or_default()
            ));
        }
    }
    if rendered.contains(tip) {
        text = format!("{}\n\n{tip}", text.trim_end());
    }
    format!("{}\n", text.trim_end())
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(error) if !error.use_stderr() => error.exit(),
        Err(error) => {
            eprint!("{}", refusal(&error));
            return ExitCode::from(2);
        }
    };
    let result = match cli.command {
        Command::Model {
            paths,
            gamma,
            k,
            fin,
            steps,
            periods,
            windows,
            format,
        } => model(
            &paths,
            &gamma,
            &k,
            &fin,
            steps.as_deref(),
            periods.as_deref(),
            windows.as_deref(),
            format,
        ),
        Command::Npath {
            paths,
            fs,
            rser,
            trim_bits,
            out,
        } => npath(&paths, &fs, &rser, &trim_bits, &out),
        Command::Settle {
            fs,
            start,
            periods,
            nodes,
            output,
            tone,
            amplitude,
            k,
            runs,
        } => settle(
            &fs,
            &start,
            &periods,
            &nodes,
            &output,
            tone.as_deref(),
            &amplitude,
            &k,
            &runs,
        ),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            let message: Vec<&str> = message.split_whitespace().collect();
            eprintln!("novtile: {}", message.join(" "));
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
    fn harmonic_ranges() {
        assert_eq!(parse_harmonics("-8..8").unwrap(), -8..=8);
        assert_eq!(parse_harmonics(" 4 ").unwrap(), 4..=4);
        assert_eq!(parse_harmonics("-3..-3").unwrap(), -3..=-3);
        for text in ["5..-5", "1..x", "..4", "1...4", "", "1.5..2"] {
            assert!(parse_harmonics(text).is_err(), "{text}");
        }
    }

    #[test]
    fn tone_lists() {
        assert_eq!(
            parse_tones("0,1fs,2.5, 4 fs,-1").unwrap(),
            [0.0, 1.0, 2.5, 4.0, -1.0]
        );
        for text in ["", "1fs,", "1fs,,2fs", "fs", "1hz", "1fs2", "inf", "nan"] {
            assert!(parse_tones(text).is_err(), "{text}");
        }
    }

    #[test]
    fn window_lists() {
        let found = parse_windows("-0.1:0.2, 0.2 : 0.45,1e-1:1.1").unwrap();
        let pairs: Vec<(f64, f64)> = found
            .iter()
            .map(|window| (window.start, window.end))
            .collect();
        assert_eq!(pairs, [(-0.1, 0.2), (0.2, 0.45), (0.1, 1.1)]);
        // numbers that are not finite pass here and are refused by Windows::new
        assert!(parse_windows("nan:inf").unwrap()[0].start.is_nan());
        for text in [
            "",
            "0.25",
            "0:0.25,",
            "0:0.25,,0.5:1",
            "0:x",
            ":0.25",
            "0:0.25:0.5",
            "0;0.25",
            "0:0.25fs",
        ] {
            assert!(parse_windows(text).is_err(), "{text}");
        }
    }

    #[test]
    fn failed_commit_puts_the_earlier_build_back() {
        let folder = std::env::temp_dir().join(format!("novtile_commit_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        let names = ["a.gds", "b.gds", "c.gds"];
        for name in &names[..2] {
            fs::write(folder.join(name), format!("old {name}")).unwrap();
        }
        // the second staged file is missing, so its rename fails after the first has landed
        let mut staged = Vec::new();
        for name in names {
            let staging = folder.join(format!(".{name}.partial"));
            if name != "b.gds" {
                fs::write(&staging, format!("new {name}")).unwrap();
            }
            staged.push((staging, folder.join(name)));
        }
        assert!(commit(&staged).is_err());
        assert_eq!(
            fs::read_to_string(folder.join("a.gds")).unwrap(),
            "old a.gds"
        );
        assert_eq!(
            fs::read_to_string(folder.join("b.gds")).unwrap(),
            "old b.gds"
        );
        assert!(!folder.join("c.gds").exists());
        let left: Vec<String> = fs::read_dir(&folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .filter(|name| name.ends_with(".previous"))
            .collect();
        assert!(left.is_empty(), "{left:?}");

        // all staged: the new build replaces the old one whole
        for (staging, target) in &staged {
            let name = target.file_name().unwrap().to_string_lossy();
            fs::write(staging, format!("new {name}")).unwrap();
        }
        commit(&staged).unwrap();
        for name in names {
            assert_eq!(
                fs::read_to_string(folder.join(name)).unwrap(),
                format!("new {name}")
            );
        }
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn counts_have_limits() {
        assert!(parse_count("paths", "1", 2, 16).is_err());
        assert!(parse_count("paths", "17", 2, 16).is_err());
        assert_eq!(parse_count("paths", "2", 2, 16).unwrap(), 2);
        assert!(parse_count("paths", "four", 2, 16).is_err());
    }
}
