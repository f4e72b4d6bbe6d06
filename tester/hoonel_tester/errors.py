# ==============================================================================
# errors.py    the one measurement exception
# ==============================================================================


class MeasurementError(Exception):
    """Raised for a missing, empty, garbled, too short or non-finite input."""
