use necrun::config;
use necrun::kit::Kit;
use necrun::liberty::{lef_area, read_header, read_header_with, read_tables};
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::from_env().expect("the kit is needed for these tests")
}

fn kit_liberty(corner: &str) -> PathBuf {
    kit().liberty(&config::corner(root(), corner).unwrap().liberty)
}

fn scratch(test: &str) -> PathBuf {
    let folder = root().join("build/test-liberty").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The kit text before its first cell, closed again
fn kit_header_text() -> String {
    let text = std::fs::read_to_string(kit_liberty("tt")).unwrap();
    let start = text.find("\n  cell (").expect("kit Liberty has cells");
    format!("{}\n}}\n", &text[..start])
}

fn error_of(text: &str, test: &str) -> String {
    let path = scratch(test).join("header.lib");
    std::fs::write(&path, text).unwrap();
    format!("{:#}", read_header(&path).expect_err("the header must be refused"))
}

// KIT HEADERS

#[test]
fn typical_header() {
    let header = read_header(&kit_liberty("tt")).unwrap();
    assert_eq!(header.library, "sg13g2_stdcell_typ_1p20V_25C");
    assert_eq!(header.time_unit_s, 1e-9);
    assert_eq!(header.cap_unit_f, 1e-12);
    assert_eq!(header.voltage_unit_v, 1.0);
    assert_eq!(header.current_unit_a, 1e-6);
    assert_eq!((header.nom_voltage, header.nom_temperature, header.nom_process), (1.2, 25.0, 1.0));
    for pct in [
        header.input_threshold_pct_rise,
        header.input_threshold_pct_fall,
        header.output_threshold_pct_rise,
        header.output_threshold_pct_fall,
    ] {
        assert_eq!(pct, 50.0);
    }
    assert_eq!((header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall), (20.0, 20.0));
    assert_eq!((header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall), (80.0, 80.0));
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.default_max_transition, 2.5074);
    assert_eq!(header.delay_index_1, [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]);
    assert_eq!(header.delay_index_2, [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]);
    assert_eq!(header.constraint_index_1, [0.0186, 0.51636, 1.263, 2.5074]);
    assert_eq!(header.constraint_index_2, [0.0186, 0.51636, 1.263, 2.5074]);
}

#[test]
fn slow_and_fast_headers_match_their_corners() {
    for corner in ["tt", "ss", "ff"] {
        let conditions = config::corner(root(), corner).unwrap();
        let header = read_header(&kit_liberty(corner)).unwrap();
        assert_eq!(header.library, format!("sg13g2_stdcell_{}", conditions.liberty));
        assert_eq!(header.nom_voltage, conditions.vdd, "{corner}");
        assert_eq!(header.nom_temperature, conditions.temperature, "{corner}");
        assert_eq!(header.delay_index_1.len(), 7, "{corner}");
        assert_eq!(header.delay_index_2.len(), 7, "{corner}");
        assert_eq!(header.constraint_index_1.len(), 4, "{corner}");
        assert_eq!(header.constraint_index_2.len(), 4, "{corner}");
    }
}

#[test]
fn header_part_alone_reads_like_the_whole_file() {
    let path = scratch("header_part").join("header.lib");
    std::fs::write(&path, kit_header_text()).unwrap();
    let part = read_header(&path).unwrap();
    let whole = read_header(&kit_liberty("tt")).unwrap();
    assert_eq!(serde_json::to_string(&part).unwrap(), serde_json::to_string(&whole).unwrap());
}

// MISSING AND GARBLED HEADERS

#[test]
fn every_missing_attribute_is_named() {
    let text = kit_header_text();
    let names = [
        "time_unit",
        "voltage_unit",
        "current_unit",
        "capacitive_load_unit",
        "nom_voltage",
        "nom_temperature",
        "nom_process",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "default_max_transition",
    ];
    for name in names {
        let kept: Vec<&str> = text
            .lines()
            .filter(|l| {
                let l = l.trim_start();
                !(l.starts_with(name) && l[name.len()..].trim_start().starts_with([':', '(']))
            })
            .collect();
        assert_eq!(kept.len() + 1, text.lines().count(), "{name} is on exactly one line");
        let error = error_of(&kept.join("\n"), "missing_attribute");
        assert!(error.contains(name), "{name}: {error}");
    }
}

#[test]
fn missing_templates_are_named() {
    let text = kit_header_text();
    for template in ["TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4"] {
        let renamed = text.replace(&format!("lu_table_template ({template})"), "lu_table_template (nokit_template)");
        let error = error_of(&renamed, "missing_template");
        assert!(error.contains(template) && error.contains("missing"), "{error}");
    }
}

#[test]
fn template_without_index_or_with_swapped_variables_fails() {
    let text = kit_header_text();
    let start = text.find("lu_table_template (TIMING_DELAY_7x7ds1)").unwrap();
    let line = start + text[start..].find("index_2").unwrap();
    let end = line + text[line..].find('\n').unwrap();
    let without_index = format!("{}{}", &text[..line], &text[end + 1..]);
    let error = error_of(&without_index, "template_without_index");
    assert!(error.contains("TIMING_DELAY_7x7ds1 has no index_2"), "{error}");

    let swapped = text.replacen(
        "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
        1,
    );
    assert_ne!(swapped, text);
    let error = error_of(&swapped, "template_swapped");
    assert!(error.contains("TIMING_DELAY_7x7ds1 has variable_1"), "{error}");
}

#[test]
fn truncated_kit_file_fails() {
    let text = std::fs::read_to_string(kit_liberty("tt")).unwrap();
    for cut in [text.len() / 2, text.len() - 3, 2000] {
        let error = error_of(&text[..cut], "truncated");
        assert!(!error.is_empty());
    }
}

#[test]
fn garbled_header_fails() {
    let text = kit_header_text();
    let garbled = [
        (text.replacen("nom_voltage : 1.2;", "nom_voltage : 1.2 volts volts;", 1), "line 47"),
        (text.replacen("index_1 (\"0.0186, 0.0966,", "index_1 (\"0.0186, zz,", 1), "does not parse"),
        (text.replacen("time_unit : \"1ns\";", "time_unit : \"7furlongs\";", 1), "time_unit is unreadable"),
        (text.replacen("slew_derate_from_library : 1;", "slew_derate_from_library : one;", 1), "slew_derate_from_library"),
        (text.replacen("library (", "libary (", 1), "does not parse"),
        (text.replacen("{", "", 1), "does not parse"),
        (String::new(), "does not parse"),
    ];
    for (k, (variant, wanted)) in garbled.iter().enumerate() {
        assert!(variant.is_empty() || variant != &text, "variant {k} changed nothing");
        let error = error_of(variant, &format!("garbled_{k}"));
        assert!(error.contains(wanted), "variant {k}: {error}");
    }
}

#[test]
fn missing_file_is_named() {
    let path = root().join("build/test-liberty/nokit_typ.lib");
    let error = format!("{:#}", read_header(&path).unwrap_err());
    assert!(error.contains("nokit_typ.lib"), "{error}");
    let error = format!("{:#}", read_tables(&path).unwrap_err());
    assert!(error.contains("nokit_typ.lib"), "{error}");
}

#[test]
fn other_templates_by_name() {
    let header = read_header_with(&kit_liberty("tt"), "TIMING_DELAY_7x7ds1", "TIMING_DELAY_7x7ds1").unwrap_err();
    assert!(format!("{header:#}").contains("variable_1"), "{header:#}");
}

// LEF

#[test]
fn lef_size_of_dfrbp_1() {
    let area = lef_area(&kit().lef(), "sg13g2_dfrbp_1").unwrap();
    assert!((area - 52.6176).abs() < 1e-9, "{area}");
    let area = lef_area(&kit().lef(), "sg13g2_dlhq_1").unwrap();
    assert!(area > 0.0);
}

#[test]
fn lef_missing_macro_is_named() {
    let error = format!("{:#}", lef_area(&kit().lef(), "nokit_dff_1").unwrap_err());
    assert!(error.contains("nokit_dff_1"), "{error}");

    // a prefix of a real name is not that macro
    let error = format!("{:#}", lef_area(&kit().lef(), "sg13g2_dfrbp").unwrap_err());
    assert!(error.contains("no macro sg13g2_dfrbp"), "{error}");
}

#[test]
fn lef_garbled_or_missing_fails() {
    let folder = scratch("lef");
    let good = "MACRO nokit_dff_1\n  CLASS CORE ;\n  SIZE 2.5 BY 3.78 ;\nEND nokit_dff_1\n";
    let path = folder.join("good.lef");
    std::fs::write(&path, good).unwrap();
    assert!((lef_area(&path, "nokit_dff_1").unwrap() - 9.45).abs() < 1e-12);

    let path = folder.join("garbled.lef");
    std::fs::write(&path, good.replace("2.5 BY", "2,5 BY")).unwrap();
    let error = format!("{:#}", lef_area(&path, "nokit_dff_1").unwrap_err());
    assert!(error.contains("unreadable SIZE"), "{error}");

    let path = folder.join("sizeless.lef");
    std::fs::write(&path, good.replace("  SIZE 2.5 BY 3.78 ;\n", "")).unwrap();
    let error = format!("{:#}", lef_area(&path, "nokit_dff_1").unwrap_err());
    assert!(error.contains("no SIZE"), "{error}");

    let error = format!("{:#}", lef_area(&folder.join("nokit.lef"), "nokit_dff_1").unwrap_err());
    assert!(error.contains("nokit.lef"), "{error}");
}
