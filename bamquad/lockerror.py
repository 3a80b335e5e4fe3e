import numpy as np


class LockError(ValueError):
    pass


def cycle_errors(reference_edges, oscillator_edges):
    """Time from each reference edge to the next rising crossing of I."""
    reference_edges = np.asarray(reference_edges, float)
    oscillator_edges = np.asarray(oscillator_edges, float)
    if reference_edges.size < 2 or oscillator_edges.size < 2:
        raise LockError("too few edges")
    if np.any(np.diff(reference_edges) <= 0) or np.any(np.diff(oscillator_edges) <= 0):
        raise LockError("edge times must increase")
    index = np.searchsorted(oscillator_edges, reference_edges, side="right")
    if index[-1] >= oscillator_edges.size:
        raise LockError("the last reference edge has no oscillator edge after it")
    return oscillator_edges[index] - reference_edges


def unwrap(errors, period):
    """Remove whole-cycle jumps, so that a phase drifting across a cycle boundary stays continuous."""
    errors = np.asarray(errors, float)
    turns = np.unwrap(2 * np.pi * errors / period) / (2 * np.pi)
    return turns * period


def summary(errors, hold=30, limit=10e-12):
    """Start and lock figures from the cycle errors, as the loop bench defines them.

    The hold window is the last `hold` cycles; errors are taken less their mean over it.
    The settle cycle is the first after which every error stays within the limit.
    """
    errors = np.asarray(errors, float)
    if errors.size < hold + 1:
        raise LockError(f"{errors.size} cycles, more than {hold} needed")
    if not np.all(np.isfinite(errors)):
        raise LockError("an error is not a number")
    relative = errors - np.mean(errors[-hold:])
    outside = np.nonzero(np.abs(relative) >= limit)[0]
    settle = int(outside[-1]) + 1 if outside.size else 0
    return {
        "start_error": abs(relative[0]),
        "lock_error": float(np.max(np.abs(relative[-hold:]))),
        "drift": float(np.mean(errors[-hold // 2:]) - np.mean(errors[-hold:-hold // 2])),
        "settle_cycle": settle,
        "relative": relative,
    }
