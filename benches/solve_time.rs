// -----------------------------------------------------------------------------
// solve_time.rs : sweep time on one thread against filament count
// -----------------------------------------------------------------------------

use std::path::Path;
use std::time::Instant;

use abric::field::sweep::{self, Problem};
use abric::section::case;

const LU_FREQUENCIES: [f64; 3] = [1.0e6, 1.0e10, 2.0e11];

/// Default cross-section with the spine split 2:1 against each shield, `up` cells thick.
fn case_text(spine: usize, shield: usize, up: usize) -> String {
    let mut text = String::from("name = \"speed\"\n[mesh]\nmax_filaments = 1500\ngrading = 1.1\n");
    for (name, role, x, width, across) in [
        ("spine", "signal", -0.98, 1.96, spine),
        ("vss", "return", -2.90, 0.92, shield),
        ("vdd", "return", 1.98, 0.92, shield),
    ] {
        text.push_str(&format!(
            "[[conductor]]\nname = \"{name}\"\nrole = \"{role}\"\nx_um = {x}\ny_um = 0.0\nwidth_um = {width}\n\
             thickness_um = 0.08\nconductivity_s_per_m = 3.5133479e7\ncells = [{across}, {up}]\n"
        ));
    }
    text
}

fn seconds(start: Instant) -> f64 {
    start.elapsed().as_secs_f64()
}

fn main() {
    // One thread runs everything, because the partial matrices would otherwise use every core.
    let pool = rayon::ThreadPoolBuilder::new().num_threads(1).build().expect("thread pool");
    pool.install(|| {
        println!(
            "| filaments | partial matrices (s) | decomposition (s) | sweep with decomposition (s) | frequencies | \
             sweep / decomposition | one LU, median of 3 (s) |"
        );
        println!("|---:|---:|---:|---:|---:|---:|---:|");
        for (spine, shield, up) in [(50, 25, 2), (76, 37, 4), (250, 125, 3)] {
            let section = case::parse(&case_text(spine, shield, up), Path::new("speed.toml")).expect("case");
            let start = Instant::now();
            let problem = Problem::new(section).expect("problem");
            let setup = seconds(start);

            // The sweep reuses the decomposition timed here, so the whole sweep counts it once.
            let start = Instant::now();
            problem.modes().expect("decomposition");
            let decomposition = seconds(start);
            let points = sweep::sweep(&problem, false).expect("sweep");
            let whole = seconds(start);

            let mut times: Vec<f64> = LU_FREQUENCIES
                .iter()
                .map(|&f| {
                    let start = Instant::now();
                    problem.impedance_by_lu(f).expect("LU");
                    seconds(start)
                })
                .collect();
            times.sort_by(f64::total_cmp);
            println!(
                "| {} | {:.3} | {:.3} | {:.3} | {} | {:.3} | {:.3} |",
                problem.mesh.filaments.len(),
                setup,
                decomposition,
                whole,
                points.len(),
                whole / decomposition,
                times[times.len() / 2]
            );
        }
    });
}
