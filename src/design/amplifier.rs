//! Voltage-amplifier model

use super::{positive, Error};

/// Open-loop amplifier with finite input and output resistance.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Amplifier {
    pub a_dc: f64,
    pub r_in: f64,
    pub r_out: f64,
}

/// Bounds on A_DC from (3.41) and (3.42), exact and approximate.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GainBound {
    pub exact: f64,
    pub approximate: f64,
}

impl Amplifier {
    pub fn new(a_dc: f64, r_in: f64, r_out: f64) -> Result<Amplifier, Error> {
        positive("R_in", r_in)?;
        positive("R_out", r_out)?;
        if !(a_dc.is_finite() && a_dc > 1.0) {
            return Err(Error::new(format!("A_DC must be above 1, not {a_dc}")));
        }
        Ok(Amplifier { a_dc, r_in, r_out })
    }

    fn g_in(&self) -> f64 {
        1.0 / self.r_in
    }

    fn g_out(&self) -> f64 {
        1.0 / self.r_out
    }

    /// Numerator Φ of (3.37).
    pub fn phi(&self, r1: f64, r2: f64) -> f64 {
        let (g1, g2) = (1.0 / r1, 1.0 / r2);
        g1 * (g2 + self.a_dc * self.g_out())
    }

    /// Denominator Ψ of (3.37).
    pub fn psi(&self, r1: f64, r2: f64) -> f64 {
        let (g1, g2, gi, go) = (1.0 / r1, 1.0 / r2, self.g_in(), self.g_out());
        (g1 + g2 + gi) * (g2 + go) - g2 * g2 - self.a_dc * g2 * go
    }

    /// Closed-loop DC gain H_DC = Φ/Ψ, (3.37).
    pub fn h_dc(&self, r1: f64, r2: f64) -> f64 {
        self.phi(r1, r2) / self.psi(r1, r2)
    }

    /// Closed-loop bandwidth over open-loop bandwidth, p1H/p1 from (3.38).
    pub fn bandwidth_ratio(&self, r1: f64, r2: f64) -> f64 {
        let psi = self.psi(r1, r2);
        psi / (psi + self.a_dc * self.g_out() / r2)
    }

    /// Least R2, the instability asymptote, (3.39).
    pub fn r2_min(&self, r1: f64) -> f64 {
        let (g1, gi, go) = (1.0 / r1, self.g_in(), self.g_out());
        -(g1 + gi + go * (1.0 - self.a_dc)) / (go * (g1 + gi))
    }

    /// Greatest R2, (3.40).
    pub fn r2_max(&self, r1: f64) -> f64 {
        let (g1, gi, go, a) = (1.0 / r1, self.g_in(), self.g_out(), self.a_dc);
        (g1 * (1.0 - a) - gi * a - go * (1.0 - a) * a) / (a * gi * go)
    }

    /// Least A_DC that keeps the asymptote positive, (3.41).
    pub fn a_dc_min(&self, r1: f64) -> GainBound {
        let (g1, gi, go) = (1.0 / r1, self.g_in(), self.g_out());
        GainBound { exact: 1.0 + (g1 + gi) / go, approximate: 1.0 + self.r_out / r1 }
    }

    /// Greatest A_DC without a right-half-plane pole, (3.42).
    pub fn a_dc_max(&self, r1: f64, r2: f64) -> GainBound {
        GainBound {
            exact: 1.0 + (r2 + self.r_out) * (1.0 / r1 + self.g_in()),
            approximate: (r2 + self.r_out) / r1,
        }
    }

    /// Least R2 from (3.42) solved for R2, exact and approximate.
    pub fn r2_min_from_gain(&self, r1: f64) -> GainBound {
        GainBound {
            exact: (self.a_dc - 1.0) / (1.0 / r1 + self.g_in()) - self.r_out,
            approximate: self.a_dc * r1 - self.r_out,
        }
    }

    /// Input impedance at DC, (3.43).
    pub fn z_in(&self, r1: f64, r2: f64) -> f64 {
        let (g1, g2, go) = (1.0 / r1, 1.0 / r2, self.g_out());
        1.0 / (g1 * (1.0 - g1 * (g2 + go) / self.psi(r1, r2)))
    }

    /// Output impedance at DC, (3.44).
    pub fn z_out(&self, r1: f64, r2: f64) -> f64 {
        (1.0 / r1 + 1.0 / r2 + self.g_in()) / self.psi(r1, r2)
    }

    /// Forward gain A_f at DC, (3.35).
    pub fn forward_gain(&self, r1: f64, r2: f64) -> f64 {
        let (g1, g2, gi, go) = (1.0 / r1, 1.0 / r2, self.g_in(), self.g_out());
        g1 / (g1 + g2 + gi) * (g2 + self.a_dc * go) / (g2 + go)
    }

    /// Input-referred offset over the core's own offset, (3.46).
    pub fn offset_factor(&self, r1: f64, r2: f64) -> f64 {
        let (g2, go) = (1.0 / r2, self.g_out());
        let beta = r1 / r2;
        (1.0 + beta) - g2 / (self.forward_gain(r1, r2) * (g2 + go))
    }

    /// Gain-bandwidth product over the open loop's, (3.53).
    pub fn gbp_ratio(&self, r1: f64, r2: f64) -> f64 {
        let psi = self.psi(r1, r2);
        self.phi(r1, r2) / (self.a_dc * (psi + self.a_dc * self.g_out() / r2))
    }

    /// Partial derivatives of H_DC by A_DC, R_in, R_out, R1 and R2, (3.82) to (3.86).
    pub fn sensitivities(&self, r1: f64, r2: f64) -> [f64; 5] {
        let (g1, g2, gi, go, a) = (1.0 / r1, 1.0 / r2, self.g_in(), self.g_out(), self.a_dc);
        let psi = self.psi(r1, r2);
        let h = self.phi(r1, r2) / psi;
        [
            go * (g1 + h * g2) / psi,
            gi * gi * (g2 + go) * h / psi,
            -go * go * (g1 * a - h * (g1 + gi + g2 * (1.0 - a))) / psi,
            -g1 * g1 * (g2 + a * go - h * (g2 + go)) / psi,
            -g2 * g2 * (g1 - h * (g1 + gi + go * (1.0 - a))) / psi,
        ]
    }

    /// Refuse an R2 outside the range of (3.39) and (3.40).
    pub fn check(&self, r1: f64, r2: f64) -> Result<(), Error> {
        positive("R1", r1)?;
        positive("R2", r2)?;
        let (low, high) = (self.r2_min(r1), self.r2_max(r1));
        if r2 <= low {
            return Err(Error::new(format!(
                "R2 = {r2} ohm is at or under the asymptote {low:.3} ohm of (3.39), so the loop is unstable"
            )));
        }
        if r2 >= high {
            return Err(Error::new(format!(
                "R2 = {r2} ohm is at or over the greatest R2 {high:.4e} ohm of (3.40), so the gain is not enhanced"
            )));
        }
        Ok(())
    }
}
