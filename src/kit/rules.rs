/// A layout rule value the generator uses, named as in the kit's layout rules.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rule {
    /// Rule name in the SG13G2 layout rules (for example "Gat.b")
    pub name: &'static str,
    pub um: f64,
    pub what: &'static str,
}

const fn rule(name: &'static str, um: f64, what: &'static str) -> Rule {
    Rule { name, um, what }
}

/// Manufacturing grid, um
pub const GRID_UM: f64 = 0.005;

// ACTIV, GATPOLY, THICKGATEOX
pub const ACT_A: Rule = rule("Act.a", 0.15, "Activ width");
pub const ACT_B: Rule = rule("Act.b", 0.21, "Activ space or notch");
pub const GAT_A3: Rule = rule("Gat.a3", 0.45, "GatPoly width of a 3.3 V NFET channel");
pub const GAT_A4: Rule = rule("Gat.a4", 0.40, "GatPoly width of a 3.3 V PFET channel");
pub const GAT_B: Rule = rule("Gat.b", 0.18, "GatPoly space or notch");
pub const GAT_B1: Rule = rule("Gat.b1", 0.25, "space between unrelated 3.3 V GatPoly over Activ");
pub const GAT_C: Rule = rule("Gat.c", 0.18, "GatPoly end cap over Activ");
pub const GAT_D: Rule = rule("Gat.d", 0.07, "GatPoly space to Activ");
pub const TGO_A: Rule = rule("TGO.a", 0.27, "ThickGateOx extension over Activ");
pub const TGO_B: Rule = rule("TGO.b", 0.27, "ThickGateOx space to Activ outside the thick gate");
pub const TGO_C: Rule = rule("TGO.c", 0.34, "ThickGateOx extension over GatPoly over Activ");
pub const TGO_E: Rule = rule("TGO.e", 0.86, "ThickGateOx space");
pub const TGO_F: Rule = rule("TGO.f", 0.86, "ThickGateOx width");

// WELLS AND IMPLANTS
pub const NW_A: Rule = rule("NW.a", 0.62, "NWell width");
pub const NW_C1: Rule = rule("NW.c1", 0.62, "NWell enclosure of P+Activ inside ThickGateOx");
pub const NW_D1: Rule = rule("NW.d1", 0.62, "NWell space to N+Activ inside ThickGateOx");
pub const NW_E: Rule = rule("NW.e", 0.24, "NWell enclosure of an NWell tie");
pub const NW_F: Rule = rule("NW.f", 0.24, "NWell space to a substrate tie");
pub const NW_F1: Rule = rule("NW.f1", 0.62, "NWell space to a substrate tie inside ThickGateOx");
pub const PSD_A: Rule = rule("pSD.a", 0.31, "pSD width");
pub const PSD_C: Rule = rule("pSD.c", 0.18, "pSD enclosure of P+Activ in NWell");
pub const PSD_C1: Rule = rule("pSD.c1", 0.03, "pSD enclosure of P+Activ in PWell");
pub const PSD_D: Rule = rule("pSD.d", 0.18, "pSD space to unrelated N+Activ in PWell");
pub const PSD_D1: Rule = rule("pSD.d1", 0.03, "pSD space to N+Activ in NWell");
pub const PSD_I1: Rule = rule("pSD.i1", 0.40, "pSD enclosure of a PFET gate inside ThickGateOx");
pub const PSD_J1: Rule = rule("pSD.j1", 0.40, "pSD space to an NFET gate inside ThickGateOx");

// CONTACTS AND METALS
pub const CNT_A: Rule = rule("Cnt.a", 0.16, "Cont width");
pub const CNT_B: Rule = rule("Cnt.b", 0.18, "Cont space");
pub const CNT_B1: Rule = rule("Cnt.b1", 0.20, "Cont space in an array of more than 4 x 4");
pub const CNT_C: Rule = rule("Cnt.c", 0.07, "Activ enclosure of Cont");
pub const CNT_D: Rule = rule("Cnt.d", 0.07, "GatPoly enclosure of Cont");
pub const CNT_E: Rule = rule("Cnt.e", 0.14, "Cont on GatPoly space to Activ");
pub const CNT_F: Rule = rule("Cnt.f", 0.11, "Cont on Activ space to GatPoly");
pub const M1_A: Rule = rule("M1.a", 0.16, "Metal1 width");
pub const M1_B: Rule = rule("M1.b", 0.18, "Metal1 space or notch");
pub const M1_C1: Rule = rule("M1.c1", 0.05, "Metal1 end cap enclosure of Cont");
pub const M1_E: Rule = rule("M1.e", 0.22, "Metal1 space next to a line wider than 0.3 um");
pub const M1_F: Rule = rule("M1.f", 0.60, "Metal1 space next to a line wider than 10 um");
pub const MN_A: Rule = rule("Mn.a", 0.20, "Metal2 to Metal5 width");
pub const MN_B: Rule = rule("Mn.b", 0.21, "Metal2 to Metal5 space or notch");
pub const MN_C1: Rule = rule("Mn.c1", 0.05, "Metal(n) end cap enclosure of Via(n-1)");
pub const MN_E: Rule = rule("Mn.e", 0.24, "Metal(n) space next to a line wider than 0.39 um");
pub const MN_F: Rule = rule("Mn.f", 0.60, "Metal(n) space next to a line wider than 10 um");
pub const V1_A: Rule = rule("V1.a", 0.19, "Via1 width");
pub const V1_B: Rule = rule("V1.b", 0.22, "Via1 space");
pub const V1_B1: Rule = rule("V1.b1", 0.29, "Via1 space in an array of more than 3 x 3");
pub const V1_C1: Rule = rule("V1.c1", 0.05, "Metal1 end cap enclosure of Via1");
pub const VN_A: Rule = rule("Vn.a", 0.19, "Via2 to Via4 width");
pub const VN_B: Rule = rule("Vn.b", 0.22, "Via(n) space");
pub const VN_B1: Rule = rule("Vn.b1", 0.29, "Via(n) space in an array of more than 3 x 3");
pub const VN_C1: Rule = rule("Vn.c1", 0.05, "Metal(n) end cap enclosure of Via(n)");

// MIM
pub const MIM_A: Rule = rule("MIM.a", 1.14, "MIM width");

// LATCH-UP
pub const LU_A: Rule = rule("LU.a", 20.0, "P+Activ in NWell to an NWell tie, at most");
pub const LU_B: Rule = rule("LU.b", 20.0, "N+Activ in PWell to a substrate tie, at most");

/// Every rule above, for the test that compares them with the kit's technology parameters.
pub const ALL: &[Rule] = &[
    ACT_A, ACT_B, GAT_A3, GAT_A4, GAT_B, GAT_B1, GAT_C, GAT_D, TGO_A, TGO_B, TGO_C, TGO_E, TGO_F, NW_A, NW_C1, NW_D1,
    NW_E, NW_F, NW_F1, PSD_A, PSD_C, PSD_C1, PSD_D, PSD_D1, PSD_I1, PSD_J1, CNT_A, CNT_B, CNT_B1, CNT_C, CNT_D, CNT_E,
    CNT_F, M1_A, M1_B, M1_C1, M1_E, M1_F, MN_A, MN_B, MN_C1, MN_E, MN_F, V1_A, V1_B, V1_B1, V1_C1, VN_A, VN_B,
    VN_B1, VN_C1, MIM_A, LU_A, LU_B,
];

/// A layout rule on an area, named as in the kit's layout rules.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct AreaRule {
    pub name: &'static str,
    pub um2: f64,
    pub what: &'static str,
}

pub const MIM_F: AreaRule = AreaRule { name: "MIM.f", um2: 1.3, what: "MIM area of one device, at least" };
pub const MIM_G: AreaRule = AreaRule { name: "MIM.g", um2: 5625.0, what: "MIM area of one device, at most" };

/// Every area rule above, for the same comparison with the kit.
pub const AREAS: &[AreaRule] = &[MIM_F, MIM_G];
