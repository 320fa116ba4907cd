"""Block figures at one corner, as the characterisation writes them."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 8


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    source: str
    line_vctrl: np.ndarray      # V, ascending
    line_delay: np.ndarray      # s, tap 0 to tap 32, one row a code, NaN where not measured
    pump_vctrl: np.ndarray      # V, ascending
    pump_up: np.ndarray         # A
    pump_dn: np.ndarray         # A
    capacitance: float          # F, the whole VCTRL node that the pump charges
    reset_overlap: float        # s
    under: float                # V
    over: float                 # V
    vmid: float                 # V
    vlow: float                 # V
    preset_tau: float           # s
    bias_lag: float             # s
    tap0_share: float = 0.0     # starved delay ahead of tap 0, as a share of the line
    release_time: np.ndarray = None     # s after the release from the VDD preset, ascending
    release_charge: np.ndarray = None   # C a cycle added to the pump's charge, against release_time


def _number(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a number: {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive: {value!r}")
    return float(value)


def _ascending(values, name):
    if not isinstance(values, list) or len(values) < 2:
        raise ValueError(f"{name} needs a list of at least two points")
    array = np.array([_number(v, name, positive=False) for v in values])
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not increasing")
    return array


def _series(values, name, length, allow_missing=False, positive=True):
    if not isinstance(values, list) or len(values) != length:
        raise ValueError(f"{name} needs {length} values")
    out = []
    for value in values:
        if value is None and allow_missing:
            out.append(math.nan)
        else:
            out.append(_number(value, name, positive))
    return np.array(out)


def _section(data, key):
    if key not in data:
        raise ValueError(f"no '{key}' in the parameter file")
    return data[key]


def _release(data):
    release = _section(data, "release")
    if not isinstance(release, dict):
        raise ValueError("release is not a table")
    time = _ascending(_section(release, "time_ns"), "release.time_ns")
    if time[0] < 0:
        raise ValueError("release.time_ns starts before the release")
    charge = _series(_section(release, "charge_error_fc"), "release.charge_error_fc", len(time), positive=False)
    return time * 1e-9, charge * 1e-15


def from_dict(data, release=True):
    """Parameters from a parameter file's contents; release=False reads a file still without its
    release table, as the characterisation does to find the lock point for that run."""
    if not isinstance(data, dict):
        raise ValueError("the parameter file does not hold an object")
    line = _section(data, "line")
    pump = _section(data, "pump")
    window = _section(data, "window")
    vctrl = _ascending(_section(line, "vctrl_v"), "line.vctrl_v")
    rows = _section(line, "delay_ns")
    if not isinstance(rows, list) or len(rows) != CODES:
        raise ValueError(f"line.delay_ns needs {CODES} rows, one a code")
    delay = np.array([_series(row, f"line.delay_ns[{code}]", len(vctrl), allow_missing=True)
                      for code, row in enumerate(rows)]) * 1e-9
    if np.all(np.isnan(delay)):
        raise ValueError("line.delay_ns holds no point")
    pump_vctrl = _ascending(_section(pump, "vctrl_v"), "pump.vctrl_v")
    vdd = _number(_section(data, "vdd_v"), "vdd_v")
    release_time, release_charge = _release(data) if release else (None, None)
    params = Parameters(
        corner=str(_section(data, "corner")),
        vdd=vdd,
        source=str(_section(data, "source")),
        line_vctrl=vctrl,
        line_delay=delay,
        pump_vctrl=pump_vctrl,
        pump_up=_series(_section(pump, "up_ua"), "pump.up_ua", len(pump_vctrl)) * 1e-6,
        pump_dn=_series(_section(pump, "dn_ua"), "pump.dn_ua", len(pump_vctrl)) * 1e-6,
        capacitance=_number(_section(data, "vctrl_capacitance_pf"), "vctrl_capacitance_pf") * 1e-12,
        reset_overlap=_number(_section(data, "reset_overlap_ns"), "reset_overlap_ns") * 1e-9,
        under=_number(_section(window, "under_v"), "window.under_v"),
        over=_number(_section(window, "over_v"), "window.over_v"),
        vmid=_number(_section(window, "vmid_v"), "window.vmid_v"),
        vlow=_number(_section(window, "vlow_v"), "window.vlow_v"),
        preset_tau=_number(_section(data, "preset_tau_ns"), "preset_tau_ns") * 1e-9,
        bias_lag=_number(_section(data, "bias_lag_ns"), "bias_lag_ns") * 1e-9,
        tap0_share=_number(data.get("tap0_share", 0.0), "tap0_share", positive=False),
        release_time=release_time,
        release_charge=release_charge,
    )
    if not 0 <= params.tap0_share < 1:
        raise ValueError(f"tap0_share must lie in [0, 1): {params.tap0_share}")
    if not params.under < params.vlow < params.vmid < params.over < params.vdd:
        raise ValueError("window levels are not in the order under < vlow < vmid < over < VDD")
    return params


def to_dict(params):
    def listed(array, scale):
        return [None if math.isnan(v) else round(float(v) / scale, 6) for v in array]

    data = {
        "corner": params.corner,
        "vdd_v": params.vdd,
        "source": params.source,
        "line": {"vctrl_v": listed(params.line_vctrl, 1.0),
                 "delay_ns": [listed(row, 1e-9) for row in params.line_delay]},
        "pump": {"vctrl_v": listed(params.pump_vctrl, 1.0),
                 "up_ua": listed(params.pump_up, 1e-6), "dn_ua": listed(params.pump_dn, 1e-6)},
        "vctrl_capacitance_pf": params.capacitance / 1e-12,
        "reset_overlap_ns": params.reset_overlap / 1e-9,
        "window": {"under_v": params.under, "over_v": params.over, "vmid_v": params.vmid, "vlow_v": params.vlow},
        "preset_tau_ns": params.preset_tau / 1e-9,
        "bias_lag_ns": params.bias_lag / 1e-9,
        "tap0_share": params.tap0_share,
    }
    if params.release_time is not None:
        data["release"] = {"time_ns": listed(params.release_time, 1e-9),
                           "charge_error_fc": listed(params.release_charge, 1e-15)}
    return data


def load_parameters(path, release=True):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    try:
        return from_dict(data, release=release)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def save_parameters(params, path):
    Path(path).write_text(json.dumps(to_dict(params), indent=1) + "\n")
