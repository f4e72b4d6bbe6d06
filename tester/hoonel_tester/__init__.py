# ==============================================================================
# __init__.py    Hoonel tester and measurement code
# ==============================================================================

from .errors import MeasurementError
from .model import BLOCK_RUNS, ModelParameters, fit_blocks, sndr_db
from .noise import band_noise_vrms, folded_noise_vrms
from .sweep import (Sweep, bandpass_peak_hz, gain_at, gain_db, lowpass_pole_hz, notch_depth_db,
                    notch_fit, notch_frequency_hz, passband_dev_db, resonance_hz)
from .transient import end_of_track_samples, hum_rejection_db, settle_time, tone_amplitudes
from .trim import TrimResult, pick_code, trim_search
from .views import (NODES, VIEWS, break_before_make, read_views, replica_share, switch_drive,
                    view_errors, view_windows, window_means, worst)
from .wrdata import read_wrdata

__all__ = [
    "MeasurementError",
    "NODES",
    "Sweep",
    "TrimResult",
    "VIEWS",
    "band_noise_vrms",
    "bandpass_peak_hz",
    "break_before_make",
    "end_of_track_samples",
    "folded_noise_vrms",
    "gain_at",
    "gain_db",
    "hum_rejection_db",
    "lowpass_pole_hz",
    "notch_depth_db",
    "notch_fit",
    "notch_frequency_hz",
    "passband_dev_db",
    "pick_code",
    "read_views",
    "read_wrdata",
    "replica_share",
    "resonance_hz",
    "settle_time",
    "switch_drive",
    "tone_amplitudes",
    "trim_search",
    "view_errors",
    "view_windows",
    "window_means",
    "worst",
]
