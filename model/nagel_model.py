"""NAGEL output error and noise model"""

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
VOUT_TARGET = 1.2
LOADS = {"10u": 10e-6, "1m": 1e-3, "10m": 10e-3}


# DC error budget
# VOUT = (VREF + Vos) / beta, and Vos splits into the amplifier's offset at
# 10 uA and VIN 1.8 V, the load regulation from 10 uA to I, and the line
# regulation from VIN 1.8 V to the corner's VIN. Every term is in volts at VOUT.

def ideal_output(vref):
    """VREF * (1 + R1/R2) with the drawn 2:6 ratio, 1.2 V at 0.9 V."""
    return vref * (1.0 + 2.0 / 6.0)


def ratio_error(vref, beta):
    """Output moved by the divider's ratio beta away from its drawn 3/4."""
    return vref / beta - ideal_output(vref)


def offset_error(vos_reference, beta):
    """Amplifier input offset at 10 uA and VIN 1.8 V, gained up by 1/beta."""
    return vos_reference / beta


def load_regulation(vos_load, vos_reference, beta):
    """Input error added between 10 uA and the load, finite gain included."""
    return (vos_load - vos_reference) / beta


def line_regulation(vos_corner, vos_nominal, beta):
    """Input error added between VIN 1.8 V and the corner's VIN."""
    return (vos_corner - vos_nominal) / beta


def output_voltage(terms):
    """Sum of the budget's terms, the model's VOUT."""
    return sum(terms.values())


def budget(vref, beta, vos_reference, vos_nominal, vos_corner):
    """Budget terms at one load.

    vos_reference is the offset at 10 uA and VIN 1.8 V, vos_nominal at this load
    and VIN 1.8 V, vos_corner at this load and the corner's VIN.
    """
    return {
        "ideal": ideal_output(vref),
        "ratio": ratio_error(vref, beta),
        "offset": offset_error(vos_reference, beta),
        "load": load_regulation(vos_nominal, vos_reference, beta),
        "line": line_regulation(vos_corner, vos_nominal, beta),
    }


# Random part over the mismatch samples

def finite_samples(samples, what):
    """Samples as an array, refused when empty or not finite."""
    values = np.asarray(samples, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} needs finite samples")
    return values


def random_ratio_error(vref, beta, beta_samples):
    """Output moved by each sample's divider mismatch."""
    return vref / finite_samples(beta_samples, "random_ratio_error") - vref / beta


def random_offset_error(vos, vos_samples, beta):
    """Output moved by each sample's amplifier mismatch."""
    return (finite_samples(vos_samples, "random_offset_error") - vos) / beta


def worst_magnitude(values):
    """Largest magnitude of a list, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst_magnitude needs finite values")
    return float(values[np.argmax(np.abs(values))])


def worst_untrimmed_error(terms, random_terms):
    """Systematic error plus each random term's worst sample, added in magnitude."""
    if not terms or not np.all(np.isfinite(list(terms.values()))):
        raise ValueError("worst_untrimmed_error needs finite budget terms")
    systematic = output_voltage(terms) - VOUT_TARGET
    spread = sum(abs(worst_magnitude(values)) for values in random_terms.values())
    return abs(systematic) + spread


def worst_corner(errors):
    """Name and value of the largest magnitude in a mapping of corner to error."""
    if not errors:
        raise ValueError("worst_corner needs at least one corner")
    if not np.all(np.isfinite(list(errors.values()))):
        raise ValueError("worst_corner needs finite errors")
    name = max(errors, key=lambda corner: abs(errors[corner]))
    return name, errors[name]


# Searches

def check_bracket(value, bracket, what):
    """A search that ends on its bracket's edge found no crossing."""
    low, high = bracket
    margin = 1e-3 * (high - low)
    if not (low + margin < value < high - margin):
        raise ValueError(f"{what}: no crossing between {low:g} and {high:g} V")


# Output noise
# Each source is a density in V/sqrt(Hz). Cf across R1 makes the divider's
# upper leg Z1 = R1 || 1/(j w Cf), so the noise gain of the amplifier and of
# the reference is |1 + Z1/R2| and that of each resistor's noise current |Z1|.

def thermal_density(resistance, temp_celsius):
    """sqrt(4 k T R)."""
    return np.sqrt(4.0 * BOLTZMANN * (temp_celsius + KELVIN) * resistance)


def upper_leg(frequency, r1, cf):
    """Z1, R1 in parallel with Cf."""
    frequency = np.asarray(frequency, dtype=float)
    return r1 / (1.0 + 2j * np.pi * frequency * r1 * cf)


def amplifier_noise_gain(frequency, r1, r2, cf):
    """|1 + Z1/R2|, from the amplifier's input to VOUT."""
    return np.abs(1.0 + upper_leg(frequency, r1, cf) / r2)


def amplifier_noise(frequency, amplifier_density, r1, r2, cf):
    """Amplifier noise at VOUT."""
    return np.asarray(amplifier_density) * amplifier_noise_gain(frequency, r1, r2, cf)


def reference_noise(frequency, source_resistance, r1, r2, cf, temp_celsius):
    """Reference source resistance's noise at VOUT, gained like the amplifier's."""
    density = thermal_density(source_resistance, temp_celsius)
    return density * amplifier_noise_gain(frequency, r1, r2, cf)


def divider_noise(frequency, r1, r2, cf, temp_celsius):
    """Both divider resistors' noise currents into FB, through Z1."""
    kelvin = temp_celsius + KELVIN
    current = np.sqrt(4.0 * BOLTZMANN * kelvin * (1.0 / r1 + 1.0 / r2))
    return current * np.abs(upper_leg(frequency, r1, cf))


def integrated_rms(frequency, density):
    """Root of the density squared, integrated over the frequency points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise ValueError("integrated_rms needs two equal arrays of at least two points")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("integrated_rms needs rising frequencies")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def output_noise(frequency, amplifier_density, source_resistance, r1, r2, cf, temp_celsius):
    """Noise terms at VOUT, in V rms over the frequency points, and their total."""
    terms = {
        "amplifier": amplifier_noise(frequency, amplifier_density, r1, r2, cf),
        "reference": reference_noise(frequency, source_resistance, r1, r2, cf, temp_celsius),
        "divider": divider_noise(frequency, r1, r2, cf, temp_celsius),
    }
    rms = {name: integrated_rms(frequency, density) for name, density in terms.items()}
    rms["total"] = float(np.sqrt(sum(value ** 2 for value in rms.values())))
    return rms
