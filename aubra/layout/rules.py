# ==============================================================================
# aubra/layout/rules.py
# Sky130 drawing rules of the primitives, in nm
# ==============================================================================

# ------------------------------------------------------------------------------
# Transistor (sky130_fd_pr__nfet_01v8)
# ------------------------------------------------------------------------------
L_MIN           = 150      # poly.1a, and the model's least length
W_MIN           = 420      # the model's least width per finger (diff/tap.2)
DIFF_OVER_GATE  = 250      # poly.7: diffusion beyond the gate edge
POLY_ENDCAP     = 130      # poly.8: poly beyond the diffusion
POLY_SPACE      = 210      # poly.2
POLY_DIFF_SPACE = 75       # poly.4

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------
# Drawn as Magic's contact areas (ndc, pc, psc, nsc, mcon, via1): Magic cuts them into
# licon, mcon and via squares when it writes GDS
CONT            = 170      # licon.1, mcon.1
CONT_GATE       = 55       # licon.11: diffusion contact to gate
CONT_DIFF_END   = 60       # licon.5c: diffusion around a contact, on two opposite sides
PC_DIFF_SPACE   = 190      # licon.14: poly contact to diffusion
PC_POLY_SIDE    = 50       # licon.8: poly around a poly contact
PC_POLY_END     = 80       # licon.8a: poly around a poly contact, on two opposite sides
LI_CONT_END     = 80       # li.5: li beyond a licon, on two opposite sides
TAP_CONT_SIDE   = 40       # licon.7: tap around a contact
TAP_CONT_END    = 120      # licon.7: tap around a contact, on two opposite sides
NPC_OVER_CONT   = 100      # licon.15: nitride poly cut around a poly contact
NPC_SPACE       = 270      # npc.2

# ------------------------------------------------------------------------------
# Local interconnect and metals
# ------------------------------------------------------------------------------
LI_WIDTH        = 170      # li.1
LI_SPACE        = 170      # li.3
M1_MCON_SIDE    = 30       # ct.4
M1_MCON_END     = 60       # m1.5
M1_WIDTH        = 140      # m1.1
M1_SPACE        = 140      # m1.2
M1_AREA         = 83000    # m1.6: least area, nm^2
VIA1            = 260      # Magic's drawn via1: via.1a 150 plus via.4a 55 each side
VIA1_END        = 30       # via.5a and m2.5 less via.4a: 30 more on two opposite sides
M2_WIDTH        = 140      # m2.1
M2_SPACE        = 140      # m2.2

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
NWELL_OVER_NTAP = 180      # diff/tap.10
NWELL_WIDTH     = 840      # nwell.1
DIFF_SPACE      = 270      # diff/tap.3
