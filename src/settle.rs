use std::f64::consts::PI;
use std::fs;
use std::path::Path;

use crate::harmonics::{self, Complex, Segment};

pub const PATHS: usize = 4;
pub const LEAST_PERIODS: usize = 6;

/// Directions of the differences whose singular value is below this fraction of the largest are
/// dropped as noise. A retained noise direction takes an arbitrary eigenvalue, which can lie on
/// or outside the unit circle (NOISE_SHARE). The
/// nine digits of wrdata on a linearized grid put the noise near 1e-8 of the largest singular
/// value. A genuine mode that is dropped moves the steady state by roughly its own share, so
/// the limit also stays far below the 1e-4 of the amplitude (0.001 dB) that would matter.
pub const RANK_TOLERANCE: f64 = 1e-6;

/// A fitted mode on or outside the unit circle that holds less than this fraction of the last
/// change of the path nodes is noise and is left out. On kit runs such modes held 0.2 to 1.1 %.
pub const NOISE_SHARE: f64 = 5e-2;

/// The period must be a whole number of print steps to this fraction.
pub const STEP_TOLERANCE: f64 = 1e-6;

/// An eigenvalue whose imaginary part is below this fraction of its magnitude is real.
const REAL_TOLERANCE: f64 = 1e-9;

/// A basis column of the output fit that keeps less than this fraction of its norm after
/// the columns before it are removed adds nothing to their span.
const DEPENDENT: f64 = 1e-10;

// rounding allowed at the ends of the file, in print steps
const END_SLACK: f64 = 1e-3;

const MOST_QR_ITERATIONS: usize = 60;

/// A time for a message, without the rounding of the sums that made it.
fn seconds(value: f64) -> String {
    let rounded: f64 = format!("{value:.11e}").parse().unwrap_or(value);
    if rounded == 0.0 {
        "0 s".into()
    } else {
        format!("{rounded:e} s")
    }
}

fn number(value: Complex) -> String {
    if value.im == 0.0 {
        format!("{:.6e}", value.re)
    } else {
        format!("{:.6e}{:+.6e}j", value.re, value.im)
    }
}

fn list(values: &[Complex]) -> String {
    values
        .iter()
        .map(|value| number(*value))
        .collect::<Vec<_>>()
        .join(", ")
}

/// Eigenvalues in descending order and unit eigenvectors as the columns of the second
/// matrix, by cyclic Jacobi rotations.
pub fn symmetric_eigen(matrix: &[Vec<f64>]) -> (Vec<f64>, Vec<Vec<f64>>) {
    let size = matrix.len();
    let mut a = matrix.to_vec();
    let mut vectors: Vec<Vec<f64>> = (0..size)
        .map(|row| (0..size).map(|column| f64::from(row == column)).collect())
        .collect();

    for _ in 0..100 {
        let off: f64 = (0..size)
            .flat_map(|row| (row + 1..size).map(move |column| (row, column)))
            .map(|(row, column)| a[row][column] * a[row][column])
            .sum();
        let whole: f64 = a.iter().flatten().map(|value| value * value).sum();
        if off <= f64::EPSILON * f64::EPSILON * whole || off == 0.0 {
            break;
        }
        for p in 0..size {
            for q in p + 1..size {
                if a[p][q] == 0.0 {
                    continue;
                }
                let theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
                let t = theta.signum() / (theta.abs() + theta.hypot(1.0));
                let c = 1.0 / t.hypot(1.0);
                let s = t * c;
                for row in a.iter_mut() {
                    let (kp, kq) = (row[p], row[q]);
                    row[p] = c * kp - s * kq;
                    row[q] = s * kp + c * kq;
                }
                for column in 0..size {
                    let (pk, qk) = (a[p][column], a[q][column]);
                    a[p][column] = c * pk - s * qk;
                    a[q][column] = s * pk + c * qk;
                }
                for row in vectors.iter_mut() {
                    let (kp, kq) = (row[p], row[q]);
                    row[p] = c * kp - s * kq;
                    row[q] = s * kp + c * kq;
                }
            }
        }
    }

    let mut order: Vec<usize> = (0..size).collect();
    order.sort_by(|one, other| a[*other][*other].total_cmp(&a[*one][*one]));
    let values = order.iter().map(|index| a[*index][*index]).collect();
    let sorted = (0..size)
        .map(|row| order.iter().map(|index| vectors[row][*index]).collect())
        .collect();
    (values, sorted)
}

/// A unitary rotation of two rows that zeroes the second of a pair of entries.
struct Rotation {
    c: Complex,
    s: Complex,
}

impl Rotation {
    fn new(x: Complex, y: Complex) -> Rotation {
        let length = x.abs().hypot(y.abs());
        if length == 0.0 {
            return Rotation {
                c: Complex::new(1.0, 0.0),
                s: Complex::ZERO,
            };
        }
        Rotation {
            c: x.scale(1.0 / length),
            s: y.scale(1.0 / length),
        }
    }

    /// G applied from the left to rows one and two, over the given columns
    fn rows(
        &self,
        h: &mut [Vec<Complex>],
        one: usize,
        two: usize,
        columns: impl Iterator<Item = usize>,
    ) {
        for column in columns {
            let (u, v) = (h[one][column], h[two][column]);
            h[one][column] = self.c.conj() * u + self.s.conj() * v;
            h[two][column] = self.c * v - self.s * u;
        }
    }

    /// G^H applied from the right to columns one and two, over the given rows
    fn columns(
        &self,
        h: &mut [Vec<Complex>],
        one: usize,
        two: usize,
        rows: impl Iterator<Item = usize>,
    ) {
        for row in rows {
            let (u, v) = (h[row][one], h[row][two]);
            h[row][one] = u * self.c + v * self.s;
            h[row][two] = v * self.c.conj() - u * self.s.conj();
        }
    }
}

/// Eigenvalues of a small real matrix by reduction to Hessenberg form and complex QR steps
/// with Wilkinson shifts.
pub fn eigenvalues(matrix: &[Vec<f64>]) -> Result<Vec<Complex>, String> {
    let size = matrix.len();
    let mut h: Vec<Vec<Complex>> = matrix
        .iter()
        .map(|row| row.iter().map(|value| Complex::new(*value, 0.0)).collect())
        .collect();
    let norm = matrix
        .iter()
        .flatten()
        .map(|value| value.abs())
        .fold(0.0, f64::max);

    // hessenberg form
    for column in 0..size.saturating_sub(2) {
        for row in column + 2..size {
            let rotation = Rotation::new(h[column + 1][column], h[row][column]);
            rotation.rows(&mut h, column + 1, row, 0..size);
            rotation.columns(&mut h, column + 1, row, 0..size);
            h[row][column] = Complex::ZERO;
        }
    }

    // shifted qr steps with deflation
    let mut high = size.saturating_sub(1);
    let mut stalled = 0;
    let mut total = 0;
    while high > 0 {
        let mut low = high;
        while low > 0 {
            let mut scale = h[low][low].abs() + h[low - 1][low - 1].abs();
            if scale == 0.0 {
                scale = norm;
            }
            if h[low][low - 1].abs() <= f64::EPSILON * scale {
                h[low][low - 1] = Complex::ZERO;
                break;
            }
            low -= 1;
        }
        if low == high {
            high -= 1;
            stalled = 0;
            continue;
        }

        stalled += 1;
        total += 1;
        if total > MOST_QR_ITERATIONS * size {
            return Err(format!(
                "the eigenvalues of the {size} by {size} fitted map did not converge"
            ));
        }
        let shift = if stalled % 11 == 10 {
            // an exceptional shift breaks a cycle of the Wilkinson shift
            let kick = h[high][high - 1].abs();
            h[high][high] + Complex::new(0.75 * kick, 0.5 * kick)
        } else {
            let (a, b) = (h[high - 1][high - 1], h[high - 1][high]);
            let (c, d) = (h[high][high - 1], h[high][high]);
            let half = (a - d).scale(0.5);
            let root = (half * half + b * c).sqrt();
            let middle = (a + d).scale(0.5);
            let (one, two) = (middle + root, middle - root);
            if (one - d).abs() < (two - d).abs() {
                one
            } else {
                two
            }
        };

        for index in low..=high {
            h[index][index] = h[index][index] - shift;
        }
        let mut rotations = Vec::new();
        for index in low..high {
            let rotation = Rotation::new(h[index][index], h[index + 1][index]);
            rotation.rows(&mut h, index, index + 1, index..=high);
            h[index + 1][index] = Complex::ZERO;
            rotations.push(rotation);
        }
        for (index, rotation) in (low..high).zip(&rotations) {
            rotation.columns(&mut h, index, index + 1, low..=index + 1);
        }
        for index in low..=high {
            h[index][index] = h[index][index] + shift;
        }
    }
    Ok((0..size).map(|index| h[index][index]).collect())
}

/// Gaussian elimination with partial pivoting. A pivot at or below floor is refused, or
/// raised to floor when `raise` is set, which inverse iteration needs at an exact eigenvalue.
fn solve(
    mut matrix: Vec<Vec<Complex>>,
    mut rhs: Vec<Complex>,
    floor: f64,
    raise: bool,
) -> Option<Vec<Complex>> {
    let size = rhs.len();
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|one, other| {
                matrix[*one][column]
                    .abs()
                    .total_cmp(&matrix[*other][column].abs())
            })
            .unwrap();
        matrix.swap(column, pivot);
        rhs.swap(column, pivot);
        if matrix[column][column].abs() <= floor {
            if !raise {
                return None;
            }
            matrix[column][column] = Complex::new(floor.max(f64::MIN_POSITIVE), 0.0);
        }
        for row in column + 1..size {
            let factor = matrix[row][column] / matrix[column][column];
            for entry in column..size {
                matrix[row][entry] = matrix[row][entry] - factor * matrix[column][entry];
            }
            rhs[row] = rhs[row] - factor * rhs[column];
        }
    }
    let mut solution = vec![Complex::ZERO; size];
    for row in (0..size).rev() {
        let mut sum = rhs[row];
        for column in row + 1..size {
            sum = sum - matrix[row][column] * solution[column];
        }
        solution[row] = sum / matrix[row][row];
    }
    Some(solution)
}

fn unit(vector: Vec<Complex>) -> Vec<Complex> {
    let length = vector
        .iter()
        .map(|value| value.abs().powi(2))
        .sum::<f64>()
        .sqrt();
    vector
        .into_iter()
        .map(|value| value.scale(1.0 / length))
        .collect()
}

/// A unit eigenvector of a small real matrix for a known eigenvalue, by inverse iteration.
fn eigenvector(matrix: &[Vec<f64>], eigenvalue: Complex) -> Vec<Complex> {
    let size = matrix.len();
    let norm = matrix
        .iter()
        .flatten()
        .map(|value| value.abs())
        .fold(0.0, f64::max)
        .max(eigenvalue.abs());
    let shifted: Vec<Vec<Complex>> = (0..size)
        .map(|row| {
            (0..size)
                .map(|column| {
                    let value = Complex::new(matrix[row][column], 0.0);
                    if row == column {
                        value - eigenvalue
                    } else {
                        value
                    }
                })
                .collect()
        })
        .collect();

    let mut vector = unit(
        (0..size)
            .map(|index| Complex::new(1.0, 0.1 * index as f64))
            .collect(),
    );
    for _ in 0..3 {
        let next = solve(shifted.clone(), vector.clone(), f64::EPSILON * norm, true)
            .expect("raised pivots always solve");
        vector = unit(next);
    }
    vector
}

/// Reduced-rank dynamic mode decomposition of the map that takes each difference to the next.
struct Decomposition {
    /// rms of D1 - A D0 over rms of D1
    residual: f64,
    /// retained principal directions of the earlier differences
    basis: Vec<[f64; PATHS]>,
    eigenvalues: Vec<Complex>,
    /// eigenvectors of the reduced map, in the retained directions
    vectors: Vec<Vec<Complex>>,
}

impl Decomposition {
    fn rank(&self) -> usize {
        self.basis.len()
    }

    fn project(&self, vector: &[f64; PATHS]) -> Vec<f64> {
        self.basis
            .iter()
            .map(|direction| direction.iter().zip(vector).map(|(a, b)| a * b).sum())
            .collect()
    }

    /// The eigenvector of one mode across the paths.
    fn shape(&self, mode: usize) -> [Complex; PATHS] {
        std::array::from_fn(|path| {
            self.basis
                .iter()
                .zip(&self.vectors[mode])
                .fold(Complex::ZERO, |sum, (direction, weight)| {
                    sum + weight.scale(direction[path])
                })
        })
    }
}

/// Fits after[n] = A before[n] in the directions of the earlier differences that stand above
/// the noise.
fn decompose(
    before: &[[f64; PATHS]],
    after: &[[f64; PATHS]],
    tolerance: f64,
) -> Result<Decomposition, String> {
    // principal directions of D0
    let gram: Vec<Vec<f64>> = (0..PATHS)
        .map(|row| {
            (0..PATHS)
                .map(|column| before.iter().map(|d| d[row] * d[column]).sum())
                .collect()
        })
        .collect();
    let (values, vectors) = symmetric_eigen(&gram);
    let singular_values: Vec<f64> = values.iter().map(|value| value.max(0.0).sqrt()).collect();
    let largest = singular_values[0];
    let rank = singular_values
        .iter()
        .take_while(|value| largest > 0.0 && **value > tolerance * largest)
        .count();
    let mut decomposition = Decomposition {
        residual: 0.0,
        basis: (0..rank)
            .map(|direction| std::array::from_fn(|path| vectors[path][direction]))
            .collect(),
        eigenvalues: Vec::new(),
        vectors: Vec::new(),
    };

    // reduced map U^T D1 D0^T U S^-2
    let before_reduced: Vec<Vec<f64>> = before.iter().map(|d| decomposition.project(d)).collect();
    let after_reduced: Vec<Vec<f64>> = after.iter().map(|d| decomposition.project(d)).collect();
    let reduced: Vec<Vec<f64>> = (0..rank)
        .map(|row| {
            (0..rank)
                .map(|column| {
                    let cross: f64 = after_reduced
                        .iter()
                        .zip(&before_reduced)
                        .map(|(one, two)| one[row] * two[column])
                        .sum();
                    cross / values[column]
                })
                .collect()
        })
        .collect();

    // residual of the fitted map
    let mut miss = 0.0;
    let mut whole = 0.0;
    for (one, two) in after.iter().zip(&before_reduced) {
        let mapped: Vec<f64> = (0..rank)
            .map(|row| {
                (0..rank)
                    .map(|column| reduced[row][column] * two[column])
                    .sum()
            })
            .collect();
        for path in 0..PATHS {
            let predicted: f64 = (0..rank)
                .map(|direction| decomposition.basis[direction][path] * mapped[direction])
                .sum();
            miss += (one[path] - predicted).powi(2);
            whole += one[path].powi(2);
        }
    }
    if whole > 0.0 {
        decomposition.residual = (miss / whole).sqrt();
    }

    // eigenvalues and eigenvectors of the reduced map
    decomposition.eigenvalues = eigenvalues(&reduced)?
        .into_iter()
        .map(|value| {
            if value.im.abs() <= REAL_TOLERANCE * value.abs() {
                Complex::new(value.re, 0.0)
            } else {
                value
            }
        })
        .collect();
    decomposition.vectors = decomposition
        .eigenvalues
        .iter()
        .map(|value| eigenvector(&reduced, *value))
        .collect();
    Ok(decomposition)
}

/// One mode of the fitted quarter-period map.
#[derive(Clone, Debug)]
pub struct QuarterMode {
    pub eigenvalue: Complex,
    /// unit shape over the relabelled paths
    pub shape: [Complex; PATHS],
    /// fraction of the energy of the shape in the pattern e^(+j pi j/2)
    pub forward: f64,
    /// the weight of the shape in the last whole-period difference d[4P-4]
    pub amplitude: Complex,
}

impl QuarterMode {
    fn new(eigenvalue: Complex, shape: [Complex; PATHS], amplitude: Complex) -> QuarterMode {
        let pattern = shape
            .iter()
            .enumerate()
            .fold(Complex::ZERO, |sum, (index, value)| {
                sum + *value * Complex::turns(-(index as f64) / PATHS as f64)
            });
        let energy: f64 = shape.iter().map(|value| value.abs().powi(2)).sum();
        QuarterMode {
            eigenvalue,
            shape,
            forward: pattern.abs().powi(2) / (PATHS as f64 * energy),
            amplitude,
        }
    }
}

/// Dynamic mode decomposition of the relabelled path samples w[0..=4P], a quarter period
/// apart.
#[derive(Clone, Debug)]
pub struct QuarterFit {
    pub quarters: usize,
    pub modes: Vec<QuarterMode>,
    /// rms of D1 - A_q D0 over rms of D1
    pub residual: f64,
    /// path nodes extrapolated to their steady state at start + P T
    pub steady: [f64; PATHS],
}

impl QuarterFit {
    pub fn rank(&self) -> usize {
        self.modes.len()
    }
}

/// The path samples taken at start + m T/4, reordered so that index j of sample m is the
/// path that conducts j quarters after the one whose window opens at m.
pub fn relabel(samples: &[[f64; PATHS]]) -> Vec<[f64; PATHS]> {
    samples
        .iter()
        .enumerate()
        .map(|(quarter, row)| std::array::from_fn(|index| row[(index + quarter) % PATHS]))
        .collect()
}

/// Fits the map of one quarter period in the relabelled frame and extrapolates the path nodes.
/// The paths couple only through the small capacitances of com and out, so the four bands share
/// almost one eigenvalue in the map of a period and cannot be told apart there. Over a quarter
/// they lie a quarter turn apart.
pub fn fit_quarters(samples: &[[f64; PATHS]]) -> Result<QuarterFit, String> {
    let quarters = samples.len().saturating_sub(1);
    let least = PATHS * LEAST_PERIODS;
    if quarters < least {
        return Err(format!(
            "{quarters} quarter periods are too few to fit the band at fs: at least {least} are needed"
        ));
    }
    if let Some(bad) = samples
        .iter()
        .position(|row| !row.iter().all(|value| value.is_finite()))
    {
        return Err(format!("the path samples of quarter {bad} are not finite"));
    }

    // the forced part of a tone on a multiple of fs repeats after a whole period here
    let relabelled = relabel(samples);
    let differences: Vec<[f64; PATHS]> = relabelled
        .windows(PATHS + 1)
        .map(|run| std::array::from_fn(|index| run[PATHS][index] - run[0][index]))
        .collect();
    let count = differences.len();
    let decomposition = decompose(&differences[..count - 1], &differences[1..], RANK_TOLERANCE)?;
    let rank = decomposition.rank();

    // amplitudes of the last difference in the modes
    let last: Vec<Complex> = decomposition
        .project(&differences[count - 1])
        .into_iter()
        .map(|value| Complex::new(value, 0.0))
        .collect();
    let columns: Vec<Vec<Complex>> = (0..rank)
        .map(|row| {
            decomposition
                .vectors
                .iter()
                .map(|vector| vector[row])
                .collect()
        })
        .collect();
    let amplitudes = solve(columns, last, 1e-12, false).ok_or_else(|| {
        format!(
            "the {rank} fitted quarter modes are not independent (eigenvalues {}), so the last difference cannot be split among them",
            list(&decomposition.eigenvalues)
        )
    })?;
    let all: Vec<QuarterMode> = decomposition
        .eigenvalues
        .iter()
        .zip(&amplitudes)
        .enumerate()
        .map(|(index, (eigenvalue, amplitude))| {
            QuarterMode::new(*eigenvalue, decomposition.shape(index), *amplitude)
        })
        .collect();

    // a weak direction of the noise can take an eigenvalue on or outside the unit circle
    let size = differences[count - 1]
        .iter()
        .map(|value| value * value)
        .sum::<f64>()
        .sqrt();
    let mut modes = Vec::new();
    for mode in all {
        let share = mode.amplitude.abs() / size;
        if mode.eigenvalue.abs() < 1.0 {
            modes.push(mode);
        } else if share >= NOISE_SHARE {
            return Err(format!(
                "the sequence does not decay: the quarter-period mode of eigenvalue {} has a radius of {:.6} a period, at least 1, and holds {:.1} % of the last change",
                number(mode.eigenvalue),
                mode.eigenvalue.abs().powi(4),
                100.0 * share
            ));
        }
    }

    // v_ss = w[4P] - sum a phi lambda / (lambda - 1), lambda = mu^4, where w[4P] = v[4P]
    let one = Complex::new(1.0, 0.0);
    let steady = std::array::from_fn(|path| {
        let rest = modes.iter().fold(Complex::ZERO, |sum, mode| {
            let square = mode.eigenvalue * mode.eigenvalue;
            let lambda = square * square;
            sum + mode.amplitude * mode.shape[path] * (lambda / (lambda - one))
        });
        relabelled[quarters][path] - rest.re
    });

    Ok(QuarterFit {
        quarters,
        modes,
        residual: decomposition.residual,
        steady,
    })
}

/// The band at fs and the figures that follow from it.
#[derive(Clone, Debug)]
pub struct Band {
    /// eigenvalue mu of the quarter map
    pub quarter: Complex,
    /// (mu e^(-j pi/2))^4, the eigenvalue of the band over one period
    pub eigenvalue: Complex,
    /// energy of the quarter mode in the pattern e^(+j pi j/2)
    pub fraction: f64,
    pub radius: f64,
    /// rad a period
    pub angle: f64,
    /// full -3 dB bandwidth, Hz
    pub bandwidth: f64,
    /// centre of the band less fs, Hz
    pub centre_shift: f64,
}

/// The angle of a quarter eigenvalue less pi/2, from -pi to pi.
fn past_quarter_turn(value: Complex) -> f64 {
    let offset = value.arg() - PI / 2.0;
    if offset <= -PI {
        offset + 2.0 * PI
    } else {
        offset
    }
}

pub fn band(fit: &QuarterFit, period: f64) -> Result<Band, String> {
    let distance = |mode: &QuarterMode| past_quarter_turn(mode.eigenvalue).abs();
    let nearest = fit.modes.iter().min_by(|one, other| {
        distance(one)
            .total_cmp(&distance(other))
            .then(other.eigenvalue.abs().total_cmp(&one.eigenvalue.abs()))
    });
    let Some(mode) = nearest.filter(|mode| distance(mode) <= PI / 4.0) else {
        let eigenvalues: Vec<Complex> = fit.modes.iter().map(|mode| mode.eigenvalue).collect();
        return Err(if eigenvalues.is_empty() {
            "no mode of the band at fs was found: the path nodes do not change over the fitted periods".into()
        } else {
            format!(
                "no mode of the band at fs was found: no eigenvalue of the quarter-period map ({}) lies within pi/4 of an angle of +pi/2",
                list(&eigenvalues)
            )
        });
    };

    let radius = mode.eigenvalue.abs().powi(4);
    let turn = 4.0 * past_quarter_turn(mode.eigenvalue);
    let cosine = (4.0 * radius - 1.0 - radius * radius) / (2.0 * radius);
    if !(cosine >= -1.0) {
        return Err(format!(
            "the band's radius of {radius:.6} a period is too small for a -3 dB bandwidth: cos(dw T) = {cosine:.6} is below -1"
        ));
    }
    let half_width = cosine.min(1.0).acos() / period;
    Ok(Band {
        quarter: mode.eigenvalue,
        eigenvalue: Complex::new(radius * turn.cos(), radius * turn.sin()),
        fraction: mode.forward,
        radius,
        angle: turn,
        bandwidth: half_width / PI,
        centre_shift: turn / (2.0 * PI * period),
    })
}

/// Eigenvalues of the map of one period, fitted to the path samples at the period boundaries,
/// without the noise modes on or outside the unit circle.
pub fn period_eigenvalues(samples: &[[f64; PATHS]]) -> Result<Vec<Complex>, String> {
    let periods = samples.len().saturating_sub(1);
    if periods < LEAST_PERIODS {
        return Err(format!(
            "{periods} periods are too few to fit the settling: at least {LEAST_PERIODS} are needed"
        ));
    }
    let differences: Vec<[f64; PATHS]> = samples
        .windows(2)
        .map(|pair| std::array::from_fn(|path| pair[1][path] - pair[0][path]))
        .collect();
    let decomposition = decompose(
        &differences[..periods - 1],
        &differences[1..],
        RANK_TOLERANCE,
    )?;

    // share of each mode in the last difference
    let rank = decomposition.rank();
    let last = differences[periods - 1];
    let size = last.iter().map(|value| value * value).sum::<f64>().sqrt();
    let columns: Vec<Vec<Complex>> = (0..rank)
        .map(|row| {
            decomposition
                .vectors
                .iter()
                .map(|vector| vector[row])
                .collect()
        })
        .collect();
    let projected: Vec<Complex> = decomposition
        .project(&last)
        .into_iter()
        .map(|value| Complex::new(value, 0.0))
        .collect();
    let amplitudes = solve(columns, projected, 1e-12, false).ok_or_else(|| {
        format!(
            "the {rank} fitted modes are not independent (eigenvalues {}), so the last difference cannot be split among them",
            list(&decomposition.eigenvalues)
        )
    })?;

    // a weak direction of the noise can take an eigenvalue on or outside the unit circle; it is left
    // out when it holds less than NOISE_SHARE of the last difference, and a growing mode that holds
    // more fails the run
    let mut kept = Vec::new();
    for (index, (eigenvalue, amplitude)) in decomposition
        .eigenvalues
        .iter()
        .zip(&amplitudes)
        .enumerate()
    {
        let share = amplitude.abs()
            * decomposition
                .shape(index)
                .iter()
                .map(|value| value.abs().powi(2))
                .sum::<f64>()
                .sqrt()
            / size;
        if eigenvalue.abs() < 1.0 {
            kept.push(*eigenvalue);
        } else if share >= NOISE_SHARE {
            return Err(format!(
                "the sequence does not decay: the mode of eigenvalue {} over one period has a radius of {:.6}, at least 1, and holds {:.1} % of the last change",
                number(*eigenvalue),
                eigenvalue.abs(),
                100.0 * share
            ));
        }
    }
    Ok(kept)
}

/// Weights q with s = sum_n q[n] y[n], the constant of the least-squares fit of y[0..count] to a
/// constant and the powers of the eigenvalues over one period. The fit runs at every print offset
/// on its own, so a transient that differs between the paths is followed as it is.
pub fn steady_weights(eigenvalues: &[Complex], count: usize) -> Result<Vec<f64>, String> {
    let mut columns: Vec<Vec<f64>> = Vec::new();
    for value in eigenvalues {
        if value.im < 0.0 {
            continue;
        }
        let powers: Vec<Complex> =
            std::iter::successors(Some(Complex::new(1.0, 0.0)), |entry| Some(*entry * *value))
                .take(count)
                .collect();
        columns.push(powers.iter().map(|entry| entry.re).collect());
        if value.im > 0.0 {
            columns.push(powers.iter().map(|entry| entry.im).collect());
        }
    }

    let dot = |one: &[f64], two: &[f64]| one.iter().zip(two).map(|(a, b)| a * b).sum::<f64>();
    let remove = |vector: &mut Vec<f64>, basis: &[Vec<f64>]| {
        for _ in 0..2 {
            for direction in basis {
                let part = dot(vector, direction);
                vector
                    .iter_mut()
                    .zip(direction)
                    .for_each(|(entry, along)| *entry -= part * along);
            }
        }
    };
    let mut basis: Vec<Vec<f64>> = Vec::new();
    for mut column in columns {
        let length = dot(&column, &column).sqrt();
        remove(&mut column, &basis);
        let left = dot(&column, &column).sqrt();
        if left > DEPENDENT * length {
            basis.push(column.iter().map(|entry| entry / left).collect());
        }
    }

    let mut constant = vec![1.0; count];
    remove(&mut constant, &basis);
    let left = dot(&constant, &constant);
    if !(left.sqrt() > DEPENDENT * (count as f64).sqrt()) {
        return Err(format!(
            "the steady state cannot be told apart from the fitted modes over {count} periods"
        ));
    }
    Ok(constant.iter().map(|entry| entry / left).collect())
}

/// Time and named columns of an ngspice wrdata file written with wr_singlescale and
/// wr_vecnames.
#[derive(Clone, Debug)]
pub struct Waveform {
    pub path: String,
    pub names: Vec<String>,
    pub times: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

fn column_index(header: &[&str], name: &str) -> Option<usize> {
    header
        .iter()
        .position(|label| *label == name || *label == format!("v({name})"))
}

impl Waveform {
    pub fn read(path: &Path, names: &[String]) -> Result<Waveform, String> {
        let shown = path.display().to_string();
        let text = fs::read_to_string(path).map_err(|error| {
            let reason = error.to_string();
            let reason = reason.split(" (os error").next().unwrap_or_default();
            format!("{shown}: cannot read waveform ({reason})")
        })?;

        let mut lines = text.lines();
        let header: Vec<&str> = lines.next().unwrap_or("").split_whitespace().collect();
        if header.is_empty() {
            return Err(format!(
                "{shown}: no header line (set wr_vecnames before wrdata)"
            ));
        }
        if header[0] != "time" {
            return Err(format!("{shown}:1: header does not start with time"));
        }
        let mut indices = Vec::new();
        for name in names {
            match column_index(&header, name) {
                Some(index) if index > 0 => indices.push(index),
                _ => return Err(format!("{shown}:1: no column named {name}")),
            }
        }

        let mut times: Vec<f64> = Vec::new();
        let mut columns: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
        for (offset, line) in lines.enumerate() {
            let number = offset + 2;
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.is_empty() {
                continue;
            }
            if fields.len() != header.len() {
                return Err(format!(
                    "{shown}:{number}: expected {} columns, got {}",
                    header.len(),
                    fields.len()
                ));
            }
            let values: Vec<f64> = fields
                .iter()
                .map(|field| field.parse::<f64>())
                .collect::<Result<_, _>>()
                .map_err(|_| format!("{shown}:{number}: not a number: {}", line.trim()))?;
            if !values.iter().all(|value| value.is_finite()) {
                return Err(format!("{shown}:{number}: not finite: {}", line.trim()));
            }
            if times.last().is_some_and(|last| values[0] <= *last) {
                return Err(format!("{shown}:{number}: time does not increase"));
            }
            times.push(values[0]);
            for (column, index) in columns.iter_mut().zip(&indices) {
                column.push(values[*index]);
            }
        }
        if times.len() < 2 {
            return Err(format!("{shown}: {} samples, too few", times.len()));
        }
        Ok(Waveform {
            path: shown,
            names: names.to_vec(),
            times,
            columns,
        })
    }

    /// The median of the print steps.
    pub fn median_step(&self) -> f64 {
        let mut steps: Vec<f64> = self
            .times
            .windows(2)
            .map(|pair| pair[1] - pair[0])
            .collect();
        steps.sort_by(f64::total_cmp);
        steps[steps.len() / 2]
    }

    /// A column at a time inside the file, linearly interpolated.
    fn value(&self, column: usize, time: f64) -> f64 {
        let times = &self.times;
        let time = time.clamp(times[0], times[times.len() - 1]);
        let after = times
            .partition_point(|sample| *sample < time)
            .clamp(1, times.len() - 1);
        let (t0, t1) = (times[after - 1], times[after]);
        let (v0, v1) = (self.columns[column][after - 1], self.columns[column][after]);
        v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    }
}

/// The sampled periods: boundaries at start + n period for n = 0..=periods.
#[derive(Clone, Copy, Debug)]
pub struct Timing {
    pub start: f64,
    pub period: f64,
    pub periods: usize,
}

/// The fit of one run and its output over one period, extrapolated and as last simulated.
#[derive(Clone, Debug)]
pub struct Settled {
    pub fit: QuarterFit,
    pub start: f64,
    pub step: f64,
    /// steady output at start + j step, j = 0..=steps
    pub output: Vec<f64>,
    /// output over the last fitted period on the same offsets
    pub last: Vec<f64>,
}

impl Settled {
    /// The largest difference between the last fitted period of the output and its steady state.
    pub fn transient_left(&self) -> f64 {
        self.output
            .iter()
            .zip(&self.last)
            .map(|(steady, last)| (steady - last).abs())
            .fold(0.0, f64::max)
    }
}

/// Fits one run. The first four columns of the waveform are the path nodes in phase order,
/// the fifth is the output.
pub fn settle(waveform: &Waveform, timing: &Timing) -> Result<Settled, String> {
    let shown = &waveform.path;
    if waveform.columns.len() != PATHS + 1 {
        return Err(format!(
            "{shown}: {} columns were read where the four path nodes and the output are needed",
            waveform.columns.len()
        ));
    }
    if !(timing.period > 0.0 && timing.period.is_finite() && timing.start.is_finite()) {
        return Err(format!(
            "a period of {} from {} is no timing to sample",
            seconds(timing.period),
            seconds(timing.start)
        ));
    }
    let step = waveform.median_step();
    let end = timing.start + timing.periods as f64 * timing.period;
    let (first, last) = (waveform.times[0], waveform.times[waveform.times.len() - 1]);
    let slack = END_SLACK * step;
    if first > timing.start + slack || last < end - slack {
        return Err(format!(
            "{shown}: the waveform runs from {} to {} and does not cover the fitted periods from {} to {}",
            seconds(first),
            seconds(last),
            seconds(timing.start),
            seconds(end)
        ));
    }

    let ratio = timing.period / step;
    let steps = ratio.round();
    if steps < 2.0 || (ratio - steps).abs() > STEP_TOLERANCE * steps {
        return Err(format!(
            "{shown}: the period of {} is {ratio:.7} print steps of {}, not a whole number: write the waveform on a grid that divides the period (linearize)",
            seconds(timing.period),
            seconds(step)
        ));
    }
    let steps = steps as usize;
    if steps % PATHS != 0 {
        return Err(format!(
            "{shown}: the period of {} holds {steps} print steps, which is not a multiple of {PATHS}, so the quarter periods do not start on print steps",
            seconds(timing.period)
        ));
    }
    let grid = timing.period / steps as f64;
    let quarter = steps / PATHS;

    let samples: Vec<[f64; PATHS]> = (0..=PATHS * timing.periods)
        .map(|index| {
            let time = timing.start + (index * quarter) as f64 * grid;
            std::array::from_fn(|path| waveform.value(path, time))
        })
        .collect();
    let fit = fit_quarters(&samples).map_err(|error| format!("{shown}: {error}"))?;

    // the output is fitted per offset over whole periods with the modes of the map of one period;
    // a model shared by the four quarters cannot follow a transient that differs between the
    // paths, and that difference is what H_-2 measures
    let boundaries: Vec<[f64; PATHS]> = samples.iter().step_by(PATHS).copied().collect();
    let eigenvalues =
        period_eigenvalues(&boundaries).map_err(|error| format!("{shown}: {error}"))?;
    let weights = steady_weights(&eigenvalues, timing.periods)
        .map_err(|error| format!("{shown}: {error}"))?;
    let mut output = Vec::with_capacity(steps + 1);
    for offset in 0..=steps {
        let value = (0..timing.periods)
            .map(|period| {
                let time = timing.start + (period * steps + offset) as f64 * grid;
                weights[period] * waveform.value(PATHS, time)
            })
            .sum();
        output.push(value);
    }

    let final_period = (0..=steps)
        .map(|offset| {
            let time = timing.start + ((timing.periods - 1) * steps + offset) as f64 * grid;
            waveform.value(PATHS, time)
        })
        .collect();
    Ok(Settled {
        fit,
        start: timing.start,
        step: grid,
        output,
        last: final_period,
    })
}

/// H_k of the tone from the cosine, negated cosine and sine runs, for each index k.
pub fn transfer(
    runs: [&Settled; 3],
    tone: f64,
    fs: f64,
    amplitude: f64,
    indices: &[i64],
) -> Result<Vec<(i64, Complex)>, String> {
    let [cosine, negated, sine] = runs;
    for other in [negated, sine] {
        if other.output.len() != cosine.output.len()
            || (other.step - cosine.step).abs() > 1e-9 * cosine.step
            || other.start != cosine.start
        {
            return Err(format!(
                "the runs are sampled differently ({} steps of {} against {} of {}): write every run on the same print step",
                other.output.len() - 1,
                seconds(other.step),
                cosine.output.len() - 1,
                seconds(cosine.step)
            ));
        }
    }
    let intervals = cosine.output.len() - 1;
    if intervals % 2 != 0 {
        return Err(format!(
            "the period holds {intervals} print steps, and Simpson's rule needs an even number"
        ));
    }
    if !(amplitude > 0.0) {
        return Err(format!("an amplitude of {amplitude} V cannot scale H_k"));
    }

    // the clock part is what the two cosine runs share
    let values: Vec<Complex> = (0..=intervals)
        .map(|index| {
            let clock = 0.5 * (cosine.output[index] + negated.output[index]);
            let in_phase = 0.5 * (cosine.output[index] - negated.output[index]);
            Complex::new(in_phase, sine.output[index] - clock)
        })
        .collect();
    let segment = Segment {
        start: cosine.start,
        step: cosine.step,
        values,
    };
    indices
        .iter()
        .map(|k| {
            let value =
                harmonics::coefficient(std::slice::from_ref(&segment), tone + *k as f64 * fs)?;
            Ok((*k, value.scale(1.0 / amplitude)))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{self, Accuracy, Drive, Filter};

    const FS: f64 = 500e6;
    const PERIOD: f64 = 1.0 / FS;

    fn polar(radius: f64, angle: f64) -> Complex {
        Complex::new(radius * angle.cos(), radius * angle.sin())
    }

    fn forward(path: usize) -> Complex {
        Complex::turns(path as f64 / 4.0)
    }

    fn power(value: Complex, exponent: usize) -> Complex {
        let mut result = Complex::new(1.0, 0.0);
        for _ in 0..exponent {
            result = result * value;
        }
        result
    }

    fn expected_bandwidth(radius: f64) -> f64 {
        ((4.0 * radius - 1.0 - radius * radius) / (2.0 * radius)).acos() / (PI * PERIOD)
    }

    // Re(2 w) stands for a complex term and its conjugate together
    fn with_conjugates(
        terms: &[(Complex, [Complex; PATHS], Complex)],
    ) -> Vec<(Complex, [Complex; PATHS], Complex)> {
        terms
            .iter()
            .map(|(value, shape, weight)| {
                if value.im == 0.0 {
                    (*value, *shape, *weight)
                } else {
                    (*value, *shape, weight.scale(2.0))
                }
            })
            .collect()
    }

    /// Path samples at m T/4 for m = 0..=4P whose relabelled form is
    /// w[m] = forced[m mod 4] + sum of Re(weight shape mu^m).
    fn quarter_sequence(
        forced: [[f64; PATHS]; PATHS],
        terms: &[(Complex, [Complex; PATHS], Complex)],
        periods: usize,
    ) -> Vec<[f64; PATHS]> {
        (0..=PATHS * periods)
            .map(|quarter| {
                let relabelled: [f64; PATHS] = std::array::from_fn(|index| {
                    forced[quarter % PATHS][index]
                        + terms
                            .iter()
                            .map(|(value, shape, weight)| {
                                (*weight * shape[index] * power(*value, quarter)).re
                            })
                            .sum::<f64>()
                });
                std::array::from_fn(|path| relabelled[(path + PATHS - quarter % PATHS) % PATHS])
            })
            .collect()
    }

    /// The quarter eigenvalue of a band of the given decay and turn a period, k quarters round.
    fn quarter_root(radius: f64, turn: f64, k: usize) -> Complex {
        polar(radius.powf(0.25), (turn + 2.0 * PI * k as f64) / 4.0)
    }

    // the band at fs, one in the band at DC and one in the band at 2fs, all slightly mixed
    fn quarter_modes() -> Vec<(Complex, [Complex; PATHS], Complex)> {
        let band: [Complex; PATHS] =
            std::array::from_fn(|index| forward(index) + Complex::new(0.04 * index as f64, 0.03));
        let common = [1.0, 0.95, 1.1, 1.0].map(|value| Complex::new(value, 0.0));
        let alternating = [1.0, -1.05, 0.9, -1.0].map(|value| Complex::new(value, 0.0));
        vec![
            (quarter_root(0.92, 0.05, 1), band, Complex::new(0.03, -0.02)),
            (Complex::new(0.9, 0.0), common, Complex::new(0.02, 0.0)),
            (
                Complex::new(-0.7, 0.0),
                alternating,
                Complex::new(0.01, 0.0),
            ),
        ]
    }

    const FORCED: [[f64; PATHS]; PATHS] = [
        [0.04, 0.01, -0.035, -0.012],
        [0.01, -0.035, -0.012, 0.04],
        [-0.035, -0.012, 0.04, 0.01],
        [-0.012, 0.04, 0.01, 0.002],
    ];

    #[test]
    fn jacobi_rebuilds_a_symmetric_matrix() {
        let matrix = vec![
            vec![4.0, 1.0, -2.0, 0.5],
            vec![1.0, 3.0, 0.0, 1.5],
            vec![-2.0, 0.0, 5.0, -1.0],
            vec![0.5, 1.5, -1.0, 2.0],
        ];
        let (values, vectors) = symmetric_eigen(&matrix);
        assert!(values.windows(2).all(|pair| pair[0] >= pair[1]));
        for row in 0..4 {
            for column in 0..4 {
                let rebuilt: f64 = (0..4)
                    .map(|index| vectors[row][index] * values[index] * vectors[column][index])
                    .sum();
                assert!((rebuilt - matrix[row][column]).abs() < 1e-12);
            }
        }
    }

    #[test]
    fn qr_finds_complex_and_repeated_eigenvalues() {
        // a rotation by 0.3 scaled by 0.9, beside 0.5 and -0.2, in a mixed basis
        let (c, s) = (0.9 * 0.3f64.cos(), 0.9 * 0.3f64.sin());
        let block = [
            [c, -s, 0.0, 0.0],
            [s, c, 0.0, 0.0],
            [0.0, 0.0, 0.5, 0.0],
            [0.0, 0.0, 0.0, -0.2],
        ];
        let mix = [
            [1.0, 0.2, 0.0, 0.3],
            [0.1, 1.0, 0.4, 0.0],
            [0.0, 0.3, 1.0, 0.2],
            [0.5, 0.0, 0.1, 1.0],
        ];
        let inverse = {
            let matrix: Vec<Vec<Complex>> = mix
                .iter()
                .map(|row| row.iter().map(|value| Complex::new(*value, 0.0)).collect())
                .collect();
            (0..4)
                .map(|column| {
                    let unit: Vec<Complex> = (0..4)
                        .map(|row| Complex::new(f64::from(row == column), 0.0))
                        .collect();
                    solve(matrix.clone(), unit, 1e-14, false).unwrap()
                })
                .collect::<Vec<_>>()
        };
        let matrix: Vec<Vec<f64>> = (0..4)
            .map(|row| {
                (0..4)
                    .map(|column| {
                        (0..4)
                            .flat_map(|a| (0..4).map(move |b| (a, b)))
                            .map(|(a, b)| mix[row][a] * block[a][b] * inverse[column][b].re)
                            .sum()
                    })
                    .collect()
            })
            .collect();
        let found = eigenvalues(&matrix).unwrap();
        for expected in [
            polar(0.9, 0.3),
            polar(0.9, -0.3),
            Complex::new(0.5, 0.0),
            Complex::new(-0.2, 0.0),
        ] {
            let nearest = found
                .iter()
                .map(|value| (*value - expected).abs())
                .fold(f64::MAX, f64::min);
            assert!(nearest < 1e-12, "{expected:?} in {found:?}");
            let vector = eigenvector(&matrix, expected);
            for row in 0..4 {
                let mapped = (0..4).fold(Complex::ZERO, |sum, column| {
                    sum + vector[column].scale(matrix[row][column])
                });
                assert!((mapped - expected * vector[row]).abs() < 1e-10);
            }
        }

        let repeated = vec![vec![0.7, 0.0], vec![0.0, 0.7]];
        let found = eigenvalues(&repeated).unwrap();
        assert!(
            found
                .iter()
                .all(|value| (*value - Complex::new(0.7, 0.0)).abs() < 1e-15)
        );
    }

    #[test]
    fn a_known_quarter_band_and_two_other_modes_are_recovered() {
        let samples = quarter_sequence(FORCED, &with_conjugates(&quarter_modes()), 8);
        let fit = fit_quarters(&samples).unwrap();
        assert_eq!(fit.quarters, 32);
        assert_eq!(fit.rank(), 4);
        assert!(fit.residual < 1e-9, "{}", fit.residual);
        let upper = quarter_root(0.92, 0.05, 1);
        for expected in [
            upper,
            upper.conj(),
            Complex::new(0.9, 0.0),
            Complex::new(-0.7, 0.0),
        ] {
            let nearest = fit
                .modes
                .iter()
                .map(|mode| (mode.eigenvalue - expected).abs())
                .fold(f64::MAX, f64::min);
            assert!(nearest < 1e-9, "{expected:?}: {nearest:e}");
        }

        // at m = 4P the relabelling is the identity
        for path in 0..PATHS {
            assert!(
                (fit.steady[path] - FORCED[0][path]).abs() < 1e-6 * 0.04,
                "{path}: {:?}",
                fit.steady
            );
        }

        let band = band(&fit, PERIOD).unwrap();
        assert!((band.quarter - upper).abs() < 1e-9, "{:?}", band.quarter);
        assert!((band.eigenvalue - polar(0.92, 0.05)).abs() < 1e-6);
        assert!((band.radius - 0.92).abs() < 1e-6, "{}", band.radius);
        assert!((band.angle - 0.05).abs() < 1e-6, "{}", band.angle);
        let bandwidth = expected_bandwidth(0.92);
        assert!(
            (band.bandwidth / bandwidth - 1.0).abs() < 1e-6,
            "{} {bandwidth}",
            band.bandwidth
        );
        let shift = 0.05 / (2.0 * PI * PERIOD);
        assert!(
            (band.centre_shift / shift - 1.0).abs() < 1e-6,
            "{}",
            band.centre_shift
        );
        assert!(
            band.fraction > 0.9 && band.fraction <= 1.0,
            "{}",
            band.fraction
        );
    }

    #[test]
    fn the_steady_output_comes_back_from_the_powers_of_the_modes() {
        // y[n] = s + Re(b lambda^n) + c mu^n, fitted over 10 periods
        let pair = polar(0.93, 0.004);
        let real: f64 = 0.96;
        let series: Vec<f64> = (0..10)
            .map(|n| {
                0.7 + (Complex::new(0.3, -0.2) * power(pair, n)).re + 0.25 * real.powi(n as i32)
            })
            .collect();
        let eigenvalues = [pair, pair.conj(), Complex::new(real, 0.0)];
        let weights = steady_weights(&eigenvalues, 10).unwrap();
        let steady: f64 = weights.iter().zip(&series).map(|(w, y)| w * y).sum();
        assert!((steady - 0.7).abs() < 1e-9, "{steady}");

        // a second copy of a mode adds nothing
        let doubled = [
            pair,
            pair.conj(),
            Complex::new(real, 0.0),
            Complex::new(real, 0.0),
        ];
        let again = steady_weights(&doubled, 10).unwrap();
        for (one, two) in weights.iter().zip(&again) {
            assert!((one - two).abs() < 1e-9);
        }

        // a mode of 1 is the constant itself
        let error = steady_weights(&[Complex::new(1.0, 0.0)], 10).unwrap_err();
        assert!(error.contains("cannot be told apart"), "{error}");
    }

    #[test]
    fn a_weak_growing_mode_is_left_out_and_a_strong_one_fails() {
        // two decaying modes over the paths, and a third that grows
        let shapes: [[f64; PATHS]; 3] = [
            [1.0, 0.0, -1.0, 0.0],
            [0.0, 1.0, 0.0, -1.0],
            [1.0, 1.0, 1.0, 1.0],
        ];
        let sequence = |growing: f64| -> Vec<[f64; PATHS]> {
            (0..=12)
                .map(|n| {
                    std::array::from_fn(|path| {
                        0.9f64.powi(n) * shapes[0][path]
                            + 0.8f64.powi(n) * shapes[1][path]
                            + growing * 1.01f64.powi(n) * shapes[2][path]
                    })
                })
                .collect()
        };
        let kept = period_eigenvalues(&sequence(1e-5)).unwrap();
        assert_eq!(kept.len(), 2, "{kept:?}");
        assert!(kept.iter().all(|value| value.abs() < 1.0));
        let error = period_eigenvalues(&sequence(0.5)).unwrap_err();
        assert!(error.contains("does not decay"), "{error}");
        let error = period_eigenvalues(&sequence(0.5)[..6]).unwrap_err();
        assert!(error.contains("too few"), "{error}");
    }

    #[test]
    fn relabelling_follows_the_conducting_path() {
        let samples: Vec<[f64; PATHS]> = (0..6)
            .map(|quarter| std::array::from_fn(|path| (10 * quarter + path) as f64))
            .collect();
        let relabelled = relabel(&samples);
        assert_eq!(relabelled[0], [0.0, 1.0, 2.0, 3.0]);
        assert_eq!(relabelled[1], [11.0, 12.0, 13.0, 10.0]);
        assert_eq!(relabelled[5], [51.0, 52.0, 53.0, 50.0]);
    }

    #[test]
    fn a_band_below_fs_turns_backwards() {
        let shape: [Complex; PATHS] = std::array::from_fn(forward);
        let samples = quarter_sequence(
            [[0.0; PATHS]; PATHS],
            &[(
                quarter_root(0.9, -0.08, 1),
                shape,
                Complex::new(0.02, -0.01),
            )],
            12,
        );
        let band = band(&fit_quarters(&samples).unwrap(), PERIOD).unwrap();
        assert!((band.angle + 0.08).abs() < 1e-9, "{}", band.angle);
        assert!(band.centre_shift < 0.0);
    }

    #[test]
    fn the_samples_of_a_tone_above_fs_turn_forwards() {
        // samples of the ideal model at 1.01 fs, damped by 0.9 a period; twice the settling
        // count leaves 1e-12 of the start-up, below what the fit resolves
        let filter = Filter::new(PATHS, 0.5).unwrap();
        let settled = 2 * filter.settling_periods();
        let samples: Vec<[f64; PATHS]> =
            model::window_samples(&filter, 1.01, Drive::Cosine, settled + 10)
                [PATHS * settled as usize..]
                .iter()
                .enumerate()
                .map(|(quarter, row)| {
                    std::array::from_fn(|path| row[path] * 0.9f64.powf(quarter as f64 / 4.0))
                })
                .collect();
        let band = band(&fit_quarters(&samples).unwrap(), PERIOD).unwrap();
        assert!((band.radius - 0.9).abs() < 1e-6, "{}", band.radius);
        assert!(
            (band.angle - 2.0 * PI * 0.01).abs() < 1e-6,
            "{}",
            band.angle
        );
        assert!(
            (band.centre_shift / (0.01 * FS) - 1.0).abs() < 1e-6,
            "{}",
            band.centre_shift
        );
    }

    #[test]
    fn one_pole_of_identical_paths_gives_the_hand_bandwidth() {
        // every path decays by 0.9 over its own window towards a sampled cosine at fs and holds
        // for the rest of the period
        let steady: [f64; PATHS] =
            std::array::from_fn(|path| 0.04 * (PI * path as f64 / 2.0 + 0.3).cos());
        let samples: Vec<[f64; PATHS]> = (0..=4 * 8)
            .map(|quarter: usize| {
                std::array::from_fn(|path| {
                    let windows = (quarter + 3 - path) / 4;
                    steady[path] * (1.0 - 0.9f64.powi(windows as i32))
                })
            })
            .collect();

        // a quarter turns the four bands to 0.9^(1/4) j^k
        let quarters = fit_quarters(&samples).unwrap();
        assert_eq!(quarters.rank(), 4);
        for path in 0..PATHS {
            assert!((quarters.steady[path] - steady[path]).abs() < 1e-12);
        }
        for k in 0..4 {
            let expected = quarter_root(0.9, 0.0, k);
            let nearest = quarters
                .modes
                .iter()
                .map(|mode| (mode.eigenvalue - expected).abs())
                .fold(f64::MAX, f64::min);
            assert!(nearest < 1e-9, "{k}: {nearest:e}");
        }
        let band = band(&quarters, PERIOD).unwrap();

        // cos(dw T) = (3.6 - 1 - 0.81) / 1.8 = 1.79 / 1.8
        let half_width = (1.79f64 / 1.8).acos() / PERIOD;
        let bandwidth = half_width / PI;
        assert!((band.radius - 0.9).abs() < 1e-12, "{}", band.radius);
        assert!(band.angle.abs() < 1e-12, "{}", band.angle);
        assert!(band.centre_shift.abs() < 1e-3, "{}", band.centre_shift);
        assert!(
            (band.bandwidth / bandwidth - 1.0).abs() < 1e-9,
            "{} {bandwidth}",
            band.bandwidth
        );
        assert!(
            (band.bandwidth - 16.784e6).abs() < 0.001e6,
            "{}",
            band.bandwidth
        );
    }

    #[test]
    fn the_pair_is_found_in_any_order_of_the_modes() {
        let modes = quarter_modes();
        let upper = quarter_root(0.92, 0.05, 1);
        let mut found = Vec::new();
        for order in [[0, 1, 2], [2, 1, 0], [1, 2, 0]] {
            let terms: Vec<_> = order.iter().map(|index| modes[*index]).collect();
            let fit = fit_quarters(&quarter_sequence(FORCED, &with_conjugates(&terms), 9)).unwrap();
            found.push(band(&fit, PERIOD).unwrap().quarter);
        }

        // a mode of the band at DC that dominates the differences and decays slower than the band
        let mut loud = modes.clone();
        loud[1] = (Complex::new(0.99, 0.0), loud[1].1, Complex::new(0.5, 0.0));
        let fit = fit_quarters(&quarter_sequence(FORCED, &with_conjugates(&loud), 9)).unwrap();
        found.push(band(&fit, PERIOD).unwrap().quarter);
        for value in &found {
            assert!((*value - upper).abs() < 1e-9, "{found:?}");
        }

        // the same modes handed to the selection in every rotation, either member first
        let base = fit.modes.clone();
        for rotation in 0..base.len() {
            for reversed in [false, true] {
                let mut modes = base.clone();
                modes.rotate_left(rotation);
                if reversed {
                    modes.reverse();
                }
                let shuffled = QuarterFit {
                    modes,
                    ..fit.clone()
                };
                let value = band(&shuffled, PERIOD).unwrap().quarter;
                assert!((value - upper).abs() < 1e-9, "{rotation} {reversed}");
            }
        }
    }

    #[test]
    fn short_and_growing_sequences_fail() {
        let terms = with_conjugates(&quarter_modes());
        let error = fit_quarters(&quarter_sequence(FORCED, &terms, 5)).unwrap_err();
        assert!(error.contains("20 quarter periods are too few"), "{error}");

        let mut growing = quarter_modes();
        growing[1].0 = Complex::new(1.04f64.powf(0.25), 0.0);
        let error =
            fit_quarters(&quarter_sequence(FORCED, &with_conjugates(&growing), 10)).unwrap_err();
        assert!(error.contains("does not decay"), "{error}");
        assert!(error.contains("a radius of 1.040000"), "{error}");

        let mut ringing = quarter_modes();
        ringing[0].0 = quarter_root(1.02, 0.05, 1);
        let error =
            fit_quarters(&quarter_sequence(FORCED, &with_conjugates(&ringing), 8)).unwrap_err();
        assert!(error.contains("does not decay"), "{error}");
        assert!(error.contains("1.020000"), "{error}");
    }

    #[test]
    fn the_band_is_refused_when_absent_or_fast() {
        let terms = with_conjugates(&quarter_modes());

        // only the bands at DC and 2fs
        let fit = fit_quarters(&quarter_sequence(FORCED, &terms[1..], 8)).unwrap();
        let error = band(&fit, PERIOD).unwrap_err();
        assert!(error.contains("no mode of the band at fs"), "{error}");
        assert!(error.contains("9.000000e-1"), "{error}");
        assert!(error.contains("-7.000000e-1"), "{error}");

        // a pair just beyond an eighth of a turn from +pi/2
        let shape: [Complex; PATHS] = std::array::from_fn(forward);
        let beyond = polar(0.95, PI / 2.0 + PI / 4.0 + 0.01);
        let fit = fit_quarters(&quarter_sequence(
            FORCED,
            &with_conjugates(&[(beyond, shape, Complex::new(0.01, 0.0))]),
            8,
        ))
        .unwrap();
        let error = band(&fit, PERIOD).unwrap_err();
        assert!(error.contains("no mode of the band at fs"), "{error}");

        // nothing changes at all
        let fit = fit_quarters(&quarter_sequence(FORCED, &[], 8)).unwrap();
        assert_eq!(fit.rank(), 0);
        let error = band(&fit, PERIOD).unwrap_err();
        assert!(error.contains("do not change"), "{error}");

        // a fast band has no -3 dB edge
        let fit = fit_quarters(&quarter_sequence(
            FORCED,
            &with_conjugates(&[(quarter_root(0.15, 0.0, 1), shape, Complex::new(0.01, 0.0))]),
            6,
        ))
        .unwrap();
        let error = band(&fit, PERIOD).unwrap_err();
        assert!(error.contains("below -1"), "{error}");
    }

    /// Waveforms of three runs: the steady response to the drive, a clock part shared by every
    /// run, and a transient of four quarter modes that starts at the first boundary. The output
    /// reads the relabelled state, so each mode keeps one amplitude over the four quarters of an
    /// offset.
    fn synthetic(
        drive: Complex,
        transient: Complex,
        harmonics: &[(i64, Complex)],
        timing: &Timing,
    ) -> Waveform {
        let steps = 400;
        let quarter = steps / PATHS;
        let step = PERIOD / steps as f64;
        let count = ((timing.start + (timing.periods as f64 + 0.5) * PERIOD) / step) as usize;
        let first = (timing.start / step).round() as i64;
        let band: [Complex; PATHS] =
            std::array::from_fn(|index| forward(index) + Complex::new(0.03 * index as f64, -0.02));
        let common = [1.0, 0.9, 1.1, 1.05].map(|value| Complex::new(value, 0.0));
        let alternating = [1.0, -0.95, 1.1, -1.0].map(|value| Complex::new(value, 0.0));
        let modes = [
            (quarter_root(0.9, 0.04, 1), band, transient, polar(1.2, 0.4)),
            (
                Complex::new(0.85f64.powf(0.25), 0.0),
                common,
                Complex::new(0.5 * transient.im, 0.0),
                Complex::new(0.8, 0.0),
            ),
            (
                Complex::new(-(0.7f64.powf(0.25)), 0.0),
                alternating,
                Complex::new(0.3 * transient.re, 0.0),
                Complex::new(-0.6, 0.0),
            ),
        ];
        let turned = |value: Complex, exponent: f64| {
            polar(value.abs().powf(exponent), value.arg() * exponent)
        };

        let mut times = Vec::new();
        let mut columns = vec![Vec::new(); PATHS + 1];
        for index in 0..=count {
            let time = index as f64 * step;
            let since = index as i64 - first;
            let (boundary, within) = (
                since.div_euclid(quarter as i64),
                since.rem_euclid(quarter as i64),
            );
            let exponent = since as f64 / quarter as f64;

            // the path nodes are read only on the quarter boundaries
            let state: [f64; PATHS] = std::array::from_fn(|index| {
                modes
                    .iter()
                    .map(|(value, shape, weight, _)| {
                        (*weight * shape[index] * turned(*value, boundary as f64)).re
                    })
                    .sum()
            });
            let rotation = boundary.rem_euclid(PATHS as i64) as usize;
            for path in 0..PATHS {
                let sampled = (drive * Complex::new(0.8, -0.1) * forward(path)).re;
                columns[path].push(sampled + state[(path + PATHS - rotation) % PATHS]);
            }

            let response: f64 = harmonics
                .iter()
                .map(|(k, value)| {
                    (drive * *value * Complex::turns((FS + *k as f64 * FS) * time)).re
                })
                .sum();
            let clock = 0.01 * (2.0 * PI * 4.0 * FS * time + 0.3).cos() + 0.002;
            let reading = 1.0 + 0.3 * within as f64 / quarter as f64;
            let tail: f64 = modes
                .iter()
                .map(|(value, _, weight, readout)| {
                    (*weight * *readout * turned(*value, exponent)).re * reading
                })
                .sum();
            columns[PATHS].push(response + clock + tail);
            times.push(time);
        }
        Waveform {
            path: "synthetic".into(),
            names: vec![],
            times,
            columns,
        }
    }

    #[test]
    fn harmonics_come_from_three_extrapolated_runs() {
        let amplitude = 0.05;
        let expected = [
            (0, polar(0.78, -0.2)),
            (-2, polar(0.031, 1.1)),
            (4, polar(0.002, -0.7)),
        ];
        let scaled: Vec<(i64, Complex)> = expected
            .iter()
            .map(|(k, value)| (*k, value.scale(amplitude)))
            .collect();
        let timing = Timing {
            start: 3.0 * PERIOD,
            period: PERIOD,
            periods: 8,
        };
        // sin(0 A f 0 0 90), sin(0 A f 0 0 -90) and sin(0 A f 0 0 0)
        let drives = [
            Complex::new(1.0, 0.0),
            Complex::new(-1.0, 0.0),
            Complex::new(0.0, -1.0),
        ];
        let transients = [
            Complex::new(0.01, 0.004),
            Complex::new(-0.006, 0.002),
            Complex::new(0.003, -0.008),
        ];
        let runs: Vec<Settled> = drives
            .iter()
            .zip(&transients)
            .map(|(drive, transient)| {
                settle(&synthetic(*drive, *transient, &scaled, &timing), &timing).unwrap()
            })
            .collect();
        assert!(runs[0].transient_left() > 1e-4);
        let indices: Vec<i64> = expected.iter().map(|(k, _)| *k).collect();
        let found = transfer([&runs[0], &runs[1], &runs[2]], FS, FS, amplitude, &indices).unwrap();
        for ((k, value), (_, wanted)) in found.iter().zip(&expected) {
            assert!(
                (*value - *wanted).abs() < 1e-6,
                "H{k}: {value:?} against {wanted:?}"
            );
        }
        for path in 0..PATHS {
            let sampled = (Complex::new(0.8, -0.1) * forward(path)).re;
            assert!((runs[0].fit.steady[path] - sampled).abs() < 1e-9, "{path}");
        }
        let band = band(&runs[0].fit, PERIOD).unwrap();
        assert!((band.radius - 0.9).abs() < 1e-6, "{}", band.radius);
        assert!((band.angle - 0.04).abs() < 1e-6, "{}", band.angle);

        // an odd number of steps a period cannot be integrated
        let mut odd = runs[0].clone();
        odd.output.pop();
        assert!(
            transfer([&odd, &odd, &odd], FS, FS, amplitude, &[0])
                .unwrap_err()
                .contains("even")
        );
        assert!(
            transfer([&runs[0], &odd, &runs[2]], FS, FS, amplitude, &[0])
                .unwrap_err()
                .contains("sampled differently")
        );
    }

    #[test]
    fn the_file_must_cover_the_fitted_periods_on_whole_steps() {
        let timing = Timing {
            start: 3.0 * PERIOD,
            period: PERIOD,
            periods: 8,
        };
        let waveform = synthetic(
            Complex::new(1.0, 0.0),
            Complex::new(0.01, 0.0),
            &[(0, Complex::new(0.04, 0.0))],
            &timing,
        );
        let longer = Timing {
            periods: 9,
            ..timing
        };
        let error = settle(&waveform, &longer).unwrap_err();
        assert!(error.contains("does not cover"), "{error}");
        let uneven = Timing {
            period: PERIOD * (1.0 + 1e-3 / 400.0),
            ..timing
        };
        let error = settle(&waveform, &uneven).unwrap_err();
        assert!(error.contains("not a whole number"), "{error}");
        let odd = Timing {
            period: PERIOD * 402.0 / 400.0,
            ..timing
        };
        let error = settle(&waveform, &odd).unwrap_err();
        assert!(error.contains("holds 402 print steps"), "{error}");
        assert!(error.contains("not a multiple of 4"), "{error}");
    }

    /// -3 dB bandwidth of |H0| of the ideal model around fs, in units of fs.
    fn swept_bandwidth(filter: &Filter) -> f64 {
        let accuracy = Accuracy::default_for(filter);
        let magnitude = |tone: f64| {
            model::tone(filter, tone, 0..=0, &accuracy)
                .unwrap()
                .harmonics[0]
                .1
                .abs()
        };

        // peak by golden section, then each edge by bisection
        let ratio = (5f64.sqrt() - 1.0) / 2.0;
        let (mut low, mut high) = (0.99, 1.01);
        while high - low > 1e-9 {
            let one = high - ratio * (high - low);
            let two = low + ratio * (high - low);
            if magnitude(one) > magnitude(two) {
                high = two;
            } else {
                low = one;
            }
        }
        let centre = 0.5 * (low + high);
        let edge_level = magnitude(centre) / 2f64.sqrt();
        let edge = |mut inside: f64, mut outside: f64| {
            assert!(magnitude(inside) > edge_level && magnitude(outside) < edge_level);
            while (outside - inside).abs() > 1e-10 {
                let middle = 0.5 * (inside + outside);
                if magnitude(middle) > edge_level {
                    inside = middle;
                } else {
                    outside = middle;
                }
            }
            0.5 * (inside + outside)
        };
        edge(centre, centre + 0.05) - edge(centre, centre - 0.05)
    }

    #[test]
    fn bandwidth_agrees_with_a_sweep_of_the_ideal_model() {
        for (code, gamma) in [(0, 0.082133), (7, 0.034221)] {
            let filter = Filter::new(PATHS, gamma).unwrap();

            // path 0 holds from the end of its window, where the model's integration samples it
            let accuracy = Accuracy {
                periods: 10,
                ..Accuracy::default_for(&filter)
            };
            let stepped = model::integrate(&filter, 1.0, Drive::Cosine, &accuracy).sample;
            let direct = model::period_samples(&filter, 1.0, Drive::Cosine, 10)[10][0];
            assert!((stepped - direct).abs() < 1e-12, "{stepped} {direct}");

            let windows = model::window_samples(&filter, 1.0, Drive::Cosine, 10);

            let quarters: Vec<[f64; PATHS]> = windows
                .iter()
                .map(|row| std::array::from_fn(|path| row[path]))
                .collect();
            let quarters = fit_quarters(&quarters).unwrap();
            let band = band(&quarters, PERIOD).unwrap();
            assert!(
                (band.radius - (-gamma).exp()).abs() < 1e-9,
                "{}",
                band.radius
            );

            let swept = swept_bandwidth(&filter) * FS;
            let difference = band.bandwidth / swept - 1.0;
            println!(
                "code {code}, gamma {gamma}: fit bw {:.6} MHz (quarter rank {}, radius {:.8}), swept -3 dB bw {:.6} MHz, difference {:+.4} %",
                band.bandwidth / 1e6,
                quarters.rank(),
                band.radius,
                swept / 1e6,
                100.0 * difference
            );
            assert!(difference.abs() < 0.005, "code {code}: {difference}");

            // the steady samples are those of the settled model
            let settled =
                model::period_samples(&filter, 1.0, Drive::Cosine, filter.settling_periods());
            let last = settled.last().unwrap();
            for path in 0..PATHS {
                assert!((quarters.steady[path] - last[path]).abs() < 1e-6, "{path}");
            }
        }
    }
}
