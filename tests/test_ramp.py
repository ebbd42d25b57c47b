import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ramp  # noqa: E402

VARIABLES = [("time", "time"), ("v(vout)", "voltage"), ("v(xdut.xdivider.lower)", "voltage"),
             ("v(vin_supply)", "voltage"), ("v(xdut.x1#dbody)", "voltage"), ("vvin#branch", "current"),
             ("v(xdut.top_a0)", "voltage")]


def write_raw(path, points, variables=VARIABLES, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(variables)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in enumerate(variables)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in points)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_raw_last_point(tmp_path):
    raw = write_raw(tmp_path / "a.raw", [[0, 0.1, 0.2, 0.3, 0.4, 1e-3, -0.05], [1e-5, 1.19, 0.6, 1.2, 0.9, 2e-3, 1.15]])
    state = ramp.read_raw_last(raw)
    assert state[1] == ("v(vout)", "voltage", 1.19)
    assert state[-1] == ("v(xdut.top_a0)", "voltage", 1.15)
    assert state[0][2] == 1e-5


@pytest.mark.parametrize("cut", [8, 1])
def test_raw_short_data_fails(tmp_path, cut):
    raw = write_raw(tmp_path / "a.raw", [[0] * 7, [1] * 7], cut=cut)
    with pytest.raises(ramp.RampError):
        ramp.read_raw_last(raw)


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ramp.RampError):
        ramp.read_raw_last(tmp_path / "none.raw")
    (tmp_path / "b.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ramp.RampError):
        ramp.read_raw_last(tmp_path / "b.raw")


def test_ic_lines_keep_circuit_nodes_only(tmp_path):
    state = ramp.read_raw_last(write_raw(tmp_path / "a.raw", [[1e-5, 1.19, 0.6, 1.2, 0.9, 2e-3, -0.05]]))
    assert ramp.ic_lines(state) == [".ic v(vout)=1.19", ".ic v(xdut.top_a0)=-0.05"]


def test_ic_lines_refuse_a_state_without_vout_or_with_nan():
    with pytest.raises(ramp.RampError):
        ramp.ic_lines([("v(xdut.top_a0)", "voltage", 1.0)])
    with pytest.raises(ramp.RampError):
        ramp.ic_lines([("v(vout)", "voltage", float("nan"))])


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(str(field) for field in row) for row in rows) + "\n")
    return path


def test_join_moves_the_second_part(tmp_path):
    first = write_rows(tmp_path / "a.txt", [["time", "vout"], [0, 0.0], [5e-6, 0.6], [1e-5, 1.19]])
    second = write_rows(tmp_path / "b.txt", [["time", "vout"], [0, 1.19], [2e-6, 1.9]])
    lines = ramp.join(first, second, 1e-5)
    assert lines[0] == "time vout"
    times = [float(line.split()[0]) for line in lines[1:]]
    assert times == pytest.approx([0, 5e-6, 1e-5, 1.2e-5])
    assert lines[-1].split()[1] == "1.9"


@pytest.mark.parametrize("rows_a, rows_b", [
    ([["time", "vout"], [0, 0.0], [1e-5, 1.19]], [["time", "vin"], [0, 1.19], [1e-6, 1.2]]),
    ([["time", "vout"], [0, 0.0], [9e-6, 1.19]], [["time", "vout"], [0, 1.19], [1e-6, 1.2]]),
    ([["time", "vout"], [0, 0.0], [1e-5, 1.19]], [["time", "vout"], [1e-9, 1.19], [1e-6, 1.2]]),
    ([["time", "vout"], [0, 0.0], [1e-5, 1.19]], [["time", "vout"], [0, "x"], ["y", 1.2]]),
    ([["time", "vout"], [0, 0.0], [1e-5, 1.19]], [["time", "vout"]]),
])
def test_join_refuses_parts_that_do_not_meet(tmp_path, rows_a, rows_b):
    with pytest.raises(ramp.RampError):
        ramp.join(write_rows(tmp_path / "a.txt", rows_a), write_rows(tmp_path / "b.txt", rows_b), 1e-5)


def test_top_level_block():
    text = ".include a.spice\n.subckt geldub vin vout\nR1 vin vout 1\n.ends geldub\n.end\n"
    assert ramp.top_level(text) == ".subckt geldub vin vout\nR1 vin vout 1\n.ends geldub\n"
    with pytest.raises(ramp.RampError):
        ramp.top_level(".include a.spice\n")
