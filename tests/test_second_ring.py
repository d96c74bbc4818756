import pytest

from dogstim.device import UnitDevice
from dogstim.guard_ring import GuardRing
from dogstim.guarded import guarded_device
from dogstim.placement import check_cell
from dogstim.technology import RuleError

NFET = UnitDevice("n", width=5.0, length=1.0, fingers=4, dummies=1)
PFET = UnitDevice("p", width=5.0, length=3.0, fingers=4, dummies=1)


def checked(tmp_path, generated):
    path = tmp_path / f"{generated.name}.gds"
    generated.layout.write(str(path))
    return check_cell(generated.name, str(path)).findings


@pytest.mark.parametrize("device, second", [(NFET, GuardRing("p")), (PFET, GuardRing("n"))])
def test_second_ring_of_the_first_rings_type_is_refused(device, second):
    with pytest.raises(RuleError) as caught:
        guarded_device(device, "twice", second=second, drain="ELEC")
    assert caught.value.parameter == "second"
    assert caught.value.rule == "guard ring"


@pytest.mark.parametrize("device, second, net", [(NFET, GuardRing("n"), "VDDH"), (PFET, GuardRing("p"), "VSS")])
def test_electrode_device_names_its_drain_and_second_ring(device, second, net):
    generated = guarded_device(device, "electrode", second=second, drain="ELEC")
    assert generated.ports == ["ELEC", "G", "S", "B", net]
    real = [item for item in generated.instances if not item.dummy]
    assert real and all(item.drain == "ELEC" for item in real)
    assert all(item.drain == "S" for item in generated.instances if item.dummy)


@pytest.mark.parametrize("device, second", [(NFET, GuardRing("n")), (PFET, GuardRing("p"))])
def test_placement_check_passes_with_both_rings(tmp_path, device, second):
    generated = guarded_device(device, "both_rings", second=second, drain="ELEC")
    assert checked(tmp_path, generated) == []


@pytest.mark.parametrize("device, other", [(NFET, "N+"), (PFET, "P+")])
@pytest.mark.parametrize("net", ["ELEC", "REF", "VSSR", "VDDHR"])
def test_placement_check_fails_with_one_ring(tmp_path, device, other, net):
    generated = guarded_device(device, "one_ring", drain=net)
    findings = checked(tmp_path, generated)
    assert len(findings) == 1
    assert f"on {net} has no second closed {other} ring" in findings[0]


def test_placement_check_passes_one_ring_off_the_electrodes(tmp_path):
    generated = guarded_device(NFET, "one_ring", drain="VSS_SENSE")
    assert checked(tmp_path, generated) == []
