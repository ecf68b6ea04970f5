"""python3 -m model: block benches, the model and the whole IP at the run's corner."""

import argparse
import sys

import numpy as np

from model import ModelError, blocks, loop, mismatch, noise, noise_bench, spice, trim

# sign-off draws; `make montecarlo` asks for a million
DRAWS = 100_000


def agreement(model_errors, transistor_errors):
    """Worst |model - transistors| over the outputs, in %."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.shape != (4,) or transistor_errors.shape != (4,):
        raise ModelError("expected four output errors from the model and from the transistors")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ModelError("an output error is not finite")
    return 100.0 * float(np.max(np.abs(model_errors - transistor_errors)))


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def figures(folder, draws=DRAWS):
    parameters = blocks.measure_parameters(folder)
    transistors = blocks.transistor_errors(folder)
    ratios = trim.ratios(folder)
    reset = ratios[trim.RESET_CODE]
    steps = trim.steps_pct(ratios)
    trim_yield, trim_residual = trim.trimmed(parameters, ratios, count=draws)

    frequency, density = noise_bench.output_noise(folder)
    noise_bench.require_noisy_resistor(noise_bench.resistor_noise(folder))

    errors = loop.errors(parameters, ratio=reset)
    return {
        "agree_pct": agreement(errors, transistors),
        "yield_pct": mismatch.yield_pct(parameters, count=draws, ratio=reset),
        "noise_na_rms": 1e9 * noise.rms(frequency, density),
        "gain": parameters.gain,
        "vg0_v": parameters.vg0,
        "vos_mv": 1e3 * (loop.solve_vr(parameters, ratio=reset) - parameters.vref),
        "vgs_follower_v": parameters.vgs_follower,
        "r_set_ohm": parameters.r_set,
        "copy_error_pct": 100.0 * worst(parameters.copy_error),
        "g_out_ns": 1e9 * worst(parameters.g_out),
        "gm_i_unit": parameters.gm_i_unit,
        "sigma_vos_mv": 1e3 * parameters.sigma_vos,
        "sigma_output_pct": 100.0 * parameters.sigma_output,
        "sigma_master_pct": 100.0 * parameters.sigma_master,
        "sigma_copy_pct": 100.0 * mismatch.sigma_copy(parameters),
        "sigma_d_pct": 100.0 * mismatch.sigma_difference(parameters),
        "sigma_err_pct": 100.0 * mismatch.sigma_error(parameters),
        "model_err_pct": 100.0 * float(np.max(np.abs(errors))),
        "transistor_err_pct": 100.0 * float(np.max(np.abs(transistors))),
        "reset_track_pct": 100.0 * (reset - 1.0),
        "step_min_pct": float(np.min(steps)),
        "step_max_pct": float(np.max(steps)),
        "trim_yield_pct": trim_yield,
        "trim_residual_pct": trim_residual,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--draws", type=int, default=DRAWS, help="Monte Carlo draws for the yield")
    arguments = parser.parse_args(argv)
    try:
        if arguments.draws < 1000:
            raise ModelError(f"--draws {arguments.draws} is too few for a yield")
        folder = spice.environment("SIGNOFF_DIR")
        results = figures(folder, arguments.draws)
        for name, value in results.items():
            if not np.isfinite(value):
                raise ModelError(f"{name} is not finite")
    except Exception as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        if not isinstance(error, ModelError):
            reason = f"{type(error).__name__}: {reason}"
        print(f"model: {reason}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
