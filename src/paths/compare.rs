// -----------------------------------------------------------------------------
// compare.rs : OpenSTA against RC ngspice, and the gated paths
// -----------------------------------------------------------------------------

use std::fmt;

use super::arcs::{self, Arc};
use crate::net::length_tag;

/// (tool - ngspice) / abs(ngspice) in %. A delay that is not positive in either tool, or not a
/// number, gives no error, and the figure that holds it is undecided.
pub fn error_pct(tool: f64, ngspice: f64) -> Option<f64> {
    (tool.is_finite() && ngspice.is_finite() && tool > 0.0 && ngspice > 0.0).then(|| 100.0 * (tool - ngspice) / ngspice.abs())
}

/// The worst of a figure's values.
#[derive(Debug, Clone, PartialEq)]
pub enum Worst {
    /// the error in % of greatest abs(error), with its sign, and where
    Value(f64, String),
    /// the first path with no error
    Undecided(String),
    /// nothing to judge
    Empty,
}

/// The greatest abs(value); a missing value decides the figure as undecided and is never dropped.
pub fn worst<'a>(values: impl IntoIterator<Item = (String, Option<f64>)> + 'a) -> Worst {
    let mut kept = Worst::Empty;
    for (name, value) in values {
        match (&kept, value) {
            (Worst::Undecided(_), _) => {}
            (_, None) => kept = Worst::Undecided(name),
            (Worst::Value(best, _), Some(value)) if value.abs() <= best.abs() => {}
            (_, Some(value)) => kept = Worst::Value(value, name),
        }
    }
    kept
}

/// The least and greatest point of a table index, in SI.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Index {
    pub least: f64,
    pub greatest: f64,
}

impl Index {
    pub fn of(points: &[f64]) -> Option<Index> {
        let least = points.iter().copied().fold(f64::INFINITY, f64::min);
        let greatest = points.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        (least.is_finite() && greatest.is_finite()).then_some(Index { least, greatest })
    }

    pub fn holds(&self, value: f64) -> bool {
        value >= self.least && value <= self.greatest
    }
}

/// One clock path: a sink at a corner and length.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct PathName {
    pub corner: String,
    pub length: String,
    pub sink: String,
}

impl PathName {
    pub fn new(corner: &str, length: f64, sink: &str) -> PathName {
        PathName { corner: corner.to_string(), length: length_tag(length), sink: sink.to_string() }
    }

    /// "CORNER LENGTH SINK", as the case file lists it, each part one of those given.
    pub fn parse(text: &str, corners: &[String], lengths: &[f64]) -> Result<PathName, String> {
        let fields: Vec<&str> = text.split_whitespace().collect();
        let [corner, length, sink] = fields.as_slice() else {
            return Err(format!("gated path \"{text}\" is not \"CORNER LENGTH SINK\""));
        };
        if !corners.iter().any(|known| known == corner) {
            return Err(format!("gated path \"{text}\": corner {corner} is not one of {}", corners.join(", ")));
        }
        let tags: Vec<String> = lengths.iter().map(|length| length_tag(*length)).collect();
        if !tags.iter().any(|known| known == length) {
            return Err(format!("gated path \"{text}\": length {length} is not one of the case's, {}", tags.join(", ")));
        }
        if arcs::sink(sink).is_err() {
            return Err(format!("gated path \"{text}\": {sink} is not a sink of the path bench"));
        }
        Ok(PathName { corner: corner.to_string(), length: length.to_string(), sink: sink.to_string() })
    }
}

impl fmt::Display for PathName {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{} {} {}", self.corner, self.length, self.sink)
    }
}

/// Why a path is not gated, or None when its RC ngspice sink slews and the driver's load lie
/// inside the kit's table index. Neither OpenSTA nor the SPEF takes part.
pub fn gate(sink_slews: &[f64], load: f64, slew_index: Index, load_index: Index) -> Option<String> {
    let mut reasons = Vec::new();
    if sink_slews.is_empty() || sink_slews.iter().any(|slew| !slew.is_finite()) {
        reasons.push("no RC ngspice sink slew".to_string());
    }
    let outside: Vec<String> = sink_slews
        .iter()
        .filter(|slew| slew.is_finite() && !slew_index.holds(**slew))
        .map(|slew| format!("{:.2}", slew * 1e12))
        .collect();
    if !outside.is_empty() {
        reasons.push(format!(
            "RC ngspice sink {} {} ps outside the slew index {:.2} to {:.2} ps",
            if outside.len() == 1 { "slew" } else { "slews" },
            outside.join(" and "),
            slew_index.least * 1e12,
            slew_index.greatest * 1e12
        ));
    }
    if !load_index.holds(load) {
        reasons.push(format!(
            "driver load {:.3} fF outside the load index {:.3} to {:.3} fF",
            load * 1e15,
            load_index.least * 1e15,
            load_index.greatest * 1e15
        ));
    }
    (!reasons.is_empty()).then(|| reasons.join(", "))
}

/// Paths gated and not listed, and listed and not gated, over the corners and lengths that ran.
pub fn mismatch(gated: &[PathName], listed: &[PathName], ran: &[PathName]) -> (Vec<PathName>, Vec<PathName>) {
    let extra = gated.iter().filter(|path| !listed.contains(path)).cloned().collect();
    let missing = listed.iter().filter(|path| ran.contains(path) && !gated.contains(path)).cloned().collect();
    (extra, missing)
}

/// The [paths] table of a case file that lists the paths the gate took, in the order they ran, with
/// each path left out and its reason as a comment.
pub fn gated_table(driver: &str, gating: &[(PathName, Option<String>)]) -> String {
    let gated: Vec<&PathName> = gating.iter().filter(|(_, reason)| reason.is_none()).map(|(path, _)| path).collect();
    let mut text = String::from("# clock driver of the path bench\n[paths]\n");
    text.push_str(&format!("driver = \"{driver}\"\n"));
    text.push_str(&format!("# paths that the gate rule takes, {} of the {} that ran\n", gated.len(), gating.len()));
    if gated.len() < gating.len() {
        text.push_str("# left out, with the reason\n");
    }
    for (path, reason) in gating {
        if let Some(reason) = reason {
            text.push_str(&format!("#   {path}, {reason}\n"));
        }
    }
    if gated.is_empty() {
        text.push_str("gated = []\n");
        return text;
    }
    text.push_str("gated = [\n");
    for path in gated {
        text.push_str(&format!("    \"{path}\",\n"));
    }
    text.push_str("]\n");
    text
}

/// One arc of one path: RC and RLC ngspice, and OpenSTA under each calculator, in s.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub path: PathName,
    pub arc: Arc,
    pub length: f64,
    pub rc: Delays,
    pub rlc: Delays,
    /// the gate's calculator
    pub opensta: Delays,
    /// reported beside it
    pub beside: Delays,
    /// the gate's calculator with Abric's Liberty, where the path's cells are in it
    pub own: Option<Delays>,
    pub gated: bool,
}

/// Clock arrival at the sink pin and clock arrival plus clock-to-Q at the output pin, in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delays {
    pub arrival: f64,
    pub launch: f64,
}

impl Delays {
    pub fn clock_to_q(&self) -> f64 {
        self.launch - self.arrival
    }
}

/// The three errors of one row against a reference, in %.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Errors {
    pub arrival: Option<f64>,
    pub launch: Option<f64>,
    pub clock_to_q: Option<f64>,
}

/// One of the three errors of a row.
pub type Pick = fn(&Errors) -> Option<f64>;

/// The bench's figures on OpenSTA against RC ngspice: name, words for the reports, and the error each takes.
pub const FIGURES: [(&str, &str, Pick); 3] = [
    ("arrival_error_max_pct", "arrival", |errors| errors.arrival),
    ("launch_error_max_pct", "arrival plus clock-to-Q", |errors| errors.launch),
    ("cq_kit_error_pct", "clock-to-Q, the kit's tables", |errors| errors.clock_to_q),
];

/// The same with Abric's Liberty in place of the kit's.
pub const OWN_FIGURES: [(&str, &str, Pick); 3] = [
    ("own_arrival_error_max_pct", "arrival", |errors| errors.arrival),
    ("own_launch_error_max_pct", "arrival plus clock-to-Q", |errors| errors.launch),
    ("own_cq_error_max_pct", "clock-to-Q, Abric's tables", |errors| errors.clock_to_q),
];

impl Errors {
    pub fn new(tool: &Delays, reference: &Delays) -> Errors {
        Errors {
            arrival: error_pct(tool.arrival, reference.arrival),
            launch: error_pct(tool.launch, reference.launch),
            clock_to_q: error_pct(tool.clock_to_q(), reference.clock_to_q()),
        }
    }
}

impl Compared {
    /// OpenSTA against RC ngspice
    pub fn errors(&self) -> Errors {
        Errors::new(&self.opensta, &self.rc)
    }

    /// OpenSTA with Abric's Liberty against RC ngspice
    pub fn own_errors(&self) -> Option<Errors> {
        self.own.as_ref().map(|own| Errors::new(own, &self.rc))
    }

    /// RLC against RC ngspice
    pub fn rlc_errors(&self) -> Errors {
        Errors::new(&self.rlc, &self.rc)
    }

    pub fn label(&self) -> String {
        match arcs::sink(self.arc.sink) {
            Ok(sink) => format!(
                "{}, {} {} to {} {}",
                self.path, sink.clock_pin, self.arc.clock_edge, sink.output_pin, self.arc.output_edge
            ),
            Err(_) => format!("{}, {} to {}", self.path, self.arc.clock_edge, self.arc.output_edge),
        }
    }
}

#[cfg(test)]
mod tests {
    use crate::paths::compare::*;

    #[test]
    fn errors_by_hand() {
        assert!((error_pct(99.0, 90.0).unwrap() - 10.0).abs() < 1e-12);
        assert!((error_pct(81.0, 90.0).unwrap() + 10.0).abs() < 1e-12);
        assert_eq!(error_pct(30.0, -5.0), None);
        assert_eq!(error_pct(-30.0, 5.0), None);
        assert_eq!(error_pct(30.0, 0.0), None);
        assert_eq!(error_pct(f64::NAN, 5.0), None);
    }

    #[test]
    fn worst_of_unequal_values_in_both_orders() {
        let values = |pairs: &[(&str, f64)]| -> Vec<(String, Option<f64>)> {
            pairs.iter().map(|(name, value)| (name.to_string(), Some(*value))).collect()
        };
        let forward = worst(values(&[("a", 3.0), ("b", -7.5), ("c", 7.0)]));
        let backward = worst(values(&[("c", 7.0), ("b", -7.5), ("a", 3.0)]));
        assert_eq!(forward, Worst::Value(-7.5, "b".into()));
        assert_eq!(backward, Worst::Value(-7.5, "b".into()));
        assert_eq!(worst(Vec::new()), Worst::Empty);
    }

    #[test]
    fn a_missing_error_is_never_dropped() {
        for order in [[0, 1, 2], [2, 1, 0], [1, 0, 2]] {
            let all = [("a".to_string(), Some(40.0)), ("b".to_string(), None), ("c".to_string(), Some(1.0))];
            let values: Vec<_> = order.iter().map(|k| all[*k].clone()).collect();
            assert_eq!(worst(values), Worst::Undecided("b".into()), "{order:?}");
        }
    }

    #[test]
    fn a_negative_ngspice_delay_fails_its_row() {
        let opensta = Delays { arrival: 60e-12, launch: 90e-12 };
        let rc = Delays { arrival: 60e-12, launch: 50e-12 };
        let errors = Errors::new(&opensta, &rc);
        assert!(errors.arrival.is_some() && errors.launch.is_some());
        assert_eq!(errors.clock_to_q, None, "ngspice clock-to-Q is -10 ps");
        let row = worst([("row".to_string(), errors.clock_to_q)]);
        assert_eq!(row, Worst::Undecided("row".into()));
    }

    #[test]
    fn gate_just_inside_and_just_outside_each_index() {
        let slew = Index { least: 5e-12, greatest: 320e-12 };
        let load = Index { least: 23.04e-15, greatest: 1474.56e-15 };
        let inside = 1.0 - 1e-6;
        let outside = 1.0 + 1e-6;
        assert_eq!(gate(&[100e-12, 320e-12 * inside], 200e-15, slew, load), None);
        assert_eq!(gate(&[5e-12 / inside], 200e-15, slew, load), None);
        let over = gate(&[100e-12, 320e-12 * outside], 200e-15, slew, load).unwrap();
        assert!(over.contains("sink slew 320.00 ps outside"), "{over}");
        assert!(gate(&[5e-12 / outside], 200e-15, slew, load).is_some());
        let both = gate(&[477.24e-12, 424.26e-12], 200e-15, slew, load).unwrap();
        assert_eq!(both, "RC ngspice sink slews 477.24 and 424.26 ps outside the slew index 5.00 to 320.00 ps");
        assert_eq!(gate(&[100e-12], 1474.56e-15 * inside, slew, load), None);
        assert_eq!(gate(&[100e-12], 23.04e-15 / inside, slew, load), None);
        assert!(gate(&[100e-12], 1474.56e-15 * outside, slew, load).unwrap().contains("driver load"));
        assert!(gate(&[100e-12], 23.04e-15 / outside, slew, load).unwrap().contains("driver load"));
        assert!(gate(&[], 200e-15, slew, load).unwrap().contains("no RC ngspice sink slew"));
        assert!(gate(&[f64::NAN], 200e-15, slew, load).is_some());
    }

    #[test]
    fn listed_paths_against_one_more_and_one_fewer() {
        let corners = vec!["tt".to_string(), "ss".to_string()];
        let lengths = [250e-6, 500e-6];
        let parse = |text: &str| PathName::parse(text, &corners, &lengths).unwrap();
        let listed = vec![parse("tt 250um ICGx2_ASAP7_75t_R"), parse("ss 250um DFFHQNx2_ASAP7_75t_R")];
        let ran = vec![listed[0].clone(), listed[1].clone(), parse("tt 500um ICGx2_ASAP7_75t_R")];

        assert_eq!(mismatch(&listed, &listed, &ran), (vec![], vec![]));
        let more = vec![listed[0].clone(), listed[1].clone(), ran[2].clone()];
        assert_eq!(mismatch(&more, &listed, &ran), (vec![ran[2].clone()], vec![]));
        let fewer = vec![listed[0].clone()];
        assert_eq!(mismatch(&fewer, &listed, &ran), (vec![], vec![listed[1].clone()]));

        // a listed path at a length that did not run is not missing
        let short = vec![listed[0].clone()];
        assert_eq!(mismatch(&listed[..1], &listed, &short), (vec![], vec![]));
    }

    /// The driver and gated list of a printed table, read back as TOML.
    fn read_table(text: &str) -> (String, Vec<String>) {
        let table: toml::Table = toml::from_str(text).unwrap_or_else(|error| panic!("{error}\n{text}"));
        let paths = table["paths"].as_table().unwrap();
        let gated = paths["gated"].as_array().unwrap().iter().map(|entry| entry.as_str().unwrap().to_string()).collect();
        (paths["driver"].as_str().unwrap().to_string(), gated)
    }

    fn gating(entries: &[(&str, Option<&str>)]) -> Vec<(PathName, Option<String>)> {
        let corners = vec!["tt".to_string(), "ss".to_string()];
        let lengths = [250e-6, 500e-6];
        entries
            .iter()
            .map(|(text, reason)| (PathName::parse(text, &corners, &lengths).unwrap(), reason.map(str::to_string)))
            .collect()
    }

    #[test]
    fn table_of_an_empty_gate_set() {
        let text = gated_table(
            "BUFx24_ASAP7_75t_R",
            &gating(&[("tt 500um ICGx2_ASAP7_75t_R", Some("slew")), ("ss 500um ICGx2_ASAP7_75t_R", Some("load"))]),
        );
        assert_eq!(read_table(&text), ("BUFx24_ASAP7_75t_R".to_string(), Vec::new()));
        assert!(text.contains("gated = []\n"), "{text}");
        assert!(text.contains("# paths that the gate rule takes, 0 of the 2 that ran\n"), "{text}");
        assert!(text.contains("#   tt 500um ICGx2_ASAP7_75t_R, slew\n#   ss 500um ICGx2_ASAP7_75t_R, load\n"), "{text}");
        assert_eq!(gated_table("BUFx4_ASAP7_75t_R", &[]).lines().last(), Some("gated = []"));
    }

    #[test]
    fn table_with_one_path_left_out() {
        let reason = "RC ngspice sink slew 376.95 ps outside the slew index 5.00 to 320.00 ps";
        let text = gated_table(
            "BUFx24_ASAP7_75t_R",
            &gating(&[
                ("tt 250um ICGx2_ASAP7_75t_R", None),
                ("tt 500um DFFLQNx3_ASAP7_75t_R", Some(reason)),
                ("ss 250um DHLx1_ASAP7_75t_L", None),
            ]),
        );
        assert_eq!(
            text,
            format!(
                "# clock driver of the path bench\n[paths]\ndriver = \"BUFx24_ASAP7_75t_R\"\n\
                 # paths that the gate rule takes, 2 of the 3 that ran\n# left out, with the reason\n\
                 #   tt 500um DFFLQNx3_ASAP7_75t_R, {reason}\n\
                 gated = [\n    \"tt 250um ICGx2_ASAP7_75t_R\",\n    \"ss 250um DHLx1_ASAP7_75t_L\",\n]\n"
            )
        );
        let (_, gated) = read_table(&text);
        assert_eq!(gated, ["tt 250um ICGx2_ASAP7_75t_R", "ss 250um DHLx1_ASAP7_75t_L"]);
    }

    #[test]
    fn table_keeps_the_order_of_the_run_either_way() {
        let entries = [
            ("tt 250um ICGx2_ASAP7_75t_R", None),
            ("tt 500um SDFHx1_ASAP7_75t_SL", Some("slew")),
            ("ss 250um DFFHQNx2_ASAP7_75t_R", None),
            ("ss 500um DFFHQNx2_ASAP7_75t_R", Some("load")),
            ("tt 500um ICGx2_ASAP7_75t_R", None),
        ];
        let forward = gating(&entries);
        let backward: Vec<_> = forward.iter().rev().cloned().collect();
        let (_, forward_list) = read_table(&gated_table("BUFx24_ASAP7_75t_R", &forward));
        let (_, backward_list) = read_table(&gated_table("BUFx24_ASAP7_75t_R", &backward));
        assert_eq!(forward_list, ["tt 250um ICGx2_ASAP7_75t_R", "ss 250um DFFHQNx2_ASAP7_75t_R", "tt 500um ICGx2_ASAP7_75t_R"]);
        assert_eq!(backward_list, ["tt 500um ICGx2_ASAP7_75t_R", "ss 250um DFFHQNx2_ASAP7_75t_R", "tt 250um ICGx2_ASAP7_75t_R"]);
        let backward_text = gated_table("BUFx24_ASAP7_75t_R", &backward);
        assert!(backward_text.contains("#   ss 500um DFFHQNx2_ASAP7_75t_R, load\n#   tt 500um SDFHx1_ASAP7_75t_SL, slew\n"), "{backward_text}");

        // each printed entry reads back as the path that ran
        let corners = vec!["tt".to_string(), "ss".to_string()];
        for text in &forward_list {
            let path = PathName::parse(text, &corners, &[250e-6, 500e-6]).unwrap();
            assert!(forward.iter().any(|(ran, reason)| *ran == path && reason.is_none()), "{text}");
        }
    }

    #[test]
    fn garbled_list_entries_fail() {
        let corners = vec!["tt".to_string()];
        let lengths = [250e-6];
        assert_eq!(
            PathName::parse("tt 250um ICGx2_ASAP7_75t_R", &corners, &lengths).unwrap().to_string(),
            "tt 250um ICGx2_ASAP7_75t_R"
        );
        for text in [
            "tt 250um",
            "tt 250um ICGx2_ASAP7_75t_R extra",
            "nokit 250um ICGx2_ASAP7_75t_R",
            "tt 300um ICGx2_ASAP7_75t_R",
            "tt 250um BUFx24_ASAP7_75t_R",
            "",
        ] {
            assert!(PathName::parse(text, &corners, &lengths).is_err(), "{text}");
        }
    }
}
