use std::process::{Command, Output};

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
    let cases: [&[&str]; 14] = [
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
