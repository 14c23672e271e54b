# GDS layer and datatype of the kit's layers that slices use
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# metal layers that carry labels, by kit name
LABELS = {"Metal1": METAL1_LABEL, "Metal2": METAL2_LABEL}
DRAWN = {"Metal1": METAL1, "Metal2": METAL2}
