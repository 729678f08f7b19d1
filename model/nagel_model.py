"""NAGEL output error and noise model"""

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
VOUT_TARGET = 1.2
LOADS = {"10u": 10e-6, "1m": 1e-3, "10m": 10e-3}
REFERENCE_LOAD = "1m"


# DC error budget
# VOUT = (VREF + Vos) / beta at the code in use. Vos is the amplifier's offset
# at 1 mA and VIN 1.8 V, plus what a load step and a line step add to it, each
# written from the pass array's gm and gds and the amplifier's gain. Every term
# is in volts at VOUT.

def ideal_output(vref):
    """VREF * (1 + R1/R2) with the drawn 2:6 ratio, 1.2 V at 0.9 V."""
    return vref * (1.0 + 2.0 / 6.0)


def ratio_error(vref, beta):
    """Output moved by the divider's ratio beta away from its drawn 3/4."""
    return vref / beta - ideal_output(vref)


def offset_error(vos_reference, beta):
    """Amplifier input offset at 1 mA and VIN 1.8 V, gained up by 1/beta."""
    return vos_reference / beta


def amplifier_gain(transconductance, output_gate):
    """Open-loop gain, the output current's slope against FB over its slope against GATE."""
    return -transconductance / output_gate


def load_gate_swing(current_step, gm_reference, gm_load):
    """Gate swing for a load step, over the logarithmic mean of the pass array's gm."""
    if not (gm_reference > 0 and gm_load > 0):
        raise ValueError("load_gate_swing needs a positive gm at both loads")
    if np.isclose(gm_reference, gm_load, rtol=1e-12, atol=0):
        mean = gm_reference
    else:
        mean = (gm_load - gm_reference) / np.log(gm_load / gm_reference)
    return -current_step / mean


def line_gate_swing(supply_step, gm, gds):
    """Gate swing that holds the pass array's current over a supply step."""
    if not gm > 0:
        raise ValueError("line_gate_swing needs a positive gm")
    return supply_step * (1.0 + gds / gm)


def gate_offset(gate_swing, gains):
    """Input offset that moves GATE by gate_swing, the inverse gain integrated over evenly spaced gates."""
    inverse = 1.0 / finite_samples(gains, "gate_offset")
    if inverse.size < 2:
        raise ValueError("gate_offset needs the gain at two gates or more")
    if inverse.size % 2:
        weights = np.ones(inverse.size)
        weights[1:-1:2], weights[2:-1:2] = 4.0, 2.0
        return float(gate_swing * np.sum(weights * inverse) / (3.0 * (inverse.size - 1)))
    return float(gate_swing * np.mean(0.5 * (inverse[1:] + inverse[:-1])))


def supply_sensitivity(output_supply, transconductance):
    """Input offset per volt of supply with GATE moving with it, from the output current's slopes."""
    return -output_supply / transconductance


def load_regulation(gate_swing, gains, adaptive_offset, beta):
    """Input error added between 1 mA and the load, gate swing and adaptive bias."""
    return (gate_offset(gate_swing, gains) + adaptive_offset) / beta


def line_regulation(supply_step, gm, gds, gains, sensitivities, beta):
    """Input error added between VIN 1.8 V and the corner's VIN.

    The gate follows the supply, so the gain carries only the gate's swing
    beyond the supply step, and the amplifier's own offset per volt, taken
    with GATE following VIN at both ends, carries the rest.
    """
    swing = line_gate_swing(supply_step, gm, gds) - supply_step
    sensitivity = float(np.mean(finite_samples(sensitivities, "line_regulation")))
    return (gate_offset(swing, gains) + sensitivity * supply_step) / beta


def trim_error(vref, vos_total, beta, beta_trimmed):
    """Output moved by the code in use away from code 16."""
    return (vref + vos_total) / beta_trimmed - (vref + vos_total) / beta


def output_voltage(terms):
    """Sum of the budget's terms, the model's VOUT."""
    return sum(terms.values())


def budget(vref, beta, vos_reference, load, line, beta_trimmed=None):
    """Budget terms at one load.

    load holds gate_swing, gains and adaptive_offset, and line holds
    supply_step, gm, gds, gains and sensitivities, each list from the nominal
    end to the far one. beta_trimmed is the divider's ratio at the code in
    use, beta's own at code 16.
    """
    terms = {
        "ideal": ideal_output(vref),
        "ratio": ratio_error(vref, beta),
        "offset": offset_error(vos_reference, beta),
        "load": load_regulation(beta=beta, **load),
        "line": line_regulation(beta=beta, **line),
    }
    vos_total = (terms["offset"] + terms["load"] + terms["line"]) * beta
    terms["trim"] = trim_error(vref, vos_total, beta, beta if beta_trimmed is None else beta_trimmed)
    return terms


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


# Trim

def check_codes(betas, what):
    """Divider ratios at every code, falling with the code so that VOUT rises."""
    values = np.asarray(betas, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError(f"{what}: needs finite ratios at three codes or more")
    if np.any(np.diff(values) >= 0):
        raise ValueError(f"{what}: ratio does not fall at every code")


def trim_step(vref, betas, code):
    """Larger VOUT step on either side of a code."""
    check_codes(betas, "trim_step")
    if not 0 < code < len(betas) - 1:
        raise ValueError(f"trim_step needs codes on both sides of {code}")
    output = vref / np.asarray(betas, dtype=float)
    return float(max(output[code] - output[code - 1], output[code + 1] - output[code]))


def trim_code(outputs, target):
    """Code that a successive approximation picks from VOUT at each code.

    It finds the highest code whose VOUT is at most target, then takes the
    code above when that lies strictly nearer, as the regulator's own search.
    """
    values = np.asarray(outputs, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("trim_code needs finite outputs at two codes or more")
    if np.any(np.diff(values) <= 0):
        raise ValueError("trim_code needs VOUT rising with the code")
    below = np.nonzero(values <= target)[0]
    code = int(below[-1]) if below.size else 0
    if code < values.size - 1 and abs(values[code + 1] - target) < abs(values[code] - target):
        code += 1
    return code


def trimmed_terms(vref, beta, samples, load_term, line_term):
    """What is left of each sample's error after a trim at 27 C, VIN 1.8 V and 1 mA.

    samples holds, for each mismatch sample, beta at the corner and at 27 C,
    the offset at 1 mA at the corner and at 27 C, and the offset at the load.
    load_step is the nominal offset step from 1 mA to the load, and adaptive
    the nominal adaptive bias's part of it. The load-dependent term is the
    adaptive part plus each sample's own departure from the nominal step.
    """
    beta_corner = finite_samples(samples["beta"], "trimmed_terms")
    beta_trim = finite_samples(samples["beta_trim"], "trimmed_terms")
    vos_reference = finite_samples(samples["vos_reference"], "trimmed_terms")
    vos_trim = finite_samples(samples["vos_trim"], "trimmed_terms")
    vos_load = finite_samples(samples["vos_load"], "trimmed_terms")
    sizes = {values.size for values in (beta_corner, beta_trim, vos_reference, vos_trim, vos_load)}
    if len(sizes) != 1:
        raise ValueError("trimmed_terms needs the same samples in every list")
    departure = vos_load - vos_reference - samples["load_step"]
    return {
        "offset_drift": (vos_reference - vos_trim) / beta,
        "ratio_drift": vref / beta_corner - vref / beta_trim,
        "load_dependent": (samples["adaptive"] + departure) / beta,
        "load": np.full(beta_corner.size, load_term - samples["adaptive"] / beta),
        "line": np.full(beta_corner.size, line_term),
    }


def worst_trimmed_error(terms, step):
    """Worst sample's trimmed error, its terms summed with their signs, plus half a step."""
    if not terms or step <= 0 or not np.isfinite(step):
        raise ValueError("worst_trimmed_error needs terms and a positive step")
    total = sum(finite_samples(values, "worst_trimmed_error") for values in terms.values())
    return float(np.max(np.abs(total))) + 0.5 * step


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
