from dogstim.device import UnitDevice
from dogstim.mirror import CascodedMirror, cascoded_mirror


def build():
    mirror = UnitDevice("n", width=5.0, length=2.0, fingers=8, dummies=1)
    cascode = UnitDevice("n", width=10.0, length=1.5, fingers=8, dummies=1)
    return cascoded_mirror(CascodedMirror("n", mirror, cascode), "prim_mirror_n")
