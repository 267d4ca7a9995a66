use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use novtile::cells::rser_range;

fn run_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("npath_cli")
        .join(name);
    let _ = fs::remove_dir_all(&folder);
    folder
}

fn novtile(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_novtile"))
        .args(arguments)
        .output()
        .expect("novtile runs")
}

fn npath(out: &Path, extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_novtile"))
        .arg("npath")
        .args(extra)
        .arg("--out")
        .arg(out)
        .output()
        .expect("novtile runs")
}

fn files(folder: &Path) -> Vec<(String, Vec<u8>)> {
    let mut found: Vec<(String, Vec<u8>)> = fs::read_dir(folder)
        .unwrap()
        .map(|entry| {
            let entry = entry.unwrap();
            let name = entry.file_name().to_string_lossy().into_owned();
            let bytes = if entry.path().is_dir() {
                b"folder".to_vec()
            } else {
                fs::read(entry.path()).unwrap()
            };
            (name, bytes)
        })
        .collect();
    found.sort();
    found
}

fn refused_in_one_line(out: &Path, arguments: &[&str], words: &str) {
    let output = npath(out, arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{arguments:?}");
    assert_eq!(message.trim_end().lines().count(), 1, "{message}");
    assert!(message.starts_with("novtile: "), "{message}");
    assert!(message.contains(words), "{arguments:?}: {message}");
    assert!(!out.exists(), "{arguments:?} left {}", out.display());
}

#[test]
fn values_the_library_does_not_draw_are_not_built_yet() {
    let base = run_folder("unbuilt");
    let cases: [&[&str]; 10] = [
        &["--paths", "16"],
        &["--paths", "2"],
        &["--paths", "5"],
        &["--trim-bits", "6"],
        &["--trim-bits", "1"],
        &["--trim-bits", "2"],
        &["--fs", "1"],
        &["--fs", "499.999meg"],
        &["--fs", "500.001meg"],
        &["--fs", "1g"],
    ];
    for (index, case) in cases.iter().enumerate() {
        refused_in_one_line(&base.join(index.to_string()), case, "not built yet");
    }
}

#[test]
fn values_outside_the_ranges_are_refused() {
    let base = run_folder("outside");
    let cases: [(&[&str], &str); 6] = [
        (&["--paths", "1"], "2 to 16"),
        (&["--paths", "17"], "2 to 16"),
        (&["--trim-bits", "0"], "1 to 6"),
        (&["--trim-bits", "7"], "1 to 6"),
        (&["--rser", "99.9"], "100 to 103939"),
        (&["--rser", "103939.5"], "100 to 103939"),
    ];
    for (index, (case, words)) in cases.iter().enumerate() {
        refused_in_one_line(&base.join(index.to_string()), case, words);
    }
    refused_in_one_line(
        &base.join("top"),
        &["--rser", "103940"],
        "outside 100 to 103939 ohm",
    );
}

#[test]
fn the_ends_of_the_rser_range_are_drawn() {
    let base = run_folder("ends");
    for ohms in ["100", "103939", "103.939k"] {
        let output = npath(&base.join(ohms), &["--rser", ohms]);
        assert!(
            output.status.success(),
            "{ohms}: {}",
            String::from_utf8_lossy(&output.stderr)
        );
    }
}

#[test]
fn the_built_values_give_the_default_files() {
    let base = run_folder("built");
    assert!(npath(&base.join("default"), &[]).status.success());
    let spelled = [
        "--paths",
        "4",
        "--fs",
        "500meg",
        "--trim-bits",
        "3",
        "--rser",
        "1000",
    ];
    assert!(npath(&base.join("spelled"), &spelled).status.success());
    assert_eq!(files(&base.join("default")), files(&base.join("spelled")));
}

#[test]
fn help_and_readme_give_the_accepted_range() {
    let (least, most) = rser_range(2000);
    let range = format!("{least} to {most}");
    assert_eq!(range, "100 to 103939");

    let help = String::from_utf8_lossy(&novtile(&["npath", "--help"]).stdout).into_owned();
    for words in [
        range.as_str(),
        "2 to 16",
        "only 4 is built yet",
        "only 500 MHz",
        "1 to 6",
        "only 3 is built yet",
        "[default: 1k]",
    ] {
        assert!(help.contains(words), "npath --help lacks '{words}'");
    }
    let readme =
        fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
    assert!(readme.contains(&range), "README lacks the --rser range");

    let help = String::from_utf8_lossy(&novtile(&["model", "--help"]).stdout).into_owned();
    for words in [
        "2 to 64",
        "at least 1e-9",
        "up to 1000000",
        "at least 1",
        "table for reading",
    ] {
        assert!(help.contains(words), "model --help lacks '{words}'");
    }
}

#[test]
fn unreadable_calls_show_the_usage_and_the_commands() {
    let cases: [(&[&str], &str); 5] = [
        (&[], "Usage: novtile <COMMAND>"),
        (&["htf"], "Usage: novtile <COMMAND>"),
        (&["model", "--paths"], "Usage: novtile model"),
        (&["npath", "--out"], "Usage: novtile npath"),
        (&["npath", "--bogus", "1"], "Usage: novtile npath"),
    ];
    for (case, usage) in cases {
        let output = novtile(case);
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{case:?}");
        assert!(output.stdout.is_empty(), "{case:?}");
        assert!(message.contains(usage), "{case:?}: {message}");
        for command in ["Commands:", "model", "npath"] {
            assert!(message.contains(command), "{case:?}: {message}");
        }
    }
}

#[test]
fn a_folder_in_the_way_keeps_the_earlier_build_whole() {
    let out = run_folder("rebuild");
    assert!(npath(&out, &["--rser", "1k"]).status.success());
    fs::remove_file(out.join("np_rser.gds")).unwrap();
    fs::create_dir(out.join("np_rser.gds")).unwrap();
    let before = files(&out);

    let output = npath(&out, &["--rser", "2k"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert_eq!(message.trim_end().lines().count(), 1, "{message}");
    assert!(message.contains("np_rser.gds is a folder"), "{message}");
    assert_eq!(files(&out), before);
}
