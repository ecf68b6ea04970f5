"""The typed-out netlists in ip/ are what their generators write."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator, netlist", [("gen_mirror.py", "akb_mirror.spice"),
                                                ("gen_rtrim.py", "akb_rtrim.spice")])
def test_netlist_is_its_generators_output(tmp_path, generator, netlist):
    spec = importlib.util.spec_from_file_location(generator[:-3], ROOT / "ip" / generator)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = tmp_path / netlist
    module.main(str(out))
    assert out.read_text() == (ROOT / "ip" / netlist).read_text()
