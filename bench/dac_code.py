"""DAC codes"""

import numpy as np

# The DAC's fixed leg in LSBs (spice/dac.sp): the line current is FIXED_LSB + code LSBs.
FIXED_LSB = 896


def bits_of(code):
    """DAC inputs for a code: six binary bits and a thermometer of the upper four bits."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} is outside 0 to 1023")
    binary = [(code >> bit) & 1 for bit in range(6)]
    units = code >> 6
    return binary + [1 if unit < units else 0 for unit in range(15)]


def bit_names():
    return [f"bin{bit}" for bit in range(6)] + [f"therm{unit}" for unit in range(15)]


def delay_fit(codes, delays):
    """Delay at a real-valued code, fitted in 1/(FIXED_LSB + code) since the line's delay goes as one over its current."""
    fit = np.polyfit([1 / (FIXED_LSB + code) for code in codes], delays, 2)
    return lambda code: float(np.polyval(fit, 1 / (FIXED_LSB + code)))
