from dogstim.device import UnitDevice
from dogstim.guarded import guarded_device


def build():
    return guarded_device(UnitDevice("p", width=5.0, length=2.0, fingers=4, dummies=1), "prim_pfet")
