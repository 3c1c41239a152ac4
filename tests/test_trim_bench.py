"""The trim bench adds only the upper levels that the sign-off netlist lacks."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches/trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def test_schematic_netlist_takes_every_level():
    netlist = ".subckt illo_slice vdd vss\n.ends\n.SUBCKT illo_opamp a b\n.ends\n"
    assert trim_bench.upper_levels(netlist) == ["illo_int_c", "illo_int_l", "illo"]


def test_extracted_integrator_is_not_included_again():
    netlist = "* illo_int_c, extracted\n.subckt illo_int_c vdd vss x\n.ends illo_int_c\n"
    assert trim_bench.upper_levels(netlist) == ["illo_int_l", "illo"]


def test_name_inside_another_is_not_a_definition():
    netlist = ".subckt illo_int_c_copy a\n.ends\nxint1 a illo_int_c\n"
    assert trim_bench.upper_levels(netlist) == ["illo_int_c", "illo_int_l", "illo"]
