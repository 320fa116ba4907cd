"""The load-code search as dll_ctrl runs it, read straight from the line."""

from .line import Line


def choose_code(params, fref_hz, line=None):
    """Bit by bit from bit 2, the largest code still shorter than T at vmid; one up if still short at vlow."""
    line = line or Line(params)
    period = 1.0 / fref_hz
    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if line.delay(trial, params.vmid) < period:
            code = trial
    if code < 7 and line.delay(code, params.vlow) < period:
        code += 1
    return code
