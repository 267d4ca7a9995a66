use std::process::{Command, Output};

use novtile::model::{self, Accuracy, Filter};

// gamma 0.5 settles in 29 periods, which keeps these runs short
const FAST: [&str; 4] = ["--paths", "4", "--gamma", "0.5"];

fn model(extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_novtile"))
        .arg("model")
        .args(extra)
        .output()
        .expect("novtile runs")
}

#[test]
fn bad_arguments_end_with_one_line() {
    let cases: [&[&str]; 18] = [
        &["--paths", "1"],
        &["--paths", "65"],
        &["--paths", "four"],
        &["--gamma", "0"],
        &["--gamma", "-0.1"],
        &["--gamma", "abc"],
        &["--gamma", "inf"],
        &["--k", "5..-5"],
        &["--k", "1..x"],
        &["--fin", "1fs,x"],
        &["--fin", "1fs,,2fs"],
        &["--steps", "0"],
        &["--steps", "2002"],
        &["--format", "xml"],
        &["--gamma", "1e-300"],
        &["--gamma", "5e-324", "--periods", "3"],
        &["--k", "-9223372036854775808..0"],
        &["--fin", "1fs,\nx"],
    ];
    for case in cases {
        let output = model(case);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{case:?}");
        assert!(output.stdout.is_empty(), "{case:?}");
        assert_eq!(stderr.lines().count(), 1, "{case:?}: {stderr}");
        assert!(stderr.starts_with("novtile: "), "{case:?}: {stderr}");
    }
}

#[test]
fn periods_below_one_fail() {
    let output = model(&[&FAST[..], &["--periods", "0"]].concat());
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
}

#[test]
fn csv_has_one_row_per_value() {
    let output = model(
        &[
            &FAST[..],
            &["--k", "-4..4", "--fin", "1fs,0.5", "--format", "csv"],
        ]
        .concat(),
    );
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let text = String::from_utf8(output.stdout).unwrap();
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("route,fin_fs,k,re,im,db"));

    let rows: Vec<Vec<&str>> = lines.map(|line| line.split(',').collect()).collect();
    assert_eq!(rows.len(), 2 * (9 + 2));
    for row in &rows {
        assert_eq!(row.len(), 6, "{row:?}");
        for field in [row[3], row[4]] {
            field.parse::<f64>().unwrap();
        }
        assert!(row[5] == "-inf" || row[5].parse::<f64>().is_ok(), "{row:?}");
        match row[0] {
            "htf" => assert!(row[2].parse::<i64>().is_ok()),
            "sampled" | "closed" => assert_eq!(row[2], ""),
            other => panic!("route {other}"),
        }
    }
    let tones: Vec<&str> = rows.iter().map(|row| row[1]).collect();
    assert!(tones[..11].iter().all(|tone| *tone == "1"));
    assert!(tones[11..].iter().all(|tone| *tone == "0.5"));
    assert_eq!(rows[10][0], "closed");
    assert_eq!(rows[9][0], "sampled");
}

#[test]
fn table_is_the_default() {
    let output = model(&[&FAST[..], &["--k", "0", "--fin", "1"]].concat());
    assert!(output.status.success());
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(text.contains("harmonic transfer functions"));
    assert!(text.contains("Eq. 29 dB"));
}

#[test]
fn short_runs_say_how_much_transient_is_left() {
    let output = model(&[&FAST[..], &["--k", "0", "--fin", "1", "--periods", "5"]].concat());
    assert!(output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("start-up transient"), "{stderr}");
    let settled = model(&[&FAST[..], &["--k", "0", "--fin", "1"]].concat());
    assert!(settled.stderr.is_empty());
}

fn csv_rows(text: &str) -> Vec<Vec<String>> {
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("route,fin_fs,k,re,im,db"));
    lines
        .map(|line| line.split(',').map(String::from).collect())
        .collect()
}

fn close(found: f64, expected: f64) -> bool {
    (found - expected).abs() <= 1e-9 * expected.abs().max(1e-12)
}

#[test]
fn csv_carries_the_phase_of_every_route() {
    let filter = Filter::new(4, 0.5).unwrap();
    let accuracy = Accuracy::default_for(&filter);
    let output = model(
        &[
            &FAST[..],
            &["--k", "-4..4", "--fin", "0.37,-1.3", "--format", "csv"],
        ]
        .concat(),
    );
    assert!(output.status.success());
    let rows = csv_rows(&String::from_utf8(output.stdout).unwrap());

    let mut checked = 0;
    for tone in [0.37, -1.3] {
        let expected = model::tone(&filter, tone, -4..=4, &accuracy).unwrap();
        for row in rows
            .iter()
            .filter(|row| row[1].parse::<f64>().unwrap() == tone)
        {
            let value = match row[0].as_str() {
                "htf" => {
                    let k: i64 = row[2].parse().unwrap();
                    expected
                        .harmonics
                        .iter()
                        .find(|(index, _)| *index == k)
                        .unwrap()
                        .1
                }
                "sampled" => expected.sampled,
                "closed" => expected.closed,
                other => panic!("route {other}"),
            };
            let (re, im): (f64, f64) = (row[3].parse().unwrap(), row[4].parse().unwrap());
            assert!(
                close(re, value.re) && close(im, value.im),
                "{row:?} against {value:?}"
            );
            checked += 1;
        }
    }
    assert_eq!(checked, 2 * (9 + 2));
}

#[test]
fn table_prints_the_same_figures_as_the_csv() {
    // three periods leave the integrated sample well away from Eq. 29
    let arguments = [
        &FAST[..],
        &["--k", "-4..4", "--fin", "0.37", "--periods", "3"],
    ]
    .concat();
    let table = String::from_utf8(model(&arguments).stdout).unwrap();
    let csv =
        String::from_utf8(model(&[&arguments[..], &["--format", "csv"]].concat()).stdout).unwrap();
    let rows = csv_rows(&csv);
    let route = |name: &str, k: &str| {
        rows.iter()
            .find(|row| row[0] == name && row[2] == k)
            .unwrap()
    };

    let mut harmonics = 0;
    let mut sampled = 0;
    for line in table.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.first() != Some(&"0.37") {
            continue;
        }
        let number = |index: usize| fields[index].parse::<f64>().unwrap();
        let rounded = |text: &str| format!("{:.6}", text.parse::<f64>().unwrap());
        if fields.len() == 5 {
            let row = route("htf", fields[1]);
            let (re, im): (f64, f64) = (row[3].parse().unwrap(), row[4].parse().unwrap());
            assert!(
                (number(2) - re).abs() <= 1e-6 * re.abs().max(1e-300),
                "{line} / {row:?}"
            );
            assert!(
                (number(3) - im).abs() <= 1e-6 * im.abs().max(1e-300),
                "{line} / {row:?}"
            );
            assert_eq!(fields[4], rounded(&row[5]), "{line}");
            harmonics += 1;
        } else {
            assert_eq!(fields.len(), 4, "{line}");
            let (integrated, closed) = (route("sampled", ""), route("closed", ""));
            assert_eq!(fields[1], rounded(&integrated[5]), "{line}");
            assert_eq!(fields[2], rounded(&closed[5]), "{line}");
            let part = |row: &Vec<String>, index: usize| row[index].parse::<f64>().unwrap();
            let difference = (part(integrated, 3) - part(closed, 3))
                .hypot(part(integrated, 4) - part(closed, 4))
                / part(closed, 3).hypot(part(closed, 4));
            assert!(difference > 1e-3);
            assert!(
                (number(3) - difference).abs() <= 0.01 * difference,
                "{line}"
            );
            sampled += 1;
        }
    }
    assert_eq!((harmonics, sampled), (9, 1));
}

#[test]
fn note_appears_exactly_below_the_settling_count() {
    // gamma 0.5 settles in ceil(ln(1e6)/0.5) + 1 = 29 periods
    let short = model(&[&FAST[..], &["--k", "0", "--fin", "1", "--periods", "28"]].concat());
    assert!(String::from_utf8_lossy(&short.stderr).contains("start-up transient"));
    let settled = model(&[&FAST[..], &["--k", "0", "--fin", "1", "--periods", "29"]].concat());
    assert!(settled.stderr.is_empty());
}

const EQUAL: &str = "0:0.25,0.25:0.5,0.5:0.75,0.75:1";

fn refused(case: &[&str]) -> String {
    let output = model(case);
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "{case:?}");
    assert!(output.stdout.is_empty(), "{case:?}");
    assert_eq!(stderr.lines().count(), 1, "{case:?}: {stderr}");
    assert!(stderr.starts_with("novtile: "), "{case:?}: {stderr}");
    stderr
}

#[test]
fn bad_windows_end_with_one_line() {
    let cases: [(&str, &str); 16] = [
        ("0:0.25,0.25:0.5,0.5:0.75", "3 windows for 4 paths"),
        (
            "0:0.25,0.25:0.5,0.5:0.75,0.75:1,0:0.1",
            "5 windows for 4 paths",
        ),
        ("0:0.25,0.25:x,0.5:0.75,0.75:1", "'0.25:x' is not a window"),
        ("0:0.25,0.25;0.5,0.5:0.75,0.75:1", "is not a window"),
        ("0:0.25,,0.5:0.75,0.75:1", "is not a window"),
        ("0:0.25,0.25:0.5:0.6,0.5:0.75,0.75:1", "is not a window"),
        ("", "is not a window"),
        ("0:0.25,0.25:0.25,0.5:0.75,0.75:1", "length of 0,"),
        ("0:0.25,0.3:0.25,0.5:0.75,0.75:1", "length of -0.05"),
        ("0:1,0.25:0.5,0.5:0.75,0.75:1", "below one period"),
        ("-0.5:0.5,0.25:0.5,0.5:0.75,0.75:1", "below one period"),
        ("nan:0.25,0.25:0.5,0.5:0.75,0.75:1", "not finite"),
        ("0:inf,0.25:0.5,0.5:0.75,0.75:1", "not finite"),
        ("0:0.25,0.25:0.5,0.5:0.75,0.75:1e999", "not finite"),
        ("-1.001:-0.75,0.25:0.5,0.5:0.75,0.75:1", "outside -1 to 2"),
        ("0:0.24951,0.25:0.5,0.5:0.75,0.75:1", "a gap of 0.00049"),
    ];
    for (windows, expected) in cases {
        let stderr =
            refused(&[&FAST[..], &["--k", "0", "--fin", "1", "--windows", windows]].concat());
        assert!(stderr.contains(expected), "{windows}: {stderr}");
    }
    // a missing value is a call that clap cannot read, so it shows the usage
    let output = model(&["--windows"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr.contains("Usage: novtile model"), "{stderr}");
}

#[test]
fn windows_just_inside_each_limit_run() {
    for windows in [
        "0:0.2495,0.25:0.5,0.5:0.75,0.75:1",
        "0:0.2505,0.25:0.5,0.5:0.75,0.75:1",
        "-1:-0.75,-0.75:-0.5,-0.5:-0.25,-0.25:0",
        "1:1.25,1.25:1.5,1.5:1.75,1.75:2",
        "0:0.999,0.25:0.5,0.5:0.75,0.75:1",
    ] {
        let output =
            model(&[&FAST[..], &["--k", "0", "--fin", "1", "--windows", windows]].concat());
        assert!(
            output.status.success(),
            "{windows}: {}",
            String::from_utf8_lossy(&output.stderr)
        );
    }
    // the gap of 0.00049 runs once the steps resolve it
    let output = model(
        &[
            &FAST[..],
            &["--k", "0", "--fin", "1", "--steps", "2048"],
            &["--windows", "0:0.24951,0.25:0.5,0.5:0.75,0.75:1"],
        ]
        .concat(),
    );
    assert!(output.status.success());
}

#[test]
fn explicit_equal_windows_print_the_default_figures() {
    let arguments = [&FAST[..], &["--k", "-4..4", "--fin", "0.37,1,2.5"]].concat();
    let explicit = [&arguments[..], &["--windows", EQUAL]].concat();

    let table = String::from_utf8(model(&arguments).stdout).unwrap();
    let output = model(&explicit);
    assert!(output.status.success());
    assert!(output.stderr.is_empty());
    let windowed = String::from_utf8(output.stdout).unwrap();
    let harmonics = |text: &str| -> Vec<String> {
        text.lines()
            .filter(|line| line.split_whitespace().count() == 5)
            .map(String::from)
            .collect()
    };
    assert_eq!(harmonics(&table).len(), 1 + 3 * 9);
    assert_eq!(harmonics(&table), harmonics(&windowed));
    assert_eq!(table.lines().next(), windowed.lines().next());
    let left_out: Vec<&str> = windowed
        .lines()
        .filter(|line| line.contains("left out"))
        .collect();
    assert_eq!(
        left_out,
        ["sampled response left out: Eq. 29 holds for equal windows only"]
    );
    assert!(!windowed.contains("Eq. 29 dB"));

    let csv =
        String::from_utf8(model(&[&arguments[..], &["--format", "csv"]].concat()).stdout).unwrap();
    let output = model(&[&explicit[..], &["--format", "csv"]].concat());
    assert!(output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("left out"), "{stderr}");
    let rows = |text: &str, route: &str| -> Vec<String> {
        text.lines()
            .filter(|line| line.starts_with(route))
            .map(String::from)
            .collect()
    };
    let measured = String::from_utf8(output.stdout).unwrap();
    assert_eq!(rows(&csv, "htf,").len(), 3 * 9);
    assert_eq!(rows(&csv, "htf,"), rows(&measured, "htf,"));
    assert_eq!(rows(&measured, "route,").len(), 1);
    assert_eq!(measured.lines().count(), 1 + 3 * 9);
}

#[test]
fn measured_windows_keep_the_transient_note() {
    // the short windows settle in more periods than the equal ones, so 29 leaves a note
    let windows = "0:0.3,0.3:0.5,0.5:0.8,0.8:1";
    let short = model(
        &[
            &FAST[..],
            &[
                "--k",
                "0",
                "--fin",
                "1",
                "--periods",
                "29",
                "--windows",
                windows,
            ],
        ]
        .concat(),
    );
    assert!(short.status.success());
    assert!(String::from_utf8_lossy(&short.stderr).contains("start-up transient"));
    let settled = model(&[&FAST[..], &["--k", "0", "--fin", "1", "--windows", windows]].concat());
    assert!(settled.status.success());
    assert!(settled.stderr.is_empty());
}

#[test]
fn gamma_takes_spice_suffixes() {
    let plain = model(&["--paths", "4", "--gamma", "0.5", "--k", "0", "--fin", "1"]);
    let suffixed = model(&["--paths", "4", "--gamma", "500m", "--k", "0", "--fin", "1"]);
    assert!(plain.status.success() && suffixed.status.success());
    assert_eq!(plain.stdout, suffixed.stdout);
}
