"""SG13G2 design rules used by the generators."""

# Values in um, from the kit's KLayout DRC deck
ACTIVE_SPACE = 0.21        # Act.b
POLY_SPACE = 0.18          # Gat.b
POLY_ACTIVE_SPACE = 0.07   # Gat.d
CONTACT_SIZE = 0.16        # Cnt.a
CONTACT_POLY_ENCLOSURE = 0.07  # Cnt.d
CONTACT_POLY_ACTIVE_SPACE = 0.14  # Cnt.e
METAL1_WIDTH = 0.16        # M1.a
METAL1_SPACE = 0.18        # M1.b
METAL1_CONTACT_ENDCAP = 0.05  # M1.c1
VIA1_SIZE = 0.19           # V1.a
VIA1_ENCLOSURE = 0.01      # V1.c
VIA1_ENDCAP = 0.05         # V1.c1
NWELL_ACTIVE_ENCLOSURE = 0.31  # NW.c
NWELL_NACTIVE_SPACE = 0.31     # NW.d
PSD_GATE_ENCLOSURE = 0.30  # pSD.i
PSD_GATE_SPACE = 0.30      # pSD.j
NWELL_TIE_ENCLOSURE = 0.24  # NW.e, also the nBuLay that ntap1 draws
NBULAY_SPACE = 1.5         # NBL.b
PSD_NTIE_SPACE = 0.03      # pSD.d1
