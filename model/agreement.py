"""Agreement of the free-running model with a transistor run on the RMS of an integrator."""
import numpy as np


def rms(values, settle):
    used = np.asarray(values, float)[settle:]
    if used.size == 0 or not np.all(np.isfinite(used)):
        raise ValueError("no finite values after the settling cycles")
    return float(np.sqrt(np.mean(used ** 2)))


def error_pct(model_rms, measured_rms):
    if not measured_rms > 0:
        raise ValueError(f"measured RMS {measured_rms} is not positive")
    return 100 * abs(model_rms - measured_rms) / measured_rms


def bits_equal_pct(model_bits, measured_bits, settle):
    model_bits = np.asarray(model_bits, float)[settle:]
    measured_bits = np.asarray(measured_bits, float)[settle:]
    if model_bits.shape != measured_bits.shape or model_bits.size == 0:
        raise ValueError(f"{model_bits.size} model bits against {measured_bits.size} measured bits")
    return 100 * float(np.mean(model_bits == measured_bits))
