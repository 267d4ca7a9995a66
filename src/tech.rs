// layer numbers from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
// rule values from libs.tech/klayout/tech/drc/docs/main_rules.md and extra_rules.md

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, layer: i16, datatype: i16) -> Layer {
    Layer {
        name,
        layer,
        datatype,
    }
}

pub const ACTIV: Layer = layer("Activ.drawing", 1, 0);
pub const NWELL: Layer = layer("NWell.drawing", 31, 0);
pub const GATPOLY: Layer = layer("GatPoly.drawing", 5, 0);
pub const PSD: Layer = layer("pSD.drawing", 14, 0);
pub const SALBLOCK: Layer = layer("SalBlock.drawing", 28, 0);
pub const EXTBLOCK: Layer = layer("EXTBlock.drawing", 111, 0);
pub const POLYRES: Layer = layer("PolyRes.drawing", 128, 0);
pub const CONT: Layer = layer("Cont.drawing", 6, 0);
pub const METAL1: Layer = layer("Metal1.drawing", 8, 0);
pub const VIA1: Layer = layer("Via1.drawing", 19, 0);
pub const METAL2: Layer = layer("Metal2.drawing", 10, 0);
pub const VIA2: Layer = layer("Via2.drawing", 29, 0);
pub const METAL3: Layer = layer("Metal3.drawing", 30, 0);
pub const VIA3: Layer = layer("Via3.drawing", 49, 0);
pub const METAL4: Layer = layer("Metal4.drawing", 50, 0);
pub const VIA4: Layer = layer("Via4.drawing", 66, 0);
pub const METAL5: Layer = layer("Metal5.drawing", 67, 0);
pub const MIM: Layer = layer("MIM.drawing", 36, 0);
pub const VMIM: Layer = layer("Vmim.drawing", 129, 0);
pub const TOPVIA1: Layer = layer("TopVia1.drawing", 125, 0);
pub const TOPMETAL1: Layer = layer("TopMetal1.drawing", 126, 0);
pub const PR_BOUNDARY: Layer = layer("prBoundary.boundary", 189, 4);

/// A routing metal with its pin and text layers and its LEF name.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Metal {
    pub drawing: Layer,
    pub pin: Layer,
    pub text: Layer,
    pub lef_name: &'static str,
}

pub const M1: Metal = Metal {
    drawing: METAL1,
    pin: layer("Metal1.pin", 8, 2),
    text: layer("Metal1.text", 8, 25),
    lef_name: "Metal1",
};
pub const M2: Metal = Metal {
    drawing: METAL2,
    pin: layer("Metal2.pin", 10, 2),
    text: layer("Metal2.text", 10, 25),
    lef_name: "Metal2",
};
pub const M3: Metal = Metal {
    drawing: METAL3,
    pin: layer("Metal3.pin", 30, 2),
    text: layer("Metal3.text", 30, 25),
    lef_name: "Metal3",
};
pub const M4: Metal = Metal {
    drawing: METAL4,
    pin: layer("Metal4.pin", 50, 2),
    text: layer("Metal4.text", 50, 25),
    lef_name: "Metal4",
};
pub const M5: Metal = Metal {
    drawing: METAL5,
    pin: layer("Metal5.pin", 67, 2),
    text: layer("Metal5.text", 67, 25),
    lef_name: "Metal5",
};
pub const TM1: Metal = Metal {
    drawing: TOPMETAL1,
    pin: layer("TopMetal1.pin", 126, 2),
    text: layer("TopMetal1.text", 126, 25),
    lef_name: "TopMetal1",
};

pub const METALS: [Metal; 6] = [M1, M2, M3, M4, M5, TM1];

pub fn metal_of(drawing: Layer) -> Option<Metal> {
    METALS
        .iter()
        .copied()
        .find(|metal| metal.drawing == drawing)
}

/// Lengths are in nanometres, the GDS database unit.
pub type Nm = i64;

pub const GRID: Nm = 5;

// activ
pub const ACT_A: Nm = 150; // Act.a min width
pub const ACT_B: Nm = 210; // Act.b min space

// gatpoly
pub const GAT_A: Nm = 130; // Gat.a min width
pub const GAT_B: Nm = 180; // Gat.b min space
pub const GAT_C: Nm = 180; // Gat.c min extension over Activ
pub const GAT_D: Nm = 70; // Gat.d min space to Activ

// psd
pub const PSD_A: Nm = 310; // pSD.a min width
pub const PSD_C1: Nm = 30; // pSD.c1 min enclosure of P+Activ in PWell
pub const PSD_D: Nm = 180; // pSD.d min space to unrelated N+Activ in PWell
pub const PSD_J: Nm = 300; // pSD.j min space to NFET gate
pub const PSD_C: Nm = 180; // pSD.c min enclosure of P+Activ in NWell
pub const PSD_D1: Nm = 30; // pSD.d1 min space to N+Activ in NWell
pub const PSD_I: Nm = 300; // pSD.i min enclosure of PFET gate

// NWell
pub const NW_C: Nm = 310; // NW.c min enclosure of P+Activ
pub const NW_D: Nm = 310; // NW.d min space to external N+Activ
pub const NW_E: Nm = 240; // NW.e min enclosure of an NWell tie
pub const NW_F: Nm = 240; // NW.f min space to a substrate tie

// cont
pub const CNT_A: Nm = 160; // Cnt.a width
pub const CNT_B: Nm = 180; // Cnt.b min space
pub const CNT_C: Nm = 70; // Cnt.c min Activ enclosure
pub const CNT_D: Nm = 70; // Cnt.d min GatPoly enclosure
pub const CNT_E: Nm = 140; // Cnt.e min space of Cont on GatPoly to Activ
pub const CNT_F: Nm = 110; // Cnt.f min space of Cont on Activ to GatPoly

// metal1 and via1
pub const M1_A: Nm = 160; // M1.a min width
pub const M1_B: Nm = 180; // M1.b min space
pub const M1_C1: Nm = 50; // M1.c1 min endcap enclosure of Cont
pub const M1_D: i128 = 90_000; // M1.d min area, nm2
pub const V1_A: Nm = 190; // V1.a width
pub const V1_B: Nm = 220; // V1.b min space
pub const V1_C: Nm = 10; // V1.c min Metal1 enclosure of Via1
pub const V1_C1: Nm = 50; // V1.c1 min Metal1 endcap enclosure of Via1
pub const M2_A: Nm = 200; // M2.a min width
pub const M2_B: Nm = 210; // M2.b min space
pub const M2_C1: Nm = 50; // M2.c1 min endcap enclosure of Via1
pub const M2_C: Nm = 5; // M2.c min enclosure of Via1
pub const MN_D: i128 = 144_000; // M2.d and M3.d min area, nm2
pub const V2_A: Nm = 190; // V2.a width
pub const V2_C1: Nm = 50; // V2.c1 min Metal2 endcap enclosure of Via2
pub const M3_A: Nm = 200; // M3.a min width
pub const M3_B: Nm = 210; // M3.b min space
pub const M3_C1: Nm = 50; // M3.c1 min endcap enclosure of Via2
pub const V3_A: Nm = 190; // V3.a width
pub const M4_A: Nm = 200; // M4.a min width
pub const M4_B: Nm = 210; // M4.b min space
pub const M4_E: Nm = 240; // M4.e min space beside a line wider than 0.39 um

// salblock, extblock and rppd
pub const SAL_C: Nm = 200; // Sal.c min extension over Activ or GatPoly
pub const EXT_A: Nm = 310; // EXT.a min width
pub const EXT_C: Nm = 310; // EXT.c min space to pSD
pub const SAL_D: Nm = 200; // Sal.d min space to unrelated Activ or GatPoly
pub const RPPD_A: Nm = 500; // Rppd.a min GatPoly width
pub const RPPD_B: Nm = 180; // Rppd.b min pSD enclosure of GatPoly
pub const RPPD_C: Nm = 200; // Rppd.c min and max SalBlock space to Cont
pub const RPPD_E: Nm = 500; // Rppd.e min SalBlock length

// mim
pub const MIM_A: Nm = 1140; // MIM.a min width
pub const MIM_C: Nm = 600; // MIM.c min Metal5 enclosure of MIM
pub const MIM_D: Nm = 360; // MIM.d min MIM enclosure of TopVia1
pub const MIM_G_UM2: i64 = 5625; // MIM.g max area per device
pub const TV1_A: Nm = 420; // TV1.a width
pub const TV1_B: Nm = 420; // TV1.b min space
pub const TV1_D: Nm = 420; // TV1.d min TopMetal1 enclosure of TopVia1
pub const TM1_A: Nm = 1640; // TM1.a min width

// device models of libs.tech/ngspice/models, typical corner
pub const RPPD_RSH: f64 = 260.0; // rsh_rppd of res_typ in cornerRES.lib, ohm per square
pub const RPPD_RZSPEC: f64 = 35e-6; // rzspec of rppd in resistors_mod.lib, ohm m per contact head
// the rppd subcircuit passes w + 0.006u to the r3_cmc card, whose xw adds 0.006u again
pub const RPPD_DW: Nm = 12;
pub const CMIM_CA: f64 = 1.5e-15; // cap_carea of cap_typ in cornerCAP.lib, F per um2
pub const CMIM_CP: f64 = 40e-18; // CJSW of cmim_core in capacitors_mod.lib, F per um

pub fn snap_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

pub fn on_grid(value: Nm) -> bool {
    value.rem_euclid(GRID) == 0
}
