"""Shared divider (shevrin_divider)"""

# Quotient and numerator bits, and the divisor's, as in the RTL
BITS = 20
DIVISOR_BITS = 18

# Falling edges from a start to the one that reads the quotient, less one
DIVIDE_CYCLES = 33


def divide(numerator, denominator):
    """The divider's quotient, floor(numerator / denominator).

    Every caller keeps its operands inside the divider's words and never divides by zero, so
    anything else is a fault of the caller."""
    whole = isinstance(numerator, int) and isinstance(denominator, int)
    if not whole or not 0 <= numerator < 1 << BITS or not 0 < denominator < 1 << DIVISOR_BITS:
        raise ValueError(f"no division of {numerator!r} by {denominator!r} in {BITS} and {DIVISOR_BITS} bits")
    return numerator // denominator


def start(n, numerator, denominator):
    """Start a division, whose quotient is read only once it is final, 34 cycles on."""
    n.quotient = divide(numerator, denominator)
    n.timer = 0
