//! Interdigitated poly-resistor array with dummy strips, in its guard ring

use serde::Deserialize;

use crate::Error;
use crate::kit::Kit;
use super::Built;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResArray {
    pub name: String,
}

pub fn build(_kit: &Kit, desc: &ResArray) -> Result<Built, Error> {
    Err(Error::new(format!("{}: res_array is not written yet", desc.name)))
}
