use super::bench::{self, Deck, Thresholds};
use crate::cell::Cell;
use crate::config::{self, Corner, Method};
use crate::kit::Kit;
use crate::liberty::{self, Header};
use crate::spice::{Engine, EngineConfig};
use anyhow::{bail, Context as _, Result};
use std::path::{Path, PathBuf};

pub struct Context {
    pub root: PathBuf,
    pub method: Method,
    pub corner: Corner,
    pub kit: Kit,
    pub cell: Cell,
    pub netlist_kind: String,
    pub netlist: PathBuf,
    /// the layout allowance that the netlist's device lines carry
    pub pre_layout: u8,
    pub header: Header,
    pub thresholds: Thresholds,
    pub ports: Vec<String>,
    pub engine: Engine,
}

impl Context {
    pub fn new(root: &Path, cell: &str, corner: &str, netlist: &str, workers: Option<usize>, retry_failed: bool) -> Result<Context> {
        let path = netlist_path(root, cell, netlist)?;
        let job = format!("char-{cell}-{corner}-{netlist}");
        Context::at_netlist(root, cell, corner, netlist, &path, &job, workers, retry_failed)
    }

    /// A context on any netlist file; `label` names it in bench keys and output folders
    #[allow(clippy::too_many_arguments)]
    pub fn at_netlist(root: &Path, cell: &str, corner: &str, label: &str, netlist_path: &Path, job: &str, workers: Option<usize>, retry_failed: bool) -> Result<Context> {
        let method = Method::load(root)?;
        let workers = workers.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
        let mut engine_config = EngineConfig::for_job(root, job, workers, method.solver.clone())?;
        engine_config.retry_failed = retry_failed;
        Context::on_engine(root, method, cell, corner, label, netlist_path, engine_config)
    }

    /// A context on any netlist file with the given method settings and engine; the engine's
    /// solver options are those of the method
    pub fn on_engine(root: &Path, mut method: Method, cell: &str, corner: &str, label: &str, netlist_path: &Path, engine_config: EngineConfig) -> Result<Context> {
        method.solver = engine_config.solver.clone();
        let corner = config::corner(root, corner)?;
        let kit = Kit::from_env()?;
        let cell = Cell::by_name(root, cell)?;
        if !netlist_path.exists() {
            bail!("netlist {} is missing", netlist_path.display());
        }

        // a garbled netlist fails here with its line, before ngspice reads it at every point
        let ports = bench::subckt_ports(netlist_path, &cell.name)?;
        let pre_layout = layout_allowance(netlist_path, &cell.name)?;

        let header = liberty::read_header(&kit.liberty(&corner.liberty))?;
        if (header.nom_voltage - corner.vdd).abs() > 1e-9 || (header.nom_temperature - corner.temperature).abs() > 1e-9 {
            bail!("corner {} ({} V, {} C) differs from its kit Liberty header ({} V, {} C)", corner.name, corner.vdd, corner.temperature, header.nom_voltage, header.nom_temperature);
        }
        let thresholds = Thresholds::from_header(&header);
        for pin in &cell.pins {
            if !ports.iter().any(|p| p.eq_ignore_ascii_case(&pin.name)) {
                bail!("{} has no port {} of cell {}", netlist_path.display(), pin.name, cell.name);
            }
        }
        let engine = Engine::new(engine_config)?;
        Ok(Context {
            root: root.to_path_buf(),
            method,
            corner,
            kit,
            cell,
            netlist_kind: label.to_string(),
            netlist: netlist_path.to_path_buf(),
            pre_layout,
            header,
            thresholds,
            ports,
            engine,
        })
    }

    pub fn deck(&self, title: &str) -> Deck {
        Deck::new(title, &self.kit, &self.corner, &self.netlist, &self.method.solver)
    }

    pub fn deck_for_crosscheck(&self, output: &str) -> Deck {
        self.deck(&format!("clock-to-Q of {} at {}, measured twice", self.cell.name, output))
    }

    pub fn key(&self, bench: &str) -> String {
        format!("{}/{}/{}/{}", self.cell.name, self.corner.name, self.netlist_kind, bench)
    }

    pub fn measurement(&self, name: &str) -> String {
        let t = &self.thresholds;
        format!("{name}-in{}-out{}-slew{}-{}-derate{}", t.input, t.output, t.slew_lower, t.slew_upper, t.slew_derate)
    }

    pub fn out_dir(&self) -> PathBuf {
        self.root.join("build/char").join(&self.cell.name).join(&self.corner.name).join(&self.netlist_kind)
    }

    pub fn time_unit(&self) -> f64 {
        self.header.time_unit_s
    }

    pub fn cap_unit(&self) -> f64 {
        self.header.cap_unit_f
    }
}

/// The full or crunched netlist of a cell that the kit names and cells/ describes
pub fn netlist_path(root: &Path, cell: &str, kind: &str) -> Result<PathBuf> {
    let cell = Cell::by_name(root, cell)?.name;
    let path = match kind {
        "plain" => return plain_netlist(root, &cell),
        "full" => root.join("build/extract").join(format!("{cell}.spice")),
        "crunched" => root.join("build/crunched").join(format!("{cell}.spice")),
        other => bail!("netlist must be plain, full or crunched, not {other}"),
    };
    if !path.exists() {
        bail!("netlist {} is missing; run the {} step first", path.display(), if kind == "full" { "extract" } else { "crunch" });
    }
    Ok(path)
}

/// The kit's cell, written to build/plain/CELL.spice with the plain setting of `pre_layout` on
/// every device line, because the deck never adds it and the model's default is not a setting
pub fn plain_netlist(root: &Path, cell: &str) -> Result<PathBuf> {
    let kit = Kit::from_env()?;
    let value = Method::load(root)?.netlist.pre_layout.plain;
    let netlist = crate::netlist::parse_file(&kit.spice())?;
    let Some(subckt) = netlist.subckt(cell) else {
        bail!("cell {cell} is not in the kit netlist {}", kit.spice().display());
    };
    let mut subckt = subckt.clone();
    subckt.set_pre_layout(value)?;
    let text = format!(
        "* {cell} of the kit's SPICE netlist with pre_layout={value} on every device, written by necrun from necrun.toml\n{}",
        crate::netlist::write_subckt(&subckt)
    );
    let folder = root.join("build/plain");
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let path = folder.join(format!("{cell}.spice"));
    if std::fs::read_to_string(&path).ok().as_deref() != Some(text.as_str()) {
        // another run may read the file at the same time, so it is replaced whole
        let partial = folder.join(format!("{cell}.spice.{}", std::process::id()));
        std::fs::write(&partial, &text).with_context(|| format!("writing {}", partial.display()))?;
        std::fs::rename(&partial, &path).with_context(|| format!("writing {}", path.display()))?;
    }
    Ok(path)
}

/// The one `pre_layout` of the cell's devices in a netlist file
pub fn layout_allowance(netlist: &Path, cell: &str) -> Result<u8> {
    let parsed = crate::netlist::parse_file(netlist)?;
    let Some(subckt) = parsed.subckt(cell) else {
        bail!("{} has no subcircuit {cell}", netlist.display());
    };
    subckt.pre_layout().with_context(|| format!("{}", netlist.display()))
}
