from dogstim.device import UnitDevice
from dogstim.guard_ring import GuardRing
from dogstim.guarded import guarded_device


# An NMOS whose drain reaches ELEC, as the sink output devices will, inside its P+ ring on VSS and a
# second N+ ring in an N-well ring on VDDH.
def build():
    device = UnitDevice("n", width=5.0, length=1.0, fingers=4, dummies=1)
    return guarded_device(device, "prim_elec_nfet", second=GuardRing("n"), drain="ELEC")
