"""The cell floorplan: rows, pad rows and routing lines (um, y up from VGND), each derived
from a rule of `tech` where it can be.

  nfet row: diff N_BOT .. N_BOT+W, contacts' li1 up to met1 line L0
  gate pads: nfet gates at L_LO, pfet gates at L_HI, shared gates at L_LO (X at L_HI)
  pfet row: diff P_TOP-W .. P_TOP, contacts' li1 to met1 lines L4 / L5
  met2 only: Y_B above the VGND rail, Y_T below the VPWR rail
No met2 comes within tech.M2_RAIL_KEEPOUT of either rail (a power grid's via stack under a
met4 strap encloses a via2 in met2 there): the two would merge and short a signal to the rail.
Devices sit on the 0.48 um site grid, contacts on site edges, gates between."""
from .. import tech


def r3(v):
    return round(v, 3)


S = tech.SITE_WIDTH
N_BOT, N_WMAX = 0.37, tech.N_ROW_WMAX
P_TOP, P_WMAX = 2.96, tech.P_ROW_WMAX
V1_M2 = (tech.VIA / 2 + tech.M2_VIA_ENC, tech.VIA / 2 + tech.M2_VIA_ENC2)   # via1's met2 half sizes (m2.4, m2.5)
V1_M2_L0 = V1_M2[::-1]                              # on L0 the wider enclosure runs along x (m2.5)
V1_M1 = (tech.VIA / 2 + tech.M1_VIA_ENC2, tech.VIA / 2 + tech.M1_VIA_ENC)   # (via.4a, via.5a)
Y_B = r3(tech.M2_RAIL_KEEPOUT + tech.M2_WIDTH / 2)               # clears the grid's via stack on the rail
L0 = r3(Y_B + tech.M2_WIDTH / 2 + tech.M2_SPACE + V1_M2_L0[1])   # a via1 on L0 clears Y_B (m2.2)
L_LO, L_HI, L4, L5 = 1.185, 1.725, 2.145, 2.515
Y_T = r3(L5 + V1_M2[1] + tech.M2_SPACE + tech.M2_WIDTH / 2)      # met2 only, below VPWR (m2.2)
PAD_HALF = (tech.LICON / 2 + tech.LICON_POLY_ENC, tech.LICON / 2 + tech.LICON_POLY_ENC2)  # (licon.8, licon.8a)
LI_PAD_HALF_Y = tech.LICON / 2 + tech.LI_LICON_ENC2                                       # (li.5)
DIFF_EXT = tech.LICON / 2 + tech.LICON_DIFF_ENC                                           # (licon.5a)
N_LICON_Y = N_BOT + tech.LICON_DIFF_ENC2                                                  # (licon.5c)
P_LICON_TOPS = (P_TOP - tech.LICON_DIFF_ENC2, P_TOP - tech.LICON_DIFF_ENC2 - tech.LICON - tech.LICON_SPACE)
HVTP_TOP = tech.ROW_HEIGHT - tech.VT_LAYER_SPACE / 2                                      # (hvtp.2) vs mirrored row
M1_HALF_Y = tech.MCON / 2 + tech.M1_MCON_ENC            # (m1.4)
M1_END = tech.MCON / 2 + tech.M1_MCON_ENC2              # (m1.5)

LINES = {"n": (L0,), "p": (L4, L5), "lo": (L_LO,), "hi": (L_HI,)}   # the met1 lines a terminal reaches
M1_LINES = (L0, L_LO, L_HI, L4, L5)
M2_LINES = (Y_B,) + M1_LINES + (Y_T,)
CUTS = ("mcon", "via")
SPACING = {"li1": tech.LI_SPACE, "met1": tech.M1_SPACE, "met2": tech.M2_SPACE,
           "mcon": tech.MCON_SPACE, "via": tech.VIA_SPACE, "poly": tech.POLY_SPACE}
PIN_PAD = (tech.VIA2 / 2 + tech.M2_VIA2_ENC2, tech.VIA2 / 2 + tech.M2_VIA2_ENC)   # (via2.4a, via2.4): the kit's M2M3_PR_R
PIN_APART = r3(tech.VIA2 + 2 * tech.M3_VIA2_ENC + tech.M3_SPACE)   # two via2 met3 landings (met3.4, met3.2)
