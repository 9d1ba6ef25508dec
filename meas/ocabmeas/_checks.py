"""Input checks"""

import numpy as np


def real_array(name, values, minimum_length=1):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise ValueError(f"{name}: complex values where real ones are expected")
    try:
        array = array.astype(float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a numeric array") from None
    return _finite_vector(name, array, minimum_length)


def complex_array(name, values, minimum_length=1):
    try:
        array = np.asarray(values).astype(complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a numeric array") from None
    return _finite_vector(name, array, minimum_length)


def increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")


def positive(name, array):
    if np.any(array <= 0):
        raise ValueError(f"{name}: zero or negative value")


def same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        raise ValueError(f"lengths differ: {lengths}")


def positive_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be finite and positive, got {value!r}")
    return number


def _finite_vector(name, array, minimum_length):
    if array.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name}: {array.size} points, at least {minimum_length} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name}: non-finite value at index {bad[0]}")
    return array
