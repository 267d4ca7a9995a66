use std::collections::HashMap;
use std::f64::consts::PI;

use novtile::harmonics::Complex;
use novtile::model::{self, Accuracy, Filter, Window, Windows};

const FIXTURE: &str = concat!(
    env!("CARGO_MANIFEST_DIR"),
    "/tests/fixtures/review_tables.csv"
);

// comparison helpers; a NaN never passes
fn within_db(found: f64, expected: f64, tolerance: f64) -> Result<(), String> {
    let difference = (found - expected).abs();
    if difference <= tolerance {
        Ok(())
    } else {
        Err(format!(
            "{found:.6} dB is {difference:.6} dB from {expected} dB, allowed {tolerance}"
        ))
    }
}

fn within_relative(found: f64, expected: f64, tolerance: f64) -> Result<(), String> {
    let difference = (found - expected).abs() / expected.abs();
    if difference <= tolerance {
        Ok(())
    } else {
        Err(format!(
            "{found:.9e} is {difference:.3e} from {expected:e} relative, allowed {tolerance:e}"
        ))
    }
}

fn below_db(found: f64, limit: f64) -> Result<(), String> {
    if found < limit {
        Ok(())
    } else {
        Err(format!("{found:.3} dB is not below {limit} dB"))
    }
}

#[derive(Debug)]
struct Row {
    source: String,
    gamma: f64,
    tone: f64,
    k: i64,
    value: f64,
    decibels: bool,
}

fn parse_fixture(text: &str) -> Result<Vec<Row>, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, line)| !line.trim().is_empty() && !line.starts_with('#'));
    match lines.next() {
        Some((_, "source,gamma,fin_fs,k,value,unit")) => {}
        other => return Err(format!("fixture header missing, found {other:?}")),
    }
    let mut rows = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let garbled = || format!("fixture line {}: '{line}'", index + 1);
        if fields.len() != 6 {
            return Err(garbled());
        }
        let number = |text: &str| text.parse::<f64>().ok().filter(|value| value.is_finite());
        rows.push(Row {
            source: fields[0].to_string(),
            gamma: number(fields[1]).ok_or_else(garbled)?,
            tone: number(fields[2]).ok_or_else(garbled)?,
            k: fields[3].parse().map_err(|_| garbled())?,
            value: number(fields[4]).ok_or_else(garbled)?,
            decibels: match fields[5] {
                "dB" => true,
                "magnitude" => false,
                _ => return Err(garbled()),
            },
        });
    }
    if rows.is_empty() {
        return Err("fixture holds no rows".into());
    }
    Ok(rows)
}

fn tone(
    paths: usize,
    gamma: f64,
    frequency: f64,
    harmonics: std::ops::RangeInclusive<i64>,
) -> model::Tone {
    let filter = Filter::new(paths, gamma).unwrap();
    let accuracy = Accuracy::default_for(&filter);
    accuracy.check(&filter, &[frequency], &harmonics).unwrap();
    model::tone(&filter, frequency, harmonics, &accuracy).unwrap()
}

fn harmonic(result: &model::Tone, k: i64) -> Complex {
    result
        .harmonics
        .iter()
        .find(|(index, _)| *index == k)
        .unwrap()
        .1
}

/// H_k of the periodic steady state in closed form. In window 0 the capacitor is
/// A e^(jwt) + B e^(-t/RC); the held value starts the next period, which gives B, and the
/// other windows are copies shifted by tau, so only k = mN survive.
fn steady_harmonic(paths: usize, gamma: f64, frequency: f64, k: i64) -> Complex {
    let tau = 1.0 / paths as f64;
    let time_constant = tau / gamma;
    let omega = 2.0 * PI * frequency;
    let beta = (-gamma).exp();
    let one = Complex::new(1.0, 0.0);
    let a = Complex::new(1.0, omega * time_constant).recip();
    let b = a
        * (Complex::turns(frequency * (tau - 1.0)) - one)
        * (one - Complex::turns(-frequency).scale(beta)).recip();
    if k.rem_euclid(paths as i64) != 0 {
        return Complex::ZERO;
    }
    let decay = Complex::new(1.0 / time_constant, omega + 2.0 * PI * k as f64);
    let tail = b * (one - Complex::turns(-frequency * tau).scale(beta)) * decay.recip();
    let flat = if k == 0 { a.scale(tau) } else { Complex::ZERO };
    (flat + tail).scale(paths as f64)
}

#[test]
fn review_tables_are_reproduced() {
    let text = std::fs::read_to_string(FIXTURE).expect("the review's tables are in tests/fixtures");
    let rows = parse_fixture(&text).unwrap();

    let mut counts: HashMap<&str, usize> = HashMap::new();
    let mut tones: HashMap<(u64, u64), model::Tone> = HashMap::new();
    let mut failures = Vec::new();
    for row in &rows {
        *counts.entry(row.source.as_str()).or_default() += 1;
        let result = tones
            .entry((row.gamma.to_bits(), row.tone.to_bits()))
            .or_insert_with(|| tone(4, row.gamma, row.tone, -8..=8));
        let found = harmonic(result, row.k);
        let checked = match (row.source.as_str(), row.decibels) {
            ("table3_intuitive", true) => within_db(found.db(), row.value, 0.001),
            ("table3_numerical" | "table4", true) => within_db(found.db(), row.value, 0.01),
            ("residual", false) => within_relative(found.abs(), row.value, 5e-4)
                .and(within_relative(result.sampled.abs(), row.value, 5e-4)),
            _ => Err("no tolerance for this source".into()),
        };
        if let Err(message) = checked {
            failures.push(format!("{row:?}: {message}"));
        }
    }
    assert!(failures.is_empty(), "{failures:#?}");
    let expected = [
        ("table3_intuitive", 3),
        ("table3_numerical", 5),
        ("table4", 5),
        ("residual", 2),
    ];
    assert_eq!(counts, expected.into_iter().collect::<HashMap<_, _>>());
}

#[test]
fn averaging_limits_at_fs_and_twice_fs() {
    let at_fs = tone(4, 0.02, 1.0, 0..=0);
    let at_twice = tone(4, 0.02, 2.0, 0..=0);
    within_db(
        harmonic(&at_fs, 0).db(),
        20.0 * (8.0 / (PI * PI)).log10(),
        0.001,
    )
    .unwrap();
    within_db(
        harmonic(&at_twice, 0).db(),
        20.0 * (4.0 / (PI * PI)).log10(),
        0.001,
    )
    .unwrap();
}

#[test]
fn null_residual_is_the_lowpass_of_the_path() {
    // at 4 fs every window holds whole cycles, so H0 = 1/(1 + j 2 pi 4 fs RC) with RC = 12.5 Ts
    let result = tone(4, 0.02, 4.0, 0..=0);
    let expected = 1.0 / (1.0 + (2.0 * PI * 4.0 * 12.5f64).powi(2)).sqrt();
    within_relative(harmonic(&result, 0).abs(), expected, 1e-5).unwrap();
    assert!((harmonic(&result, 0).db() - -49.943).abs() < 1e-3);
}

#[test]
fn integration_matches_the_steady_state_harmonics() {
    for (paths, gamma, frequency) in [
        (4, 0.02, 1.0),
        (4, 0.1, 0.37),
        (4, 0.1, 2.5),
        (8, 0.05, 1.0),
        (3, 0.3, 1.7),
    ] {
        let result = tone(paths, gamma, frequency, -16..=16);
        for k in (-16..=16).filter(|k| k % paths as i64 == 0) {
            let exact = steady_harmonic(paths, gamma, frequency, k);
            let found = harmonic(&result, k);
            let difference = (found - exact).abs() / exact.abs();
            assert!(
                difference < 1e-5,
                "N {paths} gamma {gamma} fin {frequency} k {k}: {difference:e}"
            );
        }
    }
}

#[test]
fn other_harmonics_cancel_across_the_paths() {
    let mut failures = Vec::new();
    for paths in [4usize, 8] {
        let span = 2 * paths as i64;
        for frequency in [1.0, 0.37, 2.5, 4.0] {
            let result = tone(paths, 0.02, frequency, -span..=span);
            for (k, value) in &result.harmonics {
                if k % paths as i64 != 0 {
                    if let Err(message) = below_db(value.db(), -200.0) {
                        failures.push(format!("N {paths} fin {frequency} k {k}: {message}"));
                    }
                }
            }
        }
    }
    assert!(failures.is_empty(), "{failures:#?}");
}

#[test]
fn sampled_value_matches_eq_29() {
    let tones = [
        0.0, 0.25, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 8.0, 0.1234, 0.9, 1.1, 2.75, 3.3, 4.5, 6.01,
        7.5, 9.0, -1.3,
    ];
    let mut failures = Vec::new();
    for (paths, gamma) in [(4, 0.02), (4, 0.1), (8, 0.05)] {
        let filter = Filter::new(paths, gamma).unwrap();
        let accuracy = Accuracy::default_for(&filter);
        for frequency in tones {
            let result = model::tone(&filter, frequency, 0..=0, &accuracy).unwrap();
            let difference = (result.sampled - result.closed).abs() / result.closed.abs();
            if !(difference <= 1e-6) {
                failures.push(format!(
                    "N {paths} gamma {gamma} fin {frequency}: {difference:e}"
                ));
            }
        }
    }
    assert!(failures.is_empty(), "{failures:#?}");
}

#[test]
fn helpers_fail_just_past_each_tolerance() {
    let limit = 20.0 * (8.0 / (PI * PI)).log10();
    assert!(within_db(limit + 0.00099, limit, 0.001).is_ok());
    assert!(within_db(limit + 0.00101, limit, 0.001).is_err());
    assert!(within_db(limit - 0.00101, limit, 0.001).is_err());
    assert!(within_db(-49.9599, -49.95, 0.01).is_ok());
    assert!(within_db(-49.9601, -49.95, 0.01).is_err());
    assert!(within_db(-49.9399, -49.95, 0.01).is_err());
    assert!(within_db(f64::NAN, -49.95, 0.01).is_err());
    assert!(within_db(f64::NEG_INFINITY, -49.95, 0.01).is_err());

    assert!(within_relative(0.01592 * 1.00049, 0.01592, 5e-4).is_ok());
    assert!(within_relative(0.01592 * 1.00051, 0.01592, 5e-4).is_err());
    assert!(within_relative(0.01592 * 0.99949, 0.01592, 5e-4).is_err());
    assert!(within_relative(1.0 + 0.99e-6, 1.0, 1e-6).is_ok());
    assert!(within_relative(1.0 + 1.01e-6, 1.0, 1e-6).is_err());
    assert!(within_relative(1.0 - 1.01e-6, 1.0, 1e-6).is_err());
    assert!(within_relative(f64::NAN, 1.0, 1e-6).is_err());
    assert!(within_relative(0.0, 0.0, 1e-6).is_err());

    assert!(below_db(-200.01, -200.0).is_ok());
    assert!(below_db(-199.99, -200.0).is_err());
    assert!(below_db(f64::NEG_INFINITY, -200.0).is_ok());
    assert!(below_db(f64::NAN, -200.0).is_err());
}

#[test]
fn garbled_fixtures_fail() {
    let header = "source,gamma,fin_fs,k,value,unit\n";
    assert!(parse_fixture(&format!("{header}table4,0.02,1,0,-1.82,dB\n")).is_ok());
    for bad in [
        "",
        "# only a comment\n",
        header,
        "table4,0.02,1,0,-1.82,dB\n",
        &format!("{header}table4,0.02,1,0,-1.82\n"),
        &format!("{header}table4,0.02,1,zero,-1.82,dB\n"),
        &format!("{header}table4,0.02,1,0,-1.82,volts\n"),
        &format!("{header}table4,0.02,1,0,nan,dB\n"),
        &format!("{header}table4,0.02,1,0,-1.82,dB,extra\n"),
    ] {
        assert!(parse_fixture(bad).is_err(), "{bad:?}");
    }
}

fn measured(paths: usize, gamma: f64, pairs: &[(f64, f64)]) -> (Filter, Windows) {
    let filter = Filter::new(paths, gamma).unwrap();
    let list = pairs
        .iter()
        .map(|&(start, end)| Window { start, end })
        .collect();
    let windows = Windows::new(&filter, list).unwrap();
    (filter, windows)
}

fn windowed(
    paths: usize,
    gamma: f64,
    pairs: &[(f64, f64)],
    frequency: f64,
    harmonics: std::ops::RangeInclusive<i64>,
) -> Vec<(i64, Complex)> {
    let (filter, windows) = measured(paths, gamma, pairs);
    let accuracy = Accuracy::for_windows(&filter, &windows);
    accuracy
        .check_windows(&filter, &windows, &[frequency], &harmonics)
        .unwrap();
    model::windowed(&filter, &windows, frequency, harmonics, &accuracy)
        .unwrap()
        .harmonics
}

fn equal_windows(paths: usize, shift: f64) -> Vec<(f64, f64)> {
    (0..paths)
        .map(|path| {
            (
                path as f64 / paths as f64 + shift,
                (path + 1) as f64 / paths as f64 + shift,
            )
        })
        .collect()
}

fn alternating(d: f64) -> Vec<(f64, f64)> {
    vec![
        (0.0, 0.25 + d),
        (0.25 + d, 0.5),
        (0.5, 0.75 + d),
        (0.75 + d, 1.0),
    ]
}

fn minus_two(found: &[(i64, Complex)]) -> Complex {
    found.iter().find(|(k, _)| *k == -2).unwrap().1
}

#[test]
fn explicit_equal_windows_give_the_default_figures() {
    for (paths, gamma, frequency) in [(4, 0.02, 1.0), (4, 0.1, 0.37), (3, 0.3, 1.7)] {
        let default = tone(paths, gamma, frequency, -8..=8);
        let explicit = windowed(paths, gamma, &equal_windows(paths, 0.0), frequency, -8..=8);
        assert_eq!(default.harmonics, explicit, "N {paths} fin {frequency}");
    }
}

#[test]
fn a_time_shift_of_every_window_leaves_every_magnitude() {
    // a shift s multiplies H_k by e^(-j 2 pi k s) and leaves |H_k|
    let mut failures = Vec::new();
    for shift in [0.1, -0.1, 0.3, 0.61, -0.9, 1.0 / 3.0] {
        for frequency in [0.0, 0.37, 1.0, 2.5] {
            let default = tone(4, 0.02, frequency, -8..=8);
            let moved = windowed(4, 0.02, &equal_windows(4, shift), frequency, -8..=8);
            for ((k, before), (_, after)) in default.harmonics.iter().zip(&moved) {
                let magnitude = (after.abs() - before.abs()).abs();
                let rotated = (*after - *before * Complex::turns(-(*k as f64) * shift)).abs();
                if !(magnitude <= 1e-12 && rotated <= 1e-12) {
                    failures.push(format!(
                        "shift {shift} fin {frequency} k {k}: {magnitude:e} in magnitude, {rotated:e} after the rotation"
                    ));
                }
            }
        }
    }
    assert!(failures.is_empty(), "{failures:#?}");
}

/// |H_-2(fs)| of the alternating pattern to first order in d for Gamma -> 0.
///
/// With Gamma -> 0 each capacitor holds the mean of the input over its own window, as in
/// the large-RC averaging of the review (3.4, Eq. 37). At fin = fs path i then holds
/// c_i = I_i / L_i, where I_i is the integral of e^(j 2 pi t) over its window and L_i its
/// length, and H_-2(fs) = integral of w(t) e^(j 2 pi t) over a period = sum of c_i I_i =
/// sum of I_i^2 / L_i. With a = j e^(j 2 pi d),
///   I_0 = -I_2 = (a - 1) / (j 2 pi),  I_1 = -I_3 = -(a + 1) / (j 2 pi),
///   L_0 = L_2 = 1/4 + d,  L_1 = L_3 = 1/4 - d,
/// so
///   H_-2 = -[(a - 1)^2 / (1/4 + d) + (a + 1)^2 / (1/4 - d)] / (2 pi^2)
///        = -[(1 - e^(j 4 pi d)) / 2 + 4 j d e^(j 2 pi d)] / (2 pi^2 (1/16 - d^2)).
/// To first order the bracket is j d (4 - 2 pi), which gives H_-2 = j 16 (pi - 2) d / pi^2
/// and |H_-2| = 1.8507 d. The equal windows (d = 0) give zero, as Eq. 13 requires.
fn first_order_minus_two(d: f64) -> f64 {
    16.0 * (PI - 2.0) / (PI * PI) * d.abs()
}

/// The full bracket above, still for Gamma -> 0.
fn averaged_minus_two(d: f64) -> Complex {
    let one = Complex::new(1.0, 0.0);
    let bracket =
        (one - Complex::turns(2.0 * d)).scale(0.5) + Complex::new(0.0, 4.0 * d) * Complex::turns(d);
    bracket.scale(-1.0 / (2.0 * PI * PI * (1.0 / 16.0 - d * d)))
}

#[test]
fn alternating_window_error_gives_h_minus_two_linear_in_d() {
    // The tolerance covers the d^2 terms (about 2 d^2 relative, 5e-5 at d = 0.005), the
    // terms in Gamma (3e-4 at Gamma = 0.1, far less at 0.02) and the start-up transient,
    // which is 1e-6 of the capacitor voltage and so 7e-5 of H_-2.
    let tolerance = 5e-4;
    let d = 0.005;
    let found = minus_two(&windowed(4, 0.02, &alternating(d), 1.0, -2..=-2));
    within_relative(found.abs(), first_order_minus_two(d), tolerance).unwrap();
    // the full expression holds the phase too, a quarter turn and d
    let averaged = averaged_minus_two(d);
    let difference = (found - averaged).abs() / averaged.abs();
    assert!(difference <= tolerance, "{found:?} against {averaged:?}");

    // paths 1 and 3 longer instead
    let swapped = minus_two(&windowed(4, 0.02, &alternating(-d), 1.0, -2..=-2));
    within_relative(swapped.abs(), first_order_minus_two(d), tolerance).unwrap();

    // linear for small d, and nothing at d = 0
    let slopes: Vec<f64> = [0.0025, 0.005, 0.01]
        .iter()
        .map(|d| minus_two(&windowed(4, 0.02, &alternating(*d), 1.0, -2..=-2)).abs() / d)
        .collect();
    for slope in &slopes {
        within_relative(*slope, first_order_minus_two(1.0), tolerance).unwrap();
    }
    below_db(harmonic(&tone(4, 0.02, 1.0, -2..=-2), -2).db(), -200.0).unwrap();
}

#[test]
fn equal_gaps_keep_the_paths_identical() {
    let default = harmonic(&tone(4, 0.02, 1.0, 0..=0), 0);
    let mut failures = Vec::new();
    for gap in [0.001, 0.02] {
        let pairs: Vec<(f64, f64)> = equal_windows(4, 0.0)
            .iter()
            .map(|&(start, end)| (start + gap / 2.0, end - gap / 2.0))
            .collect();
        for frequency in [0.37, 1.0, 2.5] {
            for (k, value) in windowed(4, 0.02, &pairs, frequency, -8..=8) {
                if k % 4 != 0 {
                    if let Err(message) = below_db(value.db(), -200.0) {
                        failures.push(format!("gap {gap} fin {frequency} k {k}: {message}"));
                    }
                }
            }
        }
        // the gaps themselves do change H0
        let held = windowed(4, 0.02, &pairs, 1.0, 0..=0)[0].1;
        assert!((held.db() - default.db()).abs() > 0.002, "gap {gap}");
    }
    assert!(failures.is_empty(), "{failures:#?}");
}

/// v = 1 - (1 - from) e^(-s/tau) for s over the length: the value at the end and the integral.
fn rise(length: f64, tau: f64, from: f64) -> (f64, f64) {
    let decay = (-length / tau).exp();
    (
        1.0 - (1.0 - from) * decay,
        length - (1.0 - from) * tau * (1.0 - decay),
    )
}

/// H0 at dc over the first period from rest, two paths, Gamma 0.5, so RC = Ts.
fn first_period_dc(pairs: &[(f64, f64)]) -> f64 {
    let (filter, windows) = measured(2, 0.5, pairs);
    let accuracy = Accuracy {
        steps: 2000,
        periods: 1,
    };
    accuracy
        .check_windows(&filter, &windows, &[0.0], &(0..=0))
        .unwrap();
    let found = model::windowed(&filter, &windows, 0.0, 0..=0, &accuracy).unwrap();
    assert!(found.harmonics[0].1.im.abs() < 1e-15);
    found.harmonics[0].1.re
}

#[test]
fn an_overlap_shares_charge_as_by_hand() {
    // Path 0 conducts over [0, 0.6) and path 1 over [0.5, 1.1), so both conduct over
    // [0, 0.1) and [0.5, 0.6). From rest the pair charges with 2 RC over [0, 0.1) to a,
    // path 0 goes on alone to b, and at 0.5 path 1 brings a, so the pair starts from the
    // mean (a + b)/2 and charges with 2 RC to c. Path 1 then goes on alone.
    let overlap = 0.1;
    let (a, first) = rise(overlap, 2.0, 0.0);
    let (b, second) = rise(0.5 - overlap, 1.0, a);
    let (c, third) = rise(overlap, 2.0, 0.5 * (a + b));
    let (_, fourth) = rise(0.5 - overlap, 1.0, c);
    let expected = first + second + third + fourth;

    let found = first_period_dc(&[(0.0, 0.5 + overlap), (0.5, 1.0 + overlap)]);
    assert!(
        (found - expected).abs() < 1e-12,
        "{found} against {expected}"
    );

    // without the sharing path 1 would start from its own a, far outside the tolerance
    let (unshared, third) = rise(overlap, 2.0, a);
    let (_, fourth) = rise(0.5 - overlap, 1.0, unshared);
    assert!((first + second + third + fourth - expected).abs() > 1e-3);
}

#[test]
fn a_gap_holds_the_last_path_by_hand() {
    // path 0 over [0, 0.4), a gap that holds it, path 1 over [0.5, 0.9), a gap that holds it
    let (a, first) = rise(0.4, 1.0, 0.0);
    let (b, second) = rise(0.4, 1.0, 0.0);
    let expected = first + 0.1 * a + second + 0.1 * b;
    let found = first_period_dc(&[(0.0, 0.4), (0.5, 0.9)]);
    assert!(
        (found - expected).abs() < 1e-12,
        "{found} against {expected}"
    );
}
