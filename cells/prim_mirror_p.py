from dogstim.device import UnitDevice
from dogstim.mirror import CascodedMirror, cascoded_mirror
from dogstim.unit_sizing import mirror_device


# The mirror devices are the size that the sizing study chose (doc/unit_sizing.rst). Keep wide
# pfet_g5v0d10v5 fingers out of L of about 1.5 to 2.5 um, where the kit's model gives microamps of
# bulk current at 2 to 3 V and the ratio fails at ff_hot. The channel switches the output cascode's
# gate, so the two cascode gates are separate ports.
def build():
    cascode = UnitDevice("p", width=10.0, length=3.0, fingers=16, dummies=1)
    return cascoded_mirror(CascodedMirror("p", mirror_device(), cascode, split_cascode=True), "prim_mirror_p")
