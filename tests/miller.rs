// -----------------------------------------------------------------------------
// tests/miller.rs   Miller amplifier block: instances, ports, routes, errors
// -----------------------------------------------------------------------------

mod common;

use common::{assert_ports_at_the_edge, assert_primitive_instances, cells_toml, from_cells_toml, input_line_length, instance_shapes, overlaps, placed};

use lisma::cell::Cell;
use lisma::config;
use lisma::tech::{Layer, RULES};

/// Role and cell of each instance, in the order of cells.toml.
const ROLES: [(&str, &str); 6] = [
    ("bias_n", "mirror_n_bias"),
    ("bias_p", "mirror_p_bias"),
    ("pair", "diffpair_p_input"),
    ("load", "mirror_n_load"),
    ("driver", "switch_m6"),
    ("cc", "cap_miller"),
];

fn amplifier() -> Cell {
    from_cells_toml("miller_amp")
}

// ---- Instances and circuit --------------------------------------------------

#[test]
fn six_primitive_instances() {
    assert_primitive_instances(&amplifier(), &ROLES);
}

#[test]
fn netlist_joins_the_instances() {
    let spice = amplifier().spice();
    assert!(spice.contains(".subckt miller_amp VDD VSS INP INN OUT IBIAS\n"), "{spice}");
    for line in [
        "Xbias_n IBIAS bias_gate VSS mirror_n_bias\n",
        "Xbias_p bias_gate tail OUT VDD mirror_p_bias\n",
        "Xpair first_out load_gate INP INN tail diffpair_p_input\n",
        "Xload load_gate first_out VSS mirror_n_load\n",
        "Xdriver OUT first_out VSS VSS switch_m6\n",
        "Xcc first_out OUT VSS cap_miller\n",
    ] {
        assert!(spice.contains(line), "missing {line}");
    }
    for child in ["mirror_n_bias", "mirror_p_bias", "diffpair_p_input", "mirror_n_load", "switch_m6", "cap_miller"] {
        assert_eq!(spice.matches(&format!(".subckt {child} ")).count(), 1, "{child}");
    }
    // children come before the amplifier that uses them
    assert!(spice.find(".subckt cap_miller").unwrap() < spice.find(".subckt miller_amp").unwrap());
}

// ---- Ports ------------------------------------------------------------------

#[test]
fn each_port_is_one_met2_pin_at_the_edge() {
    assert_ports_at_the_edge(&amplifier());
}

#[test]
fn input_lines_match_in_length() {
    let cell = amplifier();
    assert_eq!(input_line_length(&cell, "INP"), input_line_length(&cell, "INN"));
}

// ---- Floorplan --------------------------------------------------------------

#[test]
fn instances_do_not_overlap() {
    let cell = amplifier();
    let roles = ["bias_n", "bias_p", "pair", "load", "driver", "cc"];
    for (i, a) in roles.iter().enumerate() {
        for b in &roles[i + 1..] {
            assert!(!overlaps(&placed(&cell, a), &placed(&cell, b)), "{a} overlaps {b}");
        }
    }
}

#[test]
fn bands_and_capacitor_in_their_places() {
    let cell = amplifier();
    let (bias_p, pair, load, driver, cc) =
        (placed(&cell, "bias_p"), placed(&cell, "pair"), placed(&cell, "load"), placed(&cell, "driver"), placed(&cell, "cc"));
    // PMOS band on top, NMOS band at the bottom, pair over the load
    assert!(bias_p.y0 >= pair.y1 && bias_p.y0 >= cc.y1);
    assert_eq!(load.y0, driver.y0);
    assert!(pair.y0 >= load.y1 && pair.x0 >= load.x0 && pair.x1 <= load.x1);
    // capacitor right of the pair and over the driver, turned by 180 degrees
    assert!(cc.x0 >= pair.x1 && cc.y0 >= driver.y1);
    let instance = cell.instances.iter().find(|i| i.name == "cc").unwrap();
    assert!(instance.flip_x && instance.flip_y);
    let top = instance.pins("TOP")[0].rect;
    assert!(top.y0 - cc.y0 < cc.y1 - top.y1, "TOP does not face the driver");
}

#[test]
fn wells_of_pair_and_bias_mirror_apart() {
    let cell = amplifier();
    for pair_well in instance_shapes(&cell, "pair", Layer::Nwell) {
        for mirror_well in instance_shapes(&cell, "bias_p", Layer::Nwell) {
            let grown = pair_well.grow(RULES.nwell_space, RULES.nwell_space);
            assert!(!overlaps(&grown, &mirror_well), "{pair_well:?} within nwell.2a of {mirror_well:?}");
        }
    }
}

#[test]
fn no_met3_over_the_capacitor_array() {
    let cell = amplifier();
    let sheet = instance_shapes(&cell, "cc", Layer::Met3).into_iter().max_by_key(|r| r.area()).unwrap();
    let keep_out = sheet.grow(RULES.met3_space, RULES.met3_space);
    for shape in cell.shapes.iter().filter(|s| s.layer == Layer::Met3) {
        assert!(!overlaps(&shape.rect, &keep_out), "met3 {:?} over the array {sheet:?}", shape.rect);
    }
}

#[test]
fn area_figure_is_the_bounding_box() {
    let cell = amplifier();
    let b = cell.boundary();
    let area = cell.figures.iter().find(|(k, _)| k == "area_um2").unwrap().1;
    assert!((area - b.area() as f64 / 1e6).abs() < 1e-6);
    println!("miller_amp {} x {} um, {area} um2", b.width() as f64 / 1000.0, b.height() as f64 / 1000.0);
}

#[test]
fn every_shape_on_grid() {
    let cell = amplifier();
    for shape in cell.flattened() {
        assert!(shape.rect.on_grid(), "{shape:?} off the grid");
    }
}

// ---- Written GDS ------------------------------------------------------------

#[test]
fn gds_holds_one_structure_a_cell() {
    let library = lisma::gds::library(&amplifier());
    let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names.len(), 7, "{names:?}");
    assert_eq!(*names.last().unwrap(), "miller_amp");
    let top = library.structs.last().unwrap();
    let references: Vec<_> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsStructRef(r) => Some(r),
            _ => None,
        })
        .collect();
    assert_eq!(references.len(), 6);
    let cc = references.iter().find(|r| r.name == "cap_miller").unwrap();
    let strans = cc.strans.as_ref().expect("the capacitor is turned");
    assert_eq!((strans.reflected, strans.angle), (false, Some(180.0)));
}

// ---- Errors -----------------------------------------------------------------

fn block_entry(instances: &[(&str, &str)]) -> config::CellEntry {
    config::CellEntry {
        name: "test_amp".to_string(),
        block: Some("miller".to_string()),
        instances: Some(instances.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect()),
        ..Default::default()
    }
}


#[test]
fn block_errors_name_their_parameter() {
    let config = cells_toml();
    let missing_role: Vec<_> = ROLES[..5].to_vec();
    let mut unknown_cell = ROLES.to_vec();
    unknown_cell[5] = ("cc", "cap_nothing");
    let mut extra_role = ROLES.to_vec();
    extra_role.push(("spare", "cap_2x2"));
    let mut block_in_block = ROLES.to_vec();
    block_in_block[0] = ("bias_n", "miller_amp");
    let mut wrong_kind = ROLES.to_vec();
    wrong_kind[4] = ("driver", "cap_2x2");
    for (instances, parameter) in [
        (missing_role, "instances"),
        (unknown_cell, "instances"),
        (extra_role, "instances"),
        (block_in_block, "instances"),
        (wrong_kind, "instances"),
    ] {
        let err = config::build_cell(&config, &block_entry(&instances)).unwrap_err();
        assert_eq!(err.parameter, parameter, "{err}");
    }
    let mut other_block = block_entry(&ROLES);
    other_block.block = Some("nothing".to_string());
    assert_eq!(config::build_cell(&config, &other_block).unwrap_err().parameter, "block");
    assert_eq!(config::build(&block_entry(&ROLES)).unwrap_err().parameter, "block");
}

#[test]
fn cell_must_name_a_primitive_or_a_block() {
    let text = std::fs::read_to_string("cells.toml").unwrap();
    let both = text.replace("block     = \"miller\"", "block     = \"miller\"\nprimitive = \"mirror\"");
    assert_eq!(config::parse(&both).unwrap_err().parameter, "primitive");
    let neither = text.replace("block     = \"miller\"\n", "");
    assert_eq!(config::parse(&neither).unwrap_err().parameter, "primitive");
}
