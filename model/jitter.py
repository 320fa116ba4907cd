"""Random jitter of the taps from device noise and simulated sensitivities (an estimate)."""

import math

import numpy as np

FREF = 250e6
BAND = (10e3, 125e6)
TAPS = 33
LOOP_TAP = 32
CHANNEL_TAPS = tuple(range(0, 32, 4))
BAND_POINTS = 400


class JitterError(ValueError):
    """An input that cannot give a jitter figure."""


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise JitterError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} holds NaN or infinity")
    return array


def band_grid(band=BAND, points=BAND_POINTS):
    low, high = band
    if not 0 < low < high:
        raise JitterError(f"band {band} is not a frequency range")
    return np.geomspace(low, high, points)


def white_and_flicker(freqs, psd):
    """psd = white + flicker / f, fitted on relative error, neither term negative.

    psd is a one-sided noise current density in A^2/Hz, so white is in A^2/Hz and flicker in A^2.
    """
    f = _vector(freqs, "frequencies")
    s = _vector(psd, "noise density")
    if len(f) != len(s) or len(f) < 2:
        raise JitterError(f"{len(f)} frequencies for {len(s)} noise densities")
    if np.any(f <= 0) or np.any(s <= 0):
        raise JitterError("frequencies and noise densities must be positive")

    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    target = np.ones_like(s)
    (white, flicker), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if white < 0:
        white = 0.0
        flicker = float(np.sum(1 / (f * s)) / np.sum(1 / (f * s) ** 2))
    elif flicker < 0:
        flicker = 0.0
        white = float(np.sum(1 / s) / np.sum(1 / s ** 2))
    return float(white), float(flicker)


def correction_gain(replica_share=0.0, taps=TAPS):
    """How far each tap moves for a unit correction of the line, tap 32 against tap 0.

    A change of VCTRL moves tap k by k/32 of the line's change, and every tap, tap 0 too, by
    the share of starved delay ahead of tap 0 (replica_share).
    """
    return np.arange(taps) / LOOP_TAP + replica_share


def delay_z(freqs, fref=FREF):
    return np.exp(2j * np.pi * np.asarray(freqs) / fref)


def residual(isf, freqs, loop_transfer, entry="tap", replica_share=0.0, fref=FREF):
    """What each tap keeps of a source, per tap, frequency and kick time.

    isf[k, m] is tap k's edge shift per unit of the source at kick time m. The phase detector
    compares tap 32 of one launch with tap 0 of the next, e = t32[n] - t0[n + 1], and the loop
    moves tap k by -g_k L(f) e. A source entering at the pump (entry "error") has one row, its
    shift of e.
    """
    isf = np.asarray(isf, dtype=float)
    transfer = np.array([complex(loop_transfer(f)) for f in freqs])
    gain = correction_gain(replica_share)
    correction = gain[:, None, None] * transfer[None, :, None]
    if entry == "tap":
        if isf.ndim != 2 or isf.shape[0] != TAPS:
            raise JitterError(f"a tap source needs {TAPS} rows of sensitivity, got shape {isf.shape}")
        error = isf[LOOP_TAP][None, :] - delay_z(freqs, fref)[:, None] * isf[0][None, :]
        return isf[:, None, :] - correction * error[None, :, :]
    if entry == "error":
        if isf.ndim != 1:
            raise JitterError(f"a pump source needs one row of sensitivity, got shape {isf.shape}")
        return -correction * isf[None, None, :]
    raise JitterError(f"unknown entry {entry!r}")


def kick_psd(source, freqs, loop_transfer, replica_share=0.0, fref=FREF):
    """One-sided edge-time density of each tap (s^2/Hz) from a kicked node's noise.

    White noise is independent from kick to kick, so its share is the integral of R^2 times the
    white density, spread over 0 to fref/2. Flicker is slow against an edge, so it moves the edge
    by the integral of R times its amplitude at each kick time.
    """
    tau = _vector(source["tau"], "kick times")
    white = _vector(source["white"], "white density")
    flicker = _vector(source["flicker"], "flicker density")
    if not (len(tau) == len(white) == len(flicker)):
        raise JitterError("kick times, white and flicker densities differ in length")
    if len(tau) > 1 and np.any(np.diff(tau) <= 0):
        raise JitterError("kick times must rise")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("noise densities must not be negative")
    weights = _trapezoid_weights(tau)

    r = residual(source["isf"], freqs, loop_transfer, source.get("entry", "tap"), replica_share, fref)
    if r.shape[-1] != len(tau):
        raise JitterError(f"{r.shape[-1]} sensitivities for {len(tau)} kick times")
    white_part = np.sum(np.abs(r) ** 2 * (white * weights), axis=-1) / fref
    flicker_part = np.abs(np.sum(r * (np.sqrt(flicker) * weights), axis=-1)) ** 2 / np.asarray(freqs)
    return white_part + flicker_part


def static_psd(source, freqs, loop_transfer, replica_share=0.0, fref=FREF):
    """Edge-time density of each tap from a slow source with a fixed gain, for example the bias.

    source["gain"][k] is tap k's shift per unit of the source, whose density source["psd"] is
    given at source["freqs"] and is interpolated in log-log.
    """
    known = _vector(source["freqs"], "source frequencies")
    density = _vector(source["psd"], "source density")
    if len(known) != len(density) or np.any(known <= 0) or np.any(density <= 0):
        raise JitterError("the source density must be positive at positive frequencies")
    if np.any(np.diff(known) <= 0):
        raise JitterError("source frequencies must rise")
    psd = np.exp(np.interp(np.log(freqs), np.log(known), np.log(density)))
    gain = np.asarray(source["gain"], dtype=float)[:, None]
    r = residual(gain, freqs, loop_transfer, source.get("entry", "tap"), replica_share, fref)[..., 0]
    return np.abs(r) ** 2 * psd[None, :]


def _trapezoid_weights(tau):
    if len(tau) == 1:
        return np.ones(1)
    weights = np.zeros_like(tau)
    steps = np.diff(tau)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def source_psd(source, freqs, loop_transfer, replica_share=0.0, fref=FREF):
    if "tau" in source:
        return kick_psd(source, freqs, loop_transfer, replica_share, fref)
    if "gain" in source:
        return static_psd(source, freqs, loop_transfer, replica_share, fref)
    raise JitterError(f"source {source.get('name')!r} has neither kick times nor a gain")


def rms(freqs, psd):
    """Square root of the integral of a one-sided density over the given frequencies, per row."""
    freqs = _vector(freqs, "frequencies")
    psd = np.atleast_2d(psd)
    steps = np.diff(freqs)
    return np.sqrt(np.sum((psd[..., 1:] + psd[..., :-1]) / 2 * steps, axis=-1))


def tap_jitter(sources, loop_transfer, replica_share=0.0, band=BAND, fref=FREF, channels=CHANNEL_TAPS):
    """rms jitter of every channel tap, by source and by block, with the worst tap and source.

    sources are dicts with a name, a block and either kick data (tau, isf, white, flicker) or a
    static gain and density. Sources are independent, so their variances add.
    """
    if not sources:
        raise JitterError("no noise sources")
    names = [source["name"] for source in sources]
    if len(set(names)) != len(names):
        raise JitterError("two sources share a name")
    channels = tuple(channels)
    if not channels or any(not 0 <= tap < LOOP_TAP for tap in channels):
        raise JitterError(f"channel taps {channels} are not taps 0 to 31")

    freqs = band_grid(band)
    variance, densities = {}, {}
    for source in sources:
        psd = source_psd(source, freqs, loop_transfer, replica_share, fref)[list(channels)]
        densities[source["name"]] = psd
        variance[source["name"]] = rms(freqs, psd) ** 2
    total = np.sqrt(sum(variance.values()))
    worst = int(np.argmax(total))
    blocks, block_psd = {}, {}
    for source in sources:
        blocks[source["block"]] = blocks.get(source["block"], 0.0) + variance[source["name"]][worst]
        block_psd[source["block"]] = block_psd.get(source["block"], 0.0) + densities[source["name"]][worst]
    block_rms = {block: math.sqrt(value) for block, value in blocks.items()}
    return {
        "channels": channels,
        "tap_rms": dict(zip(channels, total.tolist())),
        "worst_tap": channels[worst],
        "rms": float(total[worst]),
        "block_rms": block_rms,
        "worst_block": max(block_rms, key=block_rms.get),
        "source_rms": {name: math.sqrt(value[worst]) for name, value in variance.items()},
        "freqs": freqs,
        "block_psd": block_psd,
    }


def first_order_loop(beta, fref=FREF):
    """Closed-loop correction beta / (z - 1 + beta) of the sampled first-order loop."""
    if not 0 < beta < 2:
        raise JitterError(f"loop beta {beta} is not stable")

    def transfer(f):
        z = np.exp(2j * np.pi * f / fref)
        return beta / (z - 1 + beta)
    return transfer


def line_isf(by_distance, distances, phase, far=4, taps=TAPS, tap_offset=4):
    """Sensitivity of every tap to a matrix node at the given phase, from one measured node.

    by_distance[i] is the shift, per kick, of the node distances[i] phases downstream of the
    kicked one. Along the line every cell is alike, so a node at any phase moves tap k by the
    value at distance k + tap_offset - phase. Beyond the last distance measured the shift has
    spread over the rows, and each tap takes the last measured value of its own row offset
    (the last `far` distances hold one of each).
    """
    by_distance = np.asarray(by_distance, dtype=float)
    distances = np.asarray(distances, dtype=int)
    if by_distance.ndim != 2 or by_distance.shape[0] != len(distances):
        raise JitterError(f"{len(distances)} distances for sensitivities of shape {by_distance.shape}")
    if np.any(np.diff(distances) != 1):
        raise JitterError("distances must be consecutive")
    if len(distances) < far:
        raise JitterError(f"need at least {far} distances for the far field")
    last = distances[-1]
    isf = np.zeros((taps, by_distance.shape[1]))
    for tap in range(taps):
        distance = tap + tap_offset - phase
        if distance < distances[0]:
            continue
        if distance > last:
            distance = last - far + 1 + (distance - last + far - 1) % far
        isf[tap] = by_distance[distance - distances[0]]
    return isf
