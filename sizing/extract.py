"""Unit-device parameters after "Design of a single-stage OTA" (TU Dresden course report), sections 2 and 6.

Strong inversion follows the report's square law, Id = (K_n / 2) * (W/L) * (Vgs - Vth)^2, so
K_n = 2 * (d sqrt(Id) / dVgs)^2 / (W/L) and Vth is where the tangent to sqrt(Id) crosses zero.
The slope is taken against Vgs with source and bulk tied, so K_n already contains the 1/n of the
gate-referred form, and strong-inversion gm is sqrt(2 * K_n * (W/L) * Id) with no further 1/n.
Weak inversion gives n = 1 / (UT * dln(Id)/dVgs), and lambda = gds / Id at a stated Vds.
Voltages and currents are magnitudes, so pmos curves are passed as |Vgs|, |Vds| and |Id|.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MIN_POINTS = 8

# points in each local line fit, 25 mV at the 5 mV sweep step
FIT_POINTS = 5


class ExtractionError(ValueError):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def checked_curve(x, y, x_name, y_name):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise ExtractionError(f"{x_name} or {y_name} is not numeric") from None
    if x.ndim != 1 or y.ndim != 1:
        raise ExtractionError(f"{x_name} and {y_name} must be one-dimensional")
    if x.size == 0 or y.size == 0:
        raise ExtractionError(f"empty sweep of {y_name} against {x_name}")
    if x.size != y.size:
        raise ExtractionError(f"{x.size} values of {x_name} against {y.size} of {y_name}")
    if x.size < MIN_POINTS:
        raise ExtractionError(f"only {x.size} points in the sweep, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ExtractionError(f"NaN or infinite values in {x_name} or {y_name}")
    if not np.all(np.diff(x) > 0):
        raise ExtractionError(f"{x_name} does not rise monotonically")
    if np.any(y <= 0):
        raise ExtractionError(f"{y_name} is zero or negative, pass current magnitudes")
    return x, y


def local_slopes(x, y, points=FIT_POINTS):
    """Least-squares slope and intercept of y against x over each run of `points` samples."""
    count = x.size - points + 1
    slopes = np.empty(count)
    intercepts = np.empty(count)
    for start in range(count):
        slopes[start], intercepts[start] = np.polyfit(x[start:start + points], y[start:start + points], 1)
    return slopes, intercepts


def require_rising(x, y, y_name):
    if y[-1] <= y[0]:
        raise ExtractionError(f"{y_name} falls across the sweep, check its sign and terminals")


def slope_factor(vgs, drain_current, temperature_c=27.0):
    """n from the steepest part of ln(Id) against Vgs, which is the weak-inversion slope."""
    vgs, drain_current = checked_curve(vgs, drain_current, "Vgs", "Id")
    require_rising(vgs, drain_current, "Id")
    slopes, _ = local_slopes(vgs, np.log(drain_current))
    steepest = slopes.max()
    if steepest <= 0:
        raise ExtractionError("ln(Id) never rises with Vgs")
    return 1.0 / (thermal_voltage(temperature_c) * steepest)


def square_law(vgs, drain_current, aspect_ratio):
    """K_n per unit W/L and the extrapolated Vth from the tangent at the steepest sqrt(Id)."""
    if not aspect_ratio > 0:
        raise ExtractionError(f"W/L must be positive, got {aspect_ratio}")
    vgs, drain_current = checked_curve(vgs, drain_current, "Vgs", "Id")
    require_rising(vgs, drain_current, "Id")
    slopes, intercepts = local_slopes(vgs, np.sqrt(drain_current))
    steepest = int(np.argmax(slopes))
    slope = slopes[steepest]
    if slope <= 0:
        raise ExtractionError("sqrt(Id) never rises with Vgs")

    # a tangent at either end of the sweep means strong inversion was never reached, or never left
    if steepest == 0:
        raise ExtractionError("steepest sqrt(Id) slope at the first point, sweep starts too high")
    k_n = 2.0 * slope ** 2 / aspect_ratio
    threshold = -intercepts[steepest] / slope
    return k_n, threshold


def channel_length_modulation(vds, drain_current, vds_at):
    """lambda = gds / Id at vds_at, gds from a line fit over the nearest points."""
    vds, drain_current = checked_curve(vds, drain_current, "Vds", "Id")
    if not vds[0] <= vds_at <= vds[-1]:
        raise ExtractionError(f"Vds = {vds_at} V lies outside the sweep {vds[0]} to {vds[-1]} V")
    require_rising(vds, drain_current, "Id")

    nearest = np.argsort(np.abs(vds - vds_at))[:FIT_POINTS]
    nearest.sort()
    gds, offset = np.polyfit(vds[nearest], drain_current[nearest], 1)
    if gds <= 0:
        raise ExtractionError(f"output conductance at {vds_at} V is not positive")
    current = gds * vds_at + offset
    ratio = gds / current

    # in saturation gds/Id is far below 1/Vds, so a larger ratio means triode
    if ratio * vds_at > 0.5:
        raise ExtractionError(f"Vds = {vds_at} V is not in saturation (gds/Id = {ratio:.3g} /V)")
    return ratio


def ekv_specific_current(n, k_n, aspect_ratio, temperature_c=27.0):
    """I_spec = 2 n^2 K_n (W/L) UT^2, which matches the square law above deep in strong inversion."""
    ut = thermal_voltage(temperature_c)
    return 2.0 * n ** 2 * k_n * aspect_ratio * ut ** 2


def ekv_current(vgs, vth, n, k_n, aspect_ratio, temperature_c=27.0):
    ut = thermal_voltage(temperature_c)
    ispec = ekv_specific_current(n, k_n, aspect_ratio, temperature_c)
    argument = (np.asarray(vgs, dtype=float) - vth) / (2.0 * n * ut)
    return ispec * np.logaddexp(0.0, argument) ** 2


def ekv_gm_over_id(inversion, n, temperature_c=27.0):
    return 2.0 / (n * thermal_voltage(temperature_c) * (1.0 + math.sqrt(1.0 + 4.0 * inversion)))


def ekv_inversion(vgs, vth, n, temperature_c=27.0):
    """Inversion coefficient Id / I_spec at a given gate overdrive."""
    ut = thermal_voltage(temperature_c)
    return float(np.logaddexp(0.0, (vgs - vth) / (2.0 * n * ut)) ** 2)


def ekv_overdrive(inversion, n, temperature_c=27.0):
    """Vgs - Vth that sets a given inversion coefficient."""
    if not inversion > 0:
        raise ExtractionError(f"inversion coefficient must be positive, got {inversion}")
    ut = thermal_voltage(temperature_c)
    return 2.0 * n * ut * math.log(math.expm1(math.sqrt(inversion)))


def ekv_saturation_voltage(inversion, temperature_c=27.0):
    ut = thermal_voltage(temperature_c)
    return 2.0 * ut * math.sqrt(inversion + 0.25) + 3.0 * ut
