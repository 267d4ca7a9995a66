use std::ops::RangeInclusive;

use crate::harmonics::{self, Complex, Segment};

/// The start-up transient left at the measured period, relative to the capacitor voltage.
pub const SETTLED: f64 = 1e-6;
pub const DEFAULT_STEPS: usize = 2000;
pub const MOST_STEPS: usize = 1_000_000;
pub const MOST_PATHS: usize = 64;
pub const LEAST_GAMMA: f64 = 1e-9;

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
        let runs = 2.0 * tones.len() as f64;
        let integration = runs * self.steps as f64 * self.periods as f64;
        if integration > MOST_INTEGRATION_STEPS {
            return Err(format!(
                "{} runs of {} periods of {} steps make {integration:.2e} steps, above {MOST_INTEGRATION_STEPS:.0e}: raise --gamma or give fewer tones, steps or periods",
                runs, self.periods, self.steps
            ));
        }
        let count = (*harmonics.end() as f64 - *harmonics.start() as f64) + 1.0;
        let extraction = tones.len() as f64 * count * (self.steps + filter.paths) as f64;
        if extraction > MOST_EXTRACTION_SAMPLES {
            return Err(format!(
                "{} tones of {count} harmonics over {} steps make {extraction:.2e} products, above {MOST_EXTRACTION_SAMPLES:.0e}: give fewer tones, harmonics or steps",
                tones.len(),
                self.steps
            ));
        }
        Ok(())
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
