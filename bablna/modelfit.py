"""Macromodel fits"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares, lsq_linear

# Coil shape of ip/coil.sp, per nH of core inductance
COIL_CORE = 1.3423
COIL_SERIES = 1.9773
COIL_SKIN = ((29.560, 0.29804), (5.8034, 0.26049))


class FitError(ValueError):
    pass


@dataclass
class Equation:
    """Complex equation sum(columns[k] * x[k]) = rhs at each frequency, weighted."""
    columns: list
    rhs: np.ndarray
    weight: np.ndarray


def solve_linear(equations, names, signed=False):
    """Real unknowns of complex linear equations, by least squares; returns values and rms.

    Unknowns are kept from going negative unless signed is set, which leaves the
    caller to refuse a solution of the wrong sign.
    """
    rows, right = [], []
    for equation in equations:
        matrix = np.array([np.broadcast_to(c, equation.rhs.shape) for c in equation.columns]).T
        matrix = matrix * equation.weight[:, None]
        rhs = equation.rhs * equation.weight
        rows.append(np.vstack([matrix.real, matrix.imag]))
        right.append(np.concatenate([rhs.real, rhs.imag]))
    matrix = np.vstack(rows)
    rhs = np.concatenate(right)
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{len(names)} unknowns from {matrix.shape[0]} equations")
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise FitError("an unknown of " + ", ".join(names) + " appears in no equation")
    if np.linalg.matrix_rank(matrix / norms) < matrix.shape[1]:
        raise FitError("the equations do not decide " + ", ".join(names))

    # Solve, bounded at zero unless signed
    if signed:
        solution = np.linalg.lstsq(matrix / norms, rhs, rcond=None)[0] / norms
    else:
        solution = lsq_linear(matrix / norms, rhs, bounds=(0, np.inf)).x / norms
    rms = float(np.sqrt(np.mean((matrix @ solution - rhs) ** 2)))
    return dict(zip(names, (float(v) for v in solution))), rms


def coil_impedance(frequency, inductance):
    """Impedance of the ip/coil.sp model whose inductance at 5.5 GHz is inductance."""
    jw = 2j * np.pi * np.asarray(frequency, dtype=float)
    core = inductance / COIL_CORE
    scale = core / 1e-9
    impedance = jw * core + COIL_SERIES * scale
    for resistance, share in COIL_SKIN:
        r, x = resistance * scale, jw * share * core
        impedance = impedance + r * x / (r + x)
    return impedance


def fit_coil(frequency, impedance):
    """Inductance of the coil model that best gives the impedance; rms relative error."""
    unit = coil_impedance(frequency, 1e-9)
    weight = 1 / np.abs(impedance)
    scale = np.sum(np.real(np.conj(unit * weight) * impedance * weight)) / np.sum(np.abs(unit * weight) ** 2)
    error = np.abs(scale * unit - impedance) * weight
    return float(scale * 1e-9), float(np.sqrt(np.mean(error ** 2)))


def nonlinear(residual, names, start, scale):
    """Least squares of a residual function over scaled parameters."""
    start = np.asarray(start, dtype=float) / np.asarray(scale, dtype=float)
    result = least_squares(residual, start, x_scale="jac", max_nfev=2000, bounds=(0, np.inf))
    if not result.success:
        raise FitError("no convergence for " + ", ".join(names) + ": " + result.message)
    values = result.x * np.asarray(scale, dtype=float)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return dict(zip(names, (float(v) for v in values))), rms


def stacked(*parts):
    joined = np.concatenate(parts)
    return np.concatenate([joined.real, joined.imag])


def fit_stage1(w, vb1, vc1, il2, irl1, icc2, beta):
    """First stage inside its CF loop, from the b1 admittance and v(c1)/v(b1) together.

    The model: rb1 from b1 to b1i, Cpi1 and the transconductor gm1 at b1i with
    base current gm1/beta, CBC from b1 to c1, RL1 (its current irl1 measured
    from vcc into c1) and CL at c1, CC2 (current icc2 from c1 towards b2).
    """
    jw = 1j * w
    base = 1 / np.abs(il2)
    collector = 1 / np.abs(irl1)

    def residual(p):
        rb, cpi, cbc, gm, cl = p * scale
        y = gm / beta + jw * cpi
        inner = vb1 / (1 + rb * y)
        at_base = y * inner + jw * cbc * (vb1 - vc1) - il2
        at_collector = gm * inner - irl1 + jw * cl * vc1 + jw * cbc * (vc1 - vb1) + icc2
        return stacked(at_base * base, at_collector * collector)

    names = ("rb1", "cpi1", "cbc", "gm1", "cl")
    scale = np.array([1.0, 1e-13, 1e-13, 1e-2, 1e-14])
    return nonlinear(residual, names, [5, 8e-14, 1.3e-13, 3e-2, 3e-14], scale)


def fit_stage2(w, vb2, ve2, vc2, icc2, irf2, ire2, irs3, icc3, beta):
    """Second stage: rb2 to the inner base b2i, Cpi2 and Cmu2 there, Cb2 at b2, Cc2 at c2."""
    jw = 1j * w
    base = 1 / np.abs(icc2)
    emitter = 1 / np.abs(ire2)

    def residual(p):
        rb, cpi, cmu, cb, gm, cc = p * scale
        y = gm / beta + jw * cpi
        ymu = jw * cmu
        inner = (vb2 / rb + y * ve2 + ymu * vc2) / (1 / rb + y + ymu)
        at_base = (vb2 - inner) / rb + jw * cb * vb2 - (icc2 - irf2)
        at_emitter = (gm + y) * (inner - ve2) - ire2
        at_collector = gm * (inner - ve2) + ymu * (vc2 - inner) + jw * cc * vc2 + irs3 + icc3
        return stacked(at_base * base, at_emitter * emitter, at_collector * emitter)

    names = ("rb2", "cpi2", "cmu2", "cb2", "gm2", "cc2x")
    scale = np.array([1.0, 1e-13, 1e-14, 1e-14, 0.1, 1e-13])
    return nonlinear(residual, names, [4, 7e-14, 3e-14, 2e-14, 0.15, 8e-14], scale)


def fit_follower(w, vb3, ve3, vc3, icc3, irb3, irpd, icout, beta):
    """Follower: emitter transconductance ge3 with base current ge3/(beta + 1), Cpi3
    from b3 to e3, Cmu3 from b3 to the collector c3, Cb3 and Ce3 to ground."""
    jw = 1j * w
    vbe = vb3 - ve3
    zero = np.zeros_like(vb3)
    base = Equation([jw * vbe, jw * (vb3 - vc3), jw * vb3, vbe / (beta + 1), zero],
                    icc3 - irb3, 1 / np.abs(icc3))
    emitter = Equation([jw * vbe, zero, zero, vbe, -jw * ve3],
                       irpd + icout, 1 / np.abs(icout))
    return solve_linear([base, emitter], ("cpi3", "cmu3", "cb3", "ge3", "ce3"))


def fit_capacitance(w, v, current, name="c"):
    equation = Equation([1j * w * v], current, 1 / np.abs(current))
    return solve_linear([equation], (name,))


def fit_series_rc(w, v, current, names=("r", "c")):
    """Series resistance and capacitance to ground: v = (r + 1/(jwc)) * current."""
    equation = Equation([current, current / (1j * w)], v, 1 / np.abs(v))
    values, rms = solve_linear([equation], (names[0], "elastance"), signed=True)
    if not (values[names[0]] > 0 and values["elastance"] > 0):
        raise FitError(f"the {names[0]} and {names[1]} fit gives no series resistance and capacitance: "
                       f"{values[names[0]]:.4g} ohm, {values['elastance']:.4g} per F")
    return {names[0]: values[names[0]], names[1]: 1 / values["elastance"]}, rms


def fit_feed(w, v, current):
    """Series resistance and inductance: v = (r + jwl) * current."""
    equation = Equation([current, 1j * w * current], v, 1 / np.abs(v))
    return solve_linear([equation], ("rfeed", "lfeed"))


def fit_bias_node(w, impedance):
    """Mirror node that has the measured impedance at exactly two frequencies.

    The network is a series r into g, c and l in parallel to ground. For a given r
    both frequencies must give the same g, which fixes r; c and 1/l then follow
    from the two susceptances, which are linear in them.
    """
    if len(w) != 2:
        raise FitError("the mirror node is fitted at exactly two frequencies")
    (w1, w2), (z1, z2) = w, impedance

    def mismatch(r):
        return (1 / (z1 - r)).real - (1 / (z2 - r)).real

    # Find r where both frequencies give one g, below the smaller resistance
    top = min(z1.real, z2.real)
    if not top > 0:
        raise FitError(f"the mirror node's resistance is not positive: {z1:.4g}, {z2:.4g} ohm")
    grid = np.linspace(0, top, 4001)[:-1]
    values = np.array([mismatch(r) for r in grid])
    crossings = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    solutions = []
    for k in crossings:
        r = brentq(mismatch, grid[k], grid[k + 1], xtol=1e-12 * top)
        y1, y2 = 1 / (z1 - r), 1 / (z2 - r)
        c, inverse_l = np.linalg.solve([[w1, -1 / w1], [w2, -1 / w2]], [y1.imag, y2.imag])
        if y1.real > 0 and c > 0 and inverse_l > 0:
            solutions.append({"rnb": float(r), "lnb": float(1 / inverse_l), "cnb": float(c), "gnb": float(y1.real)})
    if not solutions:
        raise FitError(f"no series r into g, c and l gives the mirror node's {z1:.4g} and {z2:.4g} ohm")

    # Keep the solution with the smallest series resistance, and give its misfit
    best = min(solutions, key=lambda v: v["rnb"])
    model = [best["rnb"] + 1 / (best["gnb"] + 1j * x * best["cnb"] + 1 / (1j * x * best["lnb"])) for x in (w1, w2)]
    rms = float(np.sqrt(np.mean(np.abs((np.array(model) - np.array([z1, z2])) / np.abs([z1, z2])) ** 2)))
    return best, rms


def fit_servo(w, transadmittance):
    """Transconductance g/(1 + jw/wp) of the bias servo from its value at a few frequencies.

    The inverse, 1/g + jw/(g wp), is linear in 1/g and 1/(g wp), and is fitted
    relative to its size. Returns g and the pole in Hz.
    """
    w = np.asarray(w, dtype=float)
    transadmittance = np.asarray(transadmittance, dtype=complex)
    if w.ndim != 1 or w.size < 2 or transadmittance.shape != w.shape:
        raise FitError(f"the servo is fitted at two or more frequencies, not {w.size} against "
                       f"{transadmittance.size} values")
    if not (np.all(np.isfinite(w)) and np.all(w > 0) and np.all(np.isfinite(transadmittance))
            and np.all(transadmittance != 0)):
        raise FitError("the servo's transadmittance or its frequencies are not finite and nonzero")
    equation = Equation([np.ones_like(w), 1j * w], 1 / transadmittance, np.abs(transadmittance))
    values, rms = solve_linear([equation], ("inverse", "slope"), signed=True)
    if not (values["inverse"] > 0 and values["slope"] > 0):
        raise FitError("the servo's current does not follow c1 with one pole: 1/g = "
                       f"{values['inverse']:.4g} ohm, 1/(g wp) = {values['slope']:.4g} s ohm")
    return {"gservo": 1 / values["inverse"],
            "fservo": values["inverse"] / values["slope"] / (2 * np.pi)}, rms


def polynomial_terms(current, slope, at):
    """First three Taylor terms of i(v) from samples of di/dv against i, about i = at.

    di/dv is taken as a quartic in i; then a1 = g, a2 = g g' / 2 and
    a3 = g (g g'' + g'^2) / 6, with ' the derivative by i. A cubic in i reads a3
    up to 15 % off for a plain cubic i(v) over a +-8 mV span.
    """
    current = np.asarray(current, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if current.size < 6 or current.size != slope.size:
        raise FitError("the nonlinearity needs at least six bias points")
    if not current.min() < at < current.max():
        raise FitError(f"the bias points do not surround the operating current {at:g} A")
    x = (current - at) / at
    coefficients = np.polynomial.polynomial.polyfit(x, slope, 4)
    g, g1, g2 = coefficients[0], coefficients[1] / at, 2 * coefficients[2] / at ** 2
    residual = np.polynomial.polynomial.polyval(x, coefficients) - slope
    return g, g * g1 / 2, g * (g * g2 + g1 * g1) / 6, float(np.sqrt(np.mean(residual ** 2)) / abs(g))


def fit_junction(current, slope):
    """nVT and series resistance of an exponential junction: 1/g = nVT/i + r."""
    current = np.asarray(current, dtype=float)
    slope = np.asarray(slope, dtype=float)
    equation = Equation([1 / current, np.ones_like(current)], 1 / slope, np.full(current.shape, 1.0))
    values, rms = solve_linear([equation], ("nvt", "rser"))
    return values, rms / float(np.mean(1 / slope))
