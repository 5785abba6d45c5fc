import numpy as np

NEWTON_STEP = 0.1
DIFFERENCE = 1e-7
ITERATIONS = 60
STACK_THRESHOLD = 0.9
THERMAL_GUESS = 0.026


def balance(one, other):
    """Twice the difference of two currents over their sum: near balance the logarithm of their ratio, and zero
    where both vanish, as a branch that is cut off at a rail does."""
    return 2 * (one - other) / (one + other + 1e-30)


def channel_profile(gate, drain, fractions, threshold=STACK_THRESHOLD):
    """Node voltages of a stack of equal units as the potential at those fractions along one long channel of their
    total length, in strong inversion: Vgt V - V^2 / 2 grows in proportion to the distance from the source, and the
    top unit takes whatever the drain has above Vgt."""
    overdrive = np.maximum(np.asarray(gate, float) - threshold, 2 * THERMAL_GUESS)[:, None]
    reached = np.minimum(np.asarray(drain, float)[:, None], overdrive)
    charge = fractions * (overdrive * reached - reached ** 2 / 2)
    return overdrive - np.sqrt(np.maximum(overdrive ** 2 - 2 * charge, 0.0))


def newton(residuals, start, bounded, tolerance=1e-11, iterations=ITERATIONS, active=None, memory=None):
    """Newton steps on many small systems at once, one a row, and the rows that have not converged.

    The Jacobian comes from forward differences and is kept while it still cuts a row's residual tenfold each step, so
    that most steps cost one evaluation. A step is cut to NEWTON_STEP volts in its largest component, kept inside
    the rows' bounds and, with a fresh Jacobian, halved while it does not lower the residual, since a branch near
    its cut-off bends the residual sharply. Rows that are not active keep their start. A memory dict carries the
    Jacobian from one call to the next, for systems solved again at a nearby bias.
    """
    point = bounded(np.array(start, float))
    rows, size = point.shape
    active = np.ones(rows, bool) if active is None else np.asarray(active, bool)
    value = residuals(point)
    jacobian, usable, stale = None, None, True
    if memory is not None and memory.get("jacobian") is not None and memory["jacobian"].shape == (rows, size, size):
        jacobian, usable, stale = memory["jacobian"], memory["usable"], False
    for _ in range(iterations):
        norm = np.sum(np.where(np.isfinite(value), value, 1e30) ** 2, axis=1)
        done = np.all(np.abs(value) < tolerance, axis=1) | ~active
        if done.all():
            if memory is not None:
                memory.update(jacobian=jacobian, usable=usable)
            return point, np.zeros(rows, bool)
        fresh = stale
        if fresh:
            jacobian = np.empty((rows, size, size))
            for column in range(size):
                moved = point.copy()
                moved[:, column] += DIFFERENCE
                jacobian[:, :, column] = (residuals(moved) - value) / DIFFERENCE
            usable = np.isfinite(jacobian).all(axis=(1, 2)) & np.isfinite(value).all(axis=1)
            usable &= np.abs(np.linalg.det(np.where(usable[:, None, None], jacobian, np.eye(size)))) > 1e-300
            jacobian[~usable] = np.eye(size)
            stale = False
        step = np.linalg.solve(jacobian, -np.where(usable[:, None] & np.isfinite(value), value, 0.0)[:, :, None])[:, :, 0]
        largest = np.max(np.abs(step), axis=1, keepdims=True)
        step = np.where(largest > NEWTON_STEP, step * NEWTON_STEP / np.maximum(largest, 1e-300), step)
        step[done | ~usable] = 0.0

        scale = np.ones((rows, 1))
        for _ in range(12 if fresh else 1):
            trial = bounded(point + scale * step)
            found = residuals(trial)
            lowered = np.sum(np.where(np.isfinite(found), found, 1e30) ** 2, axis=1)
            accepted = lowered < (norm if fresh else norm / 100)
            if np.all(accepted | done | ~usable):
                break
            scale = np.where((accepted | done)[:, None], scale, scale / 2)
        if not fresh:
            # a kept Jacobian that no longer contracts a row is refreshed before that row moves
            keep = accepted | done
            stale = not np.all(keep | ~usable)
            point = np.where(keep[:, None], trial, point)
            value = np.where(keep[:, None], found, value)
            continue
        point = np.where(done[:, None], point, trial)
        value = np.where(done[:, None], value, found)
    if memory is not None:
        memory.update(jacobian=None, usable=None)
    return point, active & ~np.all(np.abs(value) < 1e3 * tolerance, axis=1)


def root(function, low, high, tolerance, fail, iterations=200, active=None, halvings=0):
    """The root of each row's function between its bounds, by the Illinois form of false position after a number
    of plain halvings, which suit a function that is flat over most of its bracket.

    A row whose bounds do not bracket a sign change, or that has not converged, is handed to fail. Rows that are
    not active are left at their high bound.
    """
    other, latest = np.array(low, float), np.array(high, float)
    active = np.ones(other.shape, bool) if active is None else np.asarray(active, bool)
    at_other, at_latest = function(other), function(latest)
    wrong = active & ~(((at_other <= 0) & (at_latest >= 0)) | ((at_other >= 0) & (at_latest <= 0)))
    if np.any(wrong):
        fail(wrong, "the bounds do not bracket a sign change")
    done = ~active | wrong | (at_latest == 0) | (at_other == 0)
    latest = np.where(at_other == 0, other, latest)
    for count in range(iterations):
        done |= np.abs(latest - other) < tolerance
        if done.all():
            return latest
        span = at_latest - at_other
        point = latest - at_latest * (latest - other) / np.where(span != 0, span, 1.0)
        middle = (other + latest) / 2
        # a false position at or past an end of the bracket falls back to the middle
        outside = (point <= np.minimum(other, latest)) | (point >= np.maximum(other, latest)) | ~np.isfinite(point) | (span == 0)
        point = np.where(outside | (count < halvings), middle, point)
        point = np.where(done, latest, point)
        value = function(point)
        crossed = np.sign(value) != np.sign(at_latest)
        other = np.where(done, other, np.where(crossed, latest, other))
        at_other = np.where(done, at_other, np.where(crossed, at_latest, np.where(count < halvings, at_other, at_other / 2)))
        latest = np.where(done, latest, point)
        at_latest = np.where(done, at_latest, value)
        done |= value == 0
    fail(~done, "bracketed steps did not converge")
    return latest


def bisect(function, low, high, falling, iterations):
    low, high = np.array(low, float), np.array(high, float)
    for _ in range(iterations):
        middle = (low + high) / 2
        above = function(middle) > 0
        if falling:
            low, high = np.where(above, middle, low), np.where(above, high, middle)
        else:
            low, high = np.where(above, low, middle), np.where(above, middle, high)
    return (low + high) / 2
