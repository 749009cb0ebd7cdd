# ==============================================================================
# test_netlist.py: netlist search and flattening, known answers
# ==============================================================================

import pytest

from lnameas.netlist import flatten, logical_lines, parse, value


@pytest.mark.parametrize("text, expected", [
    ("5u", 5e-6), ("0.1397m", 139.7e-6), ("10.68u", 10.68e-6), ("1e-6", 1e-6), ("2meg", 2e6),
    ("1.7p", 1.7e-12), ("3", 3.0), ("4.65um", 4.65e-6),
])
def test_scaled_numbers(text, expected):
    assert value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u5", "five", "1..2u"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        value(text)


def test_first_definition_wins():
    # ngspice keeps the first of two definitions and warns of the second
    cells = parse(logical_lines(".subckt cell a b\nR1 a b 1k\nX1 a b first\n.ends\n"
                                ".subckt cell a b\nX1 a b second\n.ends\n"))
    assert [words[-1] for words in cells["cell"]["devices"]] == ["first"]
    assert cells["cell"]["numbers"] == [2]


def test_nodes_as_ngspice_names_them():
    text = """
.subckt top p q vss
Xinner p mid vss inner
M1 mid q 0 vss nmos w=1u
.ends
.subckt inner a b vss
+ extra=1
X2 a b
+ inside vss npn13G2 Nx=10
.ends
"""
    devices = flatten(parse(logical_lines(text)), "top", "xdut", ["in", "out", "0"])
    assert devices == [
        {"path": "xdut.xinner.x2", "model": "npn13g2", "nodes": ["in", "xdut.mid", "xdut.xinner.inside", "0"],
         "parameters": {"nx": "10"}},
        {"path": "xdut.m1", "model": "nmos", "nodes": ["xdut.mid", "out", "0", "0"], "parameters": {"w": "1u"}},
    ]


def test_served_core_extracted_reads_signoff_heading():
    from lnameas.netlist import served_core_extracted
    assert served_core_extracted("* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n")
    assert not served_core_extracted(".subckt lna_core a b\n.ends\n")
    assert not served_core_extracted("* lna_gain\n.subckt lna_gain a b\n.ends\n")
