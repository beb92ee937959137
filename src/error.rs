// -----------------------------------------------------------------------------
// error.rs : errors of every stage, with file and cause
// -----------------------------------------------------------------------------

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub enum Error {
    Io { path: PathBuf, cause: std::io::Error },
    Case { path: PathBuf, message: String },
    Mesh(String),
    Solve(String),
    Parse { path: PathBuf, line: usize, message: String },
    Bench(String),
    Tech(String),
    Fit(String),
    Spice(String),
    Ladder(String),
    Spef(String),
    Sta(String),
    Yosys(String),
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn io(path: &Path, cause: std::io::Error) -> Self {
        Error::Io { path: path.to_path_buf(), cause }
    }

    pub fn case(path: &Path, message: impl Into<String>) -> Self {
        Error::Case { path: path.to_path_buf(), message: message.into() }
    }

    pub fn parse(path: &Path, line: usize, message: impl Into<String>) -> Self {
        Error::Parse { path: path.to_path_buf(), line, message: message.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, out: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Io { path, cause } => write!(out, "{}: {}", path.display(), cause),
            Error::Case { path, message } => write!(out, "case {}: {}", path.display(), message),
            Error::Mesh(message) => write!(out, "mesh: {message}"),
            Error::Solve(message) => write!(out, "solve: {message}"),
            Error::Parse { path, line, message } => {
                write!(out, "{}:{}: {}", path.display(), line, message)
            }
            Error::Bench(message) => write!(out, "bench: {message}"),
            Error::Tech(message) => write!(out, "technology: {message}"),
            Error::Fit(message) => write!(out, "fit: {message}"),
            Error::Spice(message) => write!(out, "spice: {message}"),
            Error::Ladder(message) => write!(out, "ladder: {message}"),
            Error::Spef(message) => write!(out, "spef: {message}"),
            Error::Sta(message) => write!(out, "opensta: {message}"),
            Error::Yosys(message) => write!(out, "yosys: {message}"),
        }
    }
}

impl std::error::Error for Error {}
