from dogstim.device import UnitDevice
from dogstim.guard_ring import GuardRing
from dogstim.guarded import guarded_device


# A PMOS whose drain reaches ELEC, as the source output cascode will, inside its N+ ring on VDDH and a
# second P+ ring on VSS.
def build():
    device = UnitDevice("p", width=5.0, length=3.0, fingers=4, dummies=1)
    return guarded_device(device, "prim_elec_pfet", second=GuardRing("p"), drain="ELEC")
