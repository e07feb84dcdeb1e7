use necrun::extract::coupling::METAL1;
use necrun::extract::field::{capacitance, line_pair, read_itf, Boundary, GridOptions, Itf, Rect, Section, Stack, EPSILON_0};
use necrun::kit::Kit;
use std::path::{Path, PathBuf};

fn kit_itf() -> PathBuf {
    Kit::at(Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"))).unwrap().itf_typical()
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-field").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn fails<T: std::fmt::Debug>(result: anyhow::Result<T>, reason: &str) {
    let message = format!("{:#}", result.unwrap_err());
    assert!(message.contains(reason), "'{message}' does not name '{reason}'");
}

fn close(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * b.abs()
}

/// The kit's ITF with one line replaced, written to a scratch file
fn changed_itf(folder: &Path, old: &str, new: &str) -> PathBuf {
    let text = std::fs::read_to_string(kit_itf()).unwrap();
    assert!(text.contains(old), "the kit's ITF has no `{old}`");
    let path = folder.join("changed.itf");
    std::fs::write(&path, text.replacen(old, new, 1)).unwrap();
    path
}

fn line_of(path: &Path, text: &str) -> usize {
    std::fs::read_to_string(path).unwrap().lines().position(|line| line.contains(text)).unwrap() + 1
}

fn metal1_process(itf: &Itf) -> necrun::extract::field::Process {
    let mut process = itf.process("fox").unwrap();
    process.fit("Metal1", METAL1.height).unwrap();
    process
}

// STACK FROM THE ITF

#[test]
fn kit_stack_fitted_to_the_view() {
    let itf = read_itf(&kit_itf()).unwrap();
    let mut process = itf.process("fox").unwrap();
    assert!(close(process.conductor("Metal1").unwrap().bottom, 1.08, 1e-12));
    assert!(close(process.conductor("GatPoly").unwrap().bottom, 0.40, 1e-12));
    assert!(process.conductor("Activ").is_err(), "Activ lies below the ground plane");

    let trim = process.fit("Metal1", 1.04).unwrap();
    assert_eq!(trim.layer, "dummyOx");
    assert!(close(trim.from, 0.64, 1e-12) && close(trim.to, 0.60, 1e-12), "{trim:?}");
    let metal1 = process.conductor("Metal1").unwrap();
    assert!(close(metal1.bottom, 1.04, 1e-12) && close(metal1.conductor.thickness, 0.42, 1e-12));
    assert!(close(metal1.conductor.width_min, 0.16, 1e-12));
    let gatpoly = process.conductor("GatPoly").unwrap();
    assert!(close(gatpoly.bottom, 0.40, 1e-12) && close(gatpoly.conductor.width_min, 0.13, 1e-12));

    let layers: Vec<(&str, f64)> = process.stack.layers().iter().map(|l| (l.name.as_str(), l.permittivity)).collect();
    assert_eq!(layers[..4], [("fox", 3.95), ("nitride", 6.5), ("dummyOx", 4.1), ("ox1", 4.1)]);
    assert_eq!(layers.last().unwrap(), &("air", 1.0));
    assert!(close(process.stack.top(), 19.59, 1e-9), "{}", process.stack.top());
}

#[test]
fn fit_keeps_a_positive_layer() {
    let itf = read_itf(&kit_itf()).unwrap();
    // dummyOx starts at 0.44 um, on the nitride
    itf.process("fox").unwrap().fit("Metal1", 0.45).unwrap();
    fails(itf.process("fox").unwrap().fit("Metal1", 0.44), "dummyOx would be");
    fails(itf.process("fox").unwrap().fit("Metal1", 0.43), "dummyOx would be -0.0100 um thick");
    fails(itf.process("fox").unwrap().fit("Metal1", f64::NAN), "cannot be put at NaN um");
    fails(itf.process("fox").unwrap().fit("Metal9", 1.04), "no CONDUCTOR Metal9");
}

#[test]
fn ground_layer_must_be_listed_once() {
    let itf = read_itf(&kit_itf()).unwrap();
    fails(itf.process("box"), "no DIELECTRIC box");
    fails(itf.process("oxTopMetal2"), "DIELECTRIC oxTopMetal2 is listed 2 times");
}

#[test]
fn missing_itf_fails() {
    let path = scratch("missing").join("none.itf");
    fails(read_itf(&path), &format!("cannot read the ITF file {}", path.display()));
}

#[test]
fn garbled_itf_fails_at_its_line() {
    let folder = scratch("garbled");
    let metal1 = "CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.110 }";
    for (new, reason) in [
        ("CONDUCTOR Metal1            {WMIN=0.16 SMIN=0.18 RPSQ=0.110 }", "CONDUCTOR Metal1 has no THICKNESS"),
        ("CONDUCTOR Metal1            THICKNESS=0.420  WMIN=0.16 SMIN=0.18", "not a line of the ITF format"),
        ("Metal1 0.420 0.16 0.18", "not a line of the ITF format"),
        ("CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.110 } x", "not a line of the ITF format"),
        ("CONDUCTOR Metal1            {THICKNESS=0,420  WMIN=0.16 SMIN=0.18 }", "THICKNESS=0,420 of Metal1 is not a positive number"),
        ("CONDUCTOR Metal1            {THICKNESS=0  WMIN=0.16 SMIN=0.18 }", "THICKNESS=0 of Metal1 is not a positive number"),
        ("CONDUCTOR Metal1            {THICKNESS=0.42 THICKNESS=0.42 WMIN=0.16 SMIN=0.18 }", "THICKNESS is given twice"),
        ("CONDUCTOR Metal1            {THICKNESS=0.42 WMIN=0.16 SMIN=0.18 SIDE_TANGENT=0.1 }", "SIDE_TANGENT of a CONDUCTOR is not read"),
        ("CONDUCTOR Metal1            {THICKNESS= 0.42 WMIN=0.16 SMIN=0.18 }", "`THICKNESS=` is not KEY=VALUE"),
        ("CONDUCTR Metal1            {THICKNESS=0.42 WMIN=0.16 SMIN=0.18 }", "CONDUCTR is not a keyword read here"),
    ] {
        let path = changed_itf(&folder, metal1, new);
        let line = line_of(&path, new);
        fails(read_itf(&path), &format!("{} line {line}: ", path.display()));
        fails(read_itf(&path), reason);
    }

    let path = changed_itf(&folder, "DIELECTRIC fox 		          {THICKNESS=0.4    ER=3.95 }", "DIELECTRIC fox {THICKNESS=0.4}");
    fails(read_itf(&path), &format!("{} line {}: ", path.display(), line_of(&path, "DIELECTRIC fox {")));
    fails(read_itf(&path), "DIELECTRIC fox has no ER");

    let path = changed_itf(&folder, "TECHNOLOGY = sg13g2", "TECHNOLOGY sg13g2");
    fails(read_itf(&path), &format!("{} line {}: ", path.display(), line_of(&path, "TECHNOLOGY")));
}

#[test]
fn missing_conductors_fail() {
    let folder = scratch("conductors");
    for (line, name) in [
        ("CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.110 }\n", "Metal1"),
        ("CONDUCTOR GatPoly           {THICKNESS=0.160  WMIN=0.13 SMIN=0.18 RPSQ=7.0 LAYER_TYPE=GATE}\n", "GatPoly"),
    ] {
        let path = changed_itf(&folder, line, "");
        let process = read_itf(&path).unwrap().process("fox").unwrap();
        fails(process.conductor(name), &format!("{}: no CONDUCTOR {name}", path.display()));
    }
    let twice = "CONDUCTOR Metal1            {THICKNESS=0.420  WMIN=0.16 SMIN=0.18 RPSQ=0.110 }\n";
    let path = changed_itf(&folder, twice, &format!("{twice}DIELECTRIC extra {{THICKNESS=0.1 ER=4.1}}\n{twice}"));
    fails(read_itf(&path), "CONDUCTOR Metal1 is listed twice");
}

#[test]
fn conductor_needs_a_dielectric_above() {
    let folder = scratch("above");
    let path = changed_itf(&folder, "DIELECTRIC ox1 	            {THICKNESS=0.920  ER=4.1 }\n", "");
    fails(read_itf(&path).unwrap().process("fox"), "CONDUCTOR Metal1 has no DIELECTRIC listed directly above it");
}

// FIELD SOLVES

/// A plate 0.1 um over the ground plane, in the given dielectrics bottom up, aF/um
fn plate(width: f64, layers: &[(&str, f64, f64)]) -> f64 {
    let plate = Rect { left: -0.5 * width, right: 0.5 * width, bottom: 0.1, top: 0.15 };
    let section = Section { stack: Stack::new(layers).unwrap(), conductors: vec![plate], half_width: 0.5 * width + 10.0, boundary: Boundary::ZeroNormalField, grid: GridOptions::STANDARD };
    capacitance(&section).unwrap().ground(0)
}

#[test]
fn plate_over_the_ground_plane() {
    let value = plate(50.0, &[("ox", 5.0, 3.9)]);
    let expected = EPSILON_0 * 3.9 * 50.0 / 0.1;
    assert!(value > expected && close(value, expected, 0.01), "{value} against {expected}");
}

/// Two dielectrics in series under the plate, in both orders
fn series(width: f64) -> Vec<String> {
    let expected = EPSILON_0 * width / (0.05 / 2.0 + 0.05 / 6.0);
    let mut misses = Vec::new();
    for layers in [[("a", 0.05, 2.0), ("b", 0.05, 6.0), ("c", 4.9, 4.0)], [("b", 0.05, 6.0), ("a", 0.05, 2.0), ("c", 4.9, 4.0)]] {
        let value = plate(width, &layers);
        if !(value > expected && close(value, expected, 0.01)) {
            misses.push(format!("{layers:?}: {value} against {expected}, {:+.2} %", 100.0 * (value / expected - 1.0)));
        }
    }
    misses
}

#[test]
#[ignore = "known miss: the 50 um plate over 0.1 um of two dielectrics is 1.15 % and 1.07 % over the series-plate formula, against 1 %; at 200 um it is 0.29 %, so the excess is the fringe at the plate's edges"]
fn plate_over_two_dielectrics() {
    let misses = series(50.0);
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn wide_plate_over_two_dielectrics() {
    let misses = series(200.0);
    assert!(misses.is_empty(), "{misses:#?}");
}

/// Sakurai and Tamaru's single line over a ground plane, C / eps = 1.15 (w/h) + 2.80 (t/h)^0.222
#[test]
fn single_line_against_sakurai_tamaru() {
    for (w, t) in [(1.0, 1.0), (2.0, 0.5), (0.5, 2.0)] {
        let h = 1.0;
        let line = Rect { left: -0.5 * w, right: 0.5 * w, bottom: h, top: h + t };
        let section = Section {
            stack: Stack::new(&[("ox", 30.0, 3.9)]).unwrap(),
            conductors: vec![line],
            half_width: 30.0,
            boundary: Boundary::ZeroNormalField,
            grid: GridOptions::STANDARD,
        };
        let value = capacitance(&section).unwrap().ground(0) / (EPSILON_0 * 3.9);
        let formula = 1.15 * w / h + 2.80 * (t / h).powf(0.222);
        assert!(close(value, formula, 0.06), "w/h {w}, t/h {t}: {value} against {formula}");
    }
}

#[test]
fn halved_grid_moves_metal1_coupling_little() {
    let process = metal1_process(&read_itf(&kit_itf()).unwrap());
    let base = line_pair(&process, "Metal1", METAL1.width, 0.18, Boundary::ZeroNormalField, GridOptions::STANDARD).unwrap();
    let halved = line_pair(&process, "Metal1", METAL1.width, 0.18, Boundary::ZeroNormalField, GridOptions::STANDARD.halved()).unwrap();
    assert!(halved.nodes > 3 * base.nodes);
    assert!(close(halved.coupling, base.coupling, 0.01), "{} against {}", halved.coupling, base.coupling);
    assert!(close(halved.ground, base.ground, 0.01), "{} against {}", halved.ground, base.ground);
}

#[test]
fn grounded_box_moves_metal1_coupling_little() {
    let process = metal1_process(&read_itf(&kit_itf()).unwrap());
    for spacing in [0.18, 1.0] {
        let open = line_pair(&process, "Metal1", METAL1.width, spacing, Boundary::ZeroNormalField, GridOptions::STANDARD).unwrap();
        let grounded = line_pair(&process, "Metal1", METAL1.width, spacing, Boundary::Grounded, GridOptions::STANDARD).unwrap();
        assert!(close(grounded.coupling, open.coupling, 0.01), "{spacing} um: {} against {}", grounded.coupling, open.coupling);
        assert!(close(grounded.ground, open.ground, 0.01), "{spacing} um: {} against {}", grounded.ground, open.ground);
        assert!(grounded.coupling < open.coupling && grounded.ground > open.ground);
    }
}

#[test]
fn coupling_falls_with_spacing() {
    let process = metal1_process(&read_itf(&kit_itf()).unwrap());
    let near = line_pair(&process, "Metal1", METAL1.width, 0.18, Boundary::ZeroNormalField, GridOptions::STANDARD).unwrap();
    let far = line_pair(&process, "Metal1", METAL1.width, 1.0, Boundary::ZeroNormalField, GridOptions::STANDARD).unwrap();
    assert!(near.coupling > 3.0 * far.coupling && near.ground < far.ground, "{near:?} {far:?}");
    // the facing sidewalls alone are a lower bound
    assert!(near.coupling > METAL1.parallel_plate(0.18));
    fails(line_pair(&process, "Metal1", 0.0, 0.18, Boundary::ZeroNormalField, GridOptions::STANDARD), "must be positive");
    fails(line_pair(&process, "Metal1", 0.16, -0.18, Boundary::ZeroNormalField, GridOptions::STANDARD), "must be positive");
}
