//! Cascoded current mirror, interdigitated with end dummies, in its guard ring

use serde::Deserialize;

use crate::Error;
use crate::kit::Kit;
use super::Built;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorCascode {
    pub name: String,
}

pub fn build(_kit: &Kit, desc: &MirrorCascode) -> Result<Built, Error> {
    Err(Error::new(format!("{}: mirror_cascode is not written yet", desc.name)))
}
