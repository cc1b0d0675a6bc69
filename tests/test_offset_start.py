import pytest

from reed_sentry import offset_start

SCHEMATIC = """.subckt bandgap AVDD33 VSS PD33 PDB33 VBP VBG AMP GATE
XMp1 xd nb tail tail sg13_hv_pmos w=20u l=2u ng=1 m=1
XMp2 AMP na tail tail sg13_hv_pmos w=20u l=2u ng=1 m=1
XMn1 xd xd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
.ends
.subckt comparator AVDD33 VSS
XM1 out na tail tail sg13_hv_pmos w=2u l=1u
.ends
"""

EXTRACTED = """.subckt bandgap AVDD33 VSS PD33 PDB33 VBP VBG AMP GATE
X5 xd nb tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u
X43 AMP na tail tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
X69 tail na AMP tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
C1 na VSS 1f
.ends
"""


def test_schematic_input_device_is_found_in_the_bandgap_only():
    assert offset_start.input_devices(SCHEMATIC.splitlines()) == ["xmp2"]


def test_every_extracted_finger_is_found():
    assert offset_start.input_devices(EXTRACTED.splitlines()) == ["x43", "x69"]


def test_a_netlist_without_the_device_fails():
    with pytest.raises(ValueError):
        offset_start.input_devices(SCHEMATIC.replace(" na ", " nz ").splitlines())
    with pytest.raises(ValueError):
        offset_start.input_devices([])


def test_included_files_are_read(tmp_path):
    (tmp_path / "bandgap.spice").write_text(EXTRACTED)
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "bandgap.spice"}"\n')
    lines = offset_start.netlist_text(tmp_path / "cells.spice")
    assert offset_start.input_devices(lines) == ["x43", "x69"]


def test_alters_shift_each_finger_by_the_same_amount():
    text = offset_start.alters(["x43", "x69"], -0.01)
    assert text.splitlines() == ["alter @n.xf.xdut.xbg.x43.nsg13_hv_pmos[delvto] = -0.01",
                                 "alter @n.xf.xdut.xbg.x69.nsg13_hv_pmos[delvto] = -0.01"]
