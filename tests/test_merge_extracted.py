import pytest

from tools.merge_extracted import main, merge

NETLIST = """* core, extracted by Magic
.subckt core a b vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=6 as=0.58 ps=4.58 w=2 l=8
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=8
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.18198k ps=8.60512k w=5 l=20
X4 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X5 a b vss sky130_fd_pr__res_high_po_1p41 l=120.3
X6 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a vss 1.5e-15
.ends core
"""


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_devices_merge():
    found = instances(merge(NETLIST))
    assert "m=2 mult=2" in found["X0"]
    assert "X1" not in found
    assert found["X0"].split()[:5] == ["X0", "a", "g", "vss", "vss"]


def test_flipped_device_junctions_follow_the_nets():
    # X1 is X0 turned round: its as sits on net a, so a's mean area is (0.58 + 0.58) / 2
    # and vss's is (0.58 + 1.2) / 2
    line = instances(merge(NETLIST))["X0"]
    assert "ad=0.58 " in line
    assert "as=0.89 " in line
    assert "ps=5.29 " in line


def test_other_sizes_and_nets_stay_apart():
    found = instances(merge(NETLIST))
    assert "w=4" in found["X2"] and "m=" not in found["X2"]
    assert "m=" not in found["X4"]
    assert "m=" not in found["X6"]


def test_dummies_drop_and_the_rest_passes():
    merged = merge(NETLIST)
    assert "X3" not in instances(merged)
    assert "X5 a b vss sky130_fd_pr__res_high_po_1p41 l=120.3" in merged
    assert "Cw0 a vss 1.5e-15" in merged
    assert merged.splitlines()[1] == ".subckt core a b vss"
    assert merged.splitlines()[-1] == ".ends core"


@pytest.mark.parametrize("line", [
    "X7 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 w=2 l=8",
    "X7 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=x w=2 l=8",
    "X7 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps 4.58 w=2 l=8",
    "X7 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8",
    "X7 a g vss vss other ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge(NETLIST.replace(".ends core", line + "\n.ends core"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        main(["merge", str(source), str(tmp_path / "out.spice")])
