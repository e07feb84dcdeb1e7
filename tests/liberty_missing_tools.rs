use necrun::liberty::{write_library, yosys_maps, CellModel, Header, PinModel, StateGroup};
use std::path::Path;

// Made-up test data, with no kit or simulated value.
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
        slew_derate_from_library: 1.0,
        delay_index_1: vec![0.02, 1.5],
        delay_index_2: vec![0.001, 0.2],
        constraint_index_1: vec![0.02, 1.5],
        constraint_index_2: vec![0.02, 1.5],
        default_max_transition: 2.0,
    }
}

fn pin(name: &str, direction: &str, function: Option<&str>) -> PinModel {
    PinModel {
        name: name.into(),
        direction: direction.into(),
        clock: name == "CLK",
        function: function.map(str::to_string),
        rise_capacitance: None,
        fall_capacitance: None,
        max_capacitance: None,
        timing: vec![],
    }
}

// The only test of this binary, because it empties PATH for the whole process.
#[test]
fn missing_tools_fail() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-liberty/missing_tools");
    std::fs::create_dir_all(folder.join("empty")).unwrap();
    let cell = CellModel {
        name: "nokit_dff_1".into(),
        area: 3.0,
        pins: vec![pin("CLK", "input", None), pin("D", "input", None), pin("Q", "output", Some("IQ"))],
        state: Some(StateGroup {
            kind: "ff".into(),
            state: ("IQ".into(), "IQN".into()),
            attributes: vec![("clocked_on".into(), "CLK".into()), ("next_state".into(), "D".into())],
        }),
        power_pins: vec![],
    };
    let lib = folder.join("nokit.lib");
    std::fs::write(&lib, write_library(&header(), "nokit", &[cell])).unwrap();

    std::env::set_var("PATH", folder.join("empty"));
    let error = format!("{:#}", yosys_maps(&lib, "nokit_dff_1").unwrap_err());
    assert!(error.contains("cannot run yosys"), "{error}");
}
