use necrun::liberty::{
    check_cell, read_header_with, read_tables, write_library, write_library_made_by, yosys_check, yosys_check_for,
    yosys_maps, yosys_reads_instance, CellModel, Header, PinModel, StateGroup, Table, TimingGroup, YosysCheck,
};
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(test: &str) -> PathBuf {
    let folder = root().join("build/test-liberty").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// TEST DATA
// Every number below is made up for these tests. None is a kit or simulated value.

fn header() -> Header {
    Header {
        library: "nokit_test_header".into(),
        time_unit_s: 1e-9,
        cap_unit_f: 1e-12,
        voltage_unit_v: 1.0,
        current_unit_a: 1e-6,
        nom_voltage: 1.25,
        nom_temperature: 30.0,
        nom_process: 1.0,
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 30.0,
        slew_lower_threshold_pct_fall: 30.0,
        slew_upper_threshold_pct_rise: 70.0,
        slew_upper_threshold_pct_fall: 70.0,
        slew_derate_from_library: 0.5,
        delay_index_1: vec![0.02, 0.3, 1.5],
        delay_index_2: vec![0.001, 0.01, 0.05, 0.2],
        constraint_index_1: vec![0.02, 0.5, 1.5],
        constraint_index_2: vec![0.02, 0.5, 1.5],
        default_max_transition: 2.0,
    }
}

/// A table over `index_1` and `index_2` whose values carry more digits than the writer keeps
fn made_up(index_1: &[f64], index_2: &[f64], offset: f64, scale: f64) -> Table {
    let values = index_1
        .iter()
        .map(|&x| index_2.iter().map(|&y| offset + scale * (0.3123457 * x + 4.123457 * y + 0.7 * x * y)).collect())
        .collect();
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

fn delay_group(related: &str, timing_type: &str, sense: &str, offset: f64, edges: (bool, bool)) -> TimingGroup {
    let h = header();
    let table = |k: f64| made_up(&h.delay_index_1, &h.delay_index_2, offset + k * 0.01, 1.0 + k * 0.1);
    TimingGroup {
        related_pin: related.into(),
        timing_type: timing_type.into(),
        timing_sense: Some(sense.into()),
        when: None,
        cell_rise: edges.0.then(|| table(0.0)),
        cell_fall: edges.1.then(|| table(1.0)),
        rise_transition: edges.0.then(|| table(2.0)),
        fall_transition: edges.1.then(|| table(3.0)),
        rise_constraint: None,
        fall_constraint: None,
    }
}

fn constraint_group(related: &str, timing_type: &str, offset: f64, index: &[f64]) -> TimingGroup {
    TimingGroup {
        related_pin: related.into(),
        timing_type: timing_type.into(),
        timing_sense: None,
        when: None,
        cell_rise: None,
        cell_fall: None,
        rise_transition: None,
        fall_transition: None,
        rise_constraint: Some(made_up(index, index, offset, 0.05)),
        fall_constraint: Some(made_up(index, index, offset + 0.0123456, -0.05)),
    }
}

fn input(name: &str, clock: bool, rise: f64, fall: f64, timing: Vec<TimingGroup>) -> PinModel {
    PinModel {
        name: name.into(),
        direction: "input".into(),
        clock,
        function: None,
        rise_capacitance: Some(rise),
        fall_capacitance: Some(fall),
        max_capacitance: None,
        timing,
    }
}

fn output(name: &str, function: &str, timing: Vec<TimingGroup>) -> PinModel {
    PinModel {
        name: name.into(),
        direction: "output".into(),
        clock: false,
        function: Some(function.into()),
        rise_capacitance: None,
        fall_capacitance: None,
        max_capacitance: Some(0.25),
        timing,
    }
}

fn supplies() -> Vec<(String, String)> {
    vec![("VDD".into(), "primary_power".into()), ("VSS".into(), "primary_ground".into())]
}

fn flop() -> CellModel {
    let constraint_index = header().constraint_index_1;
    CellModel {
        name: "sg13g2_dfrbp_1".into(),
        area: 11.1111,
        pins: vec![
            input("CLK", true, 0.00312345, 0.00298765, vec![]),
            input(
                "D",
                false,
                0.00212345,
                0.00198765,
                vec![
                    constraint_group("CLK", "setup_rising", 0.0812345, &constraint_index),
                    constraint_group("CLK", "hold_rising", -0.0312345, &constraint_index),
                ],
            ),
            input(
                "RESET_B",
                false,
                0.00412345,
                0.00398765,
                vec![
                    constraint_group("CLK", "recovery_rising", 0.0412345, &constraint_index),
                    constraint_group("CLK", "removal_rising", 0.0212345, &constraint_index),
                ],
            ),
            output(
                "Q",
                "IQ",
                vec![
                    delay_group("CLK", "rising_edge", "non_unate", 0.2, (true, true)),
                    delay_group("RESET_B", "clear", "positive_unate", 0.15, (false, true)),
                ],
            ),
            output(
                "Q_N",
                "IQN",
                vec![
                    delay_group("CLK", "rising_edge", "non_unate", 0.25, (true, true)),
                    delay_group("RESET_B", "preset", "negative_unate", 0.17, (true, false)),
                ],
            ),
        ],
        state: Some(StateGroup {
            kind: "ff".into(),
            state: ("IQ".into(), "IQN".into()),
            attributes: vec![("clocked_on".into(), "CLK".into()), ("next_state".into(), "D".into()), ("clear".into(), "!RESET_B".into())],
        }),
        power_pins: supplies(),
    }
}

fn latch() -> CellModel {
    CellModel {
        name: "sg13g2_dlhq_1".into(),
        area: 7.7777,
        pins: vec![
            input("GATE", true, 0.00222222, 0.00211111, vec![]),
            input(
                "D",
                false,
                0.00233333,
                0.00244444,
                vec![
                    constraint_group("GATE", "setup_falling", 0.0612345, &header().constraint_index_1),
                    constraint_group("GATE", "hold_falling", -0.0212345, &header().constraint_index_1),
                ],
            ),
            output(
                "Q",
                "IQ",
                vec![
                    delay_group("GATE", "rising_edge", "non_unate", 0.18, (true, true)),
                    delay_group("D", "combinational", "positive_unate", 0.12, (true, true)),
                ],
            ),
        ],
        state: Some(StateGroup {
            kind: "latch".into(),
            state: ("IQ".into(), "IQN".into()),
            attributes: vec![("enable".into(), "GATE".into()), ("data_in".into(), "D".into())],
        }),
        power_pins: supplies(),
    }
}

fn written(test: &str, cells: &[CellModel]) -> PathBuf {
    let path = scratch(test).join("necrun_test.lib");
    std::fs::write(&path, write_library(&header(), "necrun_test", cells)).unwrap();
    path
}

// COMPARISON

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * a.abs().max(b.abs()) + 1e-15
}

fn same_table(name: &str, a: &Option<Table>, b: &Option<Table>) {
    match (a, b) {
        (None, None) => {}
        (Some(a), Some(b)) => {
            assert_eq!(a.index_1.len(), b.index_1.len(), "{name} index_1");
            assert_eq!(a.index_2.len(), b.index_2.len(), "{name} index_2");
            for (x, y) in a.index_1.iter().zip(&b.index_1).chain(a.index_2.iter().zip(&b.index_2)) {
                assert!(same(*x, *y), "{name} index {x} read as {y}");
            }
            assert_eq!(a.values.len(), b.values.len(), "{name} rows");
            for (row_a, row_b) in a.values.iter().zip(&b.values) {
                assert_eq!(row_a.len(), row_b.len(), "{name} columns");
                for (x, y) in row_a.iter().zip(row_b) {
                    assert!(same(*x, *y), "{name} value {x} read as {y}");
                }
            }
        }
        _ => panic!("{name} present on one side only"),
    }
}

fn same_option(name: &str, a: Option<f64>, b: Option<f64>) {
    match (a, b) {
        (None, None) => {}
        (Some(x), Some(y)) => assert!(same(x, y), "{name} {x} read as {y}"),
        _ => panic!("{name} present on one side only"),
    }
}

/// The reader's order: pins by name, timing groups by related pin, type and condition
fn sorted(cell: &CellModel) -> CellModel {
    let mut cell = cell.clone();
    cell.pins.sort_by(|a, b| a.name.cmp(&b.name));
    for pin in &mut cell.pins {
        pin.timing.sort_by(|a, b| (&a.related_pin, &a.timing_type, &a.when).cmp(&(&b.related_pin, &b.timing_type, &b.when)));
    }
    cell.power_pins.sort();
    cell
}

fn same_cell(wrote: &CellModel, read: &CellModel) {
    let wrote = &sorted(wrote);
    assert_eq!(wrote.name, read.name);
    assert!(same(wrote.area, read.area));
    assert_eq!(wrote.power_pins, read.power_pins);
    let (ws, rs) = (wrote.state.as_ref().unwrap(), read.state.as_ref().unwrap());
    assert_eq!((&ws.kind, &ws.state), (&rs.kind, &rs.state));
    assert_eq!(ws.attributes.len(), rs.attributes.len(), "{:?} read as {:?}", ws.attributes, rs.attributes);
    for ((wn, wv), (rn, rv)) in ws.attributes.iter().zip(&rs.attributes) {
        assert_eq!(wn, rn);
        if wn.starts_with("clear_preset_var") {
            assert_eq!(wv, rv);
        } else {
            assert!(same_function(wv, rv), "{wn} {wv} read as {rv}");
        }
    }

    assert_eq!(wrote.pins.len(), read.pins.len());
    for (w, r) in wrote.pins.iter().zip(&read.pins) {
        let place = format!("{} pin {}", wrote.name, w.name);
        assert_eq!((&w.name, &w.direction, w.clock), (&r.name, &r.direction, r.clock), "{place}");
        match (&w.function, &r.function) {
            (None, None) => {}
            (Some(a), Some(b)) => assert!(same_function(a, b), "{place} function {a} read as {b}"),
            _ => panic!("{place} function present on one side only"),
        }
        same_option(&format!("{place} rise_capacitance"), w.rise_capacitance, r.rise_capacitance);
        same_option(&format!("{place} fall_capacitance"), w.fall_capacitance, r.fall_capacitance);
        same_option(&format!("{place} max_capacitance"), w.max_capacitance, r.max_capacitance);
        assert_eq!(w.timing.len(), r.timing.len(), "{place}");
        for (wg, rg) in w.timing.iter().zip(&r.timing) {
            let place = format!("{place} {} {}", wg.related_pin, wg.timing_type);
            assert_eq!(
                (&wg.related_pin, &wg.timing_type, &wg.timing_sense, &wg.when),
                (&rg.related_pin, &rg.timing_type, &rg.timing_sense, &rg.when),
                "{place}"
            );
            same_table(&format!("{place} cell_rise"), &wg.cell_rise, &rg.cell_rise);
            same_table(&format!("{place} cell_fall"), &wg.cell_fall, &rg.cell_fall);
            same_table(&format!("{place} rise_transition"), &wg.rise_transition, &rg.rise_transition);
            same_table(&format!("{place} fall_transition"), &wg.fall_transition, &rg.fall_transition);
            same_table(&format!("{place} rise_constraint"), &wg.rise_constraint, &rg.rise_constraint);
            same_table(&format!("{place} fall_constraint"), &wg.fall_constraint, &rg.fall_constraint);
        }
    }
}

/// liberty-db prints a function in its own form, so functions are compared on their truth tables
fn same_function(a: &str, b: &str) -> bool {
    let mut names: Vec<String> = Vec::new();
    for text in [a, b] {
        for word in text.split(|c: char| !(c.is_alphanumeric() || c == '_')).filter(|w| !w.is_empty()) {
            if !names.iter().any(|n| n == word) {
                names.push(word.to_string());
            }
        }
    }
    assert!(names.len() <= 12, "too many variables in {a} and {b}");
    (0..1u32 << names.len()).all(|bits| {
        let level = |name: &str| bits >> names.iter().position(|n| n == name).unwrap() & 1 == 1;
        evaluate(a, &level) == evaluate(b, &level)
    })
}

/// Liberty function with !, ', *, &, +, |, ^ and parentheses
fn evaluate(text: &str, level: &dyn Fn(&str) -> bool) -> bool {
    let tokens: Vec<String> = {
        let mut tokens = Vec::new();
        let mut word = String::new();
        for c in text.chars() {
            if c.is_alphanumeric() || c == '_' {
                word.push(c);
                continue;
            }
            if !word.is_empty() {
                tokens.push(std::mem::take(&mut word));
            }
            if !c.is_whitespace() {
                tokens.push(c.to_string());
            }
        }
        if !word.is_empty() {
            tokens.push(word);
        }
        tokens
    };
    let mut position = 0;
    let value = or(&tokens, &mut position, level);
    assert_eq!(position, tokens.len(), "unparsed rest of {text}");
    value
}

fn or(tokens: &[String], position: &mut usize, level: &dyn Fn(&str) -> bool) -> bool {
    let mut value = and(tokens, position, level);
    while let Some(op) = tokens.get(*position).filter(|t| matches!(t.as_str(), "+" | "|" | "^")) {
        let op = op.clone();
        *position += 1;
        let right = and(tokens, position, level);
        value = if op == "^" { value ^ right } else { value | right };
    }
    value
}

fn and(tokens: &[String], position: &mut usize, level: &dyn Fn(&str) -> bool) -> bool {
    let mut value = unary(tokens, position, level);
    while tokens.get(*position).is_some_and(|t| matches!(t.as_str(), "*" | "&")) {
        *position += 1;
        value &= unary(tokens, position, level);
    }
    value
}

fn unary(tokens: &[String], position: &mut usize, level: &dyn Fn(&str) -> bool) -> bool {
    let token = tokens.get(*position).expect("expression ends early").clone();
    *position += 1;
    let mut value = match token.as_str() {
        "!" => !unary(tokens, position, level),
        "(" => {
            let inner = or(tokens, position, level);
            assert_eq!(tokens.get(*position).map(String::as_str), Some(")"));
            *position += 1;
            inner
        }
        "0" => false,
        "1" => true,
        name => level(name),
    };
    while tokens.get(*position).is_some_and(|t| t == "'") {
        *position += 1;
        value = !value;
    }
    value
}

#[test]
fn function_comparison_tells_functions_apart() {
    assert!(same_function("(SCE*SCD)+(!SCE*D)", "SCE*SCD+!SCE*D"));
    assert!(same_function("!(A+B)", "!A*!B"));
    assert!(same_function("A'", "!A"));
    assert!(!same_function("(SCE*SCD)+(!SCE*D)", "(SCE*D)+(!SCE*SCD)"));
    assert!(!same_function("!RESET_B", "RESET_B"));
    assert!(!same_function("A^B", "A+B"));
}

// WRITE AND READ BACK

#[test]
fn flop_library_reads_back() {
    let cells = [flop()];
    let path = written("flop", &cells);
    let read = read_tables(&path).unwrap();
    assert_eq!(read.len(), 1);
    same_cell(&cells[0], &read[0]);
}

#[test]
fn written_header_reads_back() {
    let path = written("header", &[flop()]);
    let read = read_header_with(&path, "delay_template_3x4", "constraint_template_3x3").unwrap();
    let mut wanted = header();
    wanted.library = "necrun_test".into();
    assert_eq!(serde_json::to_string(&read).unwrap(), serde_json::to_string(&wanted).unwrap());
}

#[test]
fn capacitance_is_the_mean_of_rise_and_fall() {
    let path = written("capacitance", &[flop()]);
    let library = liberty_db::Library::<liberty_db::DefaultCtx>::parse_lib(&std::fs::read_to_string(&path).unwrap(), None).unwrap();
    let cell = library.cell.iter().next().unwrap();
    for pin in cell.pin.iter() {
        match (pin.rise_capacitance, pin.fall_capacitance) {
            (Some(rise), Some(fall)) => assert!(same(pin.capacitance.unwrap(), 0.5 * (rise + fall)), "{}", pin.name),
            _ => assert_eq!(pin.capacitance, None, "{}", pin.name),
        }
    }
}

#[test]
fn header_comment_names_the_command() {
    let text = write_library_made_by("necrun char sg13g2_dfrbp_1 --corner tt", &header(), "necrun_test", &[flop()]);
    assert!(text.starts_with("/* Generated by necrun (necrun char sg13g2_dfrbp_1 --corner tt). */\nlibrary (necrun_test) {"));
    let text = write_library(&header(), "necrun_test", &[flop()]);
    assert!(text.lines().next().unwrap().contains("necrun library"));
}

#[test]
fn grown_constraint_index_gets_its_own_template() {
    let mut cell = flop();
    let grown = [0.02, 0.1, 0.25, 0.5, 0.8, 1.1, 1.3, 1.5];
    cell.pins[1].timing[0] = constraint_group("CLK", "setup_rising", 0.0812345, &grown);
    let path = written("grown", &[cell.clone()]);
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains("lu_table_template (constraint_template_8x8)"));
    assert!(text.contains("lu_table_template (constraint_template_3x3)"));
    assert!(!text.contains("constraint_template_4x4"));
    same_cell(&cell, &read_tables(&path).unwrap()[0]);
}

#[test]
fn latch_library_reads_back() {
    let cells = [latch(), flop()];
    let path = written("latch", &cells);
    let read = read_tables(&path).unwrap();
    same_cell(&cells[1], &read[0]);
    same_cell(&cells[0], &read[1]);
}

#[test]
fn kit_header_library_reads_back() {
    let kit = necrun::kit::Kit::from_env().expect("the kit is needed for this test");
    let kit_header = necrun::liberty::read_header(&kit.liberty("typ_1p20V_25C")).unwrap();

    // made-up values on the kit's template grids
    let mut cell = flop();
    for pin in &mut cell.pins {
        for group in &mut pin.timing {
            for (k, table) in [
                &mut group.cell_rise,
                &mut group.cell_fall,
                &mut group.rise_transition,
                &mut group.fall_transition,
            ]
            .into_iter()
            .flatten()
            .enumerate()
            {
                *table = made_up(&kit_header.delay_index_1, &kit_header.delay_index_2, 0.1 + 0.01 * k as f64, 1.0);
            }
            for table in [&mut group.rise_constraint, &mut group.fall_constraint].into_iter().flatten() {
                *table = made_up(&kit_header.constraint_index_1, &kit_header.constraint_index_2, 0.05, 0.05);
            }
        }
    }
    let path = scratch("kit_header").join("necrun_tt.lib");
    std::fs::write(&path, write_library(&kit_header, "necrun_tt", &[cell.clone()])).unwrap();
    same_cell(&cell, &read_tables(&path).unwrap()[0]);

    let read = read_header_with(&path, "delay_template_7x7", "constraint_template_4x4").unwrap();
    let mut wanted = kit_header.clone();
    wanted.library = "necrun_tt".into();
    assert_eq!(serde_json::to_string(&read).unwrap(), serde_json::to_string(&wanted).unwrap());
    yosys_maps(&path, "sg13g2_dfrbp_1").unwrap();
}

// REFUSED CELLS

#[test]
fn broken_tables_are_refused() {
    let mut cell = flop();
    cell.pins[3].timing[0].cell_rise.as_mut().unwrap().values[1][2] = f64::NAN;
    let error = format!("{:#}", check_cell(&cell).unwrap_err());
    assert!(error.contains("pin Q related to CLK, cell_rise"), "{error}");

    let mut cell = flop();
    cell.pins[1].timing[0].rise_constraint.as_mut().unwrap().values.pop();
    assert!(check_cell(&cell).is_err());

    let mut cell = flop();
    cell.pins[0].rise_capacitance = Some(-0.001);
    assert!(check_cell(&cell).is_err());

    let mut cell = flop();
    cell.area = 0.0;
    assert!(check_cell(&cell).is_err());

    let mut cell = flop();
    cell.power_pins[0].1 = "power".into();
    let error = format!("{:#}", check_cell(&cell).unwrap_err());
    assert!(error.contains("pg_type power"), "{error}");
}

#[test]
#[should_panic(expected = "cannot be written")]
fn writer_panics_on_a_broken_table() {
    let mut cell = flop();
    cell.pins[4].timing[0].fall_transition.as_mut().unwrap().values[0][0] = f64::INFINITY;
    write_library(&header(), "necrun_test", &[cell]);
}

// MISSING AND GARBLED LIBRARIES

#[test]
fn reader_fails_on_missing_or_garbled_library() {
    let folder = scratch("read_bad");
    let text = write_library(&header(), "necrun_test", &[flop()]);

    let garbled = [
        (text[..text.len() - 40].to_string(), "does not parse"),
        (text.replacen("area : 11.1111;", "area : eleven;", 1), "area"),
        (text.replacen("rise_capacitance : 0.00312345;", "rise_capacitance : 0.0031x2345;", 1), "rise_capacitance"),
        (text.replacen("timing_type : rising_edge;", "timing_type : rising_edgy;", 1), "timing_type"),
        (text.replacen("index_2 (\"0.001, 0.01, 0.05, 0.2\");\n          values", "values", 1), "index_1 and index_2"),
        (text.replacen("0.2103844, ", "", 1), "11 values for a 3x4 index"),
        (text.replacen("library (necrun_test) {", "library (necrun_test) {\n  nokit_attribute : 3;", 1), "nokit_attribute"),
    ];
    for (k, (variant, wanted)) in garbled.iter().enumerate() {
        assert_ne!(variant, &text, "variant {k} changed nothing");
        let path = folder.join(format!("variant_{k}.lib"));
        std::fs::write(&path, variant).unwrap();
        let error = format!("{:#}", read_tables(&path).expect_err(&format!("variant {k} was read")));
        assert!(error.contains(wanted), "variant {k}: {error}");
    }
}

// YOSYS

#[test]
fn yosys_maps_the_flop() {
    let path = written("yosys flop with spaces", &[flop()]);
    yosys_maps(&path, "sg13g2_dfrbp_1").unwrap();
}

#[test]
fn yosys_maps_the_latch() {
    let path = written("yosys_latch", &[latch()]);
    yosys_maps(&path, "sg13g2_dlhq_1").unwrap();
}

#[test]
fn yosys_fails_on_an_absent_or_unusable_cell() {
    let path = written("yosys_absent", &[flop()]);
    let error = format!("{:#}", yosys_maps(&path, "nokit_dff_1").unwrap_err());
    assert!(error.contains("no cell nokit_dff_1"), "{error}");

    // a flop whose next state is not a plain pin cannot serve dfflibmap
    let mut cell = flop();
    cell.name = "nokit_dff_1".into();
    cell.state.as_mut().unwrap().attributes[1].1 = "D&RESET_B".into();
    let path = written("yosys_unusable", &[cell]);
    let error = format!("{:#}", yosys_maps(&path, "nokit_dff_1").unwrap_err());
    assert!(error.contains("yosys did not map nokit_dff_1"), "{error}");

    let error = format!("{:#}", yosys_maps(&scratch("yosys_missing").join("nokit.lib"), "sg13g2_dfrbp_1").unwrap_err());
    assert!(error.contains("nokit.lib"), "{error}");
}

fn scan_flop() -> CellModel {
    let mut cell = flop();
    cell.name = "sg13g2_sdfbbp_1".into();
    for name in ["SCD", "SCE", "SET_B"] {
        cell.pins.push(input(name, false, 0.00301234, 0.00309876, vec![]));
    }
    cell.state = Some(StateGroup {
        kind: "ff".into(),
        state: ("IQ".into(), "IQN".into()),
        attributes: vec![
            ("clocked_on".into(), "CLK".into()),
            ("next_state".into(), "(SCE*SCD)+(!SCE*D)".into()),
            ("clear".into(), "!RESET_B".into()),
            ("preset".into(), "!SET_B".into()),
            ("clear_preset_var1".into(), "H".into()),
            ("clear_preset_var2".into(), "L".into()),
        ],
    });
    cell
}

#[test]
fn scan_flop_reads_back() {
    let cell = scan_flop();
    let path = written("scan_read", std::slice::from_ref(&cell));
    same_cell(&cell, &read_tables(&path).unwrap()[0]);
}

#[test]
#[ignore = "known miss: dfflibmap uses no cell whose ff group leaves input pins unused or whose next_state is not a single pin, and the scan pins SCD and SCE are one or the other"]
fn yosys_maps_the_scan_flop() {
    let path = written("yosys_scan", &[scan_flop()]);
    yosys_maps(&path, "sg13g2_sdfbbp_1").unwrap();
}

#[test]
fn yosys_maps_a_low_enable_latch_with_clear_and_a_plain_flop() {
    let mut low = latch();
    low.name = "sg13g2_dllrq_1".into();
    low.pins[0].name = "GATE_N".into();
    low.pins.push(input("RESET_B", false, 0.00255555, 0.00266666, vec![]));
    low.state.as_mut().unwrap().attributes =
        vec![("enable".into(), "!GATE_N".into()), ("data_in".into(), "D".into()), ("clear".into(), "!RESET_B".into())];
    for pin in &mut low.pins {
        for group in &mut pin.timing {
            if group.related_pin == "GATE" {
                group.related_pin = "GATE_N".into();
            }
        }
    }
    let path = written("yosys_low_latch", &[low]);
    yosys_maps(&path, "sg13g2_dllrq_1").unwrap();

    let mut plain = flop();
    plain.name = "nokit_dff_1".into();
    plain.pins.retain(|p| p.name != "RESET_B");
    for pin in &mut plain.pins {
        pin.timing.retain(|g| g.related_pin != "RESET_B");
    }
    plain.state.as_mut().unwrap().attributes.retain(|(name, _)| name != "clear");
    let path = written("yosys_plain_flop", &[plain]);
    yosys_maps(&path, "nokit_dff_1").unwrap();
}

#[test]
fn yosys_checks_follow_the_next_state() {
    let path = written("yosys_check_scan", &[scan_flop()]);
    assert_eq!(yosys_check(&path, "sg13g2_sdfbbp_1").unwrap(), YosysCheck::Instantiated);

    let path = written("yosys_check_flop", &[flop()]);
    assert_eq!(yosys_check(&path, "sg13g2_dfrbp_1").unwrap(), YosysCheck::Mapped);

    let path = written("yosys_check_latch", &[latch()]);
    assert_eq!(yosys_check(&path, "sg13g2_dlhq_1").unwrap(), YosysCheck::Mapped);
}

#[test]
fn check_choice_on_read_back_groups() {
    let mut cells = Vec::new();
    for (name, next_state) in [("nokit_dff_1", "D"), ("nokit_dffn_1", "!D"), ("sg13g2_sdfbbp_1", "(SCE*SCD)+(!SCE*D)")] {
        let mut cell = scan_flop();
        cell.name = name.into();
        cell.state.as_mut().unwrap().attributes[1].1 = next_state.into();
        cells.push(cell);
    }
    let path = written("yosys_check_choice", &cells);
    let read = read_tables(&path).unwrap();
    let check = |name: &str| yosys_check_for(read.iter().find(|c| c.name == name).unwrap().state.as_ref().unwrap());
    assert_eq!(check("nokit_dff_1"), YosysCheck::Mapped);
    assert_eq!(check("nokit_dffn_1"), YosysCheck::Mapped);
    assert_eq!(check("sg13g2_sdfbbp_1"), YosysCheck::Instantiated);
}

#[test]
fn yosys_reads_instances_of_every_cell() {
    let path = written("yosys_instances", &[flop(), latch(), scan_flop()]);
    for cell in ["sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_sdfbbp_1"] {
        yosys_reads_instance(&path, cell).unwrap_or_else(|error| panic!("{cell}: {error:#}"));
    }
}

#[test]
fn instance_check_fails_on_an_absent_cell_or_a_garbled_library() {
    let path = written("yosys_instance_absent", &[flop()]);
    let error = format!("{:#}", yosys_reads_instance(&path, "sg13g2_sdfbbp_1").unwrap_err());
    assert!(error.contains("no cell sg13g2_sdfbbp_1"), "{error}");

    let text = write_library(&header(), "necrun_test", &[scan_flop()]);
    let path = scratch("yosys_instance_garbled").join("necrun_test.lib");
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    let error = format!("{:#}", yosys_reads_instance(&path, "sg13g2_sdfbbp_1").unwrap_err());
    assert!(error.contains("necrun_test.lib"), "{error}");
    assert!(yosys_check(&path, "sg13g2_sdfbbp_1").is_err());
}
