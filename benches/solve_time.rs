// -----------------------------------------------------------------------------
// solve_time.rs : solve time per frequency against filament count
// -----------------------------------------------------------------------------

use std::path::Path;
use std::time::Instant;

use abric::field::sweep::Problem;
use abric::section::case;

const FREQUENCIES: [f64; 5] = [1.0e6, 1.0e8, 1.0e10, 1.0e11, 2.0e11];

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

fn main() {
    println!("| filaments | partial matrices (s) | solve per frequency, median of 5 (s) | slowest (s) |");
    println!("|---:|---:|---:|---:|");
    for (spine, shield, up) in [(50, 25, 2), (76, 37, 4), (250, 125, 3)] {
        let section = case::parse(&case_text(spine, shield, up), Path::new("speed.toml")).expect("case");
        let start = Instant::now();
        let problem = Problem::new(section).expect("problem");
        let setup = start.elapsed().as_secs_f64();

        let mut times: Vec<f64> = FREQUENCIES
            .iter()
            .map(|&f| {
                let start = Instant::now();
                problem.impedance(f).expect("solve");
                start.elapsed().as_secs_f64()
            })
            .collect();
        times.sort_by(f64::total_cmp);
        println!(
            "| {} | {:.3} | {:.3} | {:.3} |",
            problem.mesh.filaments.len(),
            setup,
            times[times.len() / 2],
            times[times.len() - 1]
        );
    }
}
