"""sky130 layers (GDS layer, datatype) and every design-rule value the layout code uses, in um.

Each value is named by its rule. Where a value came from:
  [K] the kit's KLayout deck, $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc;
  [M] Magic's rules, $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, section `drc`, style drc(full);
  [Mo] the same file's `cifoutput` (how Magic itself grows implants and markers around a device).
The layout is drawn in integer database units of 1 nm (DBU) on the 5 nm grid ([K] OFFGRID: x.1b).
"""

DBU = 0.001  # um per database unit
GRID = 0.005  # x.1b [K]: every vertex on the 5 nm grid

# ---- layers (GDS layer, datatype) [K] layer table; [M] cifinput `calma` lines -------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVI = (75, 20)  # thick-oxide (g5v0d10v5) marker
HVNTM = (125, 20)  # tip implant of the thick-oxide NMOS

# ---- n-well -----------------------------------------------------------------------------------------
NWELL_WIDTH = 0.84  # nwell.1 [K][M]
NWELL_SPACE = 1.27  # nwell.2a [K][M]
NWELL_HV_SPACE = 2.0  # nwell.8 [M]: HV n-well to any other n-well
NWELL_MV_ENCL = 0.33  # diff/tap.17 (MV P-diff) and diff/tap.19 (MV N-tap) [M]
NWELL_LV_ENCL = 0.18  # diff/tap.8 (P-diff) and diff/tap.10 (N-tap) [M]
LV_NDIFF_NWELL_SPACE = 0.34  # diff/tap.9 [M]
PTAP_NWELL_SPACE = 0.13  # diff/tap.11 [M] (thin oxide)
MV_NWELL_PTAP_SPACE = 0.43  # diff/tap.20 [M]: MV diff in n-well to P-tap is 0.76 = diff/tap.20 + diff/tap.17,19
MV_NWELL_DIFF_PTAP_SPACE = round(MV_NWELL_PTAP_SPACE + NWELL_MV_ENCL, 3)  # 0.76, as Magic checks it
MVDIFF_LVNWELL_SPACE = 0.825  # hvi.5 + nsd/psd.5 [M]: MV N-diff or MV P-tap to a thin-oxide n-well

# ---- diffusion and tap --------------------------------------------------------------------------------
DIFF_WIDTH = 0.15  # difftap.1 [K][M]
DIFF_MV_WIDTH = 0.29  # diff/tap.14 [M]
DIFFTAP_SPACE = 0.27  # difftap.3 [K][M]
DIFF_MV_SPACE = 0.30  # diff/tap.15a [M]
DIFF_MV_TAP_SPACE = 0.37  # diff/tap.15b [M]: MV diffusion to the tap of the other type (the ring's inner edge)
DIFF_LV_MV_SPACE = 0.36  # diff/tap.22 + diff/tap.23 [M]
TAP_AREA = 0.07011  # nsd.10b, psd.10b [M]

# ---- thick-oxide marker and tip implant -------------------------------------------------------------------
HVI_WIDTH = 0.6  # hvi.1 [K]
HVI_SPACE = 0.7  # hvi.2a [K]
HVI_NWELL_SPACE = 0.7  # hvi.5 [M]: HVI to a thin-oxide n-well
HVI_DIFF_ENCL = 0.185  # diff/tap.22 [Mo]: Magic grows HVI 0.185 around MV diffusion and tap
HVI_LVDIFF_SPACE = 0.185  # diff/tap.23 [M] (0.36 = 22 + 23 between LV and MV diffusion)
HVNTM_WIDTH = 0.7  # hvntm.1 [K][M]
HVNTM_SPACE = 0.7  # hvntm.2 [K][M]
HVNTM_DIFF_ENCL = 0.185  # hvntm.3 [Mo]: Magic grows HVNTM 0.185 around MV N-diffusion
HVNTM_PTAP_SPACE = 0.185  # hvntm.4 [Mo]: Magic cuts HVNTM 0.185 clear of MV P-tap

# ---- poly -------------------------------------------------------------------------------------------------
POLY_WIDTH = 0.15  # poly.1a [K][M]
POLY_SPACE = 0.21  # poly.2 [K][M]
POLY_DIFF_SPACE = 0.075  # poly.4 [M]
POLY_TAP_SPACE = 0.055  # poly.5 [M]
DIFF_GATE_EXT = 0.25  # poly.7 [M]: diffusion beyond the gate
POLY_GATE_EXT = 0.13  # poly.8 [M]: poly end cap beyond the diffusion
MV_GATE_L_MIN = 0.5  # poly.13 [M]
MOS_W_MIN = 0.42  # diff/tap.2 [M]: transistor width

# ---- licon, npc -------------------------------------------------------------------------------------------
LICON_SIZE = 0.17  # licon.1 [K][M]
LICON_SPACE = 0.17  # licon.2 [K][M]
LICON_DIFF_ENCL = 0.04  # licon.5a [M]
LICON_DIFF_ENCL_1D = 0.06  # licon.5c [M]: in one direction
LICON_TAP_ENCL_1D = 0.12  # licon.7 [M]: tap around a tap contact, in one direction
LICON_POLY_ENCL = 0.05  # licon.8 [M]
LICON_POLY_ENCL_1D = 0.08  # licon.8a [M]
LICON_GATE_SPACE = 0.055  # licon.11 [M]: diffusion contact to gate
PC_DIFF_SPACE = 0.19  # licon.14 [M]: poly contact to diffusion
PC_PDIFF_SPACE = 0.235  # licon.9 + psdm.5a [M]: poly contact to P-diffusion
LICON_NPC_SPACE = 0.09  # licon.4 [K]: diffusion contact to npc
NPC_PC_ENCL = 0.1  # [Mo]: Magic grows NPC 0.1 around each poly contact
NPC_WIDTH = 0.27  # npc.1 [K]
NPC_SPACE = 0.27  # npc.2 [K]

# ---- implants ----------------------------------------------------------------------------------------------
SDM_WIDTH = 0.38  # nsdm.2, psdm.2 [K]
SDM_SPACE = 0.38  # nsdm.1, psdm.1 [K]
SDM_DIFF_ENCL = 0.125  # nsd.5a, psd.5a [Mo]: Magic grows N+/P+ implant 0.125 around diffusion and tap

# ---- li1, mcon, met1, via, met2 -----------------------------------------------------------------------------
LI_WIDTH = 0.17  # li.1 [K][M]
LI_SPACE = 0.17  # li.3 [K][M]
LI_LICON_ENCL_1D = 0.08  # li.5 [K][M]: on two adjacent edges [K], in one direction [M]
LI_AREA = 0.0561  # li.6 [K][M]
MCON_SIZE = 0.17  # ct.1 [K], mcon.1 [M]
MCON_SPACE = 0.19  # ct.2 [K], mcon.2 [M]
M1_WIDTH = 0.14  # m1.1 [K], met1.1 [M]
M1_SPACE = 0.14  # m1.2 [K], met1.2 [M]
M1_MCON_ENCL = 0.03  # m1.4 [K], met1.4 [M]
M1_MCON_ENCL_1D = 0.06  # m1.5 [K] (two adjacent edges), met1.5 [M] (one direction)
M1_AREA = 0.083  # m1.6 [K][M]
VIA_SIZE = 0.15  # via.1a [K]
VIA_SPACE = 0.17  # via.2 [K]
M1_VIA_ENCL = 0.055  # via.4a [K]
M1_VIA_ENCL_1D = 0.085  # via.5a [K] (two adjacent edges)
M2_WIDTH = 0.14  # m2.1 [K], met2.1 [M]
M2_SPACE = 0.14  # m2.2 [K], met2.2 [M]
M2_VIA_ENCL = 0.055  # m2.4 [K]
M2_VIA_ENCL_1D = 0.085  # m2.5 [K] (two adjacent edges)
M2_AREA = 0.0676  # m2.6 [K][M]

# ---- drawing choices built from the rules above (not rules themselves) ---------------------------------------
TAP_RING_WIDTH = round(LICON_SIZE + 2 * LICON_DIFF_ENCL_1D, 3)  # 0.29: one row of contacts, 0.06 clear each side
VIA_PAD = round(VIA_SIZE + 2 * M1_VIA_ENCL, 3)  # 0.26: narrowest met1/met2 that holds a via


def nm(value_um):
    """A length in um as an integer number of database units (nm), which must lie on the 5 nm grid."""
    value = round(value_um / DBU)
    if abs(value * DBU - value_um) > 1e-9 or value % round(GRID / DBU):
        raise ValueError(f"{value_um} um is not on the {GRID} um grid")
    return value
