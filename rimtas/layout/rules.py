# GDS LAYERS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TEXT = 25                        # datatype of Magic's labels on each metal

# Magic paint type: GDS drawing layer
METALS = {
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "m6": (126, 0),              # TopMetal1
}

# KIT RULES
# Names are those of the kit's layout rules (libs.doc/doc/SG13G2_os_layout_rules.pdf), whose
# values the KLayout deck repeats in sg13g2_maximal.drc. Lengths are in nm and areas in nm2.
GRID = 5                         # manufacturing grid, also Magic's internal grid for this kit
ACT_B = 210                      # Act.b Activ space
GAT_B = 180                      # Gat.b GatPoly space
CNT_A = 160                      # Cnt.a Cont width
PSD_D = 180                      # pSD.d pSD space to unrelated N+Activ
NW_E = 240                       # NW.e NWell enclosure of the NWell tie
M1_B = 180                       # M1.b Metal1 space
M1_D = 90_000                    # M1.d Metal1 area
V1_A = 190                       # V1.a Via1 width, also Vn.a for Via2 to Via4
VN_C = 5                         # M2.c to M4.c enclosure of the via below
VN_C1 = 50                       # V1.c1 to V3.c1 endcap enclosure
MN_A = 200                       # M2.a to M5.a width
MN_B = 210                       # M2.b to M5.b space
MN_D = 144_000                   # M2.d to M5.d area

# DEVICE ROWS
COLUMN = 420                     # stub pitch: an Mn.a wire and an Mn.b space, rounded up
DEVICE_GAP = 220                 # Activ, poly and Metal1 of neighbouring transistors, above ACT_B
PATCH = 210                      # width of a Metal1 patch under a via
SD_PATCH = 370                   # Metal1 under a source or drain via, enough for M1_D
GATE_PATCH = 430                 # length of a turned gate's patch, enough for M1_D at PATCH wide

# CHANNELS
WIRE = MN_A                      # stubs, trunks and spines
HALF_WIRE = WIRE // 2
VIA_HALF = (V1_A + 2 * VN_C) // 2
END = V1_A // 2 + VN_C1          # a via's centre to the end of the wire over it
TRACK = 420                      # trunk pitch: Mn.a and Mn.b, rounded up
MIN_TRUNK = 500                  # between the end vias, so that a trunk keeps MN_D
PAD_DROP = 600                   # Metal2 and Metal3 pads of a via stack reach this far towards the channel
CLEAR = 300                      # a trunk to the Metal2 and Metal3 pads of a via stack above it
PASS_CLEAR = 500                 # a device via to the nearest track of a channel that it does not reach
LOW_CLEAR = 400                  # a via below a channel to its first track
CHANNEL_GAP = 300                # a tier's outline to the nearest trunk centre
SPINE_PITCH = COLUMN
QUIET_TRACKS = 2                 # least track distance of a quiet trunk from a noisy one beside it
QUIET_OVERLAP = 2000             # trunks that come this close end to end count as beside each other
SPINE_GAP = 600                  # the tiers' outline to the first spine

# CAPACITOR
MIM_C = 600                      # MIM.c Metal5 enclosure of MIM
MIM_I = 810                      # Via4 to MIM, from Magic's deck (MIM.i)
M5_F = 600                       # M5.f Metal5 space to a plate wider than 10 um
TM1_A = 1640                     # TM1.a TopMetal1 width
TOP_VIA = 620                    # TopVia1 in Magic, TV1.a and its Metal5 enclosure on each side
PLATE_TAP = 3000                 # between the top-plate and bottom-plate taps
PART_GAP = 1000                  # between drawn cells side by side

# RING AND N-TAP
RING_DIFF = 360                  # width of the ptap ring's Activ
RING_METAL = 300                 # Metal1 over the ring and the n-tap
RING_GAP = 500                   # inner edge of the ring to the nearest device
CONTACT = CNT_A
CONTACT_INSET = 100              # the n-tap's Activ edge to its contact row
NTAP_METAL_INSET = 50            # the n-tap's Activ edge to its Metal1
NTAP_GAP = 400                   # PMOS pSD to the n-tap Activ, above PSD_D
NWELL_MARGIN = 300               # the n-tap Activ inside the n-well, above NW_E
TIE_REACH = 19000                # farthest PMOS row edge below the n-tap, inside LU.a's 20 um
