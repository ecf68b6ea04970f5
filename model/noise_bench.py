"""Output current noise of the whole IP, and a check that the kit's resistor is noisy."""

from pathlib import Path

import numpy as np

from model import ModelError, blocks
from model.spice import deck_file, environment, run, values

BOLTZMANN = 1.380649e-23
NOMINAL_RESISTOR = 15e3
RESISTOR_RATIO = (0.9, 1.1)


# wrdata tables

def read_table(path, name):
    """Scale and one real column of a wrdata table, both finite and not negative."""
    measure = blocks.load_measure()
    try:
        table = measure.read_table(str(path))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if sorted(table) != sorted(["scale", name.lower()]):
        raise ModelError(f"{path}: columns are {' '.join(table)}, expected a scale and {name}")
    frequency, values = table["scale"], table[name.lower()]
    if np.iscomplexobj(values) or np.any(frequency < 0) or np.any(values < 0):
        raise ModelError(f"{path}: negative or complex value")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequency does not rise")
    return frequency, values


# figures

def thermal_ratio(density, impedance, temperature):
    """Voltage noise density squared over 4kTR, with R the small-signal |Z| at each point."""
    kelvin = temperature + 273.15
    return np.asarray(density) ** 2 / (4 * BOLTZMANN * kelvin * np.asarray(impedance))


# benches

def output_noise(folder):
    """Frequency (Hz) and OUT0's current noise density (A/sqrt(Hz)) at the corner that signoff sets."""
    folder = Path(folder)
    output = run(deck_file("output_noise"), folder, "output_noise")

    # A loop that did not start would show a quiet, wrong spectrum.
    current = values(output, ["out0_current"])["out0_current"]
    nominal = float(environment("SIGNOFF_VREF")) / NOMINAL_RESISTOR
    if not 0.5 * nominal < current < 2 * nominal:
        raise ModelError(f"OUT0 carries {current:g} A at the noise bench's operating point")

    return read_table(folder / "output_noise.txt", "onoise_spectrum")


def resistor_noise(folder):
    """Simulated noise of akb_rset at 20 uA over the thermal 4kTR, at the corner's temperature.

    The median over 100 Hz to 100 kHz is returned, far below the pole of the
    resistor's own capacitance.
    """
    folder = Path(folder)
    run(deck_file("resistor_noise"), folder, "resistor_noise")
    frequency, density = read_table(folder / "resistor_noise.txt", "onoise_spectrum")
    scale, impedance = read_table(folder / "resistor_impedance.txt", "impedance")
    if len(scale) != len(frequency) or not np.allclose(scale, frequency):
        raise ModelError("resistor noise and impedance sweeps differ")
    if np.any(impedance <= 0):
        raise ModelError("resistor impedance is not positive")

    ratio = thermal_ratio(density, impedance, float(environment("SIGNOFF_TEMP")))
    return float(np.median(ratio))


def require_noisy_resistor(ratio):
    """Fail when the resistor model's noise is far from 4kTR, because the IP's estimate would then read low."""
    low, high = RESISTOR_RATIO
    if not low <= ratio <= high:
        raise ModelError(f"res_high_po noise is {ratio:.3g} of 4kTR, outside {low} to {high}")
