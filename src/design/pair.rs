//! Differential-pair model

use super::{positive, Error};

/// Pair with its load: gm and the load RL, taken in parallel with the pair's output resistance.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pair {
    pub gm: f64,
    pub rl: f64,
}

impl Pair {
    pub fn new(gm: f64, rl: f64) -> Result<Pair, Error> {
        positive("gm", gm)?;
        positive("RL", rl)?;
        Ok(Pair { gm, rl })
    }

    /// Open-core gain a = gm·RL.
    pub fn a(&self) -> f64 {
        self.gm * self.rl
    }

    /// Closed-loop forward gain A_DCf, (3.55).
    pub fn forward_gain(&self, r1: f64, r2: f64) -> f64 {
        r2 / (r2 + self.rl) * r2 / (r1 + r2) * (self.a() + self.rl / r2)
    }

    /// Closed-loop DC gain, (3.54).
    pub fn h_dc(&self, r1: f64, r2: f64) -> f64 {
        let forward = self.forward_gain(r1, r2);
        forward / (1.0 - forward * r1 / r2)
    }

    /// Least R1, (3.57).
    pub fn r1_min(&self) -> f64 {
        1.0 / self.gm
    }

    /// Instability asymptote, least R2 from (3.58).
    pub fn r2_asymptote(&self, r1: f64) -> f64 {
        r1 * (self.a() - 1.0) - self.rl
    }

    /// Input-referred offset over the pair's own offset, (3.67).
    pub fn offset_factor(&self, r1: f64, r2: f64) -> f64 {
        self.a() * (1.0 + r1 / r2) / (self.a() + self.rl / r2)
    }

    /// Gain-bandwidth product over the open loop's, (3.81).
    pub fn gbp_ratio(&self, r1: f64, r2: f64) -> f64 {
        r2 / (r1 + r2) * (1.0 + 1.0 / (self.gm * r2))
    }

    /// Return ratio at the pair's gates with a source resistance rs in series with R1.
    pub fn loop_gain(&self, r1: f64, r2: f64, rs: f64) -> f64 {
        self.a() * (r1 + rs) / (self.rl + r1 + rs + r2)
    }

    /// Share of the output node's resistance that RL holds, ρ = RL/(RL + R1 + R2).
    pub fn rho(&self, r1: f64, r2: f64) -> f64 {
        self.rl / (self.rl + r1 + r2)
    }

    /// Gain enhancement H/A = (1 − T/a − ρ(1 − 1/a))/(1 − T).
    pub fn gain_ratio(&self, r1: f64, r2: f64) -> f64 {
        let (a, t, rho) = (self.a(), self.loop_gain(r1, r2, 0.0), self.rho(r1, r2));
        (1.0 - t / a - rho * (1.0 - 1.0 / a)) / (1.0 - t)
    }

    /// Least T for a gain ratio k at this a and ρ.
    pub fn loop_gain_for_ratio(&self, ratio: f64, rho: f64) -> f64 {
        let a = self.a();
        (ratio - 1.0 + rho * (1.0 - 1.0 / a)) / (ratio - 1.0 / a)
    }

    /// Refuse an R1 or R2 outside (3.57) and (3.58).
    pub fn check(&self, r1: f64, r2: f64) -> Result<(), Error> {
        positive("R1", r1)?;
        positive("R2", r2)?;
        if r1 <= self.r1_min() {
            return Err(Error::new(format!(
                "R1 = {r1} ohm is at or under 1/gm = {:.3} ohm of (3.57)",
                self.r1_min()
            )));
        }
        let asymptote = self.r2_asymptote(r1);
        if r2 <= asymptote {
            return Err(Error::new(format!(
                "R2 = {r2} ohm is at or under the asymptote {asymptote:.3} ohm of (3.58), so T >= 1"
            )));
        }
        Ok(())
    }
}
