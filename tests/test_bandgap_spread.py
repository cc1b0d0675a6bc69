import pytest

from reed_sentry import bandgap_spread

NETLIST = """* bandgap
.subckt bandgap AVDD33 VSS VBG
XMp1 xd nb tail tail sg13_hv_pmos w=80u l=5u ng=4 m=1
XMp2 AMP na tail tail sg13_hv_pmos w=80u l=5u ng=4 m=1
XMn1 xd xd VSS VSS sg13_hv_nmos w=4u l=32u ng=2 m=1
XMtail tail VBP AVDD33 AVDD33 sg13_hv_pmos w=4u l=4u ng=1 m=4
XQA0 na na VSS VSS npn13G2 Nx=1
XR1A0 VBG ra1 VSS rppd w=0.5u l=53u m=1 b=0
CW1 AMP VSS 2f m=1
.ends
.subckt other A B
XMp1 A B A A sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
""".splitlines()


def variant(term):
    return bandgap_spread.term_variant(NETLIST, term, bandgap_spread.TERMS[term])


def test_pair_keeps_mismatch_on_the_pair_alone():
    lines = variant("pair")
    assert lines[0].startswith(".subckt bandgap_pair ")
    assert lines[-1] == ".ends"
    by_name = {line.split()[0]: line for line in lines[1:-1]}
    assert not by_name["XMp1"].endswith("mm_ok=0")
    assert not by_name["XMp2"].endswith("mm_ok=0")
    for name in ("XMn1", "XMtail", "XQA0", "XR1A0"):
        assert by_name[name].endswith("mm_ok=0")
    assert by_name["CW1"] == "CW1 AMP VSS 2f m=1"


def test_others_leave_the_named_terms_out():
    by_name = {line.split()[0]: line for line in variant("others")[1:-1]}
    assert not by_name["XMtail"].endswith("mm_ok=0")
    assert all(line.endswith("mm_ok=0") for name, line in by_name.items() if name not in ("CW1", "XMtail"))


def test_only_the_bandgap_subcircuit_is_copied():
    assert not any("other" in line for line in variant("all"))


def test_a_term_with_no_device_fails():
    with pytest.raises(ValueError):
        bandgap_spread.term_variant(NETLIST, "nothing", r"xzz")


def test_a_netlist_without_the_bandgap_fails():
    with pytest.raises(ValueError):
        bandgap_spread.term_variant(NETLIST[9:], "pair", bandgap_spread.TERMS["pair"])


def test_statistics_known_answer():
    mean, sigma = bandgap_spread.statistics([1.0, 1.002, 0.998, 1.004, 0.996])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.0031623, rel=1e-4)


@pytest.mark.parametrize("values", [[1.0, 1.1], [1.0, float("nan"), 1.1]])
def test_statistics_refuse_too_few_or_garbled(values):
    with pytest.raises(ValueError):
        bandgap_spread.statistics(values)


def test_measures_read_named_values_only():
    log = "vbg0                =  1.045000e+00\nvbg1 = 1.05\nvbg_zero = 1.04\nnoise vbg2 = 3\n"
    assert bandgap_spread.measures(log, "vbg") == {"vbg0": 1.045, "vbg1": 1.05, "vbg_zero": 1.04}
