"""Drawing rules the templates keep, in nm, named as the kit's periphery rules name them.

Values from the kit's rule decks (KLayout sky130A_mr.drc, Magic sky130A.tech) and the SkyWater
periphery rules; where a rule allows less, the value here may be larger on purpose (noted).
"""
GRID = 5  # manufacturing grid

# diffusion and tap
DIFF_W = 150          # diff/tap.1
DIFF_SP = 270         # diff/tap.3
HV_DIFF_W = 290       # diff/tap.14, thick-oxide diffusion
HV_DIFF_SP = 300      # diff/tap.15a
HV_NDIFF_PTAP_SP = 370  # diff/tap.15b
NWELL_W = 840         # nwell.1
NWELL_SP = 1270       # nwell.2a
NWELL_ENC_PDIFF = 180  # diff/tap.8
NWELL_ENC_NTAP = 180  # diff/tap.10
NDIFF_NWELL_SP = 340  # diff/tap.9
PTAP_NWELL_SP = 130   # diff/tap.11
TAP_ENC_LICON_END = 120  # licon.7, on one of two adjacent sides

# poly
POLY_W = 150          # poly.1a
POLY_SP = 210         # poly.2
POLY_DIFF_SP = 75     # poly.4
DIFF_EXT_GATE = 250   # poly.7, diffusion past the gate (our contact columns give 290)
POLY_EXT_DIFF = 130   # poly.8, gate end cap

# contacts
LICON = 170           # licon.1
LICON_SP = 170        # licon.2
DIFF_ENC_LICON = 40   # licon.5a
DIFF_ENC_LICON_END = 60  # licon.5c
LICON_GATE_SP = 60    # licon.11 asks 55; 60 keeps the gate pitch on the 10 nm grid
POLY_ENC_LICON = 80   # licon.8a (0.08 on two adjacent sides; kept on all four here)
POLY_LICON_DIFF_SP = 190  # licon.14
NPC_ENC_LICON = 100   # licon.15

# local interconnect
LI_W = 170            # li.1
LI_SP = 170           # li.3
LI_ENC_LICON_END = 80  # li.5
LI_AREA = 56100       # li.6, nm2

MCON = 170            # ct.1
MCON_SP = 190         # ct.2
M1_ENC_MCON = 30      # m1.4
M1_ENC_MCON_END = 60  # m1.5

M1_W = 140            # m1.1
M1_SP = 140           # m1.2
M1_AREA = 83000       # m1.6, nm2

VIA = 150             # via.1a
VIA_SP = 170          # via.2
M1_ENC_VIA = 85       # via.4a asks 55 and via.5a 85 on two adjacent sides: 85 all round here
M2_ENC_VIA = 85       # m2.4 asks 55 and m2.5 85 on two adjacent sides: 85 all round here
M2_W = 140            # m2.1
M2_SP = 140           # m2.2
M2_AREA = 67600       # m2.6, nm2
VIA2 = 200            # via2.1a
M2_ENC_VIA2 = 40      # via2.4
M2_ENC_VIA2_END = 85  # via2.4a, on two opposite sides
M3_ENC_VIA2 = 65      # met3.4
M3_W = 300            # met3.1

# latch-up
TAP_REACH = 15000     # LU.2, LU.3: every diffusion within 15 um of a tap of the other type

# implants and markers
SDM_ENC_DIFF = 125    # nsd.5a, psd.5a
SDM_W = 380           # nsd.1, psd.1
LVTN_ENC_GATE = 180   # lvtn.4b
LVTN_W = 380          # lvtn.1a
HVI_MARGIN = 300      # thick-oxide marker past diffusion and tap; Magic's own generator draws 185
HVI_W = 600           # thkox.1
HVNTM_ENC_DIFF = 185  # hvntm.3 (as named in the kit's Magic rules)
HVNTM_W = 700         # hvntm.1
LVID_ENC_GATE = 100   # the native gate mark, as Magic's own device generator draws it

# implant spacing
SDM_SP = 380          # nsd.2, psd.2

# res_xhigh_po: poly resistor, its contact heads (Magic's xpc) and markers
POLY_RES_W = 350      # P+ poly.1a as the kit's Magic rules name it, the body's least width and length
POLY_RES_DIFF_SP = 480   # poly.9, precision resistor to diffusion and tap
POLY_RES_HEAD = 2160     # licon.1c + li.5: contacted head past the resistor body
POLY_RES_CONTACT_W = 190  # licon.1b, resistor contact slot width
POLY_RES_CONTACT_L = 2000  # licon.1c, resistor contact slot length
POLY_RES_CONTACT_SP = 520  # licon.2b asks 350; 520 as the kit's Magic rules space the slots
POLY_RES_ENC_CONTACT = 80  # poly and li round a slot, as the kit's Magic rules draw it
URPM_ENC_POLY_RES = 200  # rpm.3, here for urpm
URPM_W = 1270         # urpm.1a
NPC_ENC_POLY_RES = 95   # npc round the resistor and its heads, as the kit's Magic rules grow it
PSDM_ENC_POLY_RES = 110  # psdm round the resistor and its heads, as the kit's Magic rules grow it
