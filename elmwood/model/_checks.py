"""Input checks for the model"""

import math
import numbers

import numpy as np


def number(value, name):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(result):
        raise ValueError(f"{name} must be finite, got {result}")
    return result


def positive(value, name):
    result = number(value, name)
    if result <= 0:
        raise ValueError(f"{name} must be positive, got {result:.6g}")
    return result


def non_negative(value, name):
    result = number(value, name)
    if result < 0:
        raise ValueError(f"{name} must not be negative, got {result:.6g}")
    return result


def whole(value, name, minimum=0):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def array(values, name, minimum=1):
    try:
        result = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a non-numeric entry") from None
    if result.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {result.shape}")
    if result.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} entries, got {result.size}")
    if not np.all(np.isfinite(result)):
        index = int(np.flatnonzero(~np.isfinite(result))[0])
        raise ValueError(f"{name}[{index}] is {result[index]}")
    return result


def increasing(values, name):
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({values[index]:.9g} then {values[index + 1]:.9g})"
        )
    return values


def frequencies(values, name="f"):
    try:
        result = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a non-numeric entry") from None
    flat = array(result.reshape(-1), name)
    if result.ndim > 1:
        raise ValueError(f"{name} must be a number or a one-dimensional array")
    if np.any(flat <= 0):
        index = int(np.flatnonzero(flat <= 0)[0])
        raise ValueError(f"{name}[{index}] must be a positive frequency, got {flat[index]:.6g}")
    return result
