"""OTA noise of a switched-capacitor integrator as a sampled circuit, from a .noise spectrum."""
import numpy as np

BAND_HZ = (1e3, 200e3)       # in-band limits of the model's noise figures
FLOOR_HZ = (200e3, 20e6)     # flicker is gone and the closed loop has not yet rolled off
ROLLOFF_DB = 20              # the run must reach this far below the floor

# A sample of the virtual-ground noise taken at the end of the integration phase reaches the
# integrator input as [(Ci + Cs + Cp) v[n] - (Ci + Cp) v[n-1]] / Cs. In band the Ci and Cp terms
# cancel between successive samples, so the charge transfer passes it with unity gain.
TRANSFER_GAIN = 1.0


def _table(frequency, density):
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 10:
        raise ValueError("noise spectrum needs matching frequency and density columns of ten points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum has a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("noise spectrum is not ascending in frequency or has a negative density")
    return frequency, density


def _integral(frequency, density, low, high):
    """Integral of a density between two frequencies, log-linear between the points."""
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def sampled_noise(frequency, density):
    """Virtual-ground noise density (V^2/Hz) of the integration phase, split into its two parts.

    Returns the thermal variance of one sample, the white floor extended to DC and integrated
    over the whole bandwidth, and the flicker noise as the in-band excess over that floor. Both
    are referred to the integrator input.
    """
    frequency, density = _table(frequency, density)
    low, high = BAND_HZ
    if frequency[0] > low * 1.001 or frequency[-1] < FLOOR_HZ[1]:
        raise ValueError(f"noise spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz only")

    in_floor = (frequency >= FLOOR_HZ[0]) & (frequency <= FLOOR_HZ[1])
    corner = np.flatnonzero(in_floor)[np.argmin(density[in_floor])]
    floor = density[corner]
    if floor <= 0:
        raise ValueError("noise spectrum has no white floor")
    if density[-1] > floor * 10 ** (-ROLLOFF_DB / 10):
        raise ValueError(f"noise spectrum ends at {frequency[-1]:.4g} Hz before the closed loop rolls off")

    # white floor below the corner, the measured spectrum above it, and a first-order tail past the run
    tail = density[-1] * frequency[-1]
    thermal = floor * frequency[corner] + _integral(frequency, density, frequency[corner], frequency[-1]) + tail
    excess = np.maximum(density - floor, 0.0)
    flicker = _integral(frequency, np.maximum(excess, 1e-300), low, high)
    return TRANSFER_GAIN ** 2 * thermal, TRANSFER_GAIN ** 2 * flicker


def inband_v2(thermal_v2, flicker_v2, sample_rate):
    """In-band input noise of a stage: the thermal samples folded white into fs/2, and the flicker excess."""
    low, high = BAND_HZ
    return thermal_v2 * (high - low) / (sample_rate / 2) + flicker_v2
