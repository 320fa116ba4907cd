"""Phase-domain model of the DLL: sampled loop, line, pump, presets and samplers."""

from .parameters import Parameters, load_parameters, save_parameters
from .line import Line
from .loop import Loop
from .search import choose_code
from .transfer import bandwidth_hz, beta, loop_transfer, lock_points, peaking_db, state_space

__all__ = ["Parameters", "load_parameters", "save_parameters", "Line", "Loop", "choose_code", "bandwidth_hz", "beta",
           "loop_transfer", "lock_points", "peaking_db", "state_space"]
