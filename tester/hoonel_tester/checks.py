# ==============================================================================
# checks.py    input checks shared by the measurements
# ==============================================================================

import numpy as np

from .errors import MeasurementError


def finite_array(values, name, min_length=1, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from error

    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_length:
        raise MeasurementError(f"{name}: {array.size} points, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: contains NaN or infinity")
    return array


def finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a number ({value!r})") from error
    if not np.isfinite(number):
        raise MeasurementError(f"{name}: not finite ({value!r})")
    return number


def ascending(array, name, strict=True):
    steps = np.diff(array)
    bad = steps <= 0 if strict else steps < 0
    if np.any(bad):
        index = int(np.argmax(bad))
        order = "strictly ascending" if strict else "non-decreasing"
        raise MeasurementError(
            f"{name}: not {order} at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})")
    return array


def paired(first, second, first_name, second_name):
    if first.size != second.size:
        raise MeasurementError(
            f"{first_name} has {first.size} points but {second_name} has {second.size}")


def interval(pair, name, edge_name):
    """(low, high) from a pair of finite numbers with low < high."""
    try:
        low, high = (finite_number(edge, edge_name) for edge in pair)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} {pair!r} is not a pair of {edge_name}s") from error
    if not low < high:
        raise MeasurementError(f"{name} {pair!r} has its edges out of order")
    return low, high
