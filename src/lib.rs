//! TUSPA array compiler

pub mod block;
pub mod corners;
pub mod design;
pub mod device;
pub mod emit;
pub mod geom;
pub mod kit;
pub mod netlist;
pub mod prim;
pub mod tiler;

use std::fmt;

/// A refusal with a message for the user.
#[derive(Clone, Debug, PartialEq)]
pub struct Error {
    pub message: String,
}

impl Error {
    pub fn new(message: String) -> Error {
        Error { message }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for Error {}
