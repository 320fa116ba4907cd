"""Lock time, harmonic lines and the sampler pattern, from the closed loop's record."""

import math

LOCK_FRACTION = 1 / 128
HARMONIC_RATIO = 1.5
SAMPLED_TAPS = (4, 8, 12, 16, 20, 24, 28, 32)


def lock_time(times, errors, periods, start, end):
    """Time from start after which |e| <= T/128 holds to the end of the record.

    A NaN error (nothing compared) counts as out of lock. Returns end - start when the last
    sample is out of lock or there is no sample after start.
    """
    if not len(times) == len(errors) == len(periods):
        raise ValueError("times, errors and periods differ in length")
    if end < start:
        raise ValueError("the record ends before it starts")
    first = None
    for time, error, period in zip(reversed(times), reversed(errors), reversed(periods)):
        if time < start:
            break
        if not abs(error) <= period * LOCK_FRACTION:
            break
        first = time
    if first is None:
        return end - start
    return first - start


def on_harmonic(line, period):
    """True when the line spans two or more periods (read from 1.5 T up)."""
    if not (line > 0 and period > 0):
        raise ValueError(f"line {line!r} and period {period!r} must be positive")
    return line / period >= HARMONIC_RATIO


def pattern(line, period):
    """Sampler bits (bit k-1 is tap 4k) of a settled line with a 50 % duty reference."""
    bits = 0
    for k, tap in enumerate(SAMPLED_TAPS):
        if math.fmod(tap * line / 32, period) > period / 2:
            bits |= 1 << k
    return bits


def reads_shorter(bits):
    """The search's reading: no falling boundary from tap 4 to tap 32."""
    return all(not (bits >> k & 1 and not bits >> (k + 1) & 1) for k in range(7))


def reads_shorter_without_tap32(bits):
    """The reading that takes tap 32 as either value, which accepts lines up to 8T/7."""
    return reads_shorter(bits | (bits >> 6 & 1) << 7)


def expected_code(delay, period, reader=reads_shorter):
    """The load code that the search picks when it reads each pattern with reader.

    delay(code, level) is the settled line at the preset level "vmid" or "vlow". The search
    keeps the largest code that reads shorter than T at vmid (or code 0), then takes one code
    up if that code still reads shorter at vlow, and code 7 stays 7.
    """
    def short(code, level):
        return reader(pattern(delay(code, level), period))

    code = 0
    for bit in (4, 2, 1):
        if short(code | bit, "vmid"):
            code |= bit
    if code < 7 and short(code, "vlow"):
        code += 1
    return code


def worst_lock_time(results, fref_mhz):
    """Longest lock time among the starts at one reference frequency."""
    times = [r["lock_time_us"] for r in results if r["fref_mhz"] == fref_mhz]
    if not times:
        raise ValueError(f"no start at {fref_mhz} MHz")
    return max(times)
