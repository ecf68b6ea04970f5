"""Known answers for the model's block benches and its command (model/blocks.py, model/__main__.py)."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import model  # noqa: E402
from model import ModelError, blocks  # noqa: E402
from model import __main__ as command  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_VREF", "0.3"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    return tmp_path


def canned_run(monkeypatch, output):
    monkeypatch.setattr(blocks.spice, "run", lambda text, folder, name, minutes=10: output)


# netlists

@pytest.mark.parametrize("text, number", [("5.6", 5.6), ("1.9935k", 1993.5), ("5.6u", 5.6e-6),
                                          ("2meg", 2e6), ("1e-3", 1e-3), ("15f", 15e-15)])
def test_spice_number(text, number):
    assert blocks.spice_number(text) == pytest.approx(number)


def test_spice_number_refuses_an_expression():
    with pytest.raises(ModelError):
        blocks.spice_number("{2*w}")


def test_mirror_units_of_the_schematic():
    units = blocks.mirror_units(case("model_mirror_schematic.spice"))
    assert (units.count, units.width, units.length) == (3, 4.2, 8.4)


def test_mirror_units_of_an_extracted_netlist():
    # drain and source swapped, dummies, cascode fingers and a continuation line
    units = blocks.mirror_units(case("model_mirror_extracted.spice"))
    assert (units.count, units.width, units.length) == (3, 4.2, 8.4)


def test_merged_unit_is_refused(tmp_path):
    unit = "XMmain_u01 DM MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt "
    text = read_case("model_mirror_schematic.spice").replace(unit + "w=4.2", unit + "m=16 w=4.2")
    path = tmp_path / "merged.spice"
    path.write_text(text)
    with pytest.raises(ModelError, match="m = 16"):
        blocks.mirror_units(path)


def test_units_of_two_sizes_are_refused(tmp_path):
    unit = "X10 VDD MIN dm VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 "
    text = read_case("model_mirror_extracted.spice").replace(unit + "w=4.2", unit + "w=4.3")
    path = tmp_path / "sizes.spice"
    path.write_text(text)
    with pytest.raises(ModelError, match="differ"):
        blocks.mirror_units(path)


def test_truncated_or_missing_cell_is_refused(tmp_path):
    path = tmp_path / "truncated.spice"
    path.write_text(read_case("model_mirror_schematic.spice").replace(".ends akb_mirror", ""))
    with pytest.raises(ModelError, match="no .ends"):
        blocks.mirror_units(path)
    with pytest.raises(ModelError, match="no subcircuit"):
        blocks.mirror_units(case("model_opamp.spice"))
    with pytest.raises(ModelError, match="cannot read"):
        blocks.mirror_units(tmp_path / "absent.spice")


def test_opamp_devices():
    devices = blocks.opamp_devices(case("model_opamp.spice"))
    assert devices.pair.size("w") * devices.pair.size("l") == pytest.approx(250.0)
    assert devices.load.size("w") * devices.load.size("l") == pytest.approx(160.0)
    assert devices.pair.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices.load.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert (devices.pair_bulk, devices.load_bulk) == ("vdd", "source")
    assert (devices.tail_units, devices.bias_units) == (3, 7)
    assert blocks.tail_current(70e-6, devices) == pytest.approx(30e-6)


def test_opamp_without_a_diode_load_is_refused(tmp_path):
    path = tmp_path / "opamp.spice"
    text = read_case("model_opamp.spice").replace("XMload_d DIODE DIODE VSS", "XMload_d DIODE STAGE1 VSS")
    path.write_text(text)
    with pytest.raises(ModelError, match="diode-connected load"):
        blocks.opamp_devices(path)


def test_unequal_pair_counts_both_devices(tmp_path):
    assert blocks.pair_area(blocks.opamp_devices(case("model_opamp.spice"))) == pytest.approx(250.0)

    # INP typed 10/1: the equivalent area follows the small device
    path = tmp_path / "unequal.spice"
    path.write_text(read_case("model_opamp.spice").replace(
        "XMinp STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=5",
        "XMinp STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1"))
    assert blocks.pair_area(blocks.opamp_devices(path)) == pytest.approx(2.0 / (1 / 250.0 + 1 / 10.0))


def test_ip_netlists_parse():
    units = blocks.mirror_units(os.path.join(ROOT, "ip", "akb_mirror.spice"))
    devices = blocks.opamp_devices(os.path.join(ROOT, "ip", "akb_opamp.spice"))
    assert units.count > 0
    assert 0 < devices.tail_units < devices.bias_units


# block decks from their printed values

def test_mirror_figures_known_answer(monkeypatch, signoff_environment):
    canned_run(monkeypatch, read_case("model_mirror_known.log"))
    figures = blocks.mirror_figures(signoff_environment, blocks.Corner("tt", 1.8, 0.3, "cells.spice"))
    assert figures.copy_error == pytest.approx((1e-3, 0.0, -1e-3, 5e-4))
    assert figures.g_out == pytest.approx((-20e-9,) * 4)
    assert figures.gm_i_unit == pytest.approx(math.log(1.01) / 0.0016)
    assert figures.min_voltage == pytest.approx(1.0)
    assert figures.follower.r_set == pytest.approx(15e3)
    assert figures.follower.vgs == pytest.approx(0.6)
    assert figures.follower.gm == pytest.approx(0.2e-6 / 0.001)


@pytest.mark.parametrize("damage", ["garbled", "missing", "twice", "nan", "empty"])
def test_mirror_figures_refuse_a_bad_output(monkeypatch, signoff_environment, damage):
    output = read_case("model_mirror_known.log")
    if damage == "garbled":
        output = read_case("model_mirror_garbled.log")
    elif damage == "missing":
        output = output.replace("out3_high = 2.000900000000e-05\n", "")
    elif damage == "twice":
        output += "feed = 2.000000000000e-05\n"
    elif damage == "nan":
        output = output.replace("out1 = 2.000000000000e-05", "out1 = nan")
    else:
        output = ""
    canned_run(monkeypatch, output)
    with pytest.raises(ModelError):
        blocks.mirror_figures(signoff_environment, blocks.Corner("tt", 1.8, 0.3, "cells.spice"))


def test_mirror_feed_servo_must_hold():
    found = {"feed": 2e-5, "feed_vr": 0.25, "feed_vset": 0.3, "feed_vg": 0.85, "min_v": 1.0,
             "feed_high": 2.02e-5, "feed_vr_high": 0.2525, "feed_vg_high": 0.854, "min_v_high": 0.998}
    found.update({f"out{k}{end}": 2e-5 for k in range(4) for end in ("", "_low", "_high")})
    with pytest.raises(ModelError, match="servo"):
        blocks.mirror_from_values(found, 1.8)


def test_follower_known_answer():
    found = {"feed_vr": 0.3, "feed_vg": 0.9, "feed": 20e-6,
             "feed_vr_high": 0.303, "feed_vg_high": 0.904, "feed_high": 20.2e-6}
    figures = blocks.follower_from_values(found)
    assert figures.r_set == pytest.approx(15e3)
    assert figures.vgs == pytest.approx(0.6)
    assert figures.gm == pytest.approx(0.2e-6 / 0.001)


def test_opamp_line_through_the_operating_point():
    # a linear op-amp, V_OUT = V_G0 + A (V_INP - V_INN), with INP at V_REF
    vref, gain, vg0, target, step = 0.3, 5000.0, 1.4, 0.89, 0.01
    inn = lambda out: vref - (out - vg0) / gain
    found = {"amp_out": target, "amp_inn": inn(target), "amp_supply": 40e-6,
             "amp_out_low": target - step, "amp_inn_low": inn(target - step),
             "amp_out_high": target + step, "amp_inn_high": inn(target + step)}
    figures = blocks.opamp_from_values(found, vref, target)
    assert figures.gain == pytest.approx(gain)
    assert figures.vg0 == pytest.approx(vg0)
    # V_R = V_REF - (V_G - V_G0) / A gives back the input that held the output there
    assert vref - (found["amp_out"] - figures.vg0) / figures.gain == pytest.approx(found["amp_inn"], abs=1e-12)


def test_opamp_that_misses_its_target_is_refused():
    found = {"amp_out": 1.75, "amp_inn": 0.1, "amp_supply": 40e-6, "amp_out_low": 1.75, "amp_inn_low": 0.1,
             "amp_out_high": 1.75, "amp_inn_high": 0.1}
    with pytest.raises(ModelError, match="not 0.8900"):
        blocks.opamp_from_values(found, 0.3, 0.89)


def test_gm_over_i_from_two_points():
    assert blocks.log_slope(1.0, 1.01, 0.5, 0.5004, "unit") == pytest.approx(math.log(1.01) / 0.0004)
    with pytest.raises(ModelError):
        blocks.log_slope(1.0, 1.01, 0.5, 0.5, "unit")


# the transistors

def test_bench_deck_drops_includes_and_end():
    title, body = blocks.bench_deck(blocks.DC_BENCH)
    assert title.startswith("akabiastree dc")
    lines = [line.strip().lower() for line in body.splitlines()]
    assert not any(line.startswith(".include") for line in lines)
    assert ".end" not in lines
    assert ".endc" in lines


def test_dc_errors_known_answer():
    errors = blocks.dc_errors(case("dc_known.txt"))
    assert errors == pytest.approx([0.01, 0.0, -0.005, -0.01])


@pytest.mark.parametrize("name", ["dc_garbled.txt", "dc_short_row.txt", "absent.txt"])
def test_dc_errors_refuse_a_bad_table(name):
    with pytest.raises(ModelError):
        blocks.dc_errors(case(name))


def test_parameters_need_the_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ModelError, match="not set"):
        blocks.measure_parameters(tmp_path)


# the command

def test_agreement_on_typed_numbers():
    model_errors = [0.001, -0.002, 0.0005, 0.0]
    transistor_errors = [0.0012, -0.0001, 0.0005, -0.003]
    assert command.agreement(model_errors, transistor_errors) == pytest.approx(0.3)
    assert command.agreement([0.004] * 4, [0.004] * 4) == 0.0


def test_agreement_refuses_wrong_or_missing_outputs():
    with pytest.raises(ModelError):
        command.agreement([0.0] * 3, [0.0] * 4)
    with pytest.raises(ModelError):
        command.agreement([0.0, float("nan"), 0.0, 0.0], [0.0] * 4)


def test_worst_keeps_the_sign():
    assert command.worst([1e-9, -3e-9, 2e-9]) == -3e-9


def parameters():
    return model.parameters.Parameters(
        corner="tt", vref=0.3, r_set=15e3, gain=8000.0, vg0=1.2, vgs_follower=0.59, gm_follower=4e-4,
        copy_error=(4e-4, 4e-4, 4e-4, 4e-4), g_out=(-18e-9,) * 4, gm_i_unit=6.2, unit_area=62.72,
        units=16, gm_i_pair=14.6, gm_i_load=18.9, pair_area=1000.0, load_area=800.0)


def quiet_noise(monkeypatch, ratio=1.0):
    """The noise bench's two runs, typed in: a flat 0.1 pA/sqrt(Hz) and the resistor's ratio."""
    frequency = np.geomspace(1.0, 1e9, 200)
    monkeypatch.setattr(command.noise_bench, "output_noise", lambda folder: (frequency, np.full(200, 1e-13)))
    monkeypatch.setattr(command.noise_bench, "resistor_noise", lambda folder: ratio)


def test_command_prints_its_figures(monkeypatch, signoff_environment, capsys):
    quiet_noise(monkeypatch)
    p = parameters()
    model_errors = model.loop.errors(p)
    monkeypatch.setattr(blocks, "measure_parameters", lambda folder: p)
    monkeypatch.setattr(blocks, "transistor_errors", lambda folder: model_errors + [0.0003, 0.0, -0.0001, 0.0])
    assert command.main([]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["agree_pct"] == pytest.approx(0.03, rel=1e-4)
    assert printed["yield_pct"] == pytest.approx(model.mismatch.yield_pct(p), rel=1e-6)
    assert printed["noise_na_rms"] == pytest.approx(0.1 * math.sqrt(100e6 - 10) / 1000, rel=1e-3)
    assert printed["vos_mv"] == pytest.approx(1e3 * (model.loop.solve_vr(p) - 0.3), rel=1e-5)
    assert printed["g_out_ns"] == pytest.approx(-18.0)
    assert printed["model_err_pct"] == pytest.approx(100 * max(abs(model_errors)), rel=1e-5)
    assert printed["sigma_copy_pct"] == pytest.approx(100 * model.mismatch.sigma_copy(p), rel=1e-5)


def test_command_refuses_too_few_draws(signoff_environment, capsys):
    assert command.main(["--draws", "10"]) == 1
    assert "too few" in capsys.readouterr().err


@pytest.mark.parametrize("fault", ["simulation", "crash", "resistor_noise"])
def test_command_fails_with_one_line(monkeypatch, signoff_environment, capsys, fault):
    quiet_noise(monkeypatch, ratio=1.5 if fault == "resistor_noise" else 1.0)
    monkeypatch.setattr(blocks, "measure_parameters", lambda folder: parameters())

    def transistors(folder):
        if fault == "simulation":
            raise ModelError("model_dc: ngspice exited with 1\n(see model_dc.log)")
        if fault == "crash":
            raise ZeroDivisionError("division by zero")
        return [0.0] * 4

    monkeypatch.setattr(blocks, "transistor_errors", transistors)
    assert command.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert captured.err.startswith("model: ")
