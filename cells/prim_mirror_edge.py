from dogstim.device import UnitDevice
from dogstim.mirror import CascodedMirror, cascoded_mirror


# Narrow fingers, a 1:3 ratio and a cascode without dummies, whose source bar does not overlap
# the mirror device's drain bar, keep the generator's edge cases under DRC and LVS.
def build():
    mirror = UnitDevice("n", width=2.0, length=1.0, fingers=2, dummies=1)
    cascode = UnitDevice("n", width=2.0, length=0.5, fingers=2, dummies=0)
    return cascoded_mirror(CascodedMirror("n", mirror, cascode, ratio=3), "prim_mirror_edge")
