// -----------------------------------------------------------------------------
// tech/mod.rs   sky130A layers, devices and design rules
// -----------------------------------------------------------------------------

use crate::Error;

/// The only kit that the generators know.
pub const KIT: &str = "sky130A";

/// Refuses any kit but sky130A.
pub fn check_kit(name: &str) -> Result<(), Error> {
    if name == KIT {
        Ok(())
    } else {
        Err(Error::new("kit", format!("'{name}' is not supported; only {KIT} is")))
    }
}

// ---- Layers -----------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Nsdm,
    Psdm,
    Lvtn,
    Npc,
}

/// GDS layer and datatype of each drawn layer.
pub fn gds_number(layer: Layer) -> (i16, i16) {
    use Layer::*;
    match layer {
        Nwell => (64, 20),
        Diff  => (65, 20),
        Tap   => (65, 44),
        Poly  => (66, 20),
        Licon => (66, 44),
        Li    => (67, 20),
        Mcon  => (67, 44),
        Met1  => (68, 20),
        Via1  => (68, 44),
        Met2  => (69, 20),
        Via2  => (69, 44),
        Met3  => (70, 20),
        Via3  => (70, 44),
        Met4  => (71, 20),
        Capm  => (89, 44),
        Nsdm  => (93, 44),
        Psdm  => (94, 20),
        Lvtn  => (125, 44),
        Npc   => (95, 20),
    }
}

/// Label and pin datatypes of a routing layer.
pub fn gds_label_pin(layer: Layer) -> Option<(i16, i16, i16)> {
    use Layer::*;
    match layer {
        Li   => Some((67, 5, 16)),
        Met1 => Some((68, 5, 16)),
        Met2 => Some((69, 5, 16)),
        Met3 => Some((70, 5, 16)),
        Met4 => Some((71, 5, 16)),
        _ => None,
    }
}

/// LEF layer name of a routing layer.
pub fn lef_name(layer: Layer) -> Option<&'static str> {
    use Layer::*;
    match layer {
        Li   => Some("li1"),
        Met1 => Some("met1"),
        Met2 => Some("met2"),
        Met3 => Some("met3"),
        Met4 => Some("met4"),
        _ => None,
    }
}

// ---- Devices ----------------------------------------------------------------

/// MOS device of the kit: nfet_01v8, nfet_01v8_lvt or pfet_01v8.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum DeviceKind {
    Nfet,
    NfetLvt,
    Pfet,
}

impl DeviceKind {
    pub fn parse(name: &str) -> Result<DeviceKind, Error> {
        match name {
            "nfet_01v8" => Ok(DeviceKind::Nfet),
            "nfet_01v8_lvt" => Ok(DeviceKind::NfetLvt),
            "pfet_01v8" => Ok(DeviceKind::Pfet),
            other => Err(Error::new("device", format!("'{other}' is not one of nfet_01v8, nfet_01v8_lvt, pfet_01v8"))),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            DeviceKind::Nfet => "nfet_01v8",
            DeviceKind::NfetLvt => "nfet_01v8_lvt",
            DeviceKind::Pfet => "pfet_01v8",
        }
    }

    /// Full kit model name for the netlist.
    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }

    pub fn is_pmos(&self) -> bool {
        matches!(self, DeviceKind::Pfet)
    }

    /// Least finger width that the kit models, in nm.
    pub fn min_width(&self) -> i64 {
        RULES.gate_width_min
    }

    /// Least gate length, in nm.
    pub fn min_length(&self) -> i64 {
        RULES.gate_length_min
    }
}

/// Kit model of one MIM capacitor unit between met3 and capm.
pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Area capacitance of the MIM unit at typical, camimc in fF/um2.
pub const MIM_AREA_CAPACITANCE: f64 = 2.00;

/// Fringe capacitance of the MIM unit at typical, cpmimc in fF/um.
pub const MIM_PERIMETER_CAPACITANCE: f64 = 0.19;

// ---- Design rules -----------------------------------------------------------

/// Widths, spaces, enclosures and extensions in nm, each named after its
/// rule in the SkyWater SKY130 periphery rules. Where the kit's KLayout and
/// Magic decks differ, the stricter value stands: capm.8 and capm.11 are
/// Magic's, and the MIM side limits are the defaults of Magic's device
/// generator for sky130_fd_pr__cap_mim_m3_1.
pub struct Rules {
    pub diff_width:          i64, // difftap.1
    pub gate_width_min:      i64, // difftap.2
    pub diff_space:          i64, // difftap.3
    pub nwell_pdiff_encl:    i64, // difftap.8
    pub nwell_ntap_encl:     i64, // difftap.10
    pub nwell_width:         i64, // nwell.1
    pub nwell_space:         i64, // nwell.2a
    pub poly_width:          i64, // poly.1a
    pub gate_length_min:     i64, // poly.1a
    pub poly_space:          i64, // poly.2
    pub poly_diff_space:     i64, // poly.4
    pub poly_tap_space:      i64, // poly.5
    pub diff_past_poly:      i64, // poly.7
    pub poly_past_diff:      i64, // poly.8
    pub licon_size:          i64, // licon.1
    pub licon_space:         i64, // licon.2
    pub diff_licon_encl:     i64, // licon.5a
    pub diff_licon_encl_end: i64, // licon.5c
    pub tap_licon_encl:      i64, // licon.7
    pub poly_licon_encl:     i64, // licon.8
    pub poly_licon_encl_end: i64, // licon.8a
    pub licon_gate_space:    i64, // licon.11
    pub poly_licon_diff:     i64, // licon.14
    pub npc_licon_encl:      i64, // licon.15
    pub npc_width:           i64, // npc.1
    pub li_width:            i64, // li.1
    pub li_space:            i64, // li.3
    pub li_licon_encl_end:   i64, // li.5
    pub li_area:             i64, // li.6, nm2
    pub mcon_size:           i64, // ct.1
    pub mcon_space:          i64, // ct.2
    pub met1_width:          i64, // m1.1
    pub met1_space:          i64, // m1.2
    pub met1_mcon_encl:      i64, // m1.4
    pub met1_mcon_encl_end:  i64, // m1.5
    pub met1_area:           i64, // m1.6, nm2
    pub via1_size:           i64, // via.1a
    pub via1_space:          i64, // via.2
    pub met1_via1_encl:      i64, // via.4a
    pub met1_via1_encl_end:  i64, // via.5a
    pub met2_width:          i64, // m2.1
    pub met2_space:          i64, // m2.2
    pub met2_via1_encl:      i64, // m2.4
    pub met2_via1_encl_end:  i64, // m2.5
    pub met2_area:           i64, // m2.6, nm2
    pub implant_width:       i64, // nsd.1, psd.1
    pub implant_space:       i64, // nsd.2, psd.2
    pub implant_diff_encl:   i64, // nsd.5a, psd.5a
    pub implant_tap_encl:    i64, // nsd.5b, psd.5b
    pub lvtn_width:          i64, // lvtn.1a
    pub lvtn_gate_encl:      i64, // lvtn.4b
    pub via2_size:           i64, // via2.1a
    pub via2_space:          i64, // via2.2
    pub met2_via2_encl:      i64, // via2.4
    pub met2_via2_encl_end:  i64, // via2.5
    pub met3_width:          i64, // m3.1
    pub met3_space:          i64, // m3.2
    pub met3_via2_encl:      i64, // m3.4
    pub met3_area:           i64, // m3.6, nm2
    pub via3_size:           i64, // via3.1
    pub via3_space:          i64, // via3.2
    pub met3_via3_encl:      i64, // via3.4
    pub met3_via3_encl_end:  i64, // via3.5
    pub met4_width:          i64, // m4.1
    pub met4_space:          i64, // m4.2
    pub met4_via3_encl:      i64, // m4.3
    pub met4_area:           i64, // m4.4a, nm2
    pub met4_wide:           i64, // m4.5ab, width over which it applies
    pub met4_wide_space:     i64, // m4.5ab
    pub capm_width:          i64, // capm.1
    pub capm_space:          i64, // capm.2a
    pub capm_plate_space:    i64, // capm.2b
    pub met3_capm_encl:      i64, // capm.3
    pub capm_via3_encl:      i64, // capm.4
    pub capm_via3_space:     i64, // capm.5
    pub capm_via2_space:     i64, // capm.8
    pub capm_met3_space:     i64, // capm.11
    pub mim_side_min:        i64, // cap_mim_m3_1 wmin and lmin
    pub mim_side_max:        i64, // cap_mim_m3_1 wmax and lmax
}

pub const RULES: Rules = Rules {
    diff_width:          150,
    gate_width_min:      420,
    diff_space:          270,
    nwell_pdiff_encl:    180,
    nwell_ntap_encl:     180,
    nwell_width:         840,
    nwell_space:         1_270,
    poly_width:          150,
    gate_length_min:     150,
    poly_space:          210,
    poly_diff_space:     75,
    poly_tap_space:      55,
    diff_past_poly:      250,
    poly_past_diff:      130,
    licon_size:          170,
    licon_space:         170,
    diff_licon_encl:     40,
    diff_licon_encl_end: 60,
    tap_licon_encl:      120,
    poly_licon_encl:     50,
    poly_licon_encl_end: 80,
    licon_gate_space:    55,
    poly_licon_diff:     190,
    npc_licon_encl:      100,
    npc_width:           270,
    li_width:            170,
    li_space:            170,
    li_licon_encl_end:   80,
    li_area:             56_100,
    mcon_size:           170,
    mcon_space:          190,
    met1_width:          140,
    met1_space:          140,
    met1_mcon_encl:      30,
    met1_mcon_encl_end:  60,
    met1_area:           83_000,
    via1_size:           150,
    via1_space:          170,
    met1_via1_encl:      55,
    met1_via1_encl_end:  85,
    met2_width:          140,
    met2_space:          140,
    met2_via1_encl:      55,
    met2_via1_encl_end:  85,
    met2_area:           67_600,
    implant_width:       380,
    implant_space:       380,
    implant_diff_encl:   125,
    implant_tap_encl:    125,
    lvtn_width:          380,
    lvtn_gate_encl:      180,
    via2_size:           200,
    via2_space:          200,
    met2_via2_encl:      40,
    met2_via2_encl_end:  85,
    met3_width:          300,
    met3_space:          300,
    met3_via2_encl:      65,
    met3_area:           240_000,
    via3_size:           200,
    via3_space:          200,
    met3_via3_encl:      60,
    met3_via3_encl_end:  90,
    met4_width:          300,
    met4_space:          300,
    met4_via3_encl:      65,
    met4_area:           240_000,
    met4_wide:           3_000,
    met4_wide_space:     400,
    capm_width:          1_000,
    capm_space:          840,
    capm_plate_space:    1_200,
    met3_capm_encl:      140,
    capm_via3_encl:      140,
    capm_via3_space:     140,
    capm_via2_space:     140,
    capm_met3_space:     1_340,
    mim_side_min:        2_000,
    mim_side_max:        30_000,
};

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refuses_other_kits() {
        assert!(check_kit("sky130A").is_ok());
        let err = check_kit("nokit").unwrap_err();
        assert!(err.to_string().contains("nokit"));
    }

    #[test]
    fn rules_on_grid() {
        for value in [
            RULES.licon_size, RULES.mcon_size, RULES.via1_size, RULES.li_width, RULES.met1_width,
            RULES.via2_size, RULES.via3_size, RULES.met3_width, RULES.met4_width, RULES.capm_width,
            RULES.mim_side_min, RULES.mim_side_max,
        ] {
            assert_eq!(value % crate::geom::GRID, 0);
        }
    }
}
