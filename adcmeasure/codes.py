"""Output codes of the converter and their error against the ideal transfer."""

import math

BITS = 10
HALF = 1 << (BITS - 1)
FULL = (1 << BITS) - 1


def ideal_code(vin_lsb):
    """floor(Vin/LSB + 0.25) + 512, clamped to the code range."""
    return min(max(math.floor(vin_lsb + 0.25) + HALF, 0), FULL)


def code_error_lsb(code, vin_lsb):
    """Distance of a code from the input, zero in the middle of the ideal bin."""
    return code - HALF - vin_lsb + 0.25


def code_error_clamped_lsb(code, vin_lsb):
    """code_error_lsb with an input beyond the range taken at the middle of the end
    bin, so an over-range input read as 0 or 1023 has no error."""
    return code_error_lsb(code, min(max(vin_lsb, -HALF + 0.25), HALF - 0.75))


def logic_level(level, vdd):
    """A digital output in volts as 0 or 1. Between 20% and 80% of the supply it
    is not a logic level and fails."""
    if vdd <= 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ValueError(f"output at {level:.3f} V is not a logic level at {vdd} V")
    return int(level > 0.5 * vdd)


def code_from_levels(levels, vdd):
    """Output bits as voltages, MSB first, each judged against half the supply."""
    if len(levels) != BITS:
        raise ValueError(f"expected {BITS} bits, got {len(levels)}")
    code = 0
    for level in levels:
        code = (code << 1) | logic_level(level, vdd)
    return code
