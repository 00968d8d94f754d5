//! tuspa command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use clap::{Parser, Subcommand};

use tuspa::emit;
use tuspa::kit;
use tuspa::prim::Description;
use tuspa::Error;

#[derive(Parser)]
#[command(name = "tuspa", about = "Array compiler for matched analog structures")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Build GDS, SPICE and LEF views from primitive descriptions.
    Build {
        /// Process kit.
        #[arg(long)]
        kit: String,
        /// Output folder.
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Description files (default: prim/KIT/*.toml).
        files: Vec<PathBuf>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { kit, out, files } => build(&kit, &out, files),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("tuspa: error: {e}");
            ExitCode::FAILURE
        }
    }
}

/// Description files of a kit, in name order.
fn default_files(kit: &str) -> Result<Vec<PathBuf>, Error> {
    let dir = Path::new("prim").join(kit);
    let entries = std::fs::read_dir(&dir).map_err(|e| Error::new(format!("cannot read {}: {e}", dir.display())))?;
    let mut files: Vec<PathBuf> = entries
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    files.sort();
    if files.is_empty() {
        return Err(Error::new(format!("no descriptions in {}", dir.display())));
    }
    Ok(files)
}

fn build(kit_name: &str, out: &Path, files: Vec<PathBuf>) -> Result<(), Error> {
    let start = Instant::now();
    let kit = kit::lookup(kit_name)?;
    let files = if files.is_empty() { default_files(kit_name)? } else { files };

    // build every cell before writing any file
    let mut views = emit::Views::new();
    let mut names: Vec<String> = Vec::new();
    for file in &files {
        let origin = file.display().to_string();
        let text = std::fs::read_to_string(file).map_err(|e| Error::new(format!("cannot read {origin}: {e}")))?;
        let desc = Description::parse(&text, &origin)?;
        let name = desc.name().to_string();
        if names.contains(&name) {
            return Err(Error::new(format!("{origin}: cell {name} is described twice")));
        }
        let mut built = desc.build(kit).map_err(|e| Error::new(format!("{origin}: {e}")))?;
        emit::normalise(&mut built.layout);
        let made_by = format!("tuspa build --kit {kit_name} from {origin}");
        let views_dir = Path::new("views").join(kit_name);
        let gds_dir = Path::new("gds").join(kit_name);
        views.push((gds_dir.join(format!("{name}.gds")), emit::gds_bytes(kit, &built.layout)?));
        views.push((views_dir.join(format!("{name}.spice")), built.netlist.to_spice(&made_by).into_bytes()));
        let lef = emit::lef_text(kit, &built.layout, &built.netlist.ports, &made_by)?;
        views.push((views_dir.join(format!("{name}.lef")), lef.into_bytes()));
        println!(
            "tuspa: {name}: {} devices, {}",
            built.netlist.instances.len(),
            emit::area_text(&built.layout)
        );
        names.push(name);
    }

    emit::write_views(out, &views)?;
    println!(
        "tuspa: wrote {} files for {} cells under {} in {:.3} s",
        views.len(),
        names.len(),
        out.display(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}
