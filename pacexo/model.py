"""Oscillator model"""

import math

import numpy as np
from scipy import optimize, special

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


# Crystal and its loading

def series_frequency(lm, cm):
    """Mechanical resonance of the motional branch (thesis, 2.1 Crystal resonator, eq. 2.1)."""
    return 1.0 / (2 * math.pi * math.sqrt(lm * cm))


def load_capacitance(c1, c2):
    return c1 * c2 / (c1 + c2)


def pulling(cm, c0, c1, c2):
    """Relative pull above series resonance (thesis, 2.2 Three-point oscillator, eq. 2.11)."""
    return cm / (2 * (c0 + load_capacitance(c1, c2)))


def pulled_frequency(lm, cm, c0, c1, c2):
    """Oscillation frequency from the pulling of eq. 2.11 (thesis, 2.2 Three-point oscillator)."""
    return series_frequency(lm, cm) * (1 + pulling(cm, c0, c1, c2))


def pulling_slope(cm, c0, c1, c2):
    """Change of the pulling per farad of load (derivative of eq. 2.11, thesis 2.2)."""
    return -cm / (2 * (c0 + load_capacitance(c1, c2)) ** 2)


# Three-point oscillator

def core_impedance(gm, c1, c2, c0, omega):
    """Impedance that the motional branch sees (thesis, 2.2 Three-point oscillator, eq. 2.6)."""
    z1, z2, z0 = 1 / (1j * omega * c1), 1 / (1j * omega * c2), 1 / (1j * omega * c0)
    return (z1 * z0 + z2 * z0 + gm * z1 * z2 * z0) / (z1 + z2 + z0 + gm * z1 * z2)


def negative_resistance(gm, c1, c2, c0, omega):
    """-Re(Zc) of eq. 2.6 in closed form (thesis, 2.2 Three-point oscillator, eq. 2.8)."""
    sum_products = c1 * c2 + c0 * (c1 + c2)
    return gm * c1 * c2 / ((gm * c0) ** 2 + (omega * sum_products) ** 2)


def critical_gm(rm, c1, c2, c0, omega):
    """Critical transconductance (thesis, 2.2 Three-point oscillator, eq. 2.9)."""
    return omega ** 2 * rm * (c1 * c2 + c2 * c0 + c0 * c1) ** 2 / (c1 * c2)


def sustaining_gm(rm, c1, c2, c0, omega):
    """Smaller root of -Re(Zc) = Rm, exact where eq. 2.9 drops the (gm C0)^2 term (thesis 2.2)."""
    sum_products = c1 * c2 + c0 * (c1 + c2)
    discriminant = (c1 * c2) ** 2 - 4 * (rm * c0 * omega * sum_products) ** 2
    if discriminant < 0:
        raise ValueError("the core cannot reach Rm at any gm: C0 is too large")
    return (c1 * c2 - math.sqrt(discriminant)) / (2 * rm * c0 ** 2)


def gate_amplitude(motional_current, gm, c1, c2, c0, omega):
    """Gate amplitude that a motional current drives into the loaded core (thesis 2.2, Fig. 2.4)."""
    admittance = np.array([[1j * omega * (c1 + c0), -1j * omega * c0],
                           [gm - 1j * omega * c0, 1j * omega * (c2 + c0)]])
    gate, _ = np.linalg.solve(admittance, np.array([motional_current, -motional_current]))
    return abs(gate)


def weak_inversion_gm(current, n, ut):
    """Transconductance of one device in weak inversion (thesis, 2.3.1 Oscillator core, eq. 2.12)."""
    return current / (n * ut)


# Amplitude loop

def startup_current(mirror_ratio, size_ratio, resistance, ut):
    """Core current of the Vittoz loop at zero amplitude (pacexo architecture, Blocks)."""
    return mirror_ratio * ut * math.log(size_ratio * mirror_ratio) / resistance


def bessel_shift(x, n, ut):
    """Fall of the gate's DC level at normalised amplitude x (pacexo architecture, Blocks)."""
    return n * ut * np.log(special.i0e(x)) + n * ut * x


def loop_current(x, mirror_ratio, size_ratio, resistance, ut):
    """Loop current with the Bessel shift on M3's gate (pacexo architecture, Blocks)."""
    return (mirror_ratio * ut * (math.log(size_ratio * mirror_ratio)
                                 - np.log(special.i0e(x)) - x) / resistance)


def fundamental_gm(gm, x):
    """Fundamental transconductance of a weak-inversion device at x (thesis 2.3.2, plan Blocks)."""
    x = np.asarray(x, float)
    small = np.abs(x) < 1e-6
    ratio = np.where(small, 1.0, 2 * special.i1e(np.where(small, 1.0, x))
                     / (np.where(small, 1.0, x) * special.i0e(x)))
    return gm * ratio


def sustaining_current(x, critical_current):
    """Mean current whose fundamental gm at x equals the critical one (thesis 2.2 and 2.3.2)."""
    return critical_current / fundamental_gm(1.0, x)


def settled_x(loop, sustain, low=1e-3, high=40.0):
    """Normalised amplitude where the loop's current meets the sustaining current (thesis 2.3.2)."""
    def gap(x):
        return loop(x) - sustain(x)

    if gap(low) <= 0:
        raise ValueError("the start-up current does not exceed the critical current")
    if gap(high) >= 0:
        raise ValueError("no balance below x = %g" % high)
    return optimize.brentq(gap, low, high, xtol=1e-9)


# Start-up

def envelope_time_constant(lm, resistance):
    """Time constant of the motional current's envelope at net resistance R (thesis, 2.1)."""
    return 2 * lm / resistance


def thermal_motional_current(lm, temperature_c):
    """Peak motional current of the crystal at rest, from kT stored in Lm (thesis, 2.1)."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / lm)


def growth_time(current_ratio, lm, excess):
    """Time for the envelope to grow by current_ratio at a constant excess resistance (thesis 2.1)."""
    return envelope_time_constant(lm, excess) * math.log(current_ratio)


def envelope_time(log_current, excess, lm):
    """Time along a grid of ln(motional current) at the excess resistance of each point.

    The loop and the core's bias follow the envelope, whose time constant of about 0.1 s is
    far slower than the loop filter, so each point uses its own settled bias (thesis 2.1 and
    2.3.2).
    """
    log_current = np.asarray(log_current, float)
    excess = np.asarray(excess, float)
    if np.any(excess <= 0):
        raise ValueError("the envelope stops growing before the end of the grid")
    rate = 2 * lm / excess
    return float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(log_current)))


def counted_time(frequency, edges=1024):
    """Time for clock_ok's count of clean edges after amp_ok (pacexo architecture, Blocks)."""
    return edges / frequency


# Regulator ripple

def regulator_transfer(frequency, dc_gain, pole_hz):
    """Battery to vreg as one pole, for the regulator of thesis section 3 (Subthreshold linear regulator)."""
    return dc_gain / (1 + 1j * np.asarray(frequency, float) / pole_hz)


def period_change_ppm(vreg_change, sensitivity_ppm_per_v):
    """Period change from a vreg change through the core's sensitivity (thesis section 3)."""
    return vreg_change * sensitivity_ppm_per_v


def square_fundamental(peak_to_peak):
    """Amplitude of a square wave's fundamental."""
    return 2 * peak_to_peak / math.pi


def ripple_period_ppm(ripple_pp, frequency, dc_gain, pole_hz, sensitivity_ppm_per_v):
    """Period swing from a square battery ripple at its fundamental (thesis section 3, one pole)."""
    vreg = abs(regulator_transfer(frequency, dc_gain, pole_hz)) * square_fundamental(ripple_pp)
    return period_change_ppm(vreg, sensitivity_ppm_per_v)


# Jitter

def period_jitter_estimate(noise_density, bandwidth_hz, amplitude, frequency):
    """RMS period jitter, an estimate from a white gate noise density in V^2/Hz (pacexo specification).

    Each edge moves by the noise voltage over the sine's slope at its crossing, and a period
    takes the difference of two uncorrelated edges.
    """
    edge = math.sqrt(noise_density * bandwidth_hz) / (2 * math.pi * frequency * amplitude)
    return math.sqrt(2) * edge
