use necrun::cell::Cell;
use necrun::char::bench::{self, Deck};
use necrun::char::pincap;
use necrun::config::{self, Method};
use necrun::kit::Kit;
use necrun::spice::{Engine, EngineConfig, Outcome};
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Charge over swing of two known capacitors, one to ground and one to the supply: 2 fF and 3 fF
/// on both edges. A factor of 2 or a swapped edge cannot come within 1 %.
#[test]
fn pin_capacitance_of_known_capacitors() {
    let cases = root().join("tests/cases");
    let cell = Cell::load(&cases.join("capcell.toml")).unwrap();
    let netlist = cases.join("capcell.spice");
    let method = Method::load(root()).unwrap();
    let corner = config::corner(root(), "tt").unwrap();
    let kit = Kit::from_env().unwrap();
    let ports = bench::subckt_ports(&netlist, "capcell").unwrap();
    let engine = Engine::new(EngineConfig::for_job(root(), "test-capcell", 1, method.solver.clone()).unwrap()).unwrap();

    let ramp = 0.1e-9;
    let deck = Deck::new("pin capacitance of known capacitors", &kit, &corner, &netlist, &method.solver);
    let bench = pincap::pincap_bench(&cell, &ports, deck, "capcell/tt/known/pincap".into(), "tt", corner.vdd, ramp);
    let point = pincap::pincap_point(&cell, ramp);
    let outcome = engine.run(&bench, &[point], "pincap-known", |_, waves| pincap::measure(&cell, waves, corner.vdd, ramp));
    let caps = match outcome.into_iter().next() {
        Some(Outcome::Pass(caps)) => caps,
        other => panic!("pin capacitance bench: {other:?}"),
    };
    for (pin, farads) in [("D", 2e-15), ("GATE", 3e-15)] {
        let cap = caps.iter().find(|(p, _)| p == pin).unwrap().1;
        assert!((cap.rise - farads).abs() < 0.01 * farads, "{pin} rise {:.4} fF", cap.rise * 1e15);
        assert!((cap.fall - farads).abs() < 0.01 * farads, "{pin} fall {:.4} fF", cap.fall * 1e15);
    }
}
