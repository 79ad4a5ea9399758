from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

LIGHT = 299792458.0  # m/s
FREQUENCY = 4e9  # Hz
SPACING = 37.5e-3  # m, half a wavelength at 4 GHz


@dataclass
class Steering:
    angle_deg: float
    slope: float  # s/m
    residuals: np.ndarray  # s
    phase_deg: np.ndarray
    pair_angles_deg: np.ndarray


def slope_angle(slope):
    sine = LIGHT * slope
    if abs(sine) > 1:
        raise MeasurementError(f"a delay slope of {slope * 1e9:.4g} ps/mm steers past endfire (sine {sine:.3f})")
    return float(np.degrees(np.arcsin(sine)))


def steering(delays, spacing=SPACING, frequency=FREQUENCY):
    """Beam angle of a linear array from a least-squares line of delay against position x_k = k spacing.

    Each residual from the line is also given as a phase error, the phase it makes at the frequency.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise MeasurementError(f"steering needs the delays of at least two elements, got {delays.size}")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("steering needs a finite delay at every element")
    if not spacing > 0 or not frequency > 0:
        raise MeasurementError("steering needs a positive spacing and frequency")

    position = spacing * np.arange(delays.size)
    slope, intercept = np.polyfit(position, delays, 1)
    residuals = delays - (intercept + slope * position)

    pairs = np.diff(delays) / spacing
    return Steering(
        angle_deg=slope_angle(slope),
        slope=float(slope),
        residuals=residuals,
        phase_deg=360 * frequency * residuals,
        pair_angles_deg=np.array([slope_angle(pair) for pair in pairs]),
    )
