"""The 2-2 cascade with the errors of each block: the GSM loop twice, the second fed the first's held I2.

    X2[n]   = I2[n]                              sampled in P1, while INT2 holds
    I3[n+1] = I3[n] + 0.25 (X2[n] - Y2[n])
    I4[n+1] = I4[n] + 0.5 I3[n]
    Y2[n]   = sign(X2[n] + 8 I3[n] + 8 I4[n])
    Y[n]    = Y1[n-2] + 4 (Y2[n] - 2 Y2[n-1] + Y2[n-2])
"""
from dataclasses import dataclass

import numpy as np

from model import loop as loops
from model import parameters, spectrum
from model.loop import Loop, Stage

SAMPLE_RATE = 64e6
BAND = 2e6
DIGITAL_GAIN = 4                    # 1/(g1 g2), the weight of the second difference
DELAY = 2                           # samples of Y1 before the word
FEEDFORWARD2 = (1.0, 8.0, 8.0)
TIE_OFFSET_V = 1e-6
GSM_FLICKER_BAND = (loops.NOISE_FROM, loops.BAND)
CYCLE_KEYS = ("int3_cycle_gain", "int3_cycle_ref_gain", "int3_cycle_leak", "int4_cycle_gain", "int4_cycle_leak")


@dataclass
class Cascade:
    first: Loop
    second: Loop


@dataclass
class CascadeTrace:
    y: np.ndarray                   # cascaded word, aligned with the input
    first: loops.Trace
    second: loops.Trace
    x: np.ndarray


# CANCELLATION

def word(y1, y2):
    """Y[n] = Y1[n-2] + 4 (Y2[n] - 2 Y2[n-1] + Y2[n-2]) for n from 2, so word k belongs to input k."""
    y1, y2 = np.asarray(y1, float), np.asarray(y2, float)
    if y1.shape != y2.shape or y1.ndim != 1 or y1.size <= DELAY:
        raise ValueError("both bitstreams must be 1-D records of one length, longer than the delay")
    return y1[:-DELAY] + DIGITAL_GAIN * (y2[2:] - 2 * y2[1:-1] + y2[:-2])


def run(cascade, x, seed, noise=True):
    """Both stages over x and the word of each input sample; the record runs DELAY samples past x."""
    x = np.asarray(x, float)
    extended = np.concatenate((x, x[:DELAY]))
    first = loops.run(cascade.first, extended, seed, noise=noise)
    second = loops.run(cascade.second, first.i2, seed + 1, noise=noise)
    return CascadeTrace(y=word(first.y, second.y), first=first, second=second, x=x)


# IDEAL CASCADE

def ideal(int3_gain=0.25, int4_gain=0.5, array=FEEDFORWARD2):
    first = Loop(int1=Stage(ratio=0.5), int2=Stage(ratio=0.5), comparator_offset_v=TIE_OFFSET_V)
    second = Loop(int1=Stage(ratio=int3_gain), int2=Stage(ratio=int4_gain), feedforward=tuple(array),
                  comparator_offset_v=TIE_OFFSET_V)
    return Cascade(first, second)


# FROM THE BLOCK FIGURES

def samples(figures):
    count = parameters.sample_count(figures)
    for key in ("int3_offset_v", "int4_offset_v", "int3_ratio", "int4_ratio"):
        if len(parameters.require(figures, key)) != count:
            raise ValueError(f"{key} does not hold one value for each of {count} samples")
    weights = parameters.require(figures, "ff2_weights")
    if weights.shape != (count, 3):
        raise ValueError(f"ff2_weights are {weights.shape}, not {count} samples of three plates")
    return count


def cycle_figures(figures):
    """The second stage's measured charge transfer per cycle, or None before those decks exist.

        I3[n+1] = (1 - int3_cycle_leak) I3[n] + int3_cycle_gain X2[n] - int3_cycle_ref_gain Y2[n]
        I4[n+1] = (1 - int4_cycle_leak) I4[n] + int4_cycle_gain I3[n]
    """
    present = [key for key in CYCLE_KEYS if key in figures]
    if not present:
        return None
    if len(present) != len(CYCLE_KEYS):
        raise ValueError(f"block figures hold {', '.join(present)} without the rest of {', '.join(CYCLE_KEYS)}")
    cycle = {key: float(parameters.require(figures, key)) for key in CYCLE_KEYS}
    for key, value in cycle.items():
        low, high = (0.05, 1.5) if "gain" in key else (-0.1, 0.2)
        if not low < value < high:
            raise ValueError(f"{key} reads {value}, outside {low} to {high}")
    return cycle


def wideband_flicker(flicker_v2):
    """flicker_v2 is the excess in 2 MHz; loop.py spreads the excess of 1 kHz to 200 kHz over fs/2."""
    low, high = GSM_FLICKER_BAND
    return flicker_v2 * (high - low) / (BAND - low)


def measured_transfer(stage, gain, leak, reference_gain=None):
    """Sets a stage so that a small transfer reads Vo' = (1 - leak) Vo + gain Vin.

    The measured gain and leak already hold the OTA's finite gain near zero output, which
    integrate() applies again, so both are divided out here.
    """
    open_loop = loops.open_loop_gain(stage, 0.0)
    loss = 1 + 1 / (stage.beta * open_loop)
    stage.ratio = gain * loss
    stage.leak = 1 - (1 - leak) * loss / (1 + 1 / open_loop)
    if reference_gain is not None:
        stage.reference_scale = reference_gain / gain
    return stage


def second_stage_integrator(figures, name, sample, cycle):
    stage = parameters.stage(figures, name, sample)
    stage.flicker_v2 = wideband_flicker(float(parameters.require(figures, f"{name}_noise_flicker_2mhz_v2")))
    if cycle is None:
        return stage

    # The clocked runs hold the whole transfer in the real settling window: the capacitor ratio,
    # the OTA's gain and its settling, linear to their fit's residual. The step table is left out,
    # because it would count the settling again, and at corners INT3's step fixture adds its own
    # capacitor ratio error (about 0.8 % at ff_cold) to the table's settled values.
    stage.step_error = None

    # The cycle figures are nominal, so each sample scales them by its own Cs/Ci.
    scale = stage.ratio / float(parameters.require(figures, f"{name}_ratio_nominal"))
    reference = cycle["int3_cycle_ref_gain"] * scale if name == "int3" else None
    return measured_transfer(stage, cycle[f"{name}_cycle_gain"] * scale, cycle[f"{name}_cycle_leak"], reference)


def cascade(figures, temperature_c, sample):
    """Both stages with the mismatch of one sample.

    The second comparator takes the next seed's offset, so the two comparators of a sample are
    not one draw.
    """
    count = samples(figures)

    # The cascade's block runs leave out INT1's transfer run, whose third harmonic of a tone near
    # 1 MHz falls outside the 2 MHz band.
    first = parameters.loop(figures, temperature_c, sample, transfer=False)
    for name, stage in (("int1", first.int1), ("int2", first.int2)):
        stage.flicker_v2 = wideband_flicker(float(parameters.require(figures, f"{name}_noise_flicker_2mhz_v2")))

    cycle = cycle_figures(figures)
    offsets = parameters.require(figures, "comparator_offset_v")
    second = Loop(
        int1=second_stage_integrator(figures, "int3", sample, cycle),
        int2=second_stage_integrator(figures, "int4", sample, cycle),
        feedforward=tuple(float(value) for value in parameters.require(figures, "ff2_weights")[sample]),
        comparator_offset_v=float(offsets[(sample + 1) % count]),
        comparator_hysteresis_v=first.comparator_hysteresis_v,
        decision_input_mv=first.decision_input_mv,
        decision_ns=first.decision_ns,
        temperature_k=first.temperature_k,
    )
    return Cascade(first, second)


# NOISE BY SOURCE

def band_power(transfer, variance, sample_rate=SAMPLE_RATE, band=BAND, points=2001):
    """In-band power of white samples of a variance through a transfer of z^-1."""
    frequency = np.linspace(0, band, points)
    z_inverse = np.exp(-2j * np.pi * frequency / sample_rate)
    gain = np.abs(transfer(z_inverse)) ** 2
    return variance * np.trapezoid(gain, frequency) / (sample_rate / 2)


# Input-referred transfers of noise at each integrator input, with D = 1 - z^-1, from
# 1 + 4A + 4AB = 1/D^2 in the first stage and 1 + 8A + 8AB = 1/D^2 in the second; the second
# stage's noise reaches the word through 4 D^2.
TRANSFERS = {
    "int1": lambda z: 1 - (1 - z) ** 2,
    "int2": lambda z: 2 * z * (1 - z),
    "int3": lambda z: DIGITAL_GAIN * (1 - z) ** 2 * (1 - (1 - z) ** 2),
    "int4": lambda z: DIGITAL_GAIN * (1 - z) ** 2 * 4 * z * (1 - z),
}


def ktc_v2(loop, stage):
    return 4 * loops.BOLTZMANN * loop.temperature_k / stage.cs_f


def ota_v2(loop, stage):
    return stage.thermal_v2 + stage.flicker_v2 * (loop.sample_rate / 2) / (loops.BAND - loops.NOISE_FROM)


def source_noise_dbfs(model):
    """In-band noise of the first stage's kT/C and OTAs and of the whole second stage, from the
    model's own per-sample variances through their transfers."""
    first, second = model.first, model.second
    ktc = sum(band_power(TRANSFERS[name], ktc_v2(first, stage))
              for name, stage in (("int1", first.int1), ("int2", first.int2)))
    ota = sum(band_power(TRANSFERS[name], ota_v2(first, stage))
              for name, stage in (("int1", first.int1), ("int2", first.int2)))
    stage2 = sum(band_power(TRANSFERS[name], ktc_v2(second, stage) + ota_v2(second, stage))
                 for name, stage in (("int3", second.int1), ("int4", second.int2)))
    return {name: parameters.noise_dbfs(power) for name, power in
            (("noise_ktc1_dbfs", ktc), ("noise_ota1_dbfs", ota), ("noise_stage2_dbfs", stage2))}


def ota_inband_dbfs(figures, name, sample_rate=SAMPLE_RATE, band=BAND):
    """An OTA's noise at its integrator input in 2 MHz: thermal samples folded into fs/2, and the flicker excess."""
    thermal = float(parameters.require(figures, f"{name}_noise_thermal_v2"))
    flicker = float(parameters.require(figures, f"{name}_noise_flicker_2mhz_v2"))
    return parameters.noise_dbfs(thermal * (band - loops.NOISE_FROM) / (sample_rate / 2) + flicker)


def split_dbfs(trace, frequency, sample_rate=SAMPLE_RATE, band=BAND):
    """Quantization and leakage of a silent run.

    Y - X[n-2] = (Y1[n-2] + 4 D^2 X2[n] - X[n-2]) + 4 D^2 (Y2[n] - X2[n]). The first part is the
    first stage's error that the second does not cancel, the second the second stage's shaped
    error with its own loop's errors in it.
    """
    x2, y2 = trace.first.i2, trace.second.y
    difference = lambda values: DIGITAL_GAIN * (values[2:] - 2 * values[1:-1] + values[:-2])
    leakage = trace.first.y[:-DELAY] + difference(x2) - trace.x
    quantization = difference(y2 - x2)
    return {
        "noise_quantization_dbfs": spectrum.inband_noise_dbfs(quantization, sample_rate, band, frequency),
        "noise_leakage_dbfs": spectrum.inband_noise_dbfs(leakage, sample_rate, band, frequency),
    }


# FIGURES

# Every figure is the mean over these tones, each on its own odd bin near its frequency and with
# its own seed (the second stage takes the seed after it). With one tone the ideal cascade's SNDR
# at -6 dBFS reads anywhere from 59.6 to 60.7 dB, a spread wider than the row's margin once was.
TONES = ((0.85e6, 7), (1.0e6, 9), (1.15e6, 11))


def sine(dbfs, frequency, length, sample_rate=SAMPLE_RATE):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * frequency * np.arange(length) / sample_rate)


def tone_frequencies(tones, length):
    """Coherent frequency and seed of each tone; two tones on one bin or one seed would not average."""
    tones = list(tones)
    if not tones:
        raise ValueError("no tones to average over")
    placed = [(spectrum.coherent_frequency(near, SAMPLE_RATE, length), int(seed)) for near, seed in tones]
    frequencies = [frequency for frequency, _ in placed]
    seeds = [seed for _, seed in placed]
    if len(set(frequencies)) != len(placed) or len(set(seeds) | {seed + 1 for seed in seeds}) != 2 * len(placed):
        raise ValueError(f"tones {tones} share a bin or a seed in {length} samples")
    return placed


def power_mean_db(values_db):
    """Mean of figures in dB taken as powers, 10 log10(mean(10^(v/10)))."""
    if isinstance(values_db, (str, bytes)) or not hasattr(values_db, "__iter__"):
        raise ValueError(f"{values_db!r} is not a list of figures")
    values = [spectrum.finite_number(value) for value in values_db]
    if not values:
        raise ValueError("no figures to average")
    return 10 * np.log10(np.mean(10 ** (np.array(values) / 10)))


def sndr_mean_db(values_db):
    """SNDR averaged as its noise-to-signal ratio in power: for tones of one level, the SNDR of the mean noise."""
    if isinstance(values_db, (str, bytes)) or not hasattr(values_db, "__iter__"):
        raise ValueError(f"{values_db!r} is not a list of figures")
    return -power_mean_db([-spectrum.finite_number(value) for value in values_db])


def tone_mean(per_tone):
    """The mean over tones of each figure: SNDR by sndr_mean_db, noise in dBFS by power_mean_db."""
    if not per_tone:
        raise ValueError("no tones to average over")
    keys = set(per_tone[0])
    if any(set(figures) != keys for figures in per_tone):
        raise ValueError("the tones do not hold the same figures")
    mean = {}
    for key in sorted(keys):
        values = [figures[key] for figures in per_tone]
        if key.startswith("sndr") or key.endswith("sndr_db"):
            mean[key] = sndr_mean_db(values)
        elif key.endswith("_dbfs"):
            mean[key] = power_mean_db(values)
        else:
            raise ValueError(f"no mean defined for {key}")
    return mean


def sndr_sweep(model, length, levels_dbfs, tones=TONES):
    """SNDR of the cascade at each input level, the mean over the tones."""
    placed = tone_frequencies(tones, length)
    sndr = {}
    for level in sorted(set(levels_dbfs)):
        values = []
        for frequency, seed in placed:
            trace = run(model, sine(level, frequency, length), seed)
            values.append(spectrum.sndr_db(trace.y, SAMPLE_RATE, BAND, frequency))
        sndr[level] = sndr_mean_db(values)
    return sndr


def peak_figures(sndr, amplitudes_dbfs):
    peak = max(amplitudes_dbfs, key=lambda level: sndr[level])
    return {"peak_sndr_db": sndr[peak], "peak_dbfs": peak}


def tone_figures(model, length, frequency, seed, small_dbfs, sndr_dbfs):
    """Noise of a small input, its split with the sources off, and the SNDR at sndr_dbfs, for one tone."""
    small = sine(small_dbfs, frequency, length)
    result = {"noise_dbfs": spectrum.inband_noise_dbfs(run(model, small, seed).y, SAMPLE_RATE, BAND, frequency)}
    result.update(split_dbfs(run(model, small, seed, noise=False), frequency))
    large = run(model, sine(sndr_dbfs, frequency, length), seed)
    result["sndr_db"] = spectrum.sndr_db(large.y, SAMPLE_RATE, BAND, frequency)
    return result


def sample_figures(model, length, amplitudes_dbfs, tones=TONES, small_dbfs=-60.0, sndr_dbfs=-6.0):
    """Figures of one cascade, each the mean over the tones: the noise of a small input, the SNDR
    at sndr_dbfs and the noise by source, and with amplitudes the peak of the mean SNDR sweep."""
    placed = tone_frequencies(tones, length)
    result = tone_mean([tone_figures(model, length, frequency, seed, small_dbfs, sndr_dbfs)
                        for frequency, seed in placed])
    result.update(source_noise_dbfs(model))
    if amplitudes_dbfs:
        sweep = sndr_sweep(model, length, set(amplitudes_dbfs) - {sndr_dbfs}, tones)
        sweep[sndr_dbfs] = result["sndr_db"]
        result.update(peak_figures(sweep, amplitudes_dbfs))
    return result


SENSES = {"noise_dbfs": "max", "sndr_db": "min", "peak_sndr_db": "min", "noise_quantization_dbfs": "max",
          "noise_leakage_dbfs": "max", "noise_ktc1_dbfs": "max", "noise_ota1_dbfs": "max",
          "noise_stage2_dbfs": "max"}


def worst(per_sample):
    """The worst of each figure over the samples: the most noise, the least SNDR."""
    if not per_sample:
        raise ValueError("no samples")
    return {key: spectrum.worst([figures[key] for figures in per_sample], sense) for key, sense in SENSES.items()}
