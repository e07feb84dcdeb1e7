use necrun::char::{crosscheck, run};
use necrun::netlist::{parse_file, write_netlist};

mod common;
use common::root;

/// Clock-to-Q of Q rising on the extracted sg13g2_dfrbp_1 of the crunch cases, with the layout
/// allowance written into the netlist file at each setting, measured by necrun and by the ngspice
/// program on a deck that includes the file as it is, as signoff's direct runs do
fn clock_to_q(setting: u8) -> crosscheck::Crosscheck {
    let folder = root().join("build/test-layout-allowance");
    std::fs::create_dir_all(&folder).unwrap();
    let mut case = parse_file(&root().join("tests/cases/crunch_dfrbp_1_magic.spice")).unwrap();
    case.subckts[0].set_pre_layout(setting).unwrap();
    let netlist = folder.join(format!("sg13g2_dfrbp_1_{setting}.spice"));
    std::fs::write(&netlist, write_netlist(&case)).unwrap();

    let job = format!("test-layout-allowance-{setting}");
    let ctx = run::Context::at_netlist(root(), "sg13g2_dfrbp_1", "tt", &job, &netlist, &job, Some(1), false).unwrap();
    assert_eq!(ctx.pre_layout, setting);
    let arcs = run::arcs(&ctx.cell).unwrap();
    let arc = arcs.iter().find(|a| a.output == "Q").unwrap();
    crosscheck::run(&ctx, arc, 0.0966, 0.0234).unwrap()
}

#[test]
fn the_setting_travels_in_the_netlist_file() {
    let with = clock_to_q(1);
    let without = clock_to_q(0);
    for check in [&with, &without] {
        assert!(check.passes(), "necrun {} ps, ngspice {} ps", check.necrun_s * 1e12, check.meas_s * 1e12);
    }

    // the allowance adds 35 to 71 ps to clock-to-Q on the six cells; a deck that dropped or fixed
    // the setting would give both runs one delay
    let added = with.meas_s - without.meas_s;
    eprintln!("clock-to-Q: pre_layout 1 {:.3} ps, 0 {:.3} ps (ngspice)", with.meas_s * 1e12, without.meas_s * 1e12);
    assert!(added > 30e-12 && added < 80e-12, "pre_layout 1 against 0: {} ps", added * 1e12);
}
