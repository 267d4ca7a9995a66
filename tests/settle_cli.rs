use std::collections::HashMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use novtile::harmonics::Complex;
use novtile::model::{self, Accuracy, Filter};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/settle");
const FS: f64 = 500e6;
const PERIOD: f64 = 1.0 / FS;

fn case(name: &str) -> String {
    format!("{CASES}/{name}")
}

fn settle(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_novtile"))
        .arg("settle")
        .args(arguments)
        .output()
        .expect("novtile runs")
}

/// The figures of a run that succeeded, by name.
fn figures(arguments: &[&str]) -> HashMap<String, f64> {
    let output = settle(arguments);
    assert!(
        output.status.success(),
        "{arguments:?}: {}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(output.stderr.is_empty());
    let text = String::from_utf8(output.stdout).unwrap();
    text.lines()
        .map(|line| {
            let (name, value) = line.rsplit_once(' ').unwrap();
            let value = if value == "-inf" {
                f64::NEG_INFINITY
            } else {
                value.parse().unwrap()
            };
            (name.to_string(), value)
        })
        .collect()
}

fn refused(arguments: &[&str], words: &str) {
    let output = settle(arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{arguments:?}");
    assert!(output.stdout.is_empty(), "{arguments:?}");
    assert_eq!(message.trim_end().lines().count(), 1, "{message}");
    assert!(message.starts_with("novtile: "), "{message}");
    assert!(message.contains(words), "{arguments:?}: {message}");
}

#[test]
fn one_run_prints_the_fit() {
    let good = case("good.dat");
    let found = figures(&["--start", "2n", "--periods", "10", &good]);
    let names = [
        "periods",
        "rank",
        "fit_residual",
        "band_fraction",
        "pair_radius",
        "pair_angle_rad",
        "bw_hz",
        "centre_shift_hz",
        "steady v(ck0)",
        "steady v(ck1)",
        "steady v(ck2)",
        "steady v(ck3)",
        "transient_left",
    ];
    let mut listed: Vec<&str> = found.keys().map(String::as_str).collect();
    listed.sort();
    let mut expected = names.to_vec();
    expected.sort();
    assert_eq!(listed, expected);

    // make.py: every path decays by 0.9 a period towards 40 mV cos(pi p/2 - 0.2)
    assert_eq!(found["periods"], 10.0);
    // the cosine across the paths is a forward and a backward quarter pattern
    assert_eq!(found["rank"], 2.0);
    assert!((found["pair_radius"] - 0.9).abs() < 1e-7);
    assert!(found["pair_angle_rad"].abs() < 1e-8, "{found:?}");
    assert!(found["centre_shift_hz"].abs() < 1.0, "{found:?}");
    assert!(found["band_fraction"] > 0.999999, "{found:?}");
    let bandwidth = (1.79f64 / 1.8).acos() / (PI * PERIOD);
    assert!((found["bw_hz"] / bandwidth - 1.0).abs() < 1e-6, "{found:?}");
    for path in 0..4 {
        let steady = 0.04 * (PI * path as f64 / 2.0 - 0.2).cos();
        assert!((found[&format!("steady v(ck{path})")] - steady).abs() < 1e-8);
    }
    // the output's transient is 10 mV 0.9^(t/T) cos(2 pi fs t - 0.2), largest at 20 ns
    let left = 0.01 * 0.9f64.powi(10) * 0.2f64.cos() / 0.05;
    assert!((found["transient_left"] - left).abs() < 1e-6, "{found:?}");

    // bare node names find the v() columns, and a tone with one run is only checked
    let bare = figures(&[
        "--start",
        "2n",
        "--periods",
        "10",
        "--nodes",
        "ck0,ck1,ck2,ck3",
        "--output",
        "out",
        "--tone",
        "4fs",
        &good,
    ]);
    assert_eq!(bare["bw_hz"], found["bw_hz"]);
}

#[test]
fn bad_files_fail_each_with_its_own_message() {
    let run = |name: &str, words: &str| {
        refused(&["--start", "2n", "--periods", "10", &case(name)], words);
    };
    run(
        "missing.dat",
        "missing.dat: cannot read waveform (No such file or directory)",
    );
    run(
        "garbled.dat",
        "garbled.dat:41: not a number: 9.75000000e-09",
    );
    run(
        "truncated.dat",
        "truncated.dat: the waveform runs from 0 s to 1.8e-8 s and does not cover the fitted periods from 2e-9 s to 2.2e-8 s",
    );
    run("growing.dat", "growing.dat: the sequence does not decay");

    let good = case("good.dat");
    refused(
        &[
            "--start",
            "2n",
            "--periods",
            "10",
            "--output",
            "v(in)",
            &good,
        ],
        "good.dat:1: no column named v(in)",
    );
    refused(
        &["--start", "2n", "--periods", "10", "--fs", "490meg", &good],
        "is 8.1632653 print steps of 2.5e-10 s, not a whole number",
    );
    refused(
        &["--start", "2n", "--periods", "10", "--fs", "400meg", &good],
        "good.dat: the period of 2.5e-9 s holds 10 print steps, which is not a multiple of 4",
    );
}

#[test]
fn written_files_fail_on_every_flaw() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("settle_cli");
    fs::create_dir_all(&folder).unwrap();
    let good = fs::read_to_string(case("good.dat")).unwrap();
    let lines: Vec<&str> = good.lines().collect();
    let flawed = |name: &str, text: String| -> PathBuf {
        let path = folder.join(name);
        fs::write(&path, text).unwrap();
        path
    };
    let with_row = |row: usize, text: &str| {
        let mut changed = lines.clone();
        changed[row] = text;
        changed.join("\n")
    };

    let cases = [
        (
            flawed("empty.dat", String::new()),
            "no header line (set wr_vecnames before wrdata)".to_string(),
        ),
        (
            flawed(
                "no_time.dat",
                with_row(0, "t v(ck0) v(ck1) v(ck2) v(ck3) v(out)"),
            ),
            "no_time.dat:1: header does not start with time".into(),
        ),
        (
            flawed("short_row.dat", with_row(20, " 4.75000000e-09 0.1 0.2")),
            "short_row.dat:21: expected 6 columns, got 3".into(),
        ),
        (
            flawed(
                "not_finite.dat",
                with_row(20, " 4.75000000e-09 0.1 nan 0.1 0.1 0.1"),
            ),
            "not_finite.dat:21: not finite".into(),
        ),
        (
            flawed(
                "backwards.dat",
                with_row(20, " 4.50000000e-09 0.1 0.1 0.1 0.1 0.1"),
            ),
            "backwards.dat:21: time does not increase".into(),
        ),
    ];
    for (path, words) in &cases {
        refused(
            &["--start", "2n", "--periods", "10", path.to_str().unwrap()],
            words,
        );
    }
}

#[test]
fn bad_arguments_end_with_one_line() {
    let good = case("good.dat");
    let good = good.as_str();
    let cases: [(&[&str], &str); 12] = [
        (
            &["--start", "2n", "--periods", "5", good],
            "--periods 5 is too few",
        ),
        (
            &["--start", "2n", "--periods", "six", good],
            "--periods 'six' is not a whole number",
        ),
        (
            &["--start", "2x", "--periods", "10", good],
            "--start '2x' has an unknown suffix",
        ),
        (
            &["--start", "2n", "--periods", "10", "--fs", "0", good],
            "--fs 0 must be above 0 Hz",
        ),
        (
            &[
                "--start",
                "2n",
                "--periods",
                "10",
                "--amplitude",
                "-1m",
                good,
            ],
            "--amplitude -1m must be above 0 V",
        ),
        (
            &[
                "--start",
                "2n",
                "--periods",
                "10",
                "--nodes",
                "v(ck0),v(ck1),v(ck2)",
                good,
            ],
            "must name 4 columns",
        ),
        (
            &[
                "--start",
                "2n",
                "--periods",
                "10",
                "--nodes",
                "v(ck0),v(ck1),v(ck2),v(ck1)",
                good,
            ],
            "names v(ck1) twice",
        ),
        (
            &["--start", "2n", "--periods", "10", "--tone", "1.5fs", good],
            "is not a whole multiple of fs",
        ),
        (
            &["--start", "2n", "--periods", "10", "--k", "0,x", good],
            "'x' is not an index",
        ),
        (
            &["--start", "2n", "--periods", "10", good, good],
            "2 runs were given",
        ),
        (
            &["--start", "2n", "--periods", "10", good, good, good],
            "--tone is needed with three runs",
        ),
        (
            &["--start", "2n", "--periods", "10", good, good, good, good],
            "4 runs were given",
        ),
    ];
    for (arguments, words) in cases {
        refused(arguments, words);
    }

    // clap's own refusals show the usage
    let output = settle(&["--periods", "10", good]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--start <TIME>"));
}

/// Writes one run of the ideal model with ideal switches as ngspice would print it: the input
/// A sin(2 pi f t + phase), path p conducting from p T/4 to (p + 1) T/4 of every period, and
/// the output at a window edge the mean of the two paths, so that Simpson's rule treats the
/// step there as an edge between segments.
fn ideal_run(path: &Path, gamma: f64, phase_degrees: f64, amplitude: f64, periods: usize) {
    let steps = 400;
    let step = PERIOD / steps as f64;
    let time_constant = PERIOD / 4.0 / gamma;
    let omega = 2.0 * PI * FS;
    let drive = Complex::turns(phase_degrees / 360.0) * Complex::new(0.0, -amplitude);
    let phasor = drive * Complex::new(1.0, omega * time_constant).recip();
    let forced = |index: usize| (phasor * Complex::turns((index % steps) as f64 / steps as f64)).re;
    let decay = (-step / time_constant).exp();

    let mut capacitors = [0.0f64; 4];
    let mut text = String::from("time v(ck0) v(ck1) v(ck2) v(ck3) v(out)\n");
    let window = steps / 4;
    for index in 0..=periods * steps {
        let conducting = (index / window) % 4;
        let output = if index % window == 0 {
            0.5 * (capacitors[conducting] + capacitors[(conducting + 3) % 4])
        } else {
            capacitors[conducting]
        };
        let mut line = format!(" {:.8e}", index as f64 * step);
        for value in capacitors.iter().chain([&output]) {
            line.push_str(&format!(" {value:.8e}"));
        }
        text.push_str(&line);
        text.push('\n');
        capacitors[conducting] =
            forced(index + 1) + decay * (capacitors[conducting] - forced(index));
    }
    fs::write(path, text).unwrap();
}

#[test]
fn three_runs_of_the_ideal_model_give_its_harmonics() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("settle_cli_ideal");
    fs::create_dir_all(&folder).unwrap();
    let gamma = 0.082133;
    let amplitude = 0.05;
    let runs: Vec<String> = [("cosine", 90.0), ("negated", -90.0), ("sine", 0.0)]
        .iter()
        .map(|(name, phase)| {
            let path = folder.join(format!("{name}.dat"));
            ideal_run(&path, gamma, *phase, amplitude, 14);
            path.to_str().unwrap().to_string()
        })
        .collect();
    let mut arguments = vec![
        "--start",
        "4n",
        "--periods",
        "10",
        "--tone",
        "1fs",
        "--k",
        "-4,0,4",
    ];
    arguments.extend(runs.iter().map(String::as_str));
    let found = figures(&arguments);

    let filter = Filter::new(4, gamma).unwrap();
    // twice the default count leaves 1e-12 of the start-up in the model's own figures
    let mut accuracy = Accuracy::default_for(&filter);
    accuracy.periods *= 2;
    let settled = model::tone(&filter, 1.0, -4..=4, &accuracy).unwrap();
    for (k, expected) in settled.harmonics.iter().filter(|(k, _)| k % 4 == 0) {
        let magnitude = found[&format!("h{k}_mag")];
        let degrees = found[&format!("h{k}_deg")];
        let value = Complex::new(
            magnitude * degrees.to_radians().cos(),
            magnitude * degrees.to_radians().sin(),
        );
        println!(
            "H{k}: settle {magnitude:.9} at {degrees:.6} deg, model {:.9} at {:.6} deg",
            expected.abs(),
            expected.im.atan2(expected.re).to_degrees()
        );
        assert!(
            (value - *expected).abs() < 1e-7,
            "H{k}: {value:?} against {expected:?}"
        );
        assert!((found[&format!("h{k}_db")] - expected.db()).abs() < 1e-5);
    }
    assert!((found["pair_radius"] - (-gamma).exp()).abs() < 1e-7);
    assert!(found["transient_left"] > 1e-3);
}

/// Writes one run in which every path node settles alike, as the samples of a tone at 4fs do:
/// the nodes approach a common level by 0.8 a period, and the output carries H_0 at 4fs, H_-2
/// at 2fs, a clock part and a transient of the same decay.
fn common_run(path: &Path, phase_degrees: f64, harmonics: &[(i64, Complex)], periods: usize) {
    let steps = 400;
    let step = PERIOD / steps as f64;
    let amplitude = 0.05;
    let drive = Complex::turns(phase_degrees / 360.0) * Complex::new(0.0, -amplitude);
    let level = 0.01 + 0.002 * phase_degrees.to_radians().cos();

    let mut text = String::from("time v(ck0) v(ck1) v(ck2) v(ck3) v(out)\n");
    for index in 0..=periods * steps {
        let time = index as f64 * step;
        let decay = 0.8f64.powf(time / PERIOD);
        let node = level * (1.0 - decay);
        let response: f64 = harmonics
            .iter()
            .map(|(k, value)| (drive * *value * Complex::turns((4 + k) as f64 * FS * time)).re)
            .sum();
        let clock = 0.002 + 0.01 * (2.0 * PI * 4.0 * FS * time + 0.3).cos();
        let output = response + clock - 0.01 * decay;
        let mut line = format!(" {time:.8e}");
        for value in [node, node, node, node, output] {
            line.push_str(&format!(" {value:.8e}"));
        }
        text.push_str(&line);
        text.push('\n');
    }
    fs::write(path, text).unwrap();
}

#[test]
fn three_runs_at_4fs_without_the_band_still_give_the_harmonics() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("settle_cli_4fs");
    fs::create_dir_all(&folder).unwrap();
    let expected = [
        (-2, Complex::new(0.0021, 0.0007)),
        (0, Complex::new(-0.0009, -0.0094)),
    ];
    let runs: Vec<String> = [("cosine", 90.0), ("negated", -90.0), ("sine", 0.0)]
        .iter()
        .map(|(name, phase)| {
            let path = folder.join(format!("{name}.dat"));
            common_run(&path, *phase, &expected, 14);
            path.to_str().unwrap().to_string()
        })
        .collect();
    let mut arguments = vec!["--start", "4n", "--periods", "10", "--k", "-2,0"];
    arguments.extend(runs.iter().map(String::as_str));

    let mut at_4fs = arguments.clone();
    at_4fs.extend(["--tone", "4fs"]);
    let found = figures(&at_4fs);
    let mut listed: Vec<&str> = found.keys().map(String::as_str).collect();
    listed.sort();
    let mut names = vec![
        "periods",
        "rank",
        "fit_residual",
        "steady v(ck0)",
        "steady v(ck1)",
        "steady v(ck2)",
        "steady v(ck3)",
        "transient_left",
        "h-2_mag",
        "h-2_db",
        "h-2_deg",
        "h0_mag",
        "h0_db",
        "h0_deg",
    ];
    names.sort();
    assert_eq!(listed, names);
    assert!((found["steady v(ck2)"] - 0.01).abs() < 1e-8, "{found:?}");
    for (k, wanted) in expected {
        let magnitude = found[&format!("h{k}_mag")];
        let degrees = found[&format!("h{k}_deg")];
        let value = Complex::new(
            magnitude * degrees.to_radians().cos(),
            magnitude * degrees.to_radians().sin(),
        );
        assert!(
            (value - wanted).abs() < 1e-7,
            "H{k}: {value:?} against {wanted:?}"
        );
    }

    // at 1fs, or with one run, the band is required
    let mut at_1fs = arguments.clone();
    at_1fs.extend(["--tone", "1fs"]);
    let words = "cosine.dat: no mode of the band at fs was found: no eigenvalue of the quarter-period map (";
    refused(&at_1fs, words);
    refused(&["--start", "4n", "--periods", "10", &runs[0]], words);
    refused(
        &[
            "--start",
            "4n",
            "--periods",
            "10",
            "--tone",
            "4fs",
            &runs[0],
        ],
        words,
    );
}
