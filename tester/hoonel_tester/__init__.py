# ==============================================================================
# __init__.py    Hoonel tester and measurement code
# ==============================================================================

from .errors import MeasurementError
from .noise import band_noise_vrms, folded_noise_vrms
from .sweep import (Sweep, bandpass_peak_hz, gain_at, gain_db, lowpass_pole_hz, notch_depth_db,
                    notch_fit, notch_frequency_hz, passband_dev_db, resonance_hz)
from .transient import end_of_track_samples, hum_rejection_db, settle_time, tone_amplitudes
from .trim import TrimResult, pick_code, trim_search
from .wrdata import read_wrdata

__all__ = [
    "MeasurementError",
    "Sweep",
    "TrimResult",
    "band_noise_vrms",
    "bandpass_peak_hz",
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
    "read_wrdata",
    "resonance_hz",
    "settle_time",
    "tone_amplitudes",
    "trim_search",
]
