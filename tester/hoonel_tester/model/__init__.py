# ==============================================================================
# __init__.py    real-number model fits and SNDR
# ==============================================================================

from .fit import (BLOCK_RUNS, BufferFit, CapsFit, ModelParameters, OtaFit, capacitance_matrix, fit_blocks,
                  fit_buffer, fit_caps, fit_noise, fit_ota, fit_transfer, joined_transfer,
                  read_block_runs)
from .spectrum import sndr_db, transfer_sweep

__all__ = [
    "BLOCK_RUNS",
    "BufferFit",
    "CapsFit",
    "ModelParameters",
    "OtaFit",
    "capacitance_matrix",
    "fit_blocks",
    "fit_buffer",
    "fit_caps",
    "fit_noise",
    "fit_ota",
    "fit_transfer",
    "joined_transfer",
    "read_block_runs",
    "sndr_db",
    "transfer_sweep",
]
