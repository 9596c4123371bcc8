import numpy as np


def _finite(values, name, least=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} holds a value that is not a number: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one list of numbers, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def nearest(values, target):
    """Index of the value nearest the target; the lower index on a tie."""
    array = _finite(values, "values")
    target = float(target)
    if not np.isfinite(target):
        raise ValueError("the target is not finite")
    return int(np.argmin(np.abs(array - target)))


def largest_change_pct(reference, values):
    """Largest change from the reference, in percent of it, as a magnitude."""
    array = _finite(values, "values")
    reference = float(reference)
    if not np.isfinite(reference) or reference == 0.0:
        raise ValueError("the reference must be finite and nonzero")
    return float(np.max(np.abs(array - reference)) / abs(reference) * 100)


def falling_steps(values):
    """Largest fall between neighbours, and the number of steps that do not fall."""
    array = _finite(values, "values", least=2)
    steps = np.diff(array)
    return float(np.max(-steps)), int(np.count_nonzero(steps >= 0))


def least_fall_rate(time, wave):
    """Least rate of fall of a falling wave, from its sampled slope."""
    time = _finite(time, "time", least=5)
    wave = _finite(wave, "wave", least=5)
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} samples and the wave {wave.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    rate = -np.gradient(wave, time)
    if np.any(rate <= 0):
        raise ValueError("the wave does not fall at every sample")
    return float(rate.min())
