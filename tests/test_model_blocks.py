"""Known answers for the model's block benches and its command (model/blocks.py, model/__main__.py)."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import model  # noqa: E402
from model import ModelError, blocks, spice  # noqa: E402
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


# deck files

def test_fill_puts_in_every_value_and_keeps_the_corner_parameters():
    text = "Vdd vdd 0 {vdd}\nVo out 0 {hold}\nI1 a b {feed}\n{copies}\n"
    filled = spice.fill(text, {"hold": 0.6, "feed": "20u", "copies": "X0 a b c"})
    assert filled == "Vdd vdd 0 {vdd}\nVo out 0 0.6\nI1 a b 20u\nX0 a b c\n"


def test_fill_refuses_a_missing_or_a_leftover_placeholder():
    with pytest.raises(ModelError, match="no placeholder {feed}"):
        spice.fill("Vo out 0 {hold}\n", {"hold": 0.6, "feed": "20u"})
    with pytest.raises(ModelError, match="not filled: feed"):
        spice.fill("Vo out 0 {hold}\nI1 a b {feed}\n", {"hold": 0.6})


@pytest.mark.parametrize("name, values", [
    ("mirror", {"hold": 0.6, "low": 0.55, "high": 0.65, "vset_high": 0.303}),
    ("opamp", {"drain": 1.0, "target": 0.9, "low": 0.89, "high": 0.91}),
    ("opamp_mismatch", {"seed": 11, "vbp": 1.0, "level": -0.6, "copies": "", "prints": ""}),
    ("mirror_mismatch", {"seed": 12, "feed": 2e-5, "hold": 0.6, "copies": "", "prints": ""}),
    ("output_noise", {}),
    ("resistor_noise", {}),
])
def test_model_decks_fill(signoff_environment, name, values):
    text = spice.deck_file(name, **values)
    assert ".include header.spice" in text.splitlines()
    assert ".include cells.spice" in text.splitlines()
    assert text.rstrip().endswith(".end")


def test_mismatch_decks_seed_ahead_of_the_header_and_switch_mismatch_on(signoff_environment):
    for name, values in (("opamp_mismatch", {"vbp": 1.0, "level": -0.6}),
                         ("mirror_mismatch", {"feed": 2e-5, "hold": 0.6})):
        lines = spice.deck_file(name, seed=7, copies="", prints="", **values).splitlines()
        assert lines.index(".option seed=7") < lines.index(".include header.spice")
        assert lines.index(".param MC_MM_SWITCH=1") > lines.index(".include header.spice")


def test_absent_deck_fails(signoff_environment):
    with pytest.raises(ModelError, match="cannot read deck"):
        spice.deck_file("no_such_deck")


# block decks from their printed values

def test_mirror_figures_known_answer(monkeypatch, signoff_environment):
    canned_run(monkeypatch, read_case("model_mirror_known.log"))
    figures = blocks.mirror_figures(signoff_environment, blocks.Corner("tt", 1.8, 0.3))
    assert figures.feed == pytest.approx(2e-5)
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
        blocks.mirror_figures(signoff_environment, blocks.Corner("tt", 1.8, 0.3))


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
    found = {"amp_out": target, "amp_inn": inn(target), "amp_supply": 40e-6, "amp_vbp": 1.02,
             "amp_out_low": target - step, "amp_inn_low": inn(target - step),
             "amp_out_high": target + step, "amp_inn_high": inn(target + step)}
    figures = blocks.opamp_from_values(found, vref, target)
    assert figures.gain == pytest.approx(gain)
    assert figures.vg0 == pytest.approx(vg0)
    assert figures.vbp == 1.02
    # V_R = V_REF - (V_G - V_G0) / A gives back the input that held the output there
    assert vref - (found["amp_out"] - figures.vg0) / figures.gain == pytest.approx(found["amp_inn"], abs=1e-12)


def test_opamp_that_misses_its_target_is_refused():
    found = {"amp_out": 1.75, "amp_inn": 0.1, "amp_supply": 40e-6, "amp_vbp": 1.0, "amp_out_low": 1.75, "amp_inn_low": 0.1,
             "amp_out_high": 1.75, "amp_inn_high": 0.1}
    with pytest.raises(ModelError, match="not 0.8900"):
        blocks.opamp_from_values(found, 0.3, 0.89)


def test_gm_over_i_from_two_points():
    assert blocks.log_slope(1.0, 1.01, 0.5, 0.5004, "unit") == pytest.approx(math.log(1.01) / 0.0004)
    with pytest.raises(ModelError):
        blocks.log_slope(1.0, 1.01, 0.5, 0.5, "unit")


# mismatch copies from their printed values

HERE = blocks.Corner("tt", 1.8, 0.3)
MIRROR = blocks.MirrorFigures(2e-5, (0.0,) * 4, (0.0,) * 4, 6.0, 1.0, blocks.FollowerFigures(15e3, 0.6, 2e-4))


def test_opamp_offsets_known_answer(monkeypatch, signoff_environment):
    canned_run(monkeypatch, read_case("model_opamp_mismatch.log"))
    offsets = blocks.opamp_offsets(signoff_environment, HERE, 1.02, 0.9, copies=4, seed=11)
    assert offsets == pytest.approx([1e-3, -5e-4, 0.0, 2e-4])


def test_opamp_copies_write_their_deck(monkeypatch, signoff_environment):
    decks = []

    def capture(text, folder, name, minutes=10):
        decks.append(text)
        return read_case("model_opamp_mismatch.log")

    monkeypatch.setattr(blocks.spice, "run", capture)
    blocks.opamp_offsets(signoff_environment, HERE, 1.02, 0.9, copies=4, seed=11)
    lines = decks[0].splitlines()
    assert "X3 inp inn3 out3 vbp level vdd 0 opamp_copy" in lines
    assert "Vlevel level 0 -0.6" in lines
    assert "Vbp vbp 0 1.02" in lines


@pytest.mark.parametrize("damage", ["seed", "missing", "far", "garbled"])
def test_opamp_offsets_refuse_a_bad_output(monkeypatch, signoff_environment, damage):
    output = read_case("model_opamp_mismatch.log")
    if damage == "seed":
        output = output.replace("seed = 11", "seed = 1")
    elif damage == "missing":
        output = output.replace("vos3 = 2.000000000000e-04\n", "")
    elif damage == "far":
        output = output.replace("vos1 = -5.000000000000e-04", "vos1 = -6.000000000000e-01")
    else:
        output = output.replace("vos2 = 0.000000000000e+00", "vos2 = 0.0.0")
    canned_run(monkeypatch, output)
    with pytest.raises(ModelError):
        blocks.opamp_offsets(signoff_environment, HERE, 1.02, 0.9, copies=4, seed=11)


def test_mirror_copies_known_answer(monkeypatch, signoff_environment):
    canned_run(monkeypatch, read_case("model_mirror_mismatch.log"))
    errors = blocks.mirror_copies(signoff_environment, MIRROR, copies=3, seed=12)
    assert np.asarray(errors) == pytest.approx(np.array([[0.004, -0.002, 0.004, -0.002],
                                                          [-0.005, 0.001, -0.005, 0.001],
                                                          [0.0, 0.0, 0.0, 0.0]]), abs=1e-12)


@pytest.mark.parametrize("damage", ["seed", "missing", "min", "output"])
def test_mirror_copies_refuse_a_bad_output(monkeypatch, signoff_environment, damage):
    output = read_case("model_mirror_mismatch.log")
    if damage == "seed":
        output = output.replace("seed = 12", "seed = 1")
    elif damage == "missing":
        output = output.replace("copy2_3 = 2.000000000000e-05\n", "")
    elif damage == "min":
        output = output.replace("min1 = 1.001000000000e+00", "min1 = -3.630000000000e+02")
    else:
        output = output.replace("copy0_0 = 2.008000000000e-05", "copy0_0 = 1.000000000000e-06")
    canned_run(monkeypatch, output)
    with pytest.raises(ModelError):
        blocks.mirror_copies(signoff_environment, MIRROR, copies=3, seed=12)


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
        copy_error=(4e-4, 4e-4, 4e-4, 4e-4), g_out=(-18e-9,) * 4, gm_i_unit=6.2,
        sigma_vos=0.57e-3, sigma_output=1.7e-3, sigma_master=1.5e-3)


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
    # the string at 0.5% of current a code, code 8 on the replica
    monkeypatch.setattr(command.trim, "ratios", lambda folder: tuple(1.005 ** (8 - k) for k in range(16)))
    assert command.main([]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["agree_pct"] == pytest.approx(0.03, rel=1e-4)
    assert printed["yield_pct"] == pytest.approx(model.mismatch.yield_pct(p), rel=1e-6)
    assert printed["noise_na_rms"] == pytest.approx(0.1 * math.sqrt(100e6 - 10) / 1000, rel=1e-3)
    assert printed["vos_mv"] == pytest.approx(1e3 * (model.loop.solve_vr(p) - 0.3), rel=1e-5)
    assert printed["g_out_ns"] == pytest.approx(-18.0)
    assert printed["model_err_pct"] == pytest.approx(100 * max(abs(model_errors)), rel=1e-5)
    assert printed["sigma_vos_mv"] == pytest.approx(0.57, rel=1e-5)
    assert printed["sigma_copy_pct"] == pytest.approx(100 * math.hypot(1.7e-3, 1.5e-3), rel=1e-5)
    assert printed["sigma_d_pct"] == pytest.approx(100 * math.sqrt(2) * 1.7e-3, rel=1e-5)
    assert printed["reset_track_pct"] == 0.0
    assert printed["step_min_pct"] == pytest.approx(0.5, rel=1e-6)
    assert printed["step_max_pct"] == pytest.approx(0.5, rel=1e-6)
    assert printed["trim_yield_pct"] == pytest.approx(model.trim.trimmed(p, [1.005 ** (8 - k) for k in range(16)])[0])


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
