mod common;

use common::{fails, root};
use necrun::extract::allowance::{self, Bias, Geometry, Model};
use necrun::config::{self, Method};
use necrun::kit::Kit;
use necrun::spice::{Engine, EngineConfig};

const EPSILON_0: f64 = 8.8541878128e-12;

/// Oxide capacitance per area (epsroxo 3.9 over toxo of the model card at tt) and the lengths that
/// pre_layout 1 adds (dlq once, lov on the source and the drain side), from the kit's parameter file
fn hand(model: Model, w: f64) -> f64 {
    let (tox, dlq, lov) = match model {
        Model::Nmos => (2.2404e-9, 20e-9, 9e-9),
        Model::Pmos => (1.9704e-9, 30e-9, 8.85e-9),
    };
    3.9 * EPSILON_0 / tox * w * (dlq + 2.0 * lov)
}

#[test]
fn allowance_against_the_oxide_capacitance() {
    let base = root().join("build/test/allowance");
    let _ = std::fs::remove_dir_all(&base);
    let method = Method::load(root()).unwrap();
    let mut config = EngineConfig::for_job(root(), "test-allowance", 2, method.solver.clone()).unwrap();
    config.run_dir = base.join("run");
    config.cache_dir = base.join("cache");
    let engine = Engine::new(config).unwrap();
    let kit = Kit::from_env().unwrap();
    let corner = config::corner(root(), "tt").unwrap();
    let devices = [Geometry { model: Model::Nmos, w: 0.42e-6, l: 0.13e-6, ng: 1, m: 1 }, Geometry { model: Model::Pmos, w: 0.42e-6, l: 0.13e-6, ng: 1, m: 1 }];
    let charges = allowance::gate_charges(&engine, &kit, &corner, &devices, 2, &base.join("decks")).unwrap();

    // The hand figure holds the whole allowance at the full oxide capacitance over the whole swing.
    // The channel part only counts above threshold and the overlap only in accumulation, so the
    // model gives 0.72 (nmos) and 0.59 (pmos) of it; half of it or twice it, or the settings
    // swapped, fall outside these bounds.
    for (geometry, charge) in devices.iter().zip(&charges) {
        let expected = hand(geometry.model, geometry.w);
        let found = charge.allowance(Bias::Own);
        assert!(found > 0.5 * expected && found < expected, "{}: {found:e} F against {expected:e} F by hand", geometry.label());
        assert!(charge.own[1] > 0.0 && charge.own[0] > charge.own[1], "{charge:?}");
    }
    assert!(base.join("decks/gate_charge_nmos_w420n_l130n_ng1_m1.spice").is_file());
    assert!(base.join("decks/.spiceinit").is_file());
}

#[test]
fn cell_outside_the_kit_fails() {
    let error = fails(&["allowance", "nokit_dff"]);
    assert!(error.contains("nokit_dff is not a cell of the kit"), "{error}");
}

// These run at ss, so that the results of the cell at tt stay in place.
#[test]
fn garbled_or_incomplete_extraction_fails() {
    for (case, expected) in [
        ("allowance_garbled.ext", "allowance_garbled.ext:13: node line of A is garbled"),
        ("allowance_no_gate.ext", "the gate net B of the sg13_lv_nmos at 10 0 has no node line"),
        ("nokit.ext", "not found: run necrun extract sg13g2_dlhq_1 first"),
    ] {
        let path = format!("tests/cases/{case}");
        let error = fails(&["allowance", "sg13g2_dlhq_1", "--corner", "ss", "--ext", &path]);
        assert!(error.contains(expected), "{case}: {error}");
        let marker = root().join("build/allowance/sg13g2_dlhq_1/ss/FAILED");
        assert!(std::fs::read_to_string(&marker).unwrap().contains(expected), "{case}");
    }
}
