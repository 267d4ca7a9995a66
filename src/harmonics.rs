use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Sub};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    /// e^(j turns 2 pi)
    pub fn turns(turns: f64) -> Complex {
        let angle = 2.0 * PI * turns;
        Complex::new(angle.cos(), angle.sin())
    }

    pub fn conj(self) -> Complex {
        Complex::new(self.re, -self.im)
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn scale(self, factor: f64) -> Complex {
        Complex::new(self.re * factor, self.im * factor)
    }

    pub fn recip(self) -> Complex {
        let norm = self.re * self.re + self.im * self.im;
        Complex::new(self.re / norm, -self.im / norm)
    }

    /// The angle in radians, from -pi to pi.
    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }

    /// The principal square root, with a real part of at least zero.
    pub fn sqrt(self) -> Complex {
        let magnitude = self.abs();
        if magnitude == 0.0 {
            return Complex::ZERO;
        }
        let real = ((magnitude + self.re) / 2.0).sqrt();
        let imaginary = ((magnitude - self.re) / 2.0).sqrt();
        Complex::new(real, if self.im < 0.0 { -imaginary } else { imaginary })
    }

    pub fn db(self) -> f64 {
        20.0 * self.abs().log10()
    }

    pub fn is_finite(self) -> bool {
        self.re.is_finite() && self.im.is_finite()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        self * other.recip()
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

/// Evenly spaced samples of a waveform that is smooth between its ends.
#[derive(Clone, Debug)]
pub struct Segment {
    pub start: f64,
    pub step: f64,
    pub values: Vec<Complex>,
}

impl Segment {
    fn end(&self) -> f64 {
        self.start + self.step * (self.values.len() - 1) as f64
    }
}

/// The coefficient (1/T) * integral of w(t) e^(-j 2 pi f t) over the window that the
/// segments tile, by Simpson's rule in each segment. Review, 3.4, Eq. 36, with
/// w = w_i + j w_q and f = fin + k fs.
pub fn coefficient(segments: &[Segment], frequency: f64) -> Result<Complex, String> {
    let (first, last) = match (segments.first(), segments.last()) {
        (Some(first), Some(last)) => (first, last),
        _ => return Err("no samples to extract a harmonic from".into()),
    };
    let start = first.start;
    let window = last.end() - start;
    if !(window > 0.0) || !window.is_finite() {
        return Err(format!("the samples span {window}, not a window"));
    }

    let mut expected = start;
    let mut sum = Complex::ZERO;
    for (index, segment) in segments.iter().enumerate() {
        let intervals = segment.values.len().saturating_sub(1);
        if intervals < 2 || intervals % 2 != 0 {
            return Err(format!(
                "segment {index} has {intervals} intervals; Simpson's rule needs an even number of at least 2"
            ));
        }
        if !(segment.step > 0.0) || !segment.step.is_finite() {
            return Err(format!("segment {index} has a step of {}", segment.step));
        }
        if (segment.start - expected).abs() > 1e-9 * window {
            return Err(format!(
                "segment {index} starts at {} where {expected} was expected",
                segment.start
            ));
        }
        if let Some(bad) = segment.values.iter().position(|value| !value.is_finite()) {
            return Err(format!(
                "segment {index} holds a value that is not finite at sample {bad}"
            ));
        }

        let mut part = Complex::ZERO;
        for (sample, value) in segment.values.iter().enumerate() {
            let weight = if sample == 0 || sample == intervals {
                1.0
            } else if sample % 2 == 1 {
                4.0
            } else {
                2.0
            };
            let time = segment.start + segment.step * sample as f64;
            part = part + (*value * Complex::turns(-frequency * time)).scale(weight);
        }
        sum = sum + part.scale(segment.step / 3.0);
        expected = segment.end();
    }
    Ok(sum.scale(1.0 / window))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sampled(start: f64, end: f64, intervals: usize, wave: impl Fn(f64) -> Complex) -> Segment {
        let step = (end - start) / intervals as f64;
        Segment {
            start,
            step,
            values: (0..=intervals)
                .map(|index| wave(start + step * index as f64))
                .collect(),
        }
    }

    #[test]
    fn picks_out_one_line_of_a_spectrum() {
        let wave =
            |time: f64| Complex::turns(3.0 * time).scale(0.5) + Complex::turns(-time).scale(2.0);
        let segments = [sampled(0.0, 0.5, 200, wave), sampled(0.5, 1.0, 200, wave)];
        let three = coefficient(&segments, 3.0).unwrap();
        let minus_one = coefficient(&segments, -1.0).unwrap();
        let two = coefficient(&segments, 2.0).unwrap();
        assert!((three - Complex::new(0.5, 0.0)).abs() < 1e-9, "{three:?}");
        assert!(
            (minus_one - Complex::new(2.0, 0.0)).abs() < 1e-9,
            "{minus_one:?}"
        );
        assert!(two.abs() < 1e-9, "{two:?}");
    }

    #[test]
    fn a_step_between_segments_is_integrated_on_each_side() {
        // a half-period square wave has a first harmonic of 1/(j pi)
        let high = sampled(0.0, 0.5, 4, |_| Complex::new(1.0, 0.0));
        let low = sampled(0.5, 1.0, 4, |_| Complex::ZERO);
        let first = coefficient(&[high.clone(), low.clone()], 1.0).unwrap();
        let exact = Complex::new(0.0, -1.0 / PI);
        assert!((first - exact).abs() < 2e-3, "{first:?}");
        let fine = coefficient(
            &[
                sampled(0.0, 0.5, 400, |_| Complex::new(1.0, 0.0)),
                sampled(0.5, 1.0, 400, |_| Complex::ZERO),
            ],
            1.0,
        )
        .unwrap();
        assert!((fine - exact).abs() < 1e-10, "{fine:?}");
    }

    #[test]
    fn garbled_samples_fail() {
        let good = sampled(0.0, 1.0, 4, |_| Complex::new(1.0, 0.0));
        assert!(coefficient(&[], 0.0).is_err());
        assert!(coefficient(&[sampled(0.0, 1.0, 3, |_| Complex::ZERO)], 0.0).is_err());
        assert!(coefficient(&[sampled(0.0, 1.0, 0, |_| Complex::ZERO)], 0.0).is_err());
        let mut gap = good.clone();
        gap.start = 1.1;
        assert!(coefficient(&[good.clone(), gap], 0.0).is_err());
        let mut not_finite = good.clone();
        not_finite.values[2] = Complex::new(f64::NAN, 0.0);
        assert!(coefficient(&[not_finite], 0.0).is_err());
        assert!(coefficient(&[good], 0.0).is_ok());
    }
}
