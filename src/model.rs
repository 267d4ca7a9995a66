use std::ops::RangeInclusive;

use crate::harmonics::{self, Complex, Segment};

/// The start-up transient left at the measured period, relative to the capacitor voltage.
pub const SETTLED: f64 = 1e-6;
pub const DEFAULT_STEPS: usize = 2000;
pub const MOST_STEPS: usize = 1_000_000;
pub const MOST_PATHS: usize = 64;
pub const LEAST_GAMMA: f64 = 1e-9;

/// Window edges closer than this, in periods, are one edge.
pub const COINCIDENT: f64 = 1e-12;
/// Window edges are accepted from -1 to 2 periods.
pub const EDGE_RANGE: (f64, f64) = (-1.0, 2.0);

// quadrature limits of the Eq. 36 integral, in steps
const STEPS_PER_CYCLE: f64 = 32.0;
const STEPS_PER_TIME_CONSTANT: f64 = 20.0;

// work of one command, about 30 s and 20 s on one core
const MOST_INTEGRATION_STEPS: f64 = 1e10;
const MOST_EXTRACTION_SAMPLES: f64 = 1e9;

/// A number for a message, in exponent form when it is very large or small.
fn short(value: f64) -> String {
    if value == 0.0 || (1e-4..1e6).contains(&value.abs()) {
        format!("{value}")
    } else {
        format!("{value:e}")
    }
}

/// A window edge or length for a message, rounded to 1e-15 periods to drop the rounding of
/// the sums that made it.
fn edge(value: f64) -> String {
    short((value * 1e15).round() / 1e15)
}

/// An ideal N-path filter in time normalised to Ts = 1; each path conducts for 1/N.
#[derive(Clone, Copy, Debug)]
pub struct Filter {
    pub paths: usize,
    /// tau / RC with tau = Ts / N
    pub gamma: f64,
}

impl Filter {
    pub fn new(paths: usize, gamma: f64) -> Result<Filter, String> {
        if !(2..=MOST_PATHS).contains(&paths) {
            return Err(format!("--paths {paths} is outside 2 to {MOST_PATHS}"));
        }
        if !(gamma >= LEAST_GAMMA && gamma.is_finite()) {
            return Err(format!(
                "--gamma {} must be a finite number of at least {LEAST_GAMMA:e}",
                short(gamma)
            ));
        }
        Ok(Filter { paths, gamma })
    }

    fn window(&self) -> f64 {
        1.0 / self.paths as f64
    }

    fn time_constant(&self) -> f64 {
        self.window() / self.gamma
    }

    /// Periods after which the transient of every capacitor is below SETTLED times its
    /// steady value. Each capacitor decays by e^-gamma in its one window a period, and the
    /// last period is the one that is measured.
    pub fn settling_periods(&self) -> u64 {
        ((SETTLED.recip().ln() / self.gamma).ceil() as u64).saturating_add(1)
    }

    /// The transient left at the start of the last of so many periods, relative to the capacitor voltage.
    pub fn transient_left(&self, periods: u64) -> f64 {
        (-self.gamma * periods.saturating_sub(1) as f64).exp()
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Accuracy {
    pub steps: usize,
    pub periods: u64,
}

impl Accuracy {
    /// 2000 steps raised to a multiple of 2N, and the settling count of the filter.
    pub fn default_for(filter: &Filter) -> Accuracy {
        let unit = 2 * filter.paths;
        Accuracy {
            steps: DEFAULT_STEPS.div_ceil(unit) * unit,
            periods: filter.settling_periods(),
        }
    }

    /// Refuses a step count that Simpson's rule cannot use in every window, or that is
    /// too coarse for the tones, harmonics and time constant asked for.
    pub fn check(
        &self,
        filter: &Filter,
        tones: &[f64],
        harmonics: &RangeInclusive<i64>,
    ) -> Result<(), String> {
        self.check_grid(filter, tones, harmonics)?;
        self.check_work(tones, harmonics, self.steps, self.steps + filter.paths)
    }

    fn check_grid(
        &self,
        filter: &Filter,
        tones: &[f64],
        harmonics: &RangeInclusive<i64>,
    ) -> Result<(), String> {
        let unit = 2 * filter.paths;
        if self.steps == 0 || !self.steps.is_multiple_of(unit) {
            return Err(format!(
                "--steps {} must be a positive multiple of {unit}, twice the number of paths",
                self.steps
            ));
        }
        if self.steps > MOST_STEPS {
            return Err(format!("--steps {} is above {MOST_STEPS}", self.steps));
        }
        if self.periods == 0 {
            return Err("--periods must be at least 1".into());
        }

        let highest = tones
            .iter()
            .flat_map(|tone| {
                [*harmonics.start(), *harmonics.end()]
                    .map(|k| (tone + k as f64).abs().max((k as f64).abs()))
            })
            .fold(0.0, f64::max);
        let needed = (STEPS_PER_CYCLE * highest).ceil();
        if (self.steps as f64) < needed {
            return Err(format!(
                "--steps {} is too coarse for a harmonic at {} fs: give at least {}, {STEPS_PER_CYCLE} a cycle",
                self.steps,
                short(highest),
                short(needed)
            ));
        }
        let per_time_constant = self.steps as f64 * filter.time_constant();
        if per_time_constant < STEPS_PER_TIME_CONSTANT {
            return Err(format!(
                "--gamma {} is too large for --steps {}: the time constant spans {} steps, and at least {STEPS_PER_TIME_CONSTANT} are needed",
                short(filter.gamma),
                self.steps,
                short(per_time_constant)
            ));
        }
        Ok(())
    }

    fn check_work(
        &self,
        tones: &[f64],
        harmonics: &RangeInclusive<i64>,
        steps: usize,
        samples: usize,
    ) -> Result<(), String> {
        let runs = 2.0 * tones.len() as f64;
        let integration = runs * steps as f64 * self.periods as f64;
        if integration > MOST_INTEGRATION_STEPS {
            return Err(format!(
                "{} runs of {} periods of {} steps make {integration:.2e} steps, above {MOST_INTEGRATION_STEPS:.0e}: raise --gamma or give fewer tones, steps or periods",
                runs, self.periods, steps
            ));
        }
        let count = (*harmonics.end() as f64 - *harmonics.start() as f64) + 1.0;
        let extraction = tones.len() as f64 * count * samples as f64;
        if extraction > MOST_EXTRACTION_SAMPLES {
            return Err(format!(
                "{} tones of {count} harmonics over {} steps make {extraction:.2e} products, above {MOST_EXTRACTION_SAMPLES:.0e}: give fewer tones, harmonics or steps",
                tones.len(),
                steps
            ));
        }
        Ok(())
    }

    /// The default accuracy for measured windows: the step count of the equal windows and
    /// the settling count of the windows.
    pub fn for_windows(filter: &Filter, windows: &Windows) -> Accuracy {
        Accuracy {
            periods: windows.settling_periods(filter),
            ..Accuracy::default_for(filter)
        }
    }

    /// The rules of `check`, and a refusal of every segment between window edges that is
    /// shorter than one step. With ideal switches even a sliver of overlap equalises the
    /// joined capacitors in full, and a sliver below one step is more likely rounding in the
    /// measured edges than a real overlap, so it must be resolved on purpose with more steps.
    pub fn check_windows(
        &self,
        filter: &Filter,
        windows: &Windows,
        tones: &[f64],
        harmonics: &RangeInclusive<i64>,
    ) -> Result<(), String> {
        windows.fits(filter)?;
        if windows.nominal {
            return self.check(filter, tones, harmonics);
        }
        self.check_grid(filter, tones, harmonics)?;

        let step = 1.0 / self.steps as f64;
        let least = step * (1.0 - 1e-9);
        if let Some(span) = windows
            .spans
            .iter()
            .filter(|span| span.length() < least)
            .min_by(|one, other| one.length().total_cmp(&other.length()))
        {
            let unit = 2 * filter.paths;
            let needed = ((1.0 - 1e-9) / span.length() / unit as f64).ceil() * unit as f64;
            let remedy = if needed <= MOST_STEPS as f64 {
                format!(
                    "give --steps {} or more, or make the edges meet",
                    short(needed)
                )
            } else {
                format!("no step count up to {MOST_STEPS} resolves it, so make the edges meet")
            };
            return Err(format!(
                "--windows make {} of {} periods at {}, shorter than one step of {}: {remedy}",
                span.kind(),
                edge(span.length()),
                edge(span.start),
                short(step)
            ));
        }

        let steps: usize = windows
            .spans
            .iter()
            .map(|span| intervals(span.length(), self.steps))
            .sum();
        self.check_work(tones, harmonics, steps, steps + windows.spans.len())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Drive {
    Cosine,
    Sine,
}

/// One excitation integrated to the end of its last period.
pub struct Run {
    /// the output over the last period, one capacitor's samples a window
    pub windows: Vec<Vec<f64>>,
    /// the capacitor of path 0 at the end of its window in the last period
    pub sample: f64,
    /// e^(j 2 pi fin t0) at the start t0 of the last period
    pub anchor: Complex,
}

/// Integrates Eq. 1 (review, 2.1) for every path with ideal switches, from rest.
/// Each step applies the exact solution of RC dv/dt = u - v over the step for a sinusoidal
/// u, so the step count sets the resolution of the extraction and not the accuracy of v.
pub fn integrate(filter: &Filter, tone: f64, drive: Drive, accuracy: &Accuracy) -> Run {
    let steps = accuracy.steps;
    let per_window = steps / filter.paths;
    let step = 1.0 / steps as f64;
    let decay = (-step / filter.time_constant()).exp();
    let omega = 2.0 * std::f64::consts::PI * tone;

    // u = Re[drive e^(j omega t)], steady part p = Re[drive A e^(j omega t)]
    let drive = match drive {
        Drive::Cosine => Complex::new(1.0, 0.0),
        Drive::Sine => Complex::new(0.0, -1.0),
    };
    let gain = Complex::new(1.0, omega * filter.time_constant()).recip();
    let rotation: Vec<Complex> = (0..=steps)
        .map(|index| Complex::turns(tone * index as f64 * step))
        .collect();
    let fraction = tone - tone.trunc();

    let mut voltage = vec![0.0; filter.paths];
    let mut windows = Vec::with_capacity(filter.paths);
    let mut sample = 0.0;
    let mut anchor = Complex::new(1.0, 0.0);
    for period in 0..accuracy.periods {
        let last = period + 1 == accuracy.periods;
        anchor = Complex::turns((fraction * period as f64).fract());
        let phasor = drive * gain * anchor;
        for (path, capacitor) in voltage.iter_mut().enumerate() {
            let first = path * per_window;
            let mut values = Vec::new();
            if last {
                values.reserve(per_window + 1);
                values.push(*capacitor);
            }
            let mut steady = (phasor * rotation[first]).re;
            for index in first..first + per_window {
                let next = (phasor * rotation[index + 1]).re;
                *capacitor = next + decay * (*capacitor - steady);
                steady = next;
                if last {
                    values.push(*capacitor);
                }
            }
            if last {
                if path == 0 {
                    sample = *capacitor;
                }
                windows.push(values);
            }
        }
    }
    Run {
        windows,
        sample,
        anchor,
    }
}

/// The capacitor voltage of every path at the start of periods 0 to `periods`, from rest.
pub fn period_samples(filter: &Filter, tone: f64, drive: Drive, periods: u64) -> Vec<Vec<f64>> {
    window_samples(filter, tone, drive, periods)
        .into_iter()
        .step_by(filter.paths)
        .collect()
}

/// The capacitor voltage of every path at every window edge, m/N for m = 0 to N `periods`,
/// from rest. Each window applies the exact solution that `integrate` steps through.
pub fn window_samples(filter: &Filter, tone: f64, drive: Drive, periods: u64) -> Vec<Vec<f64>> {
    let omega = 2.0 * std::f64::consts::PI * tone;
    let drive = match drive {
        Drive::Cosine => Complex::new(1.0, 0.0),
        Drive::Sine => Complex::new(0.0, -1.0),
    };
    let phasor = drive * Complex::new(1.0, omega * filter.time_constant()).recip();
    let steady = |time: f64| (phasor * Complex::turns((tone * time).fract())).re;
    let decay = (-filter.window() / filter.time_constant()).exp();

    let mut voltage = vec![0.0; filter.paths];
    let mut samples = vec![voltage.clone()];
    for period in 0..periods {
        for path in 0..filter.paths {
            let start = period as f64 + path as f64 * filter.window();
            voltage[path] =
                steady(start + filter.window()) + decay * (voltage[path] - steady(start));
            samples.push(voltage.clone());
        }
    }
    samples
}

pub struct Tone {
    pub frequency: f64,
    pub harmonics: Vec<(i64, Complex)>,
    /// the sample of path 0 at the end of its window, referred to the input phase there
    pub sampled: Complex,
    /// Eq. 29 at the same frequency
    pub closed: Complex,
}

/// H_k for every k in the range by Eq. 36 over the last period, from a cosine and a sine run.
pub fn tone(
    filter: &Filter,
    frequency: f64,
    harmonics: RangeInclusive<i64>,
    accuracy: &Accuracy,
) -> Result<Tone, String> {
    let cosine = integrate(filter, frequency, Drive::Cosine, accuracy);
    let sine = integrate(filter, frequency, Drive::Sine, accuracy);

    let step = 1.0 / accuracy.steps as f64;
    let combined: Vec<Segment> = cosine
        .windows
        .iter()
        .zip(&sine.windows)
        .enumerate()
        .map(|(path, (w_i, w_q))| Segment {
            start: path as f64 * filter.window(),
            step,
            values: w_i
                .iter()
                .zip(w_q)
                .map(|(real, imaginary)| Complex::new(*real, *imaginary))
                .collect(),
        })
        .collect();

    // the segments start at the last period's start t0, where e^(-j 2 pi (fin + k) t0) is the anchor's conjugate
    let reference = cosine.anchor.conj();
    let mut found = Vec::new();
    for k in harmonics {
        let value = harmonics::coefficient(&combined, frequency + k as f64)?;
        found.push((k, value * reference));
    }

    let at_sample = Complex::turns(-frequency * filter.window()) * reference;
    Ok(Tone {
        frequency,
        harmonics: found,
        sampled: Complex::new(cosine.sample, sine.sample) * at_sample,
        closed: closed_form(filter, frequency),
    })
}

/// The sampled response of one path at the end of its window (review, 3.2, Table 2, and 3.3, Eq. 29).
pub fn closed_form(filter: &Filter, frequency: f64) -> Complex {
    let window = filter.window();
    let time_constant = filter.time_constant();
    let beta = (-window / time_constant).exp();
    let one = Complex::new(1.0, 0.0);
    let lowpass = Complex::new(1.0, 2.0 * std::f64::consts::PI * frequency * time_constant).recip();
    let numerator = one - Complex::turns(-frequency * window).scale(beta);
    let denominator = one - Complex::turns(-frequency).scale(beta);
    lowpass * numerator * denominator.recip()
}

/// The switch window of one path, in periods from the nominal start of path 0. It repeats
/// every period.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Window {
    pub start: f64,
    pub end: f64,
}

impl Window {
    pub fn length(&self) -> f64 {
        self.end - self.start
    }
}

/// The time between two neighbouring window edges, with the paths that conduct in it.
#[derive(Clone, Debug, PartialEq)]
struct Span {
    start: f64,
    end: f64,
    group: Vec<usize>,
    /// a path joins the group at the start, so the group voltages equalise there
    joined: bool,
    /// for a gap, a path of the group before it, whose voltage the output holds
    held: usize,
}

impl Span {
    fn length(&self) -> f64 {
        self.end - self.start
    }

    fn kind(&self) -> &'static str {
        match self.group.len() {
            0 => "a gap",
            1 => "a segment",
            _ => "an overlap",
        }
    }
}

/// Simpson intervals of a span, even and no longer than one step of the period.
fn intervals(length: f64, steps: usize) -> usize {
    // the slack keeps a length that is a whole number of steps from gaining two by rounding
    let pairs = (length * steps as f64 / 2.0 * (1.0 - 1e-9)).ceil().max(1.0);
    2 * pairs as usize
}

/// Measured switch windows, one a path, and the spans between their edges over one period
/// that starts at the earliest edge.
#[derive(Clone, Debug)]
pub struct Windows {
    windows: Vec<Window>,
    spans: Vec<Span>,
    nominal: bool,
}

impl Windows {
    pub fn new(filter: &Filter, windows: Vec<Window>) -> Result<Windows, String> {
        if windows.len() != filter.paths {
            return Err(format!(
                "--windows gives {} windows for {} paths",
                windows.len(),
                filter.paths
            ));
        }
        let (lowest, highest) = EDGE_RANGE;
        for (path, window) in windows.iter().enumerate() {
            let named = format!(
                "--windows: window {path} ({}:{})",
                short(window.start),
                short(window.end)
            );
            if !(window.start.is_finite() && window.end.is_finite()) {
                return Err(format!("{named} has an edge that is not finite"));
            }
            if window.start < lowest || window.end > highest {
                return Err(format!(
                    "{named} reaches outside {lowest} to {highest} periods"
                ));
            }
            let length = window.length();
            if !(length > COINCIDENT) {
                return Err(format!(
                    "{named} has a length of {}, which must be above {COINCIDENT:e}",
                    edge(length)
                ));
            }
            if length >= 1.0 {
                return Err(format!(
                    "{named} has a length of {}, which must be below one period",
                    edge(length)
                ));
            }
        }

        let paths = filter.paths as f64;
        let nominal = windows.iter().enumerate().all(|(path, window)| {
            (window.start - path as f64 / paths).abs() <= COINCIDENT
                && (window.end - (path + 1) as f64 / paths).abs() <= COINCIDENT
        });
        let spans = spans(&windows);
        if let Some(lost) =
            (0..windows.len()).find(|path| !spans.iter().any(|span| span.group.contains(path)))
        {
            return Err(format!(
                "--windows: window {lost} conducts in no span between the edges"
            ));
        }
        Ok(Windows {
            windows,
            spans,
            nominal,
        })
    }

    pub fn windows(&self) -> &[Window] {
        &self.windows
    }

    /// True when every edge is within COINCIDENT of the equal windows, which then take the
    /// integrator of the equal windows.
    pub fn is_nominal(&self) -> bool {
        self.nominal
    }

    fn fits(&self, filter: &Filter) -> Result<(), String> {
        if self.windows.len() == filter.paths {
            Ok(())
        } else {
            Err(format!(
                "--windows gives {} windows for {} paths",
                self.windows.len(),
                filter.paths
            ))
        }
    }

    /// The map of the capacitor voltages over one period with the input at zero. Its
    /// powers carry the start-up transient, because equalising never raises the largest
    /// deviation and charging only lowers it.
    fn period_map(&self, filter: &Filter) -> Matrix {
        let mut map = Matrix::identity(filter.paths);
        for span in &self.spans {
            let size = span.group.len();
            if size == 0 {
                continue;
            }
            if span.joined && size > 1 {
                let mean: Vec<f64> = (0..filter.paths)
                    .map(|column| {
                        span.group
                            .iter()
                            .map(|row| map.at(*row, column))
                            .sum::<f64>()
                            / size as f64
                    })
                    .collect();
                for row in &span.group {
                    map.row_mut(*row).copy_from_slice(&mean);
                }
            }
            let decay = (-span.length() / (size as f64 * filter.time_constant())).exp();
            for row in &span.group {
                map.row_mut(*row)
                    .iter_mut()
                    .for_each(|value| *value *= decay);
            }
        }
        map
    }

    /// Periods after which the transient is below SETTLED, as `Filter::settling_periods`
    /// counts them for the equal windows.
    pub fn settling_periods(&self, filter: &Filter) -> u64 {
        if self.nominal {
            return filter.settling_periods();
        }

        // powers map^(2^k) until one is settled, then the least count by descending them
        let mut powers = vec![self.period_map(filter)];
        while powers.last().unwrap().norm() > SETTLED {
            if powers.len() == 64 {
                return u64::MAX;
            }
            let last = powers.last().unwrap();
            powers.push(last.product(last));
        }
        let mut count: u64 = 0;
        let mut reached = Matrix::identity(filter.paths);
        for (power, matrix) in powers.iter().enumerate().rev() {
            let next = reached.product(matrix);
            if next.norm() > SETTLED {
                reached = next;
                count += 1 << power;
            }
        }
        count.saturating_add(2)
    }

    /// The transient left at the start of the last of so many periods, relative to the capacitor voltage.
    pub fn transient_left(&self, filter: &Filter, periods: u64) -> f64 {
        if self.nominal {
            return filter.transient_left(periods);
        }
        let mut power = self.period_map(filter);
        let mut left = Matrix::identity(filter.paths);
        let mut count = periods.saturating_sub(1);
        while count > 0 {
            if count & 1 == 1 {
                left = left.product(&power);
            }
            count >>= 1;
            if count > 0 {
                power = power.product(&power);
            }
        }
        left.norm()
    }
}

fn spans(windows: &[Window]) -> Vec<Span> {
    let reduced = |time: f64| time - time.floor();
    let mut edges: Vec<f64> = windows
        .iter()
        .flat_map(|window| [reduced(window.start), reduced(window.end)])
        .collect();
    edges.sort_by(f64::total_cmp);
    let mut kept: Vec<f64> = Vec::new();
    for edge in edges {
        if kept.last().is_none_or(|last| edge - last > COINCIDENT) {
            kept.push(edge);
        }
    }
    while kept.len() > 1 && kept[0] + 1.0 - kept[kept.len() - 1] <= COINCIDENT {
        kept.pop();
    }

    let count = kept.len();
    let mut spans: Vec<Span> = (0..count)
        .map(|index| {
            let start = kept[index];
            let end = if index + 1 < count {
                kept[index + 1]
            } else {
                kept[0] + 1.0
            };
            let middle = 0.5 * (start + end);
            let group = windows
                .iter()
                .enumerate()
                .filter(|(_, window)| {
                    (middle - reduced(window.start)).rem_euclid(1.0) < window.length()
                })
                .map(|(path, _)| path)
                .collect();
            Span {
                start,
                end,
                group,
                joined: false,
                held: 0,
            }
        })
        .collect();

    for index in 0..count {
        let before = &spans[(index + count - 1) % count];
        let joined = spans[index]
            .group
            .iter()
            .any(|path| !before.group.contains(path));
        let held = (1..=count)
            .map(|back| &spans[(index + count - back) % count])
            .find_map(|span| span.group.first().copied())
            .unwrap_or(0);
        spans[index].joined = joined;
        spans[index].held = held;
    }
    spans
}

/// A small dense square matrix for the period map.
#[derive(Clone, Debug)]
struct Matrix {
    size: usize,
    values: Vec<f64>,
}

impl Matrix {
    fn identity(size: usize) -> Matrix {
        let mut values = vec![0.0; size * size];
        for index in 0..size {
            values[index * size + index] = 1.0;
        }
        Matrix { size, values }
    }

    fn at(&self, row: usize, column: usize) -> f64 {
        self.values[row * self.size + column]
    }

    fn row_mut(&mut self, row: usize) -> &mut [f64] {
        &mut self.values[row * self.size..(row + 1) * self.size]
    }

    fn product(&self, other: &Matrix) -> Matrix {
        let size = self.size;
        let mut values = vec![0.0; size * size];
        for row in 0..size {
            for middle in 0..size {
                let factor = self.at(row, middle);
                if factor == 0.0 {
                    continue;
                }
                for column in 0..size {
                    values[row * size + column] += factor * other.at(middle, column);
                }
            }
        }
        Matrix { size, values }
    }

    /// largest row sum of magnitudes
    fn norm(&self) -> f64 {
        self.values
            .chunks(self.size)
            .map(|row| row.iter().map(|value| value.abs()).sum::<f64>())
            .fold(0.0, f64::max)
    }
}

/// The output over the last period, one list of samples a span, and the anchor of that period.
fn integrate_windows(
    filter: &Filter,
    windows: &Windows,
    tone: f64,
    drive: Drive,
    accuracy: &Accuracy,
) -> (Vec<Vec<f64>>, Complex) {
    let omega = 2.0 * std::f64::consts::PI * tone;
    let drive = match drive {
        Drive::Cosine => Complex::new(1.0, 0.0),
        Drive::Sine => Complex::new(0.0, -1.0),
    };
    let gains: Vec<Complex> = (0..=filter.paths)
        .map(|size| Complex::new(1.0, omega * size as f64 * filter.time_constant()).recip())
        .collect();

    // time grid and decay of every span
    struct Grid {
        rotation: Vec<Complex>,
        decay: f64,
    }
    let grids: Vec<Grid> = windows
        .spans
        .iter()
        .map(|span| {
            let count = intervals(span.length(), accuracy.steps);
            let step = span.length() / count as f64;
            let size = span.group.len().max(1) as f64;
            Grid {
                rotation: (0..=count)
                    .map(|index| Complex::turns(tone * (span.start + step * index as f64)))
                    .collect(),
                decay: (-step / (size * filter.time_constant())).exp(),
            }
        })
        .collect();
    let fraction = tone - tone.trunc();

    // the run starts from rest at the first edge, so each period begins there
    let mut voltage = vec![0.0; filter.paths];
    let mut output = Vec::with_capacity(windows.spans.len());
    let mut anchor = Complex::new(1.0, 0.0);
    for period in 0..accuracy.periods {
        let last = period + 1 == accuracy.periods;
        anchor = Complex::turns((fraction * period as f64).fract());
        for (span, grid) in windows.spans.iter().zip(&grids) {
            let Some(&first) = span.group.first() else {
                if last {
                    output.push(vec![voltage[span.held]; grid.rotation.len()]);
                }
                continue;
            };

            if span.joined && span.group.len() > 1 {
                let mean = span.group.iter().map(|path| voltage[*path]).sum::<f64>()
                    / span.group.len() as f64;
                for path in &span.group {
                    voltage[*path] = mean;
                }
            }

            let phasor = drive * gains[span.group.len()] * anchor;
            let mut capacitor = voltage[first];
            let mut values = Vec::new();
            if last {
                values.reserve(grid.rotation.len());
                values.push(capacitor);
            }
            let mut steady = (phasor * grid.rotation[0]).re;
            for rotation in &grid.rotation[1..] {
                let next = (phasor * *rotation).re;
                capacitor = next + grid.decay * (capacitor - steady);
                steady = next;
                if last {
                    values.push(capacitor);
                }
            }
            for path in &span.group {
                voltage[*path] = capacitor;
            }
            if last {
                output.push(values);
            }
        }
    }
    (output, anchor)
}

/// H_k of a filter with measured windows.
pub struct Windowed {
    pub frequency: f64,
    pub harmonics: Vec<(i64, Complex)>,
}

/// H_k for every k in the range by Eq. 36 over the last period, with measured windows.
/// Each capacitor charges through R while its path conducts alone, holds in a gap, where
/// the output holds the path that conducted last, and shares its charge with every path
/// that joins it in an overlap, after which the group charges as one capacitor.
pub fn windowed(
    filter: &Filter,
    windows: &Windows,
    frequency: f64,
    harmonics: RangeInclusive<i64>,
    accuracy: &Accuracy,
) -> Result<Windowed, String> {
    windows.fits(filter)?;

    // the equal windows keep their own integrator, so that they give its figures exactly
    if windows.nominal {
        let found = tone(filter, frequency, harmonics, accuracy)?;
        return Ok(Windowed {
            frequency,
            harmonics: found.harmonics,
        });
    }

    let (cosine, anchor) = integrate_windows(filter, windows, frequency, Drive::Cosine, accuracy);
    let (sine, _) = integrate_windows(filter, windows, frequency, Drive::Sine, accuracy);
    let combined: Vec<Segment> = windows
        .spans
        .iter()
        .zip(cosine.iter().zip(&sine))
        .map(|(span, (w_i, w_q))| Segment {
            start: span.start,
            step: span.length() / (w_i.len() - 1) as f64,
            values: w_i
                .iter()
                .zip(w_q)
                .map(|(real, imaginary)| Complex::new(*real, *imaginary))
                .collect(),
        })
        .collect();

    let reference = anchor.conj();
    let mut found = Vec::new();
    for k in harmonics {
        let value = harmonics::coefficient(&combined, frequency + k as f64)?;
        found.push((k, value * reference));
    }
    Ok(Windowed {
        frequency,
        harmonics: found,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn settling_count_follows_gamma() {
        let filter = Filter::new(4, 0.02).unwrap();
        assert_eq!(filter.settling_periods(), 692);
        let faster = Filter::new(8, 0.1).unwrap();
        assert_eq!(faster.settling_periods(), 140);
        for filter in [filter, faster] {
            let least = filter.settling_periods();
            assert!(filter.transient_left(least) <= SETTLED);
            assert!(filter.transient_left(least - 1) > SETTLED);
        }
    }

    #[test]
    fn default_steps_fit_every_path_count() {
        for paths in [2, 3, 4, 5, 7, 8, 16, 64] {
            let filter = Filter::new(paths, 0.1).unwrap();
            let accuracy = Accuracy::default_for(&filter);
            assert_eq!(accuracy.steps % (2 * paths), 0, "{paths}");
            assert!(accuracy.steps >= DEFAULT_STEPS && accuracy.steps < DEFAULT_STEPS + 2 * paths);
        }
    }

    #[test]
    fn bad_filters_and_accuracies_fail() {
        assert!(Filter::new(1, 0.02).is_err());
        assert!(Filter::new(65, 0.02).is_err());
        assert!(Filter::new(4, 0.0).is_err());
        assert!(Filter::new(4, 1e-9).is_ok());
        assert!(Filter::new(4, 0.99e-9).is_err());
        assert!(Filter::new(4, 5e-324).is_err());
        assert!(Filter::new(4, -0.1).is_err());
        assert!(Filter::new(4, f64::NAN).is_err());
        assert!(Filter::new(4, f64::INFINITY).is_err());

        let filter = Filter::new(4, 0.02).unwrap();
        let fine = Accuracy {
            steps: 2000,
            periods: 10,
        };
        assert!(fine.check(&filter, &[1.0], &(-8..=8)).is_ok());
        assert!(
            Accuracy { steps: 0, ..fine }
                .check(&filter, &[1.0], &(0..=0))
                .is_err()
        );
        assert!(
            Accuracy {
                steps: 2008,
                ..fine
            }
            .check(&filter, &[1.0], &(0..=0))
            .is_ok()
        );
        assert!(
            Accuracy {
                steps: 2004,
                ..fine
            }
            .check(&filter, &[1.0], &(0..=0))
            .is_err()
        );
        assert!(
            Accuracy {
                steps: 2002,
                ..fine
            }
            .check(&filter, &[1.0], &(0..=0))
            .is_err()
        );
        assert!(
            Accuracy { periods: 0, ..fine }
                .check(&filter, &[1.0], &(0..=0))
                .is_err()
        );
    }

    #[test]
    fn resolution_limits_sit_at_their_counts() {
        let filter = Filter::new(4, 0.02).unwrap();
        let accuracy = Accuracy {
            steps: 2000,
            periods: 10,
        };
        // 2000 steps resolve 62.5 cycles at 32 a cycle
        assert!(accuracy.check(&filter, &[62.5], &(0..=0)).is_ok());
        assert!(accuracy.check(&filter, &[62.6], &(0..=0)).is_err());
        assert!(accuracy.check(&filter, &[1.0], &(-63..=0)).is_err());
        assert!(accuracy.check(&filter, &[-1.0], &(-61..=0)).is_ok());
        assert!(accuracy.check(&filter, &[-1.0], &(0..=62)).is_ok());
        assert!(accuracy.check(&filter, &[-1.0], &(0..=63)).is_err());
        assert!(accuracy.check(&filter, &[0.0], &(0..=63)).is_err());
        // at 4 paths and 2000 steps, gamma 25 leaves exactly 20 steps a time constant
        assert!(
            accuracy
                .check(&Filter::new(4, 25.0).unwrap(), &[0.0], &(0..=0))
                .is_ok()
        );
        assert!(
            accuracy
                .check(&Filter::new(4, 25.1).unwrap(), &[0.0], &(0..=0))
                .is_err()
        );
        // two runs of 2000 steps a period reach 1e10 steps at 2.5 million periods
        let long = Accuracy {
            steps: 2000,
            periods: 2_500_000,
        };
        assert!(long.check(&filter, &[1.0], &(0..=0)).is_ok());
        assert!(long.check(&filter, &[1.0, 2.0], &(0..=0)).is_err());
        let too_long = Accuracy {
            steps: 2000,
            periods: 2_500_001,
        };
        assert!(too_long.check(&filter, &[1.0], &(0..=0)).is_err());
        // 16004 samples a tone, so 62 tones of 1000 harmonics stay below 1e9 products and 63 do not
        let wide = Accuracy {
            steps: 16000,
            periods: 1,
        };
        let tones = vec![0.0; 62];
        assert!(wide.check(&filter, &tones, &(-500..=499)).is_ok());
        assert!(
            wide.check(&filter, &[tones, vec![0.0]].concat(), &(-500..=499))
                .is_err()
        );
        assert!(wide.check(&filter, &[0.0], &(i64::MIN..=0)).is_err());
        let most = Accuracy {
            steps: 1_000_000,
            periods: 1,
        };
        assert!(most.check(&filter, &[0.0], &(0..=0)).is_ok());
        assert!(
            Accuracy {
                steps: 1_000_008,
                ..most
            }
            .check(&filter, &[0.0], &(0..=0))
            .is_err()
        );
    }

    fn windows(filter: &Filter, pairs: &[(f64, f64)]) -> Result<Windows, String> {
        let list = pairs
            .iter()
            .map(|&(start, end)| Window { start, end })
            .collect();
        Windows::new(filter, list)
    }

    fn shifted(paths: usize, shift: f64) -> Vec<(f64, f64)> {
        (0..paths)
            .map(|path| {
                let width = 1.0 / paths as f64;
                (
                    path as f64 * width + shift,
                    (path + 1) as f64 * width + shift,
                )
            })
            .collect()
    }

    #[test]
    fn window_limits_sit_at_their_values() {
        let filter = Filter::new(2, 0.02).unwrap();
        let good = windows(&filter, &[(0.0, 0.5), (0.5, 1.0)]).unwrap();
        assert!(good.is_nominal());
        assert_eq!(good.windows().len(), 2);

        for (pairs, accepted) in [
            (vec![(0.0, 0.5)], false),
            (vec![(0.0, 0.5), (0.5, 1.0), (0.0, 0.1)], false),
            (vec![(0.0, 0.999), (0.5, 1.0)], true),
            (vec![(0.0, 1.0), (0.5, 1.0)], false),
            (vec![(-0.25, 0.75), (0.5, 1.0)], false),
            (vec![(0.0, 0.5), (0.5, 0.5)], false),
            (vec![(0.0, 0.5), (0.5, 0.4)], false),
            (vec![(0.0, 0.5), (0.5, 0.5 + 1e-12)], false),
            (vec![(0.0, 0.5), (0.5, 0.5 + 2e-12)], true),
            (vec![(-1.0, -0.5), (0.5, 1.0)], true),
            (vec![(-1.000001, -0.5), (0.5, 1.0)], false),
            (vec![(0.0, 0.5), (1.5, 2.0)], true),
            (vec![(0.0, 0.5), (1.5, 2.000001)], false),
            (vec![(f64::NAN, 0.5), (0.5, 1.0)], false),
            (vec![(0.0, f64::INFINITY), (0.5, 1.0)], false),
            (vec![(f64::NEG_INFINITY, 0.5), (0.5, 1.0)], false),
        ] {
            assert_eq!(
                windows(&filter, &pairs).is_ok(),
                accepted,
                "{pairs:?}: {:?}",
                windows(&filter, &pairs).err()
            );
        }
    }

    #[test]
    fn nominal_windows_are_recognised_within_the_edge_tolerance() {
        let filter = Filter::new(3, 0.02).unwrap();
        let third = 1.0 / 3.0;
        let close = [
            (0.0, third + 1e-13),
            (third, 2.0 * third),
            (2.0 * third, 1.0),
        ];
        assert!(windows(&filter, &close).unwrap().is_nominal());
        let apart = [
            (0.0, third + 2e-12),
            (third + 2e-12, 2.0 * third),
            (2.0 * third, 1.0),
        ];
        assert!(!windows(&filter, &apart).unwrap().is_nominal());
        assert!(!windows(&filter, &shifted(3, 0.1)).unwrap().is_nominal());
    }

    #[test]
    fn spans_name_gaps_overlaps_and_the_held_path() {
        let filter = Filter::new(2, 0.02).unwrap();

        // a gap after each window
        let gaps = windows(&filter, &[(0.1, 0.4), (0.5, 0.9)]).unwrap();
        let found: Vec<(f64, f64, Vec<usize>)> = gaps
            .spans
            .iter()
            .map(|span| (span.start, span.end, span.group.clone()))
            .collect();
        assert_eq!(
            found,
            [
                (0.1, 0.4, vec![0]),
                (0.4, 0.5, vec![]),
                (0.5, 0.9, vec![1]),
                (0.9, 1.1, vec![]),
            ]
        );
        assert_eq!((gaps.spans[1].held, gaps.spans[3].held), (0, 1));
        assert!(
            gaps.spans
                .iter()
                .all(|span| span.group.is_empty() || span.joined)
        );

        // path 1 wraps past the period, so both conduct at the first edge
        let overlaps = windows(&filter, &[(0.0, 0.6), (0.5, 1.1)]).unwrap();
        let groups: Vec<(Vec<usize>, bool)> = overlaps
            .spans
            .iter()
            .map(|span| (span.group.clone(), span.joined))
            .collect();
        assert_eq!(
            groups,
            [
                (vec![0, 1], true),
                (vec![0], false),
                (vec![0, 1], true),
                (vec![1], false),
            ]
        );
        assert!((overlaps.spans[0].length() - 0.1).abs() < 1e-15);
    }

    #[test]
    fn edges_equal_after_reduction_are_one_edge() {
        // 1.1 reduces to 0.1 + 8e-17, which must not leave a sliver beside 0.1
        let filter = Filter::new(4, 0.02).unwrap();
        assert_ne!(1.1 - 1.1f64.floor(), 0.1);
        let pairs = [(0.1, 0.35), (0.35, 0.6), (0.6, 0.85), (0.85, 1.1)];
        let found = windows(&filter, &pairs).unwrap();
        assert_eq!(found.spans.len(), 4);
        assert!(found.spans.iter().all(|span| span.group.len() == 1));
        assert!((found.spans[0].start - 0.1).abs() < 1e-15);
    }

    #[test]
    fn intervals_are_even_and_no_longer_than_a_step() {
        assert_eq!(intervals(0.25, 2000), 500);
        assert_eq!(intervals(0.255, 2000), 510);
        assert_eq!(intervals(0.0005, 2000), 2);
        assert_eq!(intervals(1e-9, 2000), 2);
        assert_eq!(intervals(0.2501, 2000), 502);
        for length in [0.1234, 0.0011, 0.5, 0.999] {
            let count = intervals(length, 2000);
            assert_eq!(count % 2, 0);
            assert!(
                length / count as f64 <= 1.0 / 2000.0 * (1.0 + 1e-9),
                "{length}"
            );
        }
    }

    #[test]
    fn settling_of_measured_windows_follows_the_shortest_window() {
        let filter = Filter::new(4, 0.02).unwrap();
        let shift = windows(&filter, &shifted(4, 0.1)).unwrap();
        assert_eq!(shift.settling_periods(&filter), filter.settling_periods());

        // the short windows decay by e^(-0.0196) a period: ceil(ln(1e6)/0.0196) + 1
        let longer_even = [(0.0, 0.255), (0.255, 0.5), (0.5, 0.755), (0.755, 1.0)];
        let longer_odd = [(0.0, 0.245), (0.245, 0.5), (0.5, 0.745), (0.745, 1.0)];
        for pairs in [longer_even, longer_odd] {
            let found = windows(&filter, &pairs).unwrap();
            let count = found.settling_periods(&filter);
            assert_eq!(count, 706, "{pairs:?}");
            assert!(found.transient_left(&filter, count) <= SETTLED);
            assert!(found.transient_left(&filter, count - 1) > SETTLED);
        }

        // sharing slows the decay of an overlap, and the count follows it
        let overlap = windows(
            &filter,
            &shifted(4, 0.0)
                .iter()
                .map(|&(start, end)| (start - 0.01, end + 0.01))
                .collect::<Vec<_>>(),
        )
        .unwrap();
        let count = overlap.settling_periods(&filter);
        assert!(overlap.transient_left(&filter, count) <= SETTLED);
        assert!(overlap.transient_left(&filter, count - 1) > SETTLED);
    }

    #[test]
    fn short_spans_are_refused_just_below_one_step() {
        let filter = Filter::new(4, 0.02).unwrap();
        let accuracy = Accuracy {
            steps: 2000,
            periods: 10,
        };
        let check = |pairs: &[(f64, f64)]| {
            accuracy.check_windows(
                &filter,
                &windows(&filter, pairs).unwrap(),
                &[1.0],
                &(-8..=8),
            )
        };
        let gap = |width: f64| [(0.0, 0.25 - width), (0.25, 0.5), (0.5, 0.75), (0.75, 1.0)];
        let overlap = |width: f64| [(0.0, 0.25 + width), (0.25, 0.5), (0.5, 0.75), (0.75, 1.0)];
        assert!(check(&gap(0.0005)).is_ok());
        assert!(check(&overlap(0.0005)).is_ok());
        let refused = check(&gap(0.00049)).unwrap_err();
        assert!(refused.contains("a gap of 0.00049"), "{refused}");
        assert!(refused.contains("--steps 2048"), "{refused}");
        let refused = check(&overlap(0.00049)).unwrap_err();
        assert!(refused.contains("an overlap of 0.00049"), "{refused}");
        let refused = check(&gap(1e-9)).unwrap_err();
        assert!(refused.contains("no step count"), "{refused}");

        // the shortest is named whichever path holds it
        let both = [(0.0, 0.2497), (0.25, 0.5), (0.5, 0.7504), (0.75, 1.0)];
        let swapped = [(0.0, 0.2496), (0.25, 0.5), (0.5, 0.7503), (0.75, 1.0)];
        assert!(check(&both).unwrap_err().contains("a gap of 0.0003"));
        assert!(
            check(&swapped)
                .unwrap_err()
                .contains("an overlap of 0.0003")
        );

        // the rules of check still apply
        let shift = windows(&filter, &shifted(4, 0.1)).unwrap();
        assert!(
            accuracy
                .check_windows(&filter, &shift, &[62.6], &(0..=0))
                .is_err()
        );
        assert!(
            accuracy
                .check_windows(&filter, &shift, &[62.5], &(0..=0))
                .is_ok()
        );
        assert!(
            Accuracy {
                steps: 2004,
                ..accuracy
            }
            .check_windows(&filter, &shift, &[1.0], &(0..=0))
            .is_err()
        );
        let other = Filter::new(2, 0.02).unwrap();
        assert!(
            accuracy
                .check_windows(&other, &shift, &[1.0], &(0..=0))
                .is_err()
        );
    }

    #[test]
    fn work_of_measured_windows_counts_every_span() {
        // 2000 steps become 2002 with a gap of 0.0005: 1e10 steps at 2497502 periods of two runs
        let filter = Filter::new(4, 0.02).unwrap();
        let found = windows(
            &filter,
            &[(0.0, 0.2495), (0.25, 0.5), (0.5, 0.75), (0.75, 1.0)],
        )
        .unwrap();
        let spans: usize = found
            .spans
            .iter()
            .map(|span| intervals(span.length(), 2000))
            .sum();
        assert_eq!(spans, 2002);
        let long = Accuracy {
            steps: 2000,
            periods: 2_497_502,
        };
        assert!(
            long.check_windows(&filter, &found, &[1.0], &(0..=0))
                .is_ok()
        );
        let longer = Accuracy {
            periods: 2_497_503,
            ..long
        };
        assert!(
            longer
                .check_windows(&filter, &found, &[1.0], &(0..=0))
                .is_err()
        );
    }

    #[test]
    fn windows_of_another_filter_fail() {
        let four = Filter::new(4, 0.02).unwrap();
        let two = Filter::new(2, 0.02).unwrap();
        let found = windows(&four, &shifted(4, 0.1)).unwrap();
        let accuracy = Accuracy::default_for(&two);
        assert!(windowed(&two, &found, 1.0, 0..=0, &accuracy).is_err());
    }

    #[test]
    fn dc_settles_to_the_input() {
        let filter = Filter::new(4, 0.5).unwrap();
        let accuracy = Accuracy::default_for(&filter);
        let found = tone(&filter, 0.0, 0..=0, &accuracy).unwrap();
        assert!((found.harmonics[0].1 - Complex::new(1.0, 0.0)).abs() < 1e-6);
        assert!((found.sampled - Complex::new(1.0, 0.0)).abs() < 1e-6);
        assert!((found.closed - Complex::new(1.0, 0.0)).abs() < 1e-12);
    }
}
