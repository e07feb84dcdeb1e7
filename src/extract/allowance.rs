use super::ext::{pair, parse_ext, Ext, ExtDevice};
use crate::char::bench::g;
use crate::config::{self, Corner, Method};
use crate::kit::Kit;
use crate::measure::integral;
use crate::netlist::{Element, Subckt};
use crate::outputs::{check_name, Outputs};
use crate::spice::{Bench, Engine, EngineConfig, MeasureError, Outcome, Point, Waves};
use anyhow::{anyhow, bail, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

const TEMPLATE: &str = include_str!("../../templates/spice/gate_charge.spice");

// GATE RAMP
pub const DELAY: f64 = 0.5e-9;
pub const RAMP: f64 = 1.0e-9;
pub const SETTLE: f64 = 0.5e-9;
pub const TSTEP: f64 = 2e-12;
/// Voltages of the written charge curves, rail to rail
pub const CURVE_POINTS: usize = 13;

// The run goes on past the end of the integral, so the meas lines of the kept deck never ask
// for the last time point, which ngspice may place a rounding step short of tstop.
const TAIL: f64 = 0.2e-9;

/// Cache name of the measurement; raise it when `measure` changes
const MEASUREMENT: &str = "gate-charge-1";

pub fn integral_end() -> f64 {
    DELAY + RAMP + SETTLE
}

pub fn tstop() -> f64 {
    integral_end() + TAIL
}

// DEVICES OF THE KIT

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Model {
    Nmos,
    Pmos,
}

impl Model {
    pub fn from_name(name: &str) -> Option<Model> {
        match name.to_ascii_lowercase().as_str() {
            "sg13_lv_nmos" => Some(Model::Nmos),
            "sg13_lv_pmos" => Some(Model::Pmos),
            _ => None,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Model::Nmos => "sg13_lv_nmos",
            Model::Pmos => "sg13_lv_pmos",
        }
    }

    /// The device's own rail (source and bulk) and the other rail
    pub fn rails(self, vdd: f64) -> (f64, f64) {
        match self {
            Model::Nmos => (0.0, vdd),
            Model::Pmos => (vdd, 0.0),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Geometry {
    pub model: Model,
    /// total width over all fingers, in metres
    pub w: f64,
    pub l: f64,
    pub ng: u32,
    pub m: u32,
}

impl Geometry {
    /// For example nmos_w420n_l130n_ng1_m1
    pub fn label(&self) -> String {
        let short = match self.model {
            Model::Nmos => "nmos",
            Model::Pmos => "pmos",
        };
        format!("{short}_w{}n_l{}n_ng{}_m{}", (self.w * 1e9).round(), (self.l * 1e9).round(), self.ng, self.m)
    }

    /// Widths and lengths within 1 pm are the same
    pub fn same(&self, other: &Geometry) -> bool {
        self.model == other.model && self.ng == other.ng && self.m == other.m && (self.w - other.w).abs() < 1e-12 && (self.l - other.l).abs() < 1e-12
    }

    /// Gate width of every instance together
    pub fn total_width(&self) -> f64 {
        self.w * self.m as f64
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitDevice {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub geometry: Geometry,
}

/// The kit's own spelling of the cell and its devices, from the kit's SPICE netlist
pub fn kit_devices(kit: &Kit, cell: &str) -> Result<(String, Vec<KitDevice>)> {
    let spelled = kit.cell_name(cell)?;
    let netlist = crate::netlist::parse_file(&kit.spice())?;
    let subckt = netlist.subckt(&spelled).ok_or_else(|| anyhow!("the kit SPICE netlist has no subcircuit {spelled}"))?;
    Ok((spelled, devices_of(subckt)?))
}

pub fn devices_of(subckt: &Subckt) -> Result<Vec<KitDevice>> {
    let mut devices = Vec::new();
    for element in subckt.devices() {
        let Element::Device { name, nodes, model, .. } = element else { continue };
        let known = Model::from_name(model)
            .ok_or_else(|| anyhow!("{name} of {} is a {model}, and the allowance is known for sg13_lv_nmos and sg13_lv_pmos only", subckt.name))?;
        if nodes.len() != 4 {
            bail!("{name} of {} has {} nodes, not drain, gate, source and bulk", subckt.name, nodes.len());
        }
        let length = |key: &str| -> Result<f64> {
            match element.param(key) {
                Some(value) if value.is_finite() && value > 0.0 => Ok(value),
                Some(value) => bail!("{name} of {} has {key}={value}", subckt.name),
                None => bail!("{name} of {} gives no {key}", subckt.name),
            }
        };
        let count = |key: &str| -> Result<u32> {
            match element.param(key) {
                None => Ok(1),
                Some(value) if value >= 1.0 && value.fract() == 0.0 && value < 1e6 => Ok(value as u32),
                Some(value) => bail!("{name} of {} has {key}={value}, not a whole number of 1 or more", subckt.name),
            }
        };
        let geometry = Geometry { model: known, w: length("w")?, l: length("l")?, ng: count("ng")?, m: count("m")? };
        devices.push(KitDevice {
            name: name.clone(),
            drain: nodes[0].clone(),
            gate: nodes[1].clone(),
            source: nodes[2].clone(),
            bulk: nodes[3].clone(),
            geometry,
        });
    }
    if devices.is_empty() {
        bail!("{} has no MOS devices", subckt.name);
    }
    Ok(devices)
}

/// Distinct geometries in the order of their first device
pub fn geometries(devices: &[KitDevice]) -> Vec<Geometry> {
    let mut distinct: Vec<Geometry> = Vec::new();
    for device in devices {
        if !distinct.iter().any(|known| known.same(&device.geometry)) {
            distinct.push(device.geometry);
        }
    }
    distinct
}

// GATE CHARGE BENCH

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Bias {
    /// source, drain and bulk at the device's own rail
    Own,
    /// the drain at the other rail
    Other,
}

pub const BIASES: [Bias; 2] = [Bias::Own, Bias::Other];
/// pre_layout values, in the order of every pair below
pub const SETTINGS: [u32; 2] = [1, 0];

impl Bias {
    pub fn name(self) -> &'static str {
        match self {
            Bias::Own => "own",
            Bias::Other => "other",
        }
    }
}

/// Current vector of the gate source of one bias and setting, as the template names it
pub fn gate_source(bias: Bias, setting: u32) -> String {
    format!("i(vg_{}_{setting})", bias.name())
}

/// The filled template. Without `tran` it is the engine's bench, which sends its own transient.
pub fn deck(geometry: &Geometry, kit: &Kit, corner: &Corner, tran: Option<&str>) -> Result<String> {
    let vdd = corner.vdd;
    let (own, other) = geometry.model.rails(vdd);
    let fills = [
        ("@MODEL@", geometry.model.name().to_string()),
        ("@W@", g(geometry.w)),
        ("@L@", g(geometry.l)),
        ("@NG@", geometry.ng.to_string()),
        ("@M@", geometry.m.to_string()),
        ("@CORNER_LIB@", kit.mos_corner_lib().display().to_string()),
        ("@SECTION@", corner.section.clone()),
        ("@TEMPERATURE@", g(corner.temperature)),
        ("@OWN@", g(own)),
        ("@OTHER@", g(other)),
        ("@DELAY@", g(DELAY)),
        ("@RAMP_END@", g(DELAY + RAMP)),
        ("@END@", g(integral_end())),
        ("@STOP@", g(tstop())),
        ("@VDD@", g(vdd)),
        ("@TRAN@", tran.map(|line| format!(".{line}")).unwrap_or_default()),
    ];
    let mut text = TEMPLATE.to_string();
    for (key, value) in fills {
        text = text.replace(key, &value);
    }
    if let Some(line) = text.lines().find(|line| line.contains('@')) {
        bail!("the gate charge template keeps a field after filling: {line}");
    }
    Ok(text)
}

/// Switched gate capacitance of one geometry in farads, by bias, each as [pre_layout 1, pre_layout 0]
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GateCharge {
    pub own: [f64; 2],
    pub other: [f64; 2],
    /// charge into the gate at each of the curve voltages, by bias and setting, in coulombs
    pub curves: Vec<Vec<Vec<f64>>>,
}

impl GateCharge {
    pub fn capacitance(&self, bias: Bias) -> [f64; 2] {
        match bias {
            Bias::Own => self.own,
            Bias::Other => self.other,
        }
    }

    /// What pre_layout 1 adds over pre_layout 0
    pub fn allowance(&self, bias: Bias) -> f64 {
        let [with, without] = self.capacitance(bias);
        with - without
    }
}

pub fn curve_voltages(vdd: f64) -> Vec<f64> {
    (0..CURVE_POINTS).map(|k| vdd * k as f64 / (CURVE_POINTS - 1) as f64).collect()
}

/// Charge moved into each gate over the ramp and its settling, over the swing. ngspice gives a
/// source's current flowing from its positive node through the source, so the current into the
/// gate is its negative.
pub fn measure(waves: &Waves, vdd: f64) -> Result<GateCharge, MeasureError> {
    let time = waves.get("time").ok_or_else(|| MeasureError::Error("no vector time".into()))?;
    let mut capacitances = Vec::new();
    let mut curves = Vec::new();
    for bias in BIASES {
        let mut bias_curves = Vec::new();
        for setting in SETTINGS {
            let name = gate_source(bias, setting);
            let current = waves.get(&name).ok_or_else(|| MeasureError::Error(format!("no vector {name}")))?;
            let into_gate: Vec<f64> = current.iter().map(|i| -i).collect();
            let charge = integral(time, &into_gate, DELAY, integral_end())
                .ok_or_else(|| MeasureError::Error(format!("{name}: the ramp lies outside the run")))?;
            let capacitance = charge / vdd;
            if !(capacitance.is_finite() && capacitance > 0.0) {
                return Err(MeasureError::Error(format!("the gate of {} bias at pre_layout {setting} takes {capacitance:e} F", bias.name())));
            }
            capacitances.push(capacitance);
            let mut curve = vec![0.0];
            for k in 1..CURVE_POINTS {
                let at = DELAY + RAMP * k as f64 / (CURVE_POINTS - 1) as f64;
                let moved = integral(time, &into_gate, DELAY, at).ok_or_else(|| MeasureError::Error(format!("{name}: no charge at {at:e} s")))?;
                curve.push(moved);
            }
            bias_curves.push(curve);
        }
        curves.push(bias_curves);
    }
    Ok(GateCharge { own: [capacitances[0], capacitances[1]], other: [capacitances[2], capacitances[3]], curves })
}

pub fn gate_charge_point(label: &str) -> Point {
    let mut vectors = vec!["time".to_string()];
    for bias in BIASES {
        for setting in SETTINGS {
            vectors.push(gate_source(bias, setting));
        }
    }
    Point { label: label.to_string(), alters: Vec::new(), tstep: TSTEP, tstop: tstop(), vectors }
}

/// Gate charge of every geometry, `workers` benches at a time. Each filled deck is kept in
/// `deck_folder` with its transient and the kit's .spiceinit, so `ngspice -b` runs it there.
pub fn gate_charges(engine: &Engine, kit: &Kit, corner: &Corner, geometries: &[Geometry], workers: usize, deck_folder: &Path) -> Result<Vec<GateCharge>> {
    use rayon::prelude::*;

    std::fs::create_dir_all(deck_folder).with_context(|| format!("cannot make {}", deck_folder.display()))?;
    std::fs::copy(kit.spiceinit(), deck_folder.join(".spiceinit")).context("cannot copy the kit's .spiceinit")?;
    let tran = crate::spice::tran_line(TSTEP, tstop(), &engine.config.solver).map_err(|reason| anyhow!(reason))?;
    let vdd = corner.vdd;

    let one = |geometry: &Geometry| -> Result<GateCharge> {
        let label = geometry.label();
        let kept = deck_folder.join(format!("gate_charge_{label}.spice"));
        std::fs::write(&kept, deck(geometry, kit, corner, Some(&tran))?).with_context(|| format!("cannot write {}", kept.display()))?;
        let bench = Bench { key: format!("allowance/{}/{label}", corner.name), corner: corner.name.clone(), deck: deck(geometry, kit, corner, None)? };
        let point = gate_charge_point(&label);
        match engine.run(&bench, std::slice::from_ref(&point), MEASUREMENT, |_, waves| measure(waves, vdd)).into_iter().next() {
            Some(Outcome::Pass(charge)) => Ok(charge),
            Some(Outcome::Fail(reason)) | Some(Outcome::Error(reason)) => bail!("{reason}"),
            None => bail!("the engine returned nothing"),
        }
    };

    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers.max(1)).build().context("cannot start the bench pool")?;
    let results: Vec<Result<GateCharge>> = pool.install(|| geometries.par_iter().map(one).collect());
    let mut charges = Vec::new();
    let mut failed = Vec::new();
    for (geometry, result) in geometries.iter().zip(results) {
        match result {
            Ok(charge) => charges.push(charge),
            Err(error) => failed.push(format!("{}: {error:#}", geometry.label())),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} gate charge benches failed\n{}", failed.len(), geometries.len(), failed.join("\n"));
    }
    Ok(charges)
}

// MAGIC EXTRACTION

/// What Magic gives near the gate of one device
#[derive(Debug, Clone, PartialEq)]
pub struct NearGate {
    pub device: ExtDevice,
    /// coupling of the gate net to its source and drain nets, each net once
    pub coupling: f64,
    pub gate_substrate: f64,
}

impl Ext {
    /// Source and drain nets of a device that are not its gate net, each once
    fn others(device: &ExtDevice) -> BTreeSet<&str> {
        device.terminals.iter().map(String::as_str).filter(|name| *name != device.gate).collect()
    }

    pub fn near_gates(&self) -> Vec<NearGate> {
        self.devices
            .iter()
            .map(|device| NearGate {
                device: device.clone(),
                coupling: Ext::others(device).iter().map(|other| self.coupling(&device.gate, other)).sum(),
                gate_substrate: self.nodes.get(&device.gate).copied().unwrap_or(0.0),
            })
            .collect()
    }

    /// Gate-to-source and gate-to-drain coupling of the cell with every pair of nets counted once,
    /// and the substrate capacitance of every gate net counted once
    pub fn cell_sums(&self) -> (f64, f64) {
        let mut pairs = BTreeSet::new();
        let mut gates = BTreeSet::new();
        for device in &self.devices {
            gates.insert(device.gate.as_str());
            for other in Ext::others(device) {
                pairs.insert(pair(&device.gate, other));
            }
        }
        let coupling = pairs.iter().map(|(a, b)| self.coupling(a, b)).sum();
        let substrate = gates.iter().map(|gate| self.nodes.get(*gate).copied().unwrap_or(0.0)).sum();
        (coupling, substrate)
    }
}

// CELL FIGURES

/// Per-cell sums, capacitances in farads
#[derive(Debug, Clone, PartialEq)]
pub struct CellFigures {
    /// allowance of every kit device together, by bias
    pub allowance: [f64; 2],
    pub magic_coupling: f64,
    pub magic_substrate: f64,
}

impl CellFigures {
    /// Allowance over Magic's gate-to-source/drain coupling, by bias
    pub fn ratio(&self) -> [Option<f64>; 2] {
        self.allowance.map(|allowance| (self.magic_coupling > 0.0).then(|| allowance / self.magic_coupling))
    }
}

/// The charge of each kit device's geometry
pub fn charge_of<'a>(device: &KitDevice, geometries: &[Geometry], charges: &'a [GateCharge]) -> Result<&'a GateCharge> {
    let index = geometries.iter().position(|g| g.same(&device.geometry)).ok_or_else(|| anyhow!("no bench for {}", device.name))?;
    charges.get(index).ok_or_else(|| anyhow!("no gate charge for {}", device.name))
}

/// Allowance of every device of one model over their gate width, in F/m, by bias
pub fn per_width(devices: &[KitDevice], geometries: &[Geometry], charges: &[GateCharge], model: Model) -> Result<Option<[f64; 2]>> {
    let mut sums = [0.0; 2];
    let mut width = 0.0;
    for device in devices.iter().filter(|d| d.geometry.model == model) {
        let charge = charge_of(device, geometries, charges)?;
        for (k, bias) in BIASES.iter().enumerate() {
            sums[k] += charge.allowance(*bias) * device.geometry.m as f64;
        }
        width += device.geometry.total_width();
    }
    Ok((width > 0.0).then(|| sums.map(|sum| sum / width)))
}

// COMMAND

#[derive(Debug, Clone, clap::Args)]
pub struct AllowanceArgs {
    pub cell: String,
    #[arg(long, default_value = "tt")]
    pub corner: String,
    /// Magic's .ext of the cell, by default build/run/extract/CELL/CELL.ext
    #[arg(long)]
    pub ext: Option<PathBuf>,
    #[arg(long, default_value_t = 1)]
    pub workers: usize,
}

pub fn run(args: &AllowanceArgs) -> Result<()> {
    check_name("cell", &args.cell)?;
    check_name("corner", &args.corner)?;
    let root = crate::project::working_root("allowance")?;
    let kit = Kit::from_env()?;
    let cell = kit.cell_name(&args.cell)?;
    let mut outputs = Outputs::folder(root.join("build/allowance").join(&cell).join(&args.corner))?;
    let result = report(&root, &kit, &cell, args, &mut outputs);
    let text = outputs.finish(result)?;
    print!("{text}");
    Ok(())
}

fn fmt_ff(farads: f64) -> String {
    format!("{:.4}", farads * 1e15)
}

fn report(root: &Path, kit: &Kit, cell: &str, args: &AllowanceArgs, outputs: &mut Outputs) -> Result<String> {
    let (_, devices) = kit_devices(kit, cell)?;
    let corner = config::corner(root, &args.corner)?;
    let ext_path = args.ext.clone().unwrap_or_else(|| root.join("build/run/extract").join(cell).join(format!("{cell}.ext")));
    if !ext_path.is_file() {
        bail!("{} not found: run necrun extract {cell} first", ext_path.display());
    }
    let ext_text = std::fs::read_to_string(&ext_path).with_context(|| format!("cannot read {}", ext_path.display()))?;
    let ext = parse_ext(&ext_text, &ext_path.display().to_string())?;
    if ext.devices.is_empty() {
        bail!("{}: no device lines", ext_path.display());
    }

    let method = Method::load(root)?;
    let config = EngineConfig::for_job(root, &format!("allowance-{cell}-{}", corner.name), args.workers, method.solver.clone())?;
    let engine = Engine::new(config)?;
    let deck_folder = engine.config.run_dir.join("decks");
    let geometries = geometries(&devices);
    let charges = gate_charges(&engine, kit, &corner, &geometries, args.workers, &deck_folder)?;

    let mut text = String::new();
    let _ = writeln!(text, "{cell} at {}: gate ramp 0 to {} V in {} ns, charge over the ramp and {} ns after it, capacitances in fF", corner.name, corner.vdd, RAMP * 1e9, SETTLE * 1e9);
    let _ = writeln!(text, "decks in {}", deck_folder.display());

    // ALLOWANCE BY DEVICE
    let mut device_csv = csv::Writer::from_path(outputs.path("devices.csv")?)?;
    device_csv.write_record([
        "device", "model", "w_um", "l_um", "ng", "m", "gate", "own_pre1_fF", "own_pre0_fF", "own_allowance_fF", "other_pre1_fF", "other_pre0_fF", "other_allowance_fF",
    ])?;
    let _ = writeln!(text, "\n{:<8} {:<13} {:>6} {:>6} {:>3} {:>3} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}", "device", "model", "w um", "l um", "ng", "m", "own 1", "own 0", "own add", "other 1", "other 0", "other add");
    let mut allowance = [0.0; 2];
    for device in &devices {
        let charge = charge_of(device, &geometries, &charges)?;
        let m = device.geometry.m as f64;
        let [own_with, own_without] = charge.own;
        let [other_with, other_without] = charge.other;
        for (k, bias) in BIASES.iter().enumerate() {
            allowance[k] += charge.allowance(*bias) * m;
        }
        let geometry = &device.geometry;
        let row = [
            device.name.clone(),
            geometry.model.name().to_string(),
            format!("{:.3}", geometry.w * 1e6),
            format!("{:.3}", geometry.l * 1e6),
            geometry.ng.to_string(),
            geometry.m.to_string(),
            device.gate.clone(),
            fmt_ff(own_with * m),
            fmt_ff(own_without * m),
            fmt_ff(charge.allowance(Bias::Own) * m),
            fmt_ff(other_with * m),
            fmt_ff(other_without * m),
            fmt_ff(charge.allowance(Bias::Other) * m),
        ];
        device_csv.write_record(&row)?;
        let _ = writeln!(
            text,
            "{:<8} {:<13} {:>6} {:>6} {:>3} {:>3} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}",
            row[0], row[1], row[2], row[3], row[4], row[5], row[7], row[8], row[9], row[10], row[11], row[12]
        );
    }
    device_csv.flush()?;
    let _ = writeln!(text, "allowance of {} devices: {} fF with the drain at the own rail, {} fF with the drain at the other rail", devices.len(), fmt_ff(allowance[0]), fmt_ff(allowance[1]));
    for model in [Model::Nmos, Model::Pmos] {
        if let Some([own, other]) = per_width(&devices, &geometries, &charges, model)? {
            let _ = writeln!(text, "{}: {:.4} fF/um (own), {:.4} fF/um (other)", model.name(), own * 1e9, other * 1e9);
        }
    }

    // CHARGE CURVES
    let mut curve_csv = csv::Writer::from_path(outputs.path("curves.csv")?)?;
    curve_csv.write_record(["geometry", "bias", "pre_layout", "gate_V", "charge_fC"])?;
    let voltages = curve_voltages(corner.vdd);
    for (geometry, charge) in geometries.iter().zip(&charges) {
        for (b, bias) in BIASES.iter().enumerate() {
            for (s, setting) in SETTINGS.iter().enumerate() {
                for (volts, coulombs) in voltages.iter().zip(&charge.curves[b][s]) {
                    curve_csv.write_record([geometry.label(), bias.name().to_string(), setting.to_string(), format!("{volts:.3}"), format!("{:.5}", coulombs * 1e15)])?;
                }
            }
        }
    }
    curve_csv.flush()?;

    // MAGIC NEAR EACH GATE
    let near = ext.near_gates();
    let mut magic_csv = csv::Writer::from_path(outputs.path("magic.csv")?)?;
    magic_csv.write_record(["model", "x", "y", "w_um", "l_um", "gate", "source", "drain", "gate_sd_coupling_fF", "gate_substrate_fF"])?;
    let _ = writeln!(text, "\nMagic, {}: {:<13} {:>6} {:>6} {:<16} {:>9} {:>9}", ext_path.display(), "model", "x", "y", "gate", "g-s/d", "g-sub");
    for gate in &near {
        let device = &gate.device;
        let terminal = |k: usize| device.terminals.get(k).cloned().unwrap_or_default();
        magic_csv.write_record([
            device.model.clone(),
            device.at.0.to_string(),
            device.at.1.to_string(),
            format!("{:.3}", device.w * 1e6),
            format!("{:.3}", device.l * 1e6),
            device.gate.clone(),
            terminal(0),
            terminal(1),
            fmt_ff(gate.coupling),
            fmt_ff(gate.gate_substrate),
        ])?;
        let _ = writeln!(text, "{:<13} {:>6} {:>6} {:<16} {:>9} {:>9}", device.model, device.at.0, device.at.1, device.gate, fmt_ff(gate.coupling), fmt_ff(gate.gate_substrate));
    }
    magic_csv.flush()?;

    // CELL COMPARISON
    let (magic_coupling, magic_substrate) = ext.cell_sums();
    let figures = CellFigures { allowance, magic_coupling, magic_substrate };
    let ratio = figures.ratio().map(|r| r.map(|value| format!("{value:.3}")).unwrap_or_else(|| "none".into()));
    let mut cell_csv = csv::Writer::from_path(outputs.path("cell.csv")?)?;
    cell_csv.write_record([
        "cell", "corner", "kit_devices", "magic_devices", "allowance_own_fF", "allowance_other_fF", "magic_gate_sd_fF", "ratio_own", "ratio_other", "magic_gate_substrate_fF",
    ])?;
    cell_csv.write_record([
        cell.to_string(),
        corner.name.clone(),
        devices.len().to_string(),
        ext.devices.len().to_string(),
        fmt_ff(allowance[0]),
        fmt_ff(allowance[1]),
        fmt_ff(magic_coupling),
        ratio[0].clone(),
        ratio[1].clone(),
        fmt_ff(magic_substrate),
    ])?;
    cell_csv.flush()?;
    let _ = writeln!(
        text,
        "\n{cell}: allowance {} fF (own) and {} fF (other) against Magic's gate-to-source/drain {} fF, ratio {} and {}; gate nets to substrate {} fF",
        fmt_ff(allowance[0]),
        fmt_ff(allowance[1]),
        fmt_ff(magic_coupling),
        ratio[0],
        ratio[1],
        fmt_ff(magic_substrate)
    );
    outputs.write("summary.txt", &text)?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
    }

    #[test]
    fn short_ext_case() {
        let ext = parse_ext(&case("allowance_short.ext"), "allowance_short.ext").unwrap();
        assert_eq!(ext.substrate.as_deref(), Some("VSS"));
        assert_eq!(ext.devices.len(), 2);
        let nmos = &ext.devices[0];
        assert_eq!((nmos.model.as_str(), nmos.gate.as_str()), ("sg13_lv_nmos", "A"));
        assert_eq!(nmos.terminals, ["VSS", "Y"]);
        assert!((nmos.w - 0.74e-6).abs() < 1e-15 && (nmos.l - 0.13e-6).abs() < 1e-15);
        assert!((ext.nodes["A"] - 60e-18).abs() < 1e-24);

        let near = ext.near_gates();
        assert!((near[0].coupling - 40e-18).abs() < 1e-24, "{near:?}");
        assert!((near[1].coupling - 45e-18).abs() < 1e-24, "{near:?}");
        assert!((near[1].gate_substrate - 60e-18).abs() < 1e-24);
        // the A-Y coupling is shared by both devices and counted once for the cell
        let (coupling, substrate) = ext.cell_sums();
        assert!((coupling - 45e-18).abs() < 1e-24, "{coupling:e}");
        assert!((substrate - 60e-18).abs() < 1e-24);
    }

    #[test]
    fn garbled_ext_fails() {
        let error = format!("{:#}", parse_ext(&case("allowance_garbled.ext"), "allowance_garbled.ext").unwrap_err());
        assert!(error.contains("allowance_garbled.ext:"), "{error}");
        let text = case("allowance_short.ext");
        for (from, to, expected) in [
            ("cap \"A\" \"Y\" 40", "cap \"A\" \"Y\" forty", "no number"),
            ("cap \"A\" \"Y\" 40", "cap \"A\" \"Z\" 40", "cap line names Z"),
            ("cap \"A\" \"Y\" 40", "use inv inv_0 1 0 0 0 1 0", "`use` lines are not read"),
            ("scale 1000 1 0.5\n", "", "no scale line"),
            ("device msubckt sg13_lv_pmos", "device mosfet sg13_lv_pmos", "device class mosfet"),
            ("\"VDD\" 148 1,2 \"Y\" 148 1,2", "\"VDD\" 148 1,2", "no substrate, gate, source and drain"),
            ("node \"A\" 0 60", "node \"A", "not closed"),
            ("0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\nnode \"Y\"", "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\nnode \"Y\"", "node line of A is garbled"),
        ] {
            assert!(text.contains(from), "{from}");
            let error = format!("{:#}", parse_ext(&text.replacen(from, to, 1), "case").unwrap_err());
            assert!(error.contains(expected), "{to}: {error}");
        }
        assert!(parse_ext("", "empty").is_err());
    }

    #[test]
    fn device_without_its_gate_net_fails() {
        let error = format!("{:#}", parse_ext(&case("allowance_no_gate.ext"), "allowance_no_gate.ext").unwrap_err());
        assert!(error.contains("the gate net B of the sg13_lv_nmos at 10 0 has no node line"), "{error}");
    }

    #[test]
    fn ratio_needs_a_coupling() {
        let figures = CellFigures { allowance: [2e-15, 1e-15], magic_coupling: 4e-15, magic_substrate: 0.0 };
        assert_eq!(figures.ratio(), [Some(0.5), Some(0.25)]);
        let none = CellFigures { magic_coupling: 0.0, ..figures };
        assert_eq!(none.ratio(), [None, None]);
    }

    fn waves(scale: [f64; 4]) -> Waves {
        let time: Vec<f64> = (0..=(tstop() / 1e-12) as usize).map(|k| k as f64 * 1e-12).collect();
        let mut waves = Waves::new();
        let slope = 1.2 / RAMP;
        let mut k = 0;
        for bias in BIASES {
            for setting in SETTINGS {
                let farads = scale[k];
                k += 1;
                let current = time.iter().map(|&t| if t > DELAY && t < DELAY + RAMP { -farads * slope } else { 0.0 }).collect();
                waves.insert(gate_source(bias, setting), current);
            }
        }
        waves.insert("time".into(), time);
        waves
    }

    #[test]
    fn ideal_gates_read_their_values() {
        let charge = measure(&waves([2e-15, 1.5e-15, 1.8e-15, 1.4e-15]), 1.2).unwrap();
        for (found, expected) in [(charge.own[0], 2e-15), (charge.own[1], 1.5e-15), (charge.other[0], 1.8e-15), (charge.other[1], 1.4e-15)] {
            assert!((found - expected).abs() < 1e-3 * expected, "{found:e} against {expected:e}");
        }
        assert!((charge.allowance(Bias::Own) - 0.5e-15).abs() < 1e-18);
        assert!((charge.allowance(Bias::Other) - 0.4e-15).abs() < 1e-18);
        let half = charge.curves[0][0][CURVE_POINTS / 2];
        assert!((half - 2e-15 * 0.6).abs() < 1e-3 * 1.2e-15, "{half:e}");
    }

    #[test]
    fn wrong_sign_or_missing_current_fails() {
        assert!(matches!(measure(&waves([2e-15, -1e-15, 1e-15, 1e-15]), 1.2), Err(MeasureError::Error(_))));
        let mut missing = waves([1e-15; 4]);
        missing.remove(&gate_source(Bias::Other, 0));
        assert!(matches!(measure(&missing, 1.2), Err(MeasureError::Error(reason)) if reason.contains("i(vg_other_0)")));
    }

    #[test]
    fn template_fills_every_field() {
        let kit = Kit { root: PathBuf::from("kit") };
        let corner = Corner { name: "tt".into(), section: "mos_tt".into(), vdd: 1.2, temperature: 25.0, liberty: String::new() };
        let geometry = Geometry { model: Model::Pmos, w: 1.12e-6, l: 0.13e-6, ng: 1, m: 1 };
        let text = deck(&geometry, &kit, &corner, Some("tran 2e-12 2.2e-9 0 2e-12")).unwrap();
        assert!(text.starts_with("* gate charge of sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1"), "{text}");
        assert!(text.contains("vown own 0 1.2e0\nvother other 0 0e0"), "{text}");
        assert!(text.contains("x_other_0 other g_other_0 own own sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 pre_layout=0"));
        assert!(text.contains("\n.tran 2e-12 2.2e-9 0 2e-12\n.end"));
        let bench = deck(&geometry, &kit, &corner, None).unwrap();
        assert!(!bench.contains(".tran"));
        assert_eq!(geometry.label(), "pmos_w1120n_l130n_ng1_m1");
    }
}
