//! Sensitivity search

use rand_chacha::ChaCha8Rng;
use rand_chacha::rand_core::{RngCore, SeedableRng};

use super::amplifier::Amplifier;
use super::{positive, Error};

/// Settings of the genetic search of section 3.2.1.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Search {
    pub population: usize,
    pub generations: usize,
    pub crossover: f64,
    pub mutation: f64,
    /// fixed bias b of the fitness (3.87)
    pub bias: f64,
    /// resistor spread s; R2 is held in [R2min/(1 − s), R2max/(1 + s)]
    pub spread: f64,
    pub seed: u64,
    /// R1 limits, ohm
    pub r1_range: (f64, f64),
    /// R2 limits before the window is applied, ohm
    pub r2_range: (f64, f64),
}

/// Best member of the last generation.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pick {
    pub r1: f64,
    pub r2: f64,
    pub h_dc: f64,
    pub fitness: f64,
    /// log10 of the magnitude of each sensitivity, (3.82) to (3.86)
    pub log_sensitivities: [f64; 5],
}

impl Default for Search {
    fn default() -> Search {
        Search {
            population: 200,
            generations: 1000,
            crossover: 0.7,
            mutation: 0.1,
            bias: 500.0,
            spread: 0.2,
            seed: 1,
            r1_range: (1.0, 1e3),
            r2_range: (1.0, 1e3),
        }
    }
}

/// Uniform draw in [0, 1).
fn uniform(rng: &mut ChaCha8Rng) -> f64 {
    (rng.next_u64() >> 11) as f64 / (1u64 << 53) as f64
}

/// log10 of each sensitivity's magnitude.
pub fn log_sensitivities(amp: &Amplifier, r1: f64, r2: f64) -> [f64; 5] {
    amp.sensitivities(r1, r2).map(|s| s.abs().log10())
}

/// Fitness w of (3.87); zero without gain enhancement or where it is not a number.
pub fn fitness(amp: &Amplifier, r1: f64, r2: f64, bias: f64) -> f64 {
    let ratio = amp.h_dc(r1, r2) / amp.a_dc;
    if ratio.is_nan() || ratio <= 1.0 {
        return 0.0;
    }
    let score = ratio / (log_sensitivities(amp, r1, r2).iter().sum::<f64>() + bias);
    if score.is_finite() && score > 0.0 { score } else { 0.0 }
}

/// R2 window with spread, [R2min/(1 − s), R2max/(1 + s)].
pub fn window(amp: &Amplifier, r1: f64, spread: f64) -> (f64, f64) {
    (amp.r2_min(r1) / (1.0 - spread), amp.r2_max(r1) / (1.0 + spread))
}

/// Roulette pick, weighted by score.
fn pick(scores: &[f64], total: f64, rng: &mut ChaCha8Rng) -> usize {
    if total.is_nan() || total <= 0.0 {
        return (uniform(rng) * scores.len() as f64) as usize % scores.len();
    }
    let mut left = total * uniform(rng);
    for (i, score) in scores.iter().enumerate() {
        left -= score;
        if left < 0.0 {
            return i;
        }
    }
    scores.len() - 1
}

impl Search {
    pub fn check(&self) -> Result<(), Error> {
        if self.population < 2 || !self.population.is_multiple_of(2) {
            return Err(Error::new(format!("the population must be even and at least 2, not {}", self.population)));
        }
        if self.generations < 1 {
            return Err(Error::new("the search needs at least one generation".to_string()));
        }
        if !(self.spread >= 0.0 && self.spread < 1.0) {
            return Err(Error::new(format!("the resistor spread must lie in [0, 1), not {}", self.spread)));
        }
        positive("R1 lower limit", self.r1_range.0)?;
        positive("R2 lower limit", self.r2_range.0)?;
        if self.r1_range.1 < self.r1_range.0 || self.r2_range.1 < self.r2_range.0 {
            return Err(Error::new("a search limit is under its lower limit".to_string()));
        }
        Ok(())
    }

    /// Hold a member inside its limits, then R2 inside the window.
    fn clamp(&self, amp: &Amplifier, member: &mut [f64; 2]) {
        member[0] = member[0].clamp(self.r1_range.0, self.r1_range.1);
        member[1] = member[1].clamp(self.r2_range.0, self.r2_range.1);
        let (low, high) = window(amp, member[0], self.spread);
        if member[1] < low {
            member[1] = low;
        }
        if member[1] > high {
            member[1] = high;
        }
    }

    /// Run the search on a fixed amplifier, with R1 and R2 as the free genes.
    pub fn run(&self, amp: &Amplifier) -> Result<Pick, Error> {
        self.check()?;
        let mut rng = ChaCha8Rng::seed_from_u64(self.seed);

        // seed uniform in the limits
        let mut next: Vec<[f64; 2]> = (0..self.population)
            .map(|_| {
                let r1 = self.r1_range.0 + (self.r1_range.1 - self.r1_range.0) * uniform(&mut rng);
                let r2 = self.r2_range.0 + (self.r2_range.1 - self.r2_range.0) * uniform(&mut rng);
                [r1, r2]
            })
            .collect();
        let mut population = next.clone();
        let mut scores = vec![0.0; self.population];

        for generation in 0..self.generations {
            population.clone_from(&next);
            for (member, score) in population.iter_mut().zip(scores.iter_mut()) {
                self.clamp(amp, member);
                *score = fitness(amp, member[0], member[1], self.bias);
            }
            if generation + 1 == self.generations {
                break;
            }
            let total: f64 = scores.iter().sum();

            // breed the next generation in pairs
            for n in 0..self.population / 2 {
                let (i, j) = (pick(&scores, total, &mut rng), pick(&scores, total, &mut rng));
                let mut first = population[i];
                let mut second = population[j];

                // cross at one of the five gene boundaries; A_DC, R_in and R_out are fixed
                if uniform(&mut rng) < self.crossover {
                    let point = 1 + (uniform(&mut rng) * 5.0) as usize;
                    for gene in 0..2 {
                        if gene + 3 >= point {
                            first[gene] = population[j][gene];
                            second[gene] = population[i][gene];
                        }
                    }
                }

                // mutate a gene to 50 to 200 % of its value
                for gene in 0..2 {
                    if uniform(&mut rng) < self.mutation {
                        first[gene] *= 0.5 + 1.5 * uniform(&mut rng);
                    }
                    if uniform(&mut rng) < self.mutation {
                        second[gene] *= 0.5 + 1.5 * uniform(&mut rng);
                    }
                }
                next[2 * n] = first;
                next[2 * n + 1] = second;
            }
        }

        let best = (0..self.population)
            .max_by(|&x, &y| scores[x].total_cmp(&scores[y]).then(y.cmp(&x)))
            .expect("a population of at least two");
        if scores[best] <= 0.0 {
            return Err(Error::new(format!(
                "the search found no member with gain enhancement for A_DC = {}, R_in = {} ohm, R_out = {} ohm",
                amp.a_dc, amp.r_in, amp.r_out
            )));
        }
        let [r1, r2] = population[best];
        Ok(Pick {
            r1,
            r2,
            h_dc: amp.h_dc(r1, r2),
            fitness: scores[best],
            log_sensitivities: log_sensitivities(amp, r1, r2),
        })
    }
}
