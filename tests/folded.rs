// -----------------------------------------------------------------------------
// tests/folded.rs   Folded-cascode block: instances, ports, routes, errors
// -----------------------------------------------------------------------------

mod common;

use common::{assert_ports_at_the_edge, assert_primitive_instances, cells_toml, from_cells_toml, input_line_length, instance_shapes, overlaps, placed};

use lisma::cell::Cell;
use lisma::config;
use lisma::geom::Rect;
use lisma::tech::{Layer, RULES};

/// Role and cell of each instance, in the order of the generator.
const ROLES: [(&str, &str); 5] = [
    ("bias_n", "mirror_n_folded_bias"),
    ("bias_p", "mirror_p_folded_bias"),
    ("pair", "diffpair_p_folded"),
    ("sinks", "mirror_n_cascode"),
    ("load", "mirror_p_cascode"),
];

fn amplifier() -> Cell {
    from_cells_toml("folded_amp")
}

// ---- Instances and circuit --------------------------------------------------

#[test]
fn five_primitive_instances() {
    assert_primitive_instances(&amplifier(), &ROLES);
}

#[test]
fn netlist_joins_the_instances() {
    let spice = amplifier().spice();
    assert!(spice.contains(".subckt folded_amp VDD VSS INP INN OUT IBIAS\n"), "{spice}");
    for line in [
        "Xbias_n IBIAS pbias PCG VSS mirror_n_folded_bias\n",
        "Xbias_p pbias tail NCG nref VDD mirror_p_folded_bias\n",
        "Xpair X1 X2 INP INN tail diffpair_p_folded\n",
        "Xsinks nref load_in OUT X1 X2 NCG VSS mirror_n_cascode\n",
        "Xload load_in OUT out_middle PCG VDD mirror_p_cascode\n",
    ] {
        assert!(spice.contains(line), "missing {line}");
    }
    for (_, child) in ROLES {
        assert_eq!(spice.matches(&format!(".subckt {child} ")).count(), 1, "{child}");
    }
    // children come before the amplifier that uses them
    assert!(spice.find(".subckt mirror_p_cascode").unwrap() < spice.find(".subckt folded_amp").unwrap());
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
    for (i, (a, _)) in ROLES.iter().enumerate() {
        for (b, _) in &ROLES[i + 1..] {
            assert!(!overlaps(&placed(&cell, a), &placed(&cell, b)), "{a} overlaps {b}");
        }
    }
}

#[test]
fn bands_in_their_places() {
    let cell = amplifier();
    let (bias_n, bias_p, pair, sinks, load) =
        (placed(&cell, "bias_n"), placed(&cell, "bias_p"), placed(&cell, "pair"), placed(&cell, "sinks"), placed(&cell, "load"));
    // NMOS band at the bottom, the pair and the PMOS cells above it
    assert_eq!(bias_n.y0, sinks.y0);
    for upper in [pair, bias_p, load] {
        assert!(upper.y0 >= sinks.y1 + 2_000, "{upper:?} sits in the channel over the sinks");
    }
    // PMOS cells under the VDD rail with their tops on one line, the load at the right edge
    assert_eq!(bias_p.y1, load.y1);
    assert_eq!(load.x1, cell.boundary().x1);
    assert!(pair.x1 < bias_p.x0 && bias_p.x1 < load.x0);
}

#[test]
fn wells_of_pair_and_bias_mirror_apart() {
    let cell = amplifier();
    for pair_well in instance_shapes(&cell, "pair", Layer::Nwell) {
        for role in ["bias_p", "load"] {
            for mirror_well in instance_shapes(&cell, role, Layer::Nwell) {
                let grown = pair_well.grow(RULES.nwell_space, RULES.nwell_space);
                assert!(!overlaps(&grown, &mirror_well), "{pair_well:?} within nwell.2a of {role}'s {mirror_well:?}");
            }
        }
    }
}

#[test]
fn fold_nodes_and_output_drop_straight_onto_the_sinks() {
    // each of X1, X2, load_in and OUT reaches the sinks by one met3 drop
    let cell = amplifier();
    let sinks = placed(&cell, "sinks");
    let drops: Vec<&Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Met3 && s.rect.height() > s.rect.width())
        .filter(|s| s.rect.y0 < sinks.y1 && s.rect.y0 > sinks.y0 && s.rect.x0 > sinks.x0 && s.rect.x1 < sinks.x1)
        .map(|s| &s.rect)
        .collect();
    // X1, X2, nref, NCG, load_in and OUT
    assert_eq!(drops.len(), 6, "{drops:?}");
}

#[test]
fn area_figure_is_the_bounding_box() {
    let cell = amplifier();
    let b = cell.boundary();
    let area = cell.figures.iter().find(|(k, _)| k == "area_um2").unwrap().1;
    assert!((area - b.area() as f64 / 1e6).abs() < 1e-6);
    println!("folded_amp {} x {} um, {area} um2", b.width() as f64 / 1000.0, b.height() as f64 / 1000.0);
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
    assert_eq!(names.len(), 6, "{names:?}");
    assert_eq!(*names.last().unwrap(), "folded_amp");
    let top = library.structs.last().unwrap();
    let references = top.elems.iter().filter(|e| matches!(e, gds21::GdsElement::GdsStructRef(_))).count();
    assert_eq!(references, 5);
}

// ---- Errors -----------------------------------------------------------------

fn block_entry(instances: &[(&str, &str)]) -> config::CellEntry {
    config::CellEntry {
        name: "test_amp".to_string(),
        block: Some("folded".to_string()),
        instances: Some(instances.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect()),
        ..Default::default()
    }
}

#[test]
fn block_errors_name_their_parameter() {
    let config = cells_toml();
    let missing_role: Vec<_> = ROLES[..4].to_vec();
    let mut unknown_cell = ROLES.to_vec();
    unknown_cell[4] = ("load", "mirror_nothing");
    let mut extra_role = ROLES.to_vec();
    extra_role.push(("spare", "cap_2x2"));
    let mut block_in_block = ROLES.to_vec();
    block_in_block[0] = ("bias_n", "folded_amp");
    // a plain mirror has no CG and no middle node, so its ports are too few
    let mut wrong_ports = ROLES.to_vec();
    wrong_ports[4] = ("load", "mirror_p_bare");
    for (instances, parameter) in [
        (missing_role, "instances"),
        (unknown_cell, "instances"),
        (extra_role, "instances"),
        (block_in_block, "instances"),
        (wrong_ports, "instances"),
    ] {
        let err = config::build_cell(&config, &block_entry(&instances)).unwrap_err();
        assert_eq!(err.parameter, parameter, "{err}");
    }
    assert_eq!(config::build(&block_entry(&ROLES)).unwrap_err().parameter, "block");
}
