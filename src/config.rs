// -----------------------------------------------------------------------------
// config.rs   cells.toml reader and cell dispatch
// -----------------------------------------------------------------------------

use std::collections::BTreeMap;

use serde::Deserialize;

use crate::block::folded::{folded, FoldedParts};
use crate::block::miller::{miller, MillerParts};
use crate::cell::Cell;
use crate::prim::caparray::{caparray, CapArrayParams, CapGroup};
use crate::prim::diffpair::{diffpair, DiffPairParams};
use crate::prim::cascode::CascodeParams;
use crate::prim::mirror::{mirror, MirrorParams};
use crate::prim::switch::{self, switch, SwitchParams};
use crate::tech::{check_kit, DeviceKind};
use crate::Error;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit:  String,
    pub cell: Vec<CellEntry>,
}

/// One cell with its parameters, lengths in um. A block names the cells of
/// its instances by role instead of a primitive.
#[derive(Clone, Debug, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub name:                String,
    #[serde(default)]
    pub primitive:           String,
    pub block:               Option<String>,
    pub instances:           Option<BTreeMap<String, String>>,
    pub device:              Option<String>,
    pub w:                   Option<f64>,
    pub l:                   Option<f64>,
    pub fingers:             Option<u32>,
    pub ratio:               Option<Vec<u32>>,
    pub rows:                Option<u32>,
    pub dummies:             Option<u32>,
    pub pattern:             Option<String>,
    pub columns:             Option<u32>,
    pub groups:              Option<Vec<GroupEntry>>,
    pub cascode_device:      Option<String>,
    pub cascode_w:           Option<f64>,
    pub cascode_l:           Option<f64>,
    pub stack_lower_fingers: Option<u32>,
    pub stack_diode_fingers: Option<u32>,
}

/// One top-plate net of a capacitor array and its count of units.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GroupEntry {
    pub name:  String,
    pub units: u32,
}

/// Reads and checks the whole file.
pub fn parse(text: &str) -> Result<Config, Error> {
    let config: Config = toml::from_str(text).map_err(|e| Error::new("cells.toml", e.to_string().trim().replace('\n', " ")))?;
    check_kit(&config.kit)?;
    let mut names: Vec<&str> = Vec::new();
    for entry in &config.cell {
        if names.contains(&entry.name.as_str()) {
            return Err(Error::new("name", format!("cell '{}' is listed twice", entry.name)));
        }
        names.push(&entry.name);
        if entry.block.is_some() == !entry.primitive.is_empty() {
            return Err(Error::new("primitive", format!("cell '{}' must name either a primitive or a block", entry.name)));
        }
    }
    Ok(config)
}

/// Kind of a cell as `lisma list` prints it: its primitive or its block.
pub fn kind(entry: &CellEntry) -> &str {
    entry.block.as_deref().unwrap_or(&entry.primitive)
}

/// Builds one cell of the file, a block from the cells that it names.
pub fn build_cell(config: &Config, entry: &CellEntry) -> Result<Cell, Error> {
    let Some(block) = &entry.block else {
        return build(entry);
    };
    let instances = required("instances", &entry.instances)?;
    let part = |role: &str| -> Result<Cell, Error> {
        let name = instances.get(role).ok_or_else(|| Error::new("instances", format!("block {block} needs a cell for {role}")))?;
        let child = config
            .cell
            .iter()
            .find(|c| &c.name == name)
            .ok_or_else(|| Error::new("instances", format!("{role} names cell '{name}', which is not in cells.toml")))?;
        if child.block.is_some() {
            return Err(Error::new("instances", format!("{role} names block '{name}'; blocks are built from primitives only")));
        }
        build(child)
    };
    match block.as_str() {
        "miller" => {
            const ROLES: [&str; 6] = ["bias_n", "bias_p", "pair", "load", "driver", "cc"];
            if let Some(extra) = instances.keys().find(|k| !ROLES.contains(&k.as_str())) {
                return Err(Error::new("instances", format!("block miller has no instance {extra}")));
            }
            let parts = MillerParts {
                bias_n: part("bias_n")?,
                bias_p: part("bias_p")?,
                pair:   part("pair")?,
                load:   part("load")?,
                driver: part("driver")?,
                cc:     part("cc")?,
            };
            let mut cell = miller(&entry.name, &parts)?;
            normalise(&mut cell);
            Ok(cell)
        }
        "folded" => {
            const ROLES: [&str; 5] = ["bias_n", "bias_p", "pair", "sinks", "load"];
            if let Some(extra) = instances.keys().find(|k| !ROLES.contains(&k.as_str())) {
                return Err(Error::new("instances", format!("block folded has no instance {extra}")));
            }
            let parts = FoldedParts {
                bias_n: part("bias_n")?,
                bias_p: part("bias_p")?,
                pair:   part("pair")?,
                sinks:  part("sinks")?,
                load:   part("load")?,
            };
            let mut cell = folded(&entry.name, &parts)?;
            normalise(&mut cell);
            Ok(cell)
        }
        other => Err(Error::new("block", format!("'{other}' is not a block that lisma draws"))),
    }
}

/// A length in um as whole nm on the 5 nm grid.
pub fn nanometres(parameter: &str, value: f64) -> Result<i64, Error> {
    let nm = (value * 1000.0).round();
    if !(value.is_finite()) || value <= 0.0 || (nm - value * 1000.0).abs() > 1e-6 || nm as i64 % crate::geom::GRID != 0 {
        return Err(Error::new(parameter, format!("{value} um is not a positive length on the 5 nm grid")));
    }
    Ok(nm as i64)
}

fn required<T: Clone>(parameter: &str, value: &Option<T>) -> Result<T, Error> {
    value.clone().ok_or_else(|| Error::new(parameter, "is missing".to_string()))
}

/// Refuses a key that the primitive has no use for.
fn unused(parameter: &str, given: bool, primitive: &str) -> Result<(), Error> {
    if given {
        return Err(Error::new(parameter, format!("a {primitive} takes no {parameter}")));
    }
    Ok(())
}

/// Refuses the cascode keys in a primitive other than the mirror.
fn unused_cascode(entry: &CellEntry, primitive: &str) -> Result<(), Error> {
    unused("cascode_device", entry.cascode_device.is_some(), primitive)?;
    unused("cascode_w", entry.cascode_w.is_some(), primitive)?;
    unused("cascode_l", entry.cascode_l.is_some(), primitive)?;
    unused("stack_lower_fingers", entry.stack_lower_fingers.is_some(), primitive)?;
    unused("stack_diode_fingers", entry.stack_diode_fingers.is_some(), primitive)
}

/// The cascode row of a mirror entry: none without cascode_device, whose
/// other keys are then refused, and every key needed with it.
fn cascode(entry: &CellEntry) -> Result<Option<CascodeParams>, Error> {
    let Some(device) = &entry.cascode_device else {
        unused_cascode(entry, "mirror without cascode_device")?;
        return Ok(None);
    };
    Ok(Some(CascodeParams {
        kind:                DeviceKind::parse(device).map_err(|e| Error::new("cascode_device", e.message))?,
        width:               nanometres("cascode_w", required("cascode_w", &entry.cascode_w)?)?,
        length:              nanometres("cascode_l", required("cascode_l", &entry.cascode_l)?)?,
        stack_lower_fingers: required("stack_lower_fingers", &entry.stack_lower_fingers)?,
        stack_diode_fingers: required("stack_diode_fingers", &entry.stack_diode_fingers)?,
    }))
}

/// Builds one primitive cell from its entry.
pub fn build(entry: &CellEntry) -> Result<Cell, Error> {
    if entry.block.is_some() || entry.instances.is_some() {
        return Err(Error::new("block", format!("cell '{}' is a block, built with the file's other cells", entry.name)));
    }
    match entry.primitive.as_str() {
        "mirror" => {
            unused("columns", entry.columns.is_some(), "mirror")?;
            unused("groups", entry.groups.is_some(), "mirror")?;
            let params = MirrorParams {
                name:             entry.name.clone(),
                kind:             DeviceKind::parse(&required("device", &entry.device)?)?,
                width:            nanometres("w", required("w", &entry.w)?)?,
                length:           nanometres("l", required("l", &entry.l)?)?,
                fingers_per_unit: required("fingers", &entry.fingers)?,
                ratios:           required("ratio", &entry.ratio)?,
                rows:             entry.rows.unwrap_or(1),
                dummies:          entry.dummies.unwrap_or(1),
                pattern:          entry.pattern.clone(),
                cascode:          cascode(entry)?,
            };
            let mut cell = mirror(&params)?;
            normalise(&mut cell);
            Ok(cell)
        }
        "diffpair" => {
            unused("columns", entry.columns.is_some(), "diffpair")?;
            unused("groups", entry.groups.is_some(), "diffpair")?;
            unused_cascode(entry, "diffpair")?;
            let params = DiffPairParams {
                name:             entry.name.clone(),
                kind:             DeviceKind::parse(&required("device", &entry.device)?)?,
                width:            nanometres("w", required("w", &entry.w)?)?,
                length:           nanometres("l", required("l", &entry.l)?)?,
                fingers_per_side: required("fingers", &entry.fingers)?,
                rows:             entry.rows.unwrap_or(1),
                dummies:          entry.dummies.unwrap_or(1),
                pattern:          entry.pattern.clone(),
            };
            let mut cell = diffpair(&params)?;
            normalise(&mut cell);
            Ok(cell)
        }
        "switch" => {
            unused("ratio", entry.ratio.is_some(), "switch")?;
            unused("rows", entry.rows.is_some(), "switch")?;
            unused("pattern", entry.pattern.is_some(), "switch")?;
            unused("columns", entry.columns.is_some(), "switch")?;
            unused("groups", entry.groups.is_some(), "switch")?;
            unused_cascode(entry, "switch")?;
            let kind = match &entry.device {
                Some(name) => DeviceKind::parse(name)?,
                None => switch::DEFAULT_KIND,
            };
            let params = SwitchParams {
                name:    entry.name.clone(),
                kind,
                width:   nanometres("w", required("w", &entry.w)?)?,
                length:  nanometres("l", required("l", &entry.l)?)?,
                fingers: required("fingers", &entry.fingers)?,
                dummies: entry.dummies.unwrap_or(1),
            };
            let mut cell = switch(&params)?;
            normalise(&mut cell);
            Ok(cell)
        }
        "caparray" => {
            unused("device", entry.device.is_some(), "caparray")?;
            unused("fingers", entry.fingers.is_some(), "caparray")?;
            unused("ratio", entry.ratio.is_some(), "caparray")?;
            unused("pattern", entry.pattern.is_some(), "caparray")?;
            unused_cascode(entry, "caparray")?;
            let groups = required("groups", &entry.groups)?;
            let params = CapArrayParams {
                name:    entry.name.clone(),
                width:   nanometres("w", required("w", &entry.w)?)?,
                length:  nanometres("l", required("l", &entry.l)?)?,
                rows:    required("rows", &entry.rows)?,
                columns: required("columns", &entry.columns)?,
                groups:  groups.into_iter().map(|g| CapGroup { name: g.name, units: g.units }).collect(),
                dummies: entry.dummies.unwrap_or(1),
            };
            let mut cell = caparray(&params)?;
            normalise(&mut cell);
            Ok(cell)
        }
        other => Err(Error::new("primitive", format!("'{other}' is not a primitive that lisma draws"))),
    }
}

/// Moves the cell so that its lower-left corner is the origin.
pub fn normalise(cell: &mut Cell) {
    let b = cell.boundary();
    cell.shift(-b.x0, -b.y0);
}
