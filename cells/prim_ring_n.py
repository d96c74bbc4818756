from dogstim.device import UnitDevice
from dogstim.guard_ring import GuardRing
from dogstim.guarded import guarded_device


def build():
    smallest = UnitDevice("p", width=0.42, length=0.5, fingers=1, dummies=0)
    return guarded_device(smallest, "prim_ring_n", GuardRing("n"))
