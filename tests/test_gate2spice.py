"""Known answers and refusals of logic/gate2spice.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join("logic", "gate2spice.py")
CASE = os.path.join("tests", "cases", "gate_known.v")
KNOWN = os.path.join(ROOT, "tests", "cases", "gate_known.spice")


def convert(netlist, output, *options):
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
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
    result = convert(CASE, output, "--ports", "SEL1 SEL0 CLK RST_N LOAD CODE0 CODE1")
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[1] == ".subckt trim_pair SEL1 SEL0 CLK RST_N LOAD CODE0 CODE1 VDD VSS"


# each case edits the known netlist once
BROKEN = {
    "unknown kit cell": ("sky130_fd_sc_hd__mux2_1 _2_", "sky130_fd_sc_hd__mux9_1 _2_", "unknown cell"),
    "cell outside the kit": ("sky130_fd_sc_hd__mux2_1 _2_", "trim_mux _2_", "unknown cell"),
    "constant on a pin": (".A1(CODE[0])", ".A1(1'b0)", "constant"),
    "constant through an assign": ("assign SEL[1] = _1_;", "assign SEL[1] = 1'h1;", "constant"),
    "input pin left out": ("    .S(LOAD),\n    .X(_0_)", "    .X(_0_)", "not connected"),
    "pin the cell lacks": (".S(LOAD),\n    .X(_0_)", ".SEL(LOAD),\n    .X(_0_)", "has no pin"),
    "net without a driver": (".D(_0_)", ".D(_9_)", "no driver"),
    "net with two drivers": (".X(_0_)", ".X(SEL[0])", "drivers"),
    "undeclared net": (".S(LOAD),\n    .X(_0_)", ".S(LOAD),\n    .X(_7_)", "not declared"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_netlist_fails(tmp_path, name):
    old, new, message = BROKEN[name]
    with open(os.path.join(ROOT, CASE)) as handle:
        text = handle.read()
    assert text.count(old) == 1
    text = text.replace(old, new).replace("wire _1_;", "wire _1_;\n  wire _9_;")
    netlist = tmp_path / "broken.v"
    netlist.write_text(text)
    output = tmp_path / "broken.spice"
    result = convert(netlist, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("ports, message", [
    ("CLK RST_N LOAD CODE0 CODE1 CODE2 SEL0 SEL1", "missing port CODE2"),
    ("CLK RST_N LOAD CODE0 CODE1 SEL0", "not in the port list"),
])
def test_port_list_mismatch_fails(tmp_path, ports, message):
    output = tmp_path / "trim_pair.spice"
    result = convert(CASE, output, "--ports", ports)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_module_fails(tmp_path):
    output = tmp_path / "trim_pair.spice"
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run([sys.executable, SCRIPT, CASE, str(output), "--top", "akb_trim"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no module akb_trim" in result.stderr
    assert not output.exists()
