"""Pole-zero fit of a sampled frequency response by vector fitting."""
import numpy as np
import scipy.linalg


class FitError(ValueError):
    pass


def _starting_poles(omega, count):
    pairs = count // 2
    imag = np.geomspace(omega[0] if omega[0] > 0 else omega[1], omega[-1], pairs)
    poles = []
    for w in imag:
        poles += [complex(-0.01 * w, w), complex(-0.01 * w, -w)]
    if count % 2:
        poles.append(complex(-np.sqrt(omega[0] * omega[-1]) if omega[0] > 0 else -omega[-1] / 2, 0))
    return np.array(poles)


def _basis(s, poles):
    """Real-valued partial-fraction basis; complex pairs give two columns each."""
    columns = []
    index = 0
    while index < len(poles):
        p = poles[index]
        if abs(p.imag) > 1e-12 * abs(p):
            columns.append(1 / (s - p) + 1 / (s - p.conjugate()))
            columns.append(1j / (s - p) - 1j / (s - p.conjugate()))
            index += 2
        else:
            columns.append(1 / (s - p.real))
            index += 1
    return np.array(columns).T


def _state_space(poles):
    """A, b with the real block form that matches _basis."""
    n = len(poles)
    a = np.zeros((n, n))
    b = np.zeros(n)
    index = 0
    while index < n:
        p = poles[index]
        if abs(p.imag) > 1e-12 * abs(p):
            a[index:index + 2, index:index + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[index:index + 2] = [2, 0]
            index += 2
        else:
            a[index, index] = p.real
            b[index] = 1
            index += 1
    return a, b


def _pair(poles):
    """Order poles so that every complex pole is followed by its conjugate."""
    out = []
    for p in sorted(poles, key=lambda q: (abs(q), q.imag)):
        if abs(p.imag) <= 1e-9 * abs(p):
            out.append(complex(p.real, 0))
        elif p.imag > 0:
            out += [p, p.conjugate()]
    return np.array(out)


def _stack(matrix, vector, weight):
    m = matrix * weight[:, None]
    v = vector * weight
    return np.vstack([m.real, m.imag]), np.concatenate([v.real, v.imag])


def vector_fit(freq, response, order, iterations=30):
    """Fit response(f) with `order` poles. Returns poles, residue vector c, d (state-space form, s in rad/s)."""
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 2 * order + 2:
        raise FitError("frequency and response must be matching vectors longer than twice the order")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(response)) or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be finite and rising, and the response finite")
    scale = 2 * np.pi * np.sqrt(freq[0] * freq[-1]) if freq[0] > 0 else 2 * np.pi * freq[-1]
    s = 2j * np.pi * freq / scale
    omega = 2 * np.pi * freq / scale
    weight = 1 / np.maximum(np.abs(response), 1e-30)
    poles = _pair(_starting_poles(omega, order))
    for _ in range(iterations):
        phi = _basis(s, poles)
        left = np.hstack([phi, np.ones((len(s), 1)), -response[:, None] * phi])
        matrix, vector = _stack(left, response, weight)
        solution = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        sigma = solution[order + 1:]
        a, b = _state_space(poles)
        new = np.linalg.eigvals(a - np.outer(b, sigma))
        new = np.where(new.real > 0, -new.real + 1j * new.imag, new)
        poles = _pair(new)
    phi = _basis(s, poles)
    matrix, vector = _stack(np.hstack([phi, np.ones((len(s), 1))]), response, weight)
    solution = np.linalg.lstsq(matrix, vector, rcond=None)[0]
    a, b = _state_space(poles)
    return a * scale, b, solution[:order] * scale, solution[order], scale


def evaluate(fit, freq):
    a, b, c, d, _ = fit
    s = 2j * np.pi * np.asarray(freq, float)
    eye = np.eye(len(b))
    return np.array([c @ np.linalg.solve(si * eye - a, b) + d for si in s])


def zeros(fit):
    a, b, c, d, scale = fit
    n = len(b)
    big = np.block([[a / scale, b[:, None]], [c[None, :] / scale, np.array([[d]])]])
    small = np.zeros((n + 1, n + 1))
    small[:n, :n] = np.eye(n)
    values = scipy.linalg.eigvals(big, small)
    return values[np.isfinite(values)] * scale


def fit(freq, response, max_order=16, tolerance=0.01):
    """Lowest even order whose worst relative error is within tolerance. Returns dict with poles and zeros in Hz."""
    best = None
    for order in range(2, max_order + 1):
        try:
            result = vector_fit(freq, response, order)
        except np.linalg.LinAlgError:
            continue
        error = np.max(np.abs(evaluate(result, freq) / response - 1))
        if best is None or error < best[1]:
            best = (result, error, order)
        if error <= tolerance:
            break
    if best is None:
        raise FitError("no fit converged")
    result, error, order = best
    poles, found = cancel_doublets(np.linalg.eigvals(result[0]) / (2 * np.pi), zeros(result) / (2 * np.pi))
    return {"poles_hz": np.array(sorted(poles, key=abs)), "zeros_hz": np.array(sorted(found, key=abs)),
            "order": order, "error": error, "fit": result}


def unity_gain_frequency(freq, response):
    """First downward crossing of |response| = 1, interpolated in log-log."""
    magnitude = np.abs(np.asarray(response))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise FitError("the response never crosses unity gain")
    i = below[0]
    x = np.log(freq[i:i + 2])
    y = np.log(magnitude[i:i + 2])
    return float(np.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


def cancel_doublets(poles_hz, zeros_hz, tolerance=0.01):
    """Drop pole-zero pairs closer than tolerance (relative), which the fit leaves where the response has no feature."""
    poles = list(poles_hz)
    kept = []
    for z in sorted(zeros_hz, key=abs):
        near = [p for p in poles if abs(p - z) <= tolerance * max(abs(p), abs(z))]
        if near:
            poles.remove(min(near, key=lambda p: abs(p - z)))
        else:
            kept.append(z)
    return np.array(poles), np.array(kept)


def lowest_rhp_zero(zeros_hz, limit_hz):
    """Smallest |z| of the zeros with a positive real part below limit_hz, or None."""
    right = [z for z in zeros_hz if z.real > 0 and abs(z) <= limit_hz]
    return min(right, key=abs) if right else None
