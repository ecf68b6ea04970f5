"""The typed-out netlists and decks are what their generators write."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator, netlist", [("ip/gen_mirror.py", "ip/akb_mirror.spice"),
                                                ("ip/gen_rtrim.py", "ip/akb_rtrim.spice"),
                                                ("benches/gen_headroom.py", "benches/headroom.sp"),
                                                ("benches/gen_trim_reset.py", "benches/trim_reset.sp")])
def test_netlist_is_its_generators_output(tmp_path, generator, netlist):
    spec = importlib.util.spec_from_file_location(Path(generator).stem, ROOT / generator)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    out = tmp_path / Path(netlist).name
    module.main(str(out))
    assert out.read_text() == (ROOT / netlist).read_text()
