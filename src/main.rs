//! tuspa command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use clap::{Args, Parser, Subcommand};

use tuspa::block;
use tuspa::corners;
use tuspa::design::{self, amplifier::Amplifier, chooser, pair::Pair, search::Search, strips::Strips};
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
    /// Build GDS, SPICE and LEF views of primitives, and SPICE views of blocks.
    Build {
        /// Process kit.
        #[arg(long)]
        kit: String,
        /// Output folder.
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Description files (default: prim/KIT/*.toml and block/KIT/*.toml).
        files: Vec<PathBuf>,
    },
    /// Choose R1 and R2 by the thesis's method and the specification.
    Design(Box<DesignArgs>),
    /// Write the thesis's corner grid and the crossings, less the CI corners.
    Grid {
        /// Process kit.
        #[arg(long)]
        kit: String,
        /// Output (default: signoff/corners_KIT_full.toml).
        #[arg(long)]
        out: Option<PathBuf>,
        /// Locked limits with the CI corners (default: signoff/pfbamp_KIT.limits.toml).
        #[arg(long)]
        limits: Option<PathBuf>,
        /// The project's added CI corners (default: signoff/corners_KIT_ci.toml).
        #[arg(long)]
        ci: Option<PathBuf>,
    },
}

#[derive(Args)]
#[command(args_conflicts_with_subcommands = true)]
struct DesignArgs {
    #[command(subcommand)]
    model: Option<Model>,
    /// Process kit.
    #[arg(long)]
    kit: Option<String>,
    /// Characterised core (default: design/KIT/core.csv).
    #[arg(long)]
    core: Option<PathBuf>,
    /// Limits of the specification (default: signoff/pfbamp_KIT.limits.toml).
    #[arg(long)]
    limits: Option<PathBuf>,
    /// Output (default: design/KIT/feedback.toml).
    #[arg(long)]
    out: Option<PathBuf>,
    /// Nominal unit strip, ohm (default: r_unit_ohm of the row named tt).
    #[arg(long)]
    unit: Option<f64>,
    /// Judge this R1 in strips (12, 13 or 12.25) instead of choosing one.
    #[arg(long, requires = "r2_strips")]
    r1_strips: Option<f64>,
    /// Judge this R2 in strips instead of choosing one.
    #[arg(long, requires = "r1_strips")]
    r2_strips: Option<f64>,
    /// Margin under the loop-gain row.
    #[arg(long, default_value_t = 0.01)]
    t_margin: f64,
    /// Margin over the gain-enhancement row, dB.
    #[arg(long, default_value_t = 0.25)]
    gain_margin_db: f64,
    /// Margin over the GBW row, as a fraction.
    #[arg(long, default_value_t = 0.05)]
    gbw_margin: f64,
    /// Load per output, fF.
    #[arg(long, default_value_t = 50.0)]
    cload_ff: f64,
    /// Greatest driver resistance per side, ohm.
    #[arg(long, default_value_t = 0.0)]
    rs_max: f64,
    /// k of the samples' k·σ(T) in the T budget; 0 leaves the worst sample alone.
    #[arg(long, default_value_t = 0.0, allow_negative_numbers = true)]
    sample_sigmas: f64,
    /// T after extraction less T on the schematic, at tt (either sign).
    #[arg(long, default_value_t = 0.005, allow_negative_numbers = true)]
    extraction_shift: f64,
    /// Most strips for R1 and for R2.
    #[arg(long, default_value_t = 64)]
    max_strips: u32,
    /// Most strips in parallel in a group of the choice: 1 (whole even counts only), 2, 4 or 8.
    #[arg(long, default_value_t = 8)]
    finest: u64,
    #[command(flatten)]
    search: SearchArgs,
}

#[derive(Args, Clone, Copy)]
struct SearchArgs {
    /// Resistor spread of the search window.
    #[arg(long, default_value_t = 0.2)]
    spread: f64,
    /// Seed of the search.
    #[arg(long, default_value_t = 1)]
    seed: u64,
    /// Generations of the search.
    #[arg(long, default_value_t = 1000)]
    generations: usize,
    /// Members of each generation.
    #[arg(long, default_value_t = 200)]
    population: usize,
}

#[derive(Subcommand)]
enum Model {
    /// Voltage-amplifier model of the thesis, section 3.1.3.
    Amplifier {
        #[arg(long)]
        a_dc: f64,
        /// Input resistance, ohm.
        #[arg(long)]
        r_in: f64,
        /// Output resistance, ohm.
        #[arg(long)]
        r_out: f64,
        /// R1, ohm.
        #[arg(long)]
        r1: f64,
        /// R2, ohm; refused outside (3.39) and (3.40).
        #[arg(long)]
        r2: Option<f64>,
        /// Run the search of section 3.2.1 with R1 and R2 free.
        #[arg(long)]
        search: bool,
        /// Greatest R1 and R2 of the search, ohm.
        #[arg(long, default_value_t = 1000.0)]
        r_max: f64,
        #[command(flatten)]
        settings: SearchArgs,
    },
    /// Differential-amplifier model of the thesis, section 3.1.4.
    Pair {
        /// Pair transconductance, mS.
        #[arg(long)]
        gm_ms: f64,
        /// Load, ohm.
        #[arg(long)]
        rl: f64,
        /// R1, ohm.
        #[arg(long)]
        r1: f64,
        /// R2, ohm; refused at or under the asymptote (3.58).
        #[arg(long)]
        r2: Option<f64>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { kit, out, files } => build(&kit, &out, files),
        Command::Design(args) => match args.model {
            Some(Model::Amplifier { a_dc, r_in, r_out, r1, r2, search, r_max, settings }) => {
                amplifier(a_dc, r_in, r_out, r1, r2, search.then_some((r_max, settings)))
            }
            Some(Model::Pair { gm_ms, rl, r1, r2 }) => pair(gm_ms, rl, r1, r2),
            None => choose(&args),
        },
        Command::Grid { kit, out, limits, ci } => grid(&kit, out, limits, ci),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("tuspa: error: {e}");
            ExitCode::FAILURE
        }
    }
}

/// Description files in a folder, in name order.
fn toml_files(dir: &Path) -> Result<Vec<PathBuf>, Error> {
    let entries = std::fs::read_dir(dir).map_err(|e| Error::new(format!("cannot read {}: {e}", dir.display())))?;
    let mut files: Vec<PathBuf> = entries
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    files.sort();
    Ok(files)
}

/// Primitive descriptions of a kit, then its block descriptions if it has any.
fn default_files(kit: &str) -> Result<Vec<PathBuf>, Error> {
    let dir = Path::new("prim").join(kit);
    let mut files = toml_files(&dir)?;
    if files.is_empty() {
        return Err(Error::new(format!("no descriptions in {}", dir.display())));
    }
    let blocks = Path::new("block").join(kit);
    if blocks.is_dir() {
        files.extend(toml_files(&blocks)?);
    }
    Ok(files)
}

fn build(kit_name: &str, out: &Path, files: Vec<PathBuf>) -> Result<(), Error> {
    let start = Instant::now();
    let kit = kit::lookup(kit_name)?;
    let files = if files.is_empty() { default_files(kit_name)? } else { files };
    let made_by = |origin: &str| format!("tuspa build --kit {kit_name} from {origin}");
    let views_dir = Path::new("views").join(kit_name);
    let gds_dir = Path::new("gds").join(kit_name);

    // build every primitive and read every block before writing any file
    let mut views = emit::Views::new();
    let mut cells = block::Cells::new();
    let mut blocks = Vec::new();
    let mut count = 0;
    for file in &files {
        let origin = file.display().to_string();
        let text = std::fs::read_to_string(file).map_err(|e| Error::new(format!("cannot read {origin}: {e}")))?;
        if block::is_block(&text, &origin)? {
            blocks.push(block::Block::parse(&text, &origin)?);
            continue;
        }
        let desc = Description::parse(&text, &origin)?;
        let name = desc.name().to_string();
        let mut built = desc.build(kit).map_err(|e| Error::new(format!("{origin}: {e}")))?;
        cells.add_prim(&built.netlist, &origin)?;
        emit::normalise(&mut built.layout);
        views.push((gds_dir.join(format!("{name}.gds")), emit::gds_bytes(kit, &built.layout)?));
        views.push((views_dir.join(format!("{name}.spice")), built.netlist.to_spice(&made_by(&origin)).into_bytes()));
        let lef = emit::lef_text(kit, &built.layout, &built.netlist.ports, &made_by(&origin))?;
        views.push((views_dir.join(format!("{name}.lef")), lef.into_bytes()));
        println!(
            "tuspa: {name}: {} devices, {}",
            built.netlist.instances.len(),
            emit::area_text(&built.layout)
        );
        count += 1;
    }

    // resolve the blocks against every cell read
    for built in block::build(kit, &mut cells, &blocks)? {
        views.push((views_dir.join(format!("{}.spice", built.name)), built.to_spice(&made_by(&built.origin)).into_bytes()));
        match &built.layout {
            Some(layout) => {
                let mut layout = layout.clone();
                emit::normalise(&mut layout);
                views.push((gds_dir.join(format!("{}.gds", built.name)), emit::gds_bytes(kit, &layout)?));
                let lef = emit::lef_text(kit, &layout, &built.netlist.ports, &made_by(&built.origin))?;
                views.push((views_dir.join(format!("{}.lef", built.name)), lef.into_bytes()));
                println!("tuspa: {}: {} devices (block), {}", built.name, built.devices, emit::area_text(&layout));
            }
            None => println!("tuspa: {}: {} devices (block, no layout yet)", built.name, built.devices),
        }
        count += 1;
    }

    emit::write_views(out, &views)?;
    println!(
        "tuspa: wrote {} files for {count} cells under {} in {:.3} s",
        views.len(),
        out.display(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}

fn search_settings(args: SearchArgs, range: (f64, f64)) -> Search {
    Search {
        population: args.population,
        generations: args.generations,
        spread: args.spread,
        seed: args.seed,
        r1_range: range,
        r2_range: range,
        ..Search::default()
    }
}

/// Print the voltage-amplifier model at one R1, and at R2 or the search's pick.
fn amplifier(a_dc: f64, r_in: f64, r_out: f64, r1: f64, r2: Option<f64>, search: Option<(f64, SearchArgs)>) -> Result<(), Error> {
    let amp = Amplifier::new(a_dc, r_in, r_out)?;
    design::positive("R1", r1)?;
    println!("design: A_DC = {a_dc}, R_in = {r_in} ohm, R_out = {r_out} ohm, R1 = {r1} ohm");
    let least = amp.a_dc_min(r1);
    println!("design: (3.41) A_DC > {:.4} exact, {:.4} approximate", least.exact, least.approximate);
    println!("design: (3.39) asymptote R2 > {:.4} ohm", amp.r2_min(r1));
    let from_gain = amp.r2_min_from_gain(r1);
    println!("design: (3.42) R2 > {:.4} ohm exact, {:.4} ohm approximate", from_gain.exact, from_gain.approximate);
    println!("design: (3.40) R2 < {:.6e} ohm", amp.r2_max(r1));

    // evaluate a given R2
    if let Some(r2) = r2 {
        amp.check(r1, r2)?;
        println!("design: at R2 = {r2} ohm");
        println!("design:   Phi = {:.6e}, Psi = {:.6e}", amp.phi(r1, r2), amp.psi(r1, r2));
        println!("design:   (3.37) H_DC = {:.4}", amp.h_dc(r1, r2));
        println!("design:   (3.38) p1H/p1 = {:.6}", amp.bandwidth_ratio(r1, r2));
        println!("design:   (3.42) A_DC < {:.4} exact, {:.4} approximate", amp.a_dc_max(r1, r2).exact, amp.a_dc_max(r1, r2).approximate);
        println!("design:   (3.43) Z_in = {:.4} ohm", amp.z_in(r1, r2));
        println!("design:   (3.44) Z_out = {:.4} ohm", amp.z_out(r1, r2));
        println!("design:   (3.46) offset factor = {:.4}", amp.offset_factor(r1, r2));
        println!("design:   (3.53) GBP_r = {:.6}", amp.gbp_ratio(r1, r2));
        let s = design::search::log_sensitivities(&amp, r1, r2);
        println!("design:   (3.82)-(3.86) log10 |dH/dx| = {:.3} {:.3} {:.3} {:.3} {:.3}", s[0], s[1], s[2], s[3], s[4]);
    }

    // run the search
    if let Some((r_max, args)) = search {
        let settings = search_settings(args, (1.0, r_max));
        println!(
            "design: search of {} members over {} generations, seed {}, spread {}",
            settings.population, settings.generations, settings.seed, settings.spread
        );
        let pick = settings.run(&amp)?;
        let (low, _) = design::search::window(&amp, pick.r1, settings.spread);
        let s = pick.log_sensitivities;
        println!(
            "design: search picks R1 = {:.2} ohm, R2 = {:.2} ohm (R2min/(1 - s) = {low:.2} ohm), H_DC = {:.4}, fitness {:.6}",
            pick.r1, pick.r2, pick.h_dc, pick.fitness
        );
        println!("design:   log10 |dH/dx| = {:.3} {:.3} {:.3} {:.3} {:.3}", s[0], s[1], s[2], s[3], s[4]);
    }
    Ok(())
}

/// Print the differential model at one R1, and at R2.
fn pair(gm_ms: f64, rl: f64, r1: f64, r2: Option<f64>) -> Result<(), Error> {
    let pair = Pair::new(gm_ms * 1e-3, rl)?;
    design::positive("R1", r1)?;
    println!("design: gm = {gm_ms} mS, RL = {rl} ohm, a = gm·RL = {:.4}, R1 = {r1} ohm", pair.a());
    println!("design: (3.57) R1 > {:.4} ohm", pair.r1_min());
    println!("design: (3.58) asymptote R2 > {:.4} ohm", pair.r2_asymptote(r1));
    if let Some(r2) = r2 {
        pair.check(r1, r2)?;
        println!("design: at R2 = {r2} ohm");
        println!("design:   (3.55) A_DCf = {:.4}", pair.forward_gain(r1, r2));
        println!("design:   (3.54) H_DC = {:.4}", pair.h_dc(r1, r2));
        println!("design:   T = {:.4}, rho = {:.4}, H/A = {:.4}", pair.loop_gain(r1, r2, 0.0), pair.rho(r1, r2), pair.gain_ratio(r1, r2));
        println!("design:   (3.67) offset factor = {:.4}", pair.offset_factor(r1, r2));
        println!("design:   (3.81) GBP_r = {:.4}", pair.gbp_ratio(r1, r2));
    }
    Ok(())
}

/// Choose R1 and R2 for every row of core.csv, or judge a given choice.
fn choose(args: &DesignArgs) -> Result<(), Error> {
    let kit = args.kit.as_deref().ok_or_else(|| Error::new("give --kit, or a model: amplifier or pair".to_string()))?;
    chooser::check_kit(kit)?;
    let core = args.core.clone().unwrap_or_else(|| Path::new("design").join(kit).join("core.csv"));
    let limits_path = args.limits.clone().unwrap_or_else(|| Path::new("signoff").join(format!("pfbamp_{kit}.limits.toml")));
    let out = args.out.clone().unwrap_or_else(|| Path::new("design").join(kit).join("feedback.toml"));
    let settings = chooser::Settings {
        t_margin: args.t_margin,
        gain_margin_db: args.gain_margin_db,
        gbw_margin: args.gbw_margin,
        cload: args.cload_ff * 1e-15,
        rs_max: args.rs_max,
        max_strips: args.max_strips,
        finest: args.finest,
        sample_sigmas: args.sample_sigmas,
        extraction_shift: args.extraction_shift,
        search: search_settings(args.search, (1.0, 1.0)),
    };
    settings.check()?;

    // read the inputs
    let limits = chooser::Limits::read(&limits_path)?;
    let rows = design::core::read(&core)?;
    println!(
        "design: {} rows from {}; T <= {} - {}, gain >= {} + {} dB, GBW >= {} GHz + {} %",
        rows.len(),
        core.display(),
        limits.t_max,
        settings.t_margin,
        limits.gain_min_db,
        settings.gain_margin_db,
        limits.gbw_min_ghz,
        settings.gbw_margin * 100.0
    );
    let typical = rows.iter().find(|r| r.name == "tt").map(|r| r.r_unit);
    let unit = match (args.unit, typical) {
        (Some(unit), Some(strip)) if unit != strip => {
            return Err(Error::new(format!(
                "--unit {unit} differs from the strip of row tt, {strip} ohm, which is the nominal strip"
            )));
        }
        (Some(unit), _) => design::positive("unit", unit)?,
        (None, Some(strip)) => strip,
        (None, None) => {
            return Err(Error::new(format!("{}: no row named tt, so give the nominal strip with --unit", core.display())));
        }
    };

    // choose, or judge the given strips
    let judged = match (args.r1_strips, args.r2_strips) {
        (Some(r1), Some(r2)) => {
            let read = |option: &str, value: f64| {
                Strips::from_value(value).map_err(|why| Error::new(format!("--{option} {value} {why}")))
            };
            let choice = chooser::Choice { r1_strips: read("r1-strips", r1)?, r2_strips: read("r2-strips", r2)? };
            println!(
                "design: judging R1 = {} and R2 = {} strips, built of {} and {}",
                choice.r1_strips,
                choice.r2_strips,
                choice.r1_strips.split(false).used(),
                choice.r2_strips.split(false).used()
            );
            chooser::judge(&rows, choice, &settings, &limits)
        }
        _ => {
            let values = chooser::candidates(&settings);
            let finest = if settings.finest == 1 { "whole even counts".to_string() } else { format!("steps down to 1/{}", settings.finest) };
            println!(
                "design: trying {} values for R1 and for R2 ({} pairs), {finest}, each of at most {} strips of {unit:.2} ohm",
                values.len(),
                values.len() * values.len(),
                settings.max_strips
            );
            let start = Instant::now();
            let chosen = chooser::choose(&rows, &settings, &limits)?;
            println!("design: ranked the pairs in {:.2} s", start.elapsed().as_secs_f64());
            chosen
        }
    };
    let at_rs_max = |value: f64, digits: usize| {
        if settings.rs_max > 0.0 { format!(" ({value:.digits$} at Rs,max)") } else { String::new() }
    };
    for row in &judged.rows {
        println!(
            "design: row {}: a {:.3}, T {:.4}{}, H_DC {:.3}, gain {:.2} dB, GBW {:.3} GHz{}{}",
            row.name,
            row.a,
            row.t,
            at_rs_max(row.t_rs, 4),
            row.h_dc,
            row.gain_db,
            row.gbw_ghz,
            at_rs_max(row.gbw_rs_ghz, 3),
            if row.failures.is_empty() { String::new() } else { format!(", fails: {}", row.failures.join("; ")) }
        );
    }
    let t = judged.worst(|r| r.t_rs, true);
    let gain = judged.worst(|r| r.gain_db, false);
    let gbw = judged.worst(chooser::RowFigures::least_gbw_ghz, false);
    println!(
        "design: worst T {:.4} at {}, gain {:.2} dB at {}, GBW {:.3} GHz at {}",
        t.t_rs,
        t.name,
        gain.gain_db,
        gain.name,
        gbw.least_gbw_ghz(),
        gbw.name
    );
    println!("design: {}", chooser::spread_text(&judged, "tt"));

    // print the T budget term by term
    match &judged.budget {
        Ok(budget) => {
            for line in budget.lines(&settings, &limits) {
                println!("design: budget {line}");
            }
            let placed = if budget.failures.is_empty() { "inside" } else { "outside" };
            println!("design: T at tt {:.4} lies {placed} [{:.4}, {:.4}]", budget.t_tt, budget.floor, budget.ceiling);
        }
        Err(why) => println!("design: budget: {why}"),
    }

    // stop without writing when a row or the budget fails
    let failing: Vec<&chooser::RowFigures> = judged.rows.iter().filter(|r| !r.failures.is_empty()).collect();
    let budget_failures = judged.budget_failures();
    if !failing.is_empty() || !budget_failures.is_empty() {
        let mut message = format!(
            "no choice holds every row and its T budget; with R1 = {} and R2 = {} strips {} of {} rows fail, and the budget {}:",
            judged.choice.r1_strips,
            judged.choice.r2_strips,
            failing.len(),
            judged.rows.len(),
            if budget_failures.is_empty() { "holds" } else { "fails" }
        );
        for row in failing {
            message.push_str(&format!("\n  row {}: {}", row.name, row.failures.join("; ")));
        }
        if !budget_failures.is_empty() {
            message.push_str(&format!("\n  budget: {}", budget_failures.join("; ")));
        }
        return Err(clear_choice(&out, message));
    }

    // run the thesis's search at every row
    println!("design: search at every row ({} members, {} generations, seed {})", settings.search.population, settings.search.generations, settings.search.seed);
    let mut picks = Vec::new();
    for row in &rows {
        let pick = chooser::search_row(row, &settings).map_err(|e| clear_choice(&out, e.message))?;
        let t = Pair { gm: row.gm, rl: row.r_out }.loop_gain(pick.r1, pick.r2, 0.0);
        println!("design: row {}: search picks R1 = {:.1} ohm, R2 = {:.1} ohm, H_DC {:.3}, T {t:.4}", row.name, pick.r1, pick.r2, pick.h_dc);
        picks.push(pick);
    }

    // write the choice
    let made_by = format!("tuspa design --kit {kit} (tuspa {}) from {}", env!("CARGO_PKG_VERSION"), core.display());
    let text = chooser::feedback_toml(&made_by, kit, unit, &judged, &picks, &settings, &limits);
    chooser::write_file(&out, &text)?;
    let choice = judged.choice;
    println!(
        "design: R1 = {} strips ({:.1} ohm, built of {}), R2 = {} strips ({:.1} ohm, built of {}); wrote {}",
        choice.r1_strips,
        choice.r1_strips.value() * unit,
        choice.r1_strips.split(false).used(),
        choice.r2_strips,
        choice.r2_strips.value() * unit,
        choice.r2_strips.split(false).used(),
        out.display()
    );
    Ok(())
}

/// Write the corner grid less every CI corner.
fn grid(kit_name: &str, out: Option<PathBuf>, limits: Option<PathBuf>, ci: Option<PathBuf>) -> Result<(), Error> {
    let kit = corners::kit(kit_name)?;
    let signoff = Path::new("signoff");
    let out = out.unwrap_or_else(|| signoff.join(format!("corners_{kit_name}_full.toml")));

    // name the inputs in the first line only when they are not the defaults
    let mut made_by = format!("tuspa grid --kit {kit_name}");
    if let Some(path) = &limits {
        made_by.push_str(&format!(" --limits {}", path.display()));
    }
    if let Some(path) = &ci {
        made_by.push_str(&format!(" --ci {}", path.display()));
    }
    let limits = limits.unwrap_or_else(|| signoff.join(format!("pfbamp_{kit_name}.limits.toml")));
    let ci = ci.unwrap_or_else(|| signoff.join(format!("corners_{kit_name}_ci.toml")));

    // read the CI corners
    let mut standing = corners::read_limits(&limits, kit)?;
    println!("grid: {} CI corners in {}", standing.len(), limits.display());
    let added = corners::read_ci(&ci, kit)?;
    println!("grid: {} CI corners in {}", added.len(), ci.display());
    standing.extend(added);

    // leave out what CI runs
    let selection = corners::select(corners::grid(kit), &standing)?;
    for (grid_name, ci_name) in &selection.left_out {
        println!("grid: {grid_name} left out, CI corner {ci_name} runs it");
    }

    chooser::write_file(&out, &corners::corner_file(&made_by, &selection))?;
    println!(
        "grid: wrote {} corners ({} of the grid, {} crossings) to {}",
        selection.corners.len(),
        selection.count(corners::Origin::Grid),
        selection.count(corners::Origin::Crossing),
        out.display()
    );
    Ok(())
}

/// Remove an earlier choice at the output, which these rows no longer support, and say so.
fn clear_choice(out: &Path, mut message: String) -> Error {
    if !out.exists() {
        message.push_str(&format!("\n  nothing written to {}", out.display()));
    } else if let Err(e) = std::fs::remove_file(out) {
        message.push_str(&format!("\n  cannot remove the earlier {}: {e}", out.display()));
    } else {
        message.push_str(&format!("\n  removed the earlier {}; nothing written", out.display()));
    }
    Error::new(message)
}
