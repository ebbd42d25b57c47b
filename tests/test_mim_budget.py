"""MIM area of the whole netlist against the budget of 157,000 um2 (90 % of the kit's MIM.gR)."""

import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parents[1] / "spice"
BUDGET_UM2 = 157_000
DEVICE_MAX_UM2 = 5625  # MIM.g

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


def micrometres(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mun]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subcircuits(text):
    """Instance lines of each subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    blocks, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            blocks[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword.startswith("x"):
            blocks[name].append(words)
    return blocks


def mim_devices(words):
    """Area of a cap_cmim instance line, or None for any other instance."""
    if "cap_cmim" not in [word.lower() for word in words]:
        return None
    values = dict(word.split("=", 1) for word in words if "=" in word)
    if "w" not in values or "l" not in values:
        raise ValueError(f"cap_cmim without w and l: {' '.join(words)}")
    return micrometres(values["w"]) * micrometres(values["l"])


def mim_area(blocks, top):
    total, largest = 0.0, 0.0
    for words in blocks[top]:
        area = mim_devices(words)
        if area is not None:
            total += area
            largest = max(largest, area)
            continue
        child = next((word for word in words[1:] if word in blocks), None)
        if child is not None:
            child_total, child_largest = mim_area(blocks, child)
            total += child_total
            largest = max(largest, child_largest)
    return total, largest


def netlist():
    return "\n".join(path.read_text() for path in sorted(SPICE.glob("*.spice")))


def test_mim_area_within_budget():
    total, largest = mim_area(subcircuits(netlist()), "geldub")
    print(f"MIM area {total:.0f} um2 of {BUDGET_UM2}, largest device {largest:.0f} um2")
    assert total <= BUDGET_UM2
    assert largest <= DEVICE_MAX_UM2


def test_counts_nested_instances():
    text = """
.subckt leaf a b
XC1 a b cap_cmim w=10u l=20u
.ends
.subckt top a b
XL1 a b leaf
XL2 a b leaf
XC2 a b cap_cmim w=0.01m l=10u
.ends
"""
    assert mim_area(subcircuits(text), "top") == (pytest.approx(500.0), pytest.approx(200.0))


@pytest.mark.parametrize("line", ["XC1 a b cap_cmim w=10u", "XC1 a b cap_cmim w=ten l=10u"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(ValueError):
        mim_area(subcircuits(f".subckt top a b\n{line}\n.ends\n"), "top")
