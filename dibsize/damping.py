import math
from pathlib import Path

import numpy as np

from . import spice


class FitError(RuntimeError):
    pass


RESPONSE = "local_loop.txt"
FIGURES = ["vout_dc", "points"]
ITERATIONS = 30
# worst relative misfit of the fitted function over the band, and the orders tried for it
MISFIT = 0.01
ORDERS = range(2, 9)


def rational_poles(frequencies, response, order, iterations=ITERATIONS):
    """Poles in rad/s of a rational function with numerator and denominator of the given order, fitted to a
    complex response by Sanathanan-Koerner iteration, and the worst relative misfit over the band."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.shape != response.shape or frequencies.ndim != 1:
        raise FitError("the frequencies and the response differ in shape")
    if len(frequencies) < 4 * order:
        raise FitError(f"{len(frequencies)} points are too few for a fit of order {order}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise FitError("the response is not a number at some frequency")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0) or np.any(response == 0):
        raise FitError("the frequencies must rise from above zero and the response must not vanish")

    # The variable is scaled to the band's centre, so that its powers stay within a few decades of one.
    centre = math.sqrt(frequencies[0] * frequencies[-1])
    x = 1j * frequencies / centre
    powers = x[:, None] ** np.arange(order + 1)
    weight = np.ones(len(x))
    for _ in range(iterations):
        columns = np.hstack([powers, -response[:, None] * powers[:, 1:]]) * weight[:, None]
        target = response * weight
        matrix = np.vstack([columns.real, columns.imag])
        scale = np.linalg.norm(matrix, axis=0)
        solution = np.linalg.lstsq(matrix / scale, np.concatenate([target.real, target.imag]), rcond=None)[0] / scale
        numerator, denominator = solution[:order + 1], np.concatenate([[1.0], solution[order + 1:]])
        weight = 1 / np.abs(powers @ denominator)

    misfit = np.max(np.abs((powers @ numerator) / (powers @ denominator) - response) / np.abs(response))
    return 2 * math.pi * centre * np.roots(denominator[::-1]), float(misfit)


def least_damped_pair(poles, low, high):
    """Frequency and damping factor of the least damped complex pair between low and high in Hz."""
    pairs = [pole for pole in poles if pole.imag > 1e-6 * abs(pole) and low <= abs(pole) / (2 * math.pi) <= high]
    if not pairs:
        raise FitError(f"the fit has no complex pole pair between {low:.3g} Hz and {high:.3g} Hz")
    pole = min(pairs, key=lambda value: -value.real / abs(value))
    return abs(pole) / (2 * math.pi), -pole.real / abs(pole)


def fitted_pair(frequencies, response):
    """The least damped pair within the band of the fit of least order that meets the misfit. A fit of
    higher order than the response needs can place a pair with its own zero anywhere, so orders are tried
    from the lowest up."""
    misfits = []
    for order in ORDERS:
        poles, misfit = rational_poles(frequencies, response, order)
        if misfit <= MISFIT:
            return least_damped_pair(poles, frequencies[0], frequencies[-1])
        misfits.append(f"{100 * misfit:.2g} %")
    raise FitError(f"no fit of order {ORDERS[0]} to {ORDERS[-1]} meets the response within {100 * MISFIT:g} % "
                   f"({', '.join(misfits)})")


def read_response(path, points):
    """Frequency and complex response from ngspice's wrdata of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: response not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SpiceError(f"{path}: response is not a table of numbers ({error})") from None
    if data.shape != (points, 3):
        raise spice.SpiceError(f"{path}: response holds {data.shape[0]} rows of {data.shape[1]} columns, not "
                               f"{points:g} rows of frequency, real and imaginary parts")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def measure(deck, folder, point):
    """The least damped pair of the deck's response at one point of the window, and the printed vout."""
    # a response left from an earlier run would pass for this one
    (Path(folder) / RESPONSE).unlink(missing_ok=True)
    figures = spice.run(deck, folder, FIGURES, point.corner, point.temp,
                        params={"vdd": point.supply, "load": point.load})
    frequencies, response = read_response(Path(folder) / RESPONSE, figures["points"])
    frequency, damping = fitted_pair(frequencies, response)
    return {"local_hz": frequency, "local_damping": damping, "vout": figures["vout_dc"]}
