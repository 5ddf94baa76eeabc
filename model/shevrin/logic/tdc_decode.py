"""TDC capture and code decode (shevrin_tdc_decode)"""

# Tap k sits behind k + 1 inverters, so the even taps read low once the edge has passed
INVERTED_TAPS = 0x555


def passed_count(tdc_q):
    """Taps the divided edge has passed, counted as ones, so that a bubble costs nothing."""
    return bin((tdc_q ^ INVERTED_TAPS) & 0xFFF).count("1")


def decode(tdc_q, saturation):
    """The code and the integrator's linear code, in half steps, of one TDC word."""
    count = passed_count(tdc_q)
    if count == 0:
        return -2 * saturation, -11
    if count == 12:
        return 2 * saturation, 9
    code = 2 * count - 13
    return code, code


def captured(o):
    """Code, linear code and the two ends of the line, of the word captured before this edge."""
    count = passed_count(o.capture)
    code, linear_code = decode(o.capture, o.saturation)
    return code, linear_code, count == 0, count == 12


def capture(n, tdc_q):
    """Capture the TDC word half a cycle after its sample."""
    n.capture = tdc_q & 0xFFF
