"""Known answers and refusals of logic/netlist2spice.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join("logic", "netlist2spice.py")
CASE = os.path.join("tests", "cases", "routed_known.v")
KNOWN = os.path.join(ROOT, "tests", "cases", "routed_known.spice")
ORDER = "CLK RST_N EN LOAD CODE0 CODE1 SEL0 SEL1"


def convert(netlist, output, *options, pdk_root=None):
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    if pdk_root:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, SCRIPT, str(netlist), str(output), "--top", "trim_pair", *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_known_netlist(tmp_path):
    output = tmp_path / "trim_pair.spice"
    result = convert(CASE, output)
    assert result.returncode == 0, result.stderr
    with open(KNOWN) as handle:
        assert output.read_text() == handle.read()


def test_port_order_from_the_list(tmp_path):
    output = tmp_path / "trim_pair.spice"
    result = convert(CASE, output, "--ports", ORDER)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[2] == f".subckt trim_pair {ORDER} VDD VSS"


# Routed netlists place no fill, tap or decap in the Verilog, and a netlist
# without them gives the same cells.
def test_without_physical_cells(tmp_path):
    with open(os.path.join(ROOT, CASE)) as handle:
        lines = [line for line in handle if "_fill_" not in line and "_tapvpwrvgnd_" not in line
                 and "_decap_" not in line]
    netlist = tmp_path / "bare.v"
    netlist.write_text("".join(lines))
    output = tmp_path / "bare.spice"
    result = convert(netlist, output)
    assert result.returncode == 0, result.stderr
    with open(KNOWN) as handle:
        assert output.read_text().splitlines()[1:] == handle.read().splitlines()[1:]


# each case edits the known netlist once
BROKEN = {
    "unknown kit cell": ("sky130_fd_sc_hd__mux2_1 _3_", "sky130_fd_sc_hd__mux9_1 _3_", "unknown cell"),
    "cell outside the kit": ("sky130_fd_sc_hd__mux2_1 _3_", "trim_mux _3_", "unknown cell"),
    "constant on a pin": (".A1(net3)", ".A1(1'b0)", "constant"),
    "constant through an assign": ("assign SEL[1] = net7;", "assign SEL[1] = 1'b1;", "constant"),
    "pin the cell lacks": (".S(net1)", ".SEL(net1)", "do not match"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_netlist_fails(tmp_path, name):
    old, new, message = BROKEN[name]
    with open(os.path.join(ROOT, CASE)) as handle:
        text = handle.read()
    assert text.count(old) == 1
    netlist = tmp_path / "broken.v"
    netlist.write_text(text.replace(old, new))
    output = tmp_path / "broken.spice"
    result = convert(netlist, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("netlist, options, pdk_root, message", [
    ("missing.v", (), None, "no file"),
    (CASE, (), "nokit", "no file"),
    (CASE, ("--ports", "CLK RST_N EN LOAD CODE0 CODE1 SEL0"), None, "not CLK"),
])
def test_refusals(tmp_path, netlist, options, pdk_root, message):
    output = tmp_path / "trim_pair.spice"
    result = convert(tmp_path / netlist if netlist == "missing.v" else netlist, output, *options,
                     pdk_root=tmp_path / pdk_root if pdk_root else None)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
