use super::{CellModel, PinModel, StateGroup, Table, TimingGroup};
use anyhow::{anyhow, bail, Context, Result};
use liberty_db::timing::TimingTableLookUp;
use liberty_db::{DefaultCtx, Library};
use std::path::Path;

/// Every cell of a Liberty file in our own types. Cells and pins are sorted by name and timing
/// groups by related pin, timing type and condition, because liberty-db keeps no file order.
/// Power pins are given with their pg_type.
pub fn read_tables(path: &Path) -> Result<Vec<CellModel>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = Library::<DefaultCtx>::parse_lib(&text, None)
        .map_err(|error| anyhow!("{}: Liberty does not parse: {error}", path.display()))?;
    if let Some(key) = library.attributes.keys().next() {
        bail!("{}: library attribute {key} is unknown or unreadable", path.display());
    }
    if library.cell.is_empty() {
        bail!("{}: library holds no cell", path.display());
    }
    let mut cells = library
        .cell
        .iter()
        .map(|cell| read_cell(cell).with_context(|| format!("{}: cell {}", path.display(), cell.name)))
        .collect::<Result<Vec<_>>>()?;
    cells.sort_by(|a, b| a.name.cmp(&b.name));
    Ok(cells)
}

/// Timing groups of one pin of one cell of a kit's Liberty. The kit's files carry attributes that
/// our own need not (decap and power attributes), so only the timing groups read are held to
/// having no unread attribute.
pub fn read_pin_timing(path: &Path, cell: &str, pin: &str) -> Result<Vec<TimingGroup>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = Library::<DefaultCtx>::parse_lib(&text, None).map_err(|error| anyhow!("{}: Liberty does not parse: {error}", path.display()))?;
    let found = library.cell.iter().find(|c| c.name.as_str() == cell).ok_or_else(|| anyhow!("{} has no cell {cell}", path.display()))?;
    let found_pin = found.pin.iter().find(|p| p.name.to_string() == pin).ok_or_else(|| anyhow!("{}: cell {cell} has no pin {pin}", path.display()))?;
    found_pin.timing.iter().map(|t| read_timing(t).with_context(|| format!("{}: cell {cell} pin {pin}", path.display()))).collect()
}

fn read_cell(cell: &liberty_db::Cell<DefaultCtx>) -> Result<CellModel> {
    refuse_unread(&cell.attributes, "cell")?;
    let area = cell.area.ok_or_else(|| anyhow!("no area"))?;
    let mut pins = cell.pin.iter().map(read_pin).collect::<Result<Vec<_>>>()?;
    pins.sort_by(|a, b| a.name.cmp(&b.name));

    let mut states = Vec::new();
    for ff in cell.ff.iter() {
        refuse_unread(&ff.attributes, "ff group")?;
        let mut attributes = Vec::new();
        push(&mut attributes, "clocked_on", &ff.clocked_on);
        push(&mut attributes, "next_state", &ff.next_state);
        push(&mut attributes, "clear", &ff.clear);
        push(&mut attributes, "preset", &ff.preset);
        push(&mut attributes, "clear_preset_var1", &ff.clear_preset_var1);
        push(&mut attributes, "clear_preset_var2", &ff.clear_preset_var2);
        states.push(StateGroup { kind: "ff".into(), state: (ff.variable1.clone(), ff.variable2.clone()), attributes });
    }
    for latch in cell.latch.iter() {
        refuse_unread(&latch.attributes, "latch group")?;
        let mut attributes = Vec::new();
        push(&mut attributes, "enable", &latch.enable);
        push(&mut attributes, "data_in", &latch.data_in);
        push(&mut attributes, "clear", &latch.clear);
        push(&mut attributes, "preset", &latch.preset);
        push(&mut attributes, "clear_preset_var1", &latch.clear_preset_var1);
        push(&mut attributes, "clear_preset_var2", &latch.clear_preset_var2);
        states.push(StateGroup { kind: "latch".into(), state: (latch.variable1.clone(), latch.variable2.clone()), attributes });
    }
    if states.len() > 1 {
        bail!("{} ff and latch groups, one at most is read", states.len());
    }

    let mut power_pins: Vec<(String, String)> = cell
        .pg_pin
        .iter()
        .map(|pg| (pg.name.clone(), pg.pg_type.to_string()))
        .collect();
    power_pins.sort();

    Ok(CellModel { name: cell.name.clone(), area, pins, state: states.pop(), power_pins })
}

/// liberty-db keeps an unknown attribute, or one whose value does not parse, aside instead of failing
fn refuse_unread(attributes: &liberty_db::ast::Attributes, place: &str) -> Result<()> {
    match attributes.keys().next() {
        Some(key) => bail!("{place} has an unknown or unreadable attribute {key}"),
        None => Ok(()),
    }
}

fn push<T: ToString>(attributes: &mut Vec<(String, String)>, name: &str, value: &Option<T>) {
    if let Some(value) = value {
        attributes.push((name.to_string(), value.to_string()));
    }
}

fn read_pin(pin: &liberty_db::Pin<DefaultCtx>) -> Result<PinModel> {
    let name = pin.name.to_string();
    refuse_unread(&pin.attributes, &format!("pin {name}"))?;
    let direction = pin.direction.as_ref().map(|d| d.to_string()).ok_or_else(|| anyhow!("pin {name} has no direction"))?;
    let mut timing = pin
        .timing
        .iter()
        .map(|t| read_timing(t).with_context(|| format!("pin {name}")))
        .collect::<Result<Vec<_>>>()?;
    timing.sort_by(|a, b| (&a.related_pin, &a.timing_type, &a.when).cmp(&(&b.related_pin, &b.timing_type, &b.when)));
    Ok(PinModel {
        name,
        direction,
        clock: pin.clock.unwrap_or(false),
        function: pin.function.as_ref().map(|f| f.to_string()),
        rise_capacitance: pin.rise_capacitance,
        fall_capacitance: pin.fall_capacitance,
        max_capacitance: pin.max_capacitance,
        timing,
    })
}

fn read_timing(timing: &liberty_db::Timing<DefaultCtx>) -> Result<TimingGroup> {
    let related_pin = timing.related_pin.to_string();
    refuse_unread(&timing.attributes, &format!("timing group of {related_pin}"))?;
    let timing_type = timing.timing_type.as_ref().map(|t| t.to_string()).ok_or_else(|| anyhow!("timing group of {related_pin} has no timing_type"))?;
    let table = |name: &str, table: &Option<TimingTableLookUp<DefaultCtx>>| -> Result<Option<Table>> {
        table.as_ref().map(|t| to_table(t).with_context(|| format!("{name} related to {related_pin}"))).transpose()
    };
    Ok(TimingGroup {
        timing_sense: timing.timing_sense.as_ref().map(|s| s.to_string()),
        when: timing.when.as_ref().map(|w| w.to_string()),
        cell_rise: table("cell_rise", &timing.cell_rise)?,
        cell_fall: table("cell_fall", &timing.cell_fall)?,
        rise_transition: table("rise_transition", &timing.rise_transition)?,
        fall_transition: table("fall_transition", &timing.fall_transition)?,
        rise_constraint: table("rise_constraint", &timing.rise_constraint)?,
        fall_constraint: table("fall_constraint", &timing.fall_constraint)?,
        timing_type,
        related_pin,
    })
}

/// Tables must carry their own index_1 and index_2; a table that leans on its template's index is refused.
fn to_table(lookup: &TimingTableLookUp<DefaultCtx>) -> Result<Table> {
    if lookup.index_1.is_empty() || lookup.index_2.is_empty() {
        bail!("table has no index_1 and index_2 of its own");
    }
    let columns = lookup.index_2.len();
    if lookup.values.len() != lookup.index_1.len() * columns {
        bail!("{} values for a {}x{} index", lookup.values.len(), lookup.index_1.len(), columns);
    }
    let table = Table {
        index_1: lookup.index_1.clone(),
        index_2: lookup.index_2.clone(),
        values: lookup.values.chunks(columns).map(<[f64]>::to_vec).collect(),
    };
    table.check()?;
    Ok(table)
}
