"""Loops of the model from the block figures of one corner."""
import math

import numpy as np

from model import noise
from model.loop import SAMPLE_RATE, Loop, Stage

STAGES = ("int1", "int2")
STAGE_KEYS = ("gain_out_v", "gain_db", "loop_gain_db", "step_out_v", "step_times_ns", "step_error",
              "noise_thermal_v2", "noise_flicker_v2", "offset_v", "cs_f", "ci_f", "ratio")
LOOP_KEYS = ("ff_weights", "comparator_offset_v", "comparator_hysteresis_v",
             "comparator_decision_input_mv", "comparator_decision_ns", "comparator_extracted", "seeds")


def require(figures, key):
    if key not in figures:
        raise ValueError(f"block figures lack {key}")
    value = np.asarray(figures[key], float)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"block figure {key} is empty or not finite: {figures[key]!r}")
    return value


def sample_count(figures):
    counts = {len(require(figures, key)) for key in
              ("int1_offset_v", "int2_offset_v", "int1_ratio", "int2_ratio", "ff_weights", "comparator_offset_v")}
    if len(counts) != 1:
        raise ValueError(f"mismatch figures disagree on the number of samples: {sorted(counts)}")
    return counts.pop()


def amplifier(figures, name):
    """Gain curve, feedback factor and step errors of one integrator's OTA."""
    get = lambda key: require(figures, f"{name}_{key}")
    gain_out, gain_db = get("gain_out_v"), get("gain_db")
    if gain_out.shape != gain_db.shape or np.any(np.diff(gain_out) <= 0):
        raise ValueError(f"{name} gain curve is not an ascending table")
    if gain_out[0] > -0.9 or gain_out[-1] < 0.9:
        raise ValueError(f"{name} gain curve covers {gain_out[0]:.2f} to {gain_out[-1]:.2f} V, less than 0.9 V a side")
    step_error = get("step_error")
    sizes, times = get("step_out_v"), get("step_times_ns")
    if step_error.shape != (len(sizes), len(times)):
        raise ValueError(f"{name} step errors are {step_error.shape}, not sizes x times")

    # Gain is symmetric in the model, so each level takes the lower of its two sides.
    levels = np.linspace(0, min(-gain_out[0], gain_out[-1]), 41)
    gain_sym = np.minimum(np.interp(levels, gain_out, gain_db), np.interp(-levels, gain_out, gain_db))
    beta = 10 ** ((float(get("loop_gain_db")) - gain_sym[0]) / 20)
    if not 0.2 < beta < 1.0:
        raise ValueError(f"{name} feedback factor {beta:.3f} from loop gain and DC gain is not plausible")
    return {"beta": beta, "gain_out_v": levels, "gain_db": gain_sym, "limit_v": float(levels[-1]),
            "step_out_v": sizes, "step_times_ns": times, "step_error": step_error}


def ktc_capacitance(figures, name):
    """Capacitance whose kT/C is the stage's sampled noise at its input: Cs^2 / (Cs + Ct), since
    the top plate's own capacitor Ct adds its charge noise to the transfer. The second stage's
    parents have no top-plate capacitor."""
    sampling = float(require(figures, f"{name}_cs_f"))
    top = float(require(figures, f"{name}_ct_f")) if name in STAGES else 0.0
    return sampling ** 2 / (sampling + top)


def stage(figures, name, sample):
    """One integrator. sample None is the circuit without mismatch."""
    get = lambda key: require(figures, f"{name}_{key}")
    nominal_ratio = float(get("cs_f")) / float(get("ci_f"))
    return Stage(
        ratio=nominal_ratio if sample is None else float(get("ratio")[sample]),
        thermal_v2=float(get("noise_thermal_v2")),
        flicker_v2=float(get("noise_flicker_v2")),
        cs_f=ktc_capacitance(figures, name),
        offset_v=0.0 if sample is None else float(get("offset_v")[sample]),
        **amplifier(figures, name),
    )


def quiet_stage(figures, name):
    """One integrator without mismatch or noise, for comparison with a silent transient."""
    return Stage(ratio=float(require(figures, f"{name}_cs_f")) / float(require(figures, f"{name}_ci_f")),
                 **amplifier(figures, name))


def transfer_error(figures):
    """INT1's input-referred charge error c2 x^2 + c3 x^3 from its transfer run, as (c2, c3)."""
    terms = require(figures, "int1_transfer_error")
    if terms.shape != (2,):
        raise ValueError(f"int1_transfer_error holds {terms.size} terms, not c2 and c3")
    return tuple(float(value) for value in terms)


def loop(figures, temperature_c, sample=None, comparator_offset_v=None, transfer=True):
    """The model at one corner: sample None has no mismatch, an index takes that mismatch sample.

    transfer=False leaves out INT1's input-dependent charge error, for figures without its run."""
    if require(figures, "comparator_extracted") != 1:
        raise ValueError("the comparator figures do not come from its extracted netlist")
    weights = require(figures, "ff_weights")
    decision_input = require(figures, "comparator_decision_input_mv")
    decision = require(figures, "comparator_decision_ns")
    if decision_input.shape != decision.shape or np.any(np.diff(decision_input) <= 0):
        raise ValueError("comparator decision table is not ascending in input")
    if sample is None:
        feedforward = (1.0, 4.0, 4.0)
        offset = comparator_offset_v
    else:
        feedforward = tuple(float(value) for value in weights[sample])
        offset = float(require(figures, "comparator_offset_v")[sample])
    if offset is None:
        raise ValueError("the nominal loop needs a comparator offset to break ties")
    int1 = stage(figures, "int1", sample)
    if transfer:
        int1.transfer_error = transfer_error(figures)
    return Loop(
        int1=int1,
        int2=stage(figures, "int2", sample),
        feedforward=feedforward,
        comparator_offset_v=offset,
        comparator_hysteresis_v=float(require(figures, "comparator_hysteresis_v")),
        decision_input_mv=decision_input,
        decision_ns=decision,
        temperature_k=temperature_c + 273.15,
    )


def noise_dbfs(noise_v2):
    """In-band noise power against 0 dBFS, a 1.0 V peak sine."""
    return 10 * math.log10(noise_v2 / 0.5)


def ota_noise_dbfs(figures, stage, sample_rate=SAMPLE_RATE):
    """A stage's OTA noise in band at its input, thermal samples folded into fs/2 with the flicker excess."""
    thermal = float(require(figures, f"{stage}_noise_thermal_v2"))
    flicker = float(require(figures, f"{stage}_noise_flicker_v2"))
    return noise_dbfs(noise.inband_v2(thermal, flicker, sample_rate))
