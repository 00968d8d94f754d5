//! Two-node model of the closed loop

use std::f64::consts::PI;

use super::{non_negative, positive, Error};

/// Differential half circuit: the gate node and the output node.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TwoNode {
    /// pair transconductance, S
    pub gm: f64,
    /// output resistance of the open core, RL with the pair's ro, ohm
    pub r_out: f64,
    /// gate resistance to ground, ohm
    pub r_in: f64,
    /// gate to source, F
    pub cgs: f64,
    /// gate to the opposite output, F
    pub cgd: f64,
    /// output to ground besides Cgd and the load, F
    pub cout: f64,
    /// load per output, F
    pub cload: f64,
}

/// Closed-loop figures at one point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Response {
    pub h_dc: f64,
    pub f3db: f64,
    pub gbw: f64,
}

/// Denominator det(G + sC) = a2·s² + a1·s + a0.
struct Poles {
    a0: f64,
    a1: f64,
    a2: f64,
}

impl TwoNode {
    pub fn check(&self) -> Result<(), Error> {
        positive("gm", self.gm)?;
        positive("R_out", self.r_out)?;
        positive("R_in", self.r_in)?;
        non_negative("Cgs", self.cgs)?;
        non_negative("Cgd", self.cgd)?;
        non_negative("Cout", self.cout)?;
        positive("load capacitance", self.cload)?;
        Ok(())
    }

    fn poles(&self, r1: f64, r2: f64) -> Poles {
        let (g1, g2, gl, gi) = (1.0 / r1, 1.0 / r2, 1.0 / self.r_out, 1.0 / self.r_in);
        let cx = self.cgs + self.cgd;
        let cy = self.cout + self.cload + self.cgd;
        Poles {
            a0: (g1 + g2 + gi) * (gl + g2) - g2 * (g2 + self.gm),
            a1: cx * (gl + g2) + cy * (g1 + g2 + gi) + self.cgd * (2.0 * g2 + self.gm),
            a2: cx * cy - self.cgd * self.cgd,
        }
    }

    /// Differential gain (OUTP − OUTN)/(INP − INN) at f, as (real, imaginary).
    pub fn gain(&self, r1: f64, r2: f64, f: f64) -> (f64, f64) {
        let p = self.poles(r1, r2);
        let w = 2.0 * PI * f;
        let g1 = 1.0 / r1;
        let (nr, ni) = (g1 * (1.0 / r2 + self.gm), -g1 * w * self.cgd);
        let (dr, di) = (p.a0 - p.a2 * w * w, p.a1 * w);
        let d = dr * dr + di * di;
        ((nr * dr + ni * di) / d, (ni * dr - nr * di) / d)
    }

    /// Return ratio at DC with rs in series with R1.
    pub fn loop_gain(&self, r1: f64, r2: f64, rs: f64) -> f64 {
        let r1_in = super::parallel(r1 + rs, self.r_in);
        self.gm * self.r_out * r1_in / (self.r_out + r1_in + r2)
    }

    /// DC gain, −3 dB frequency and their product; refused when a pole is not in the left half plane.
    pub fn response(&self, r1: f64, r2: f64) -> Result<Response, Error> {
        let p = self.poles(r1, r2);
        if p.a0.is_nan() || p.a0 <= 0.0 {
            return Err(Error::new(format!("the loop is unstable (T >= 1) with R1 = {r1:.1} ohm, R2 = {r2:.1} ohm")));
        }
        let num = 1.0 / r2 + self.gm;
        let h_dc = num / (r1 * p.a0);

        // solve |H|² = H_DC²/2 for u = ω², one positive root
        let power = num * num;
        let qa = power * p.a2 * p.a2;
        let qb = power * p.a1 * p.a1 - 2.0 * power * p.a0 * p.a2 - 2.0 * p.a0 * p.a0 * self.cgd * self.cgd;
        let qc = power * p.a0 * p.a0;
        let root = (qb * qb + 4.0 * qa * qc).sqrt();
        let u = if qb >= 0.0 { 2.0 * qc / (qb + root) } else { (root - qb) / (2.0 * qa) };
        if !(u.is_finite() && u > 0.0) {
            return Err(Error::new(format!("no -3 dB frequency with R1 = {r1:.1} ohm, R2 = {r2:.1} ohm")));
        }
        let f3db = u.sqrt() / (2.0 * PI);
        Ok(Response { h_dc, f3db, gbw: h_dc * f3db })
    }
}
