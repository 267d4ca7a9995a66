use std::path::{Path, PathBuf};
use std::process::Command;

use novtile::readback::{Layout, Sized, check_labels, compare, devices, load, parse_netlist};

const CELLS: [&str; 3] = ["np_swpair", "np_capunit", "np_rser"];
const TOLERANCE: i64 = 1;

fn run_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn npath(out: &Path, extra: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_novtile"))
        .args(["npath", "--out"])
        .arg(out)
        .args(extra)
        .output()
        .expect("novtile runs")
}

fn written(out: &Path, cell: &str) -> (Vec<Sized>, Vec<String>, Layout) {
    let text = std::fs::read_to_string(out.join(format!("{cell}.spice"))).unwrap();
    let subcircuit = parse_netlist(&text).unwrap();
    assert_eq!(subcircuit.name, cell);
    let layout = load(&out.join(format!("{cell}.gds")), cell).unwrap();
    (subcircuit.devices, subcircuit.ports, layout)
}

#[test]
fn drawn_sizes_equal_the_netlist() {
    let out = run_folder("sizes");
    assert!(npath(&out, &["--rser", "1k"]).status.success());
    for cell in CELLS {
        let (netlist, _, layout) = written(&out, cell);
        assert!(!netlist.is_empty());
        compare(&netlist, &devices(&layout), TOLERANCE)
            .unwrap_or_else(|error| panic!("{cell}: {error}"));
    }
}

#[test]
fn a_size_just_past_the_tolerance_fails() {
    let out = run_folder("past");
    assert!(npath(&out, &["--rser", "1k"]).status.success());
    for cell in CELLS {
        let (netlist, _, layout) = written(&out, cell);
        let drawn = devices(&layout);
        for index in 0..netlist.len() {
            for step in [-TOLERANCE - 1, TOLERANCE + 1] {
                let mut wider = netlist.clone();
                wider[index].width += step;
                assert!(
                    compare(&wider, &drawn, TOLERANCE).is_err(),
                    "{cell} width {step}"
                );
                let mut longer = netlist.clone();
                longer[index].length += step;
                assert!(
                    compare(&longer, &drawn, TOLERANCE).is_err(),
                    "{cell} length {step}"
                );
            }
            let mut inside = netlist.clone();
            inside[index].width += TOLERANCE;
            assert!(compare(&inside, &drawn, TOLERANCE).is_ok(), "{cell} within");
        }
    }
}

#[test]
fn split_resistor_reads_back_segment_by_segment() {
    let out = run_folder("split");
    assert!(npath(&out, &["--rser", "20k"]).status.success());
    let (netlist, _, layout) = written(&out, "np_rser");
    assert!(netlist.len() > 1);
    compare(&netlist, &devices(&layout), TOLERANCE).unwrap();
}

#[test]
fn every_port_is_labelled_on_metal() {
    let out = run_folder("labels");
    assert!(npath(&out, &[]).status.success());
    for cell in CELLS {
        let (_, ports, layout) = written(&out, cell);
        check_labels(&layout, &ports).unwrap_or_else(|error| panic!("{cell}: {error}"));
        let mut unlabelled = layout;
        unlabelled.texts.retain(|text| text.2 != ports[0]);
        assert!(check_labels(&unlabelled, &ports).is_err(), "{cell}");
    }
}

#[test]
fn garbled_or_missing_gds_fails() {
    let out = run_folder("garbled");
    assert!(npath(&out, &[]).status.success());
    let good = std::fs::read(out.join("np_swpair.gds")).unwrap();
    let truncated = out.join("truncated.gds");
    std::fs::write(&truncated, &good[..good.len() / 2]).unwrap();
    assert!(load(&truncated, "np_swpair").is_err());
    let noise = out.join("noise.gds");
    std::fs::write(&noise, b"this is not a GDS stream").unwrap();
    assert!(load(&noise, "np_swpair").is_err());
    assert!(load(&out.join("absent.gds"), "np_swpair").is_err());
    assert!(load(&out.join("np_swpair.gds"), "nokit_cell").is_err());
}

#[test]
fn bad_arguments_write_nothing() {
    let base = run_folder("bad");
    std::fs::create_dir_all(&base).unwrap();
    let blocker = base.join("file");
    std::fs::write(&blocker, b"").unwrap();
    let cases: [(&[&str], PathBuf); 7] = [
        (&["--paths", "1"], base.join("paths")),
        (&["--rser", "abc"], base.join("rser")),
        (&["--fs", "-500e6"], base.join("fs")),
        (&["--rser", "5"], base.join("small")),
        (&["--trim-bits", "0"], base.join("bits")),
        (&[], blocker.join("out")),
        (&["--paths", "1"], base.join("deep").join("er").join("out")),
    ];
    for (arguments, out) in cases {
        let output = npath(&out, arguments);
        assert!(!output.status.success(), "{arguments:?}");
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(message.trim_end().lines().count(), 1, "{message}");
        assert!(message.starts_with("novtile: "), "{message}");
        assert!(!out.exists(), "{arguments:?} left {}", out.display());
    }
    let entries: Vec<_> = std::fs::read_dir(&base).unwrap().collect();
    assert_eq!(entries.len(), 1);
}

#[test]
fn fingers_read_back_one_gate_each() {
    use novtile::devices::{Gate, mos_row};
    use novtile::place::{Direction, Master, Model, PortUse};

    let folder = run_folder("fingers");
    std::fs::create_dir_all(&folder).unwrap();
    let mut master = Master::new("fingers");
    for port in ["d", "g", "s", "vss"] {
        master.port(port, Direction::Inout, PortUse::Signal);
    }
    master.device(
        "M1",
        Model::LvNmos {
            width: 4000,
            length: 150,
            fingers: 4,
        },
        &["d", "g", "s", "vss"],
    );
    let row = mos_row(
        &[Gate {
            width: 1000,
            length: 150,
        }; 4],
        true,
    )
    .unwrap();
    master.shapes(row.canvas.shapes);
    master.boundary = novtile::geometry::Rect::new(-2000, -2000, 5000, 3000);

    let text = novtile::netlist::subcircuit(&master, &[]).unwrap();
    assert!(text.contains("w=4u l=0.15u ng=4"), "{text}");
    let gds = folder.join("fingers.gds");
    let library = novtile::gds::library("fingers", &[&master]).unwrap();
    std::fs::write(&gds, novtile::gds::to_bytes(&library).unwrap()).unwrap();

    let netlist = parse_netlist(&text).unwrap().devices;
    let drawn = devices(&load(&gds, "fingers").unwrap());
    assert_eq!(drawn.len(), 4);
    compare(&netlist, &drawn, TOLERANCE).unwrap();

    // three fingers in the netlist against four drawn
    let fewer = parse_netlist(&text.replace("ng=4", "ng=3").replace("w=4u", "w=3u"))
        .unwrap()
        .devices;
    assert!(compare(&fewer, &drawn, TOLERANCE).is_err());
}
