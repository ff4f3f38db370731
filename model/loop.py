"""Knisto loop difference equations with the errors of each block."""
import math
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 64e6
BAND = 200e3
NOISE_FROM = 1e3            # lower edge of the .noise integration
SETTLE_WINDOW_NS = 7.6      # half period less the non-overlap gap; the decision comes out of it


@dataclass
class Stage:
    ratio: float = 0.5                   # Cs/Ci
    beta: float = 1.0                    # feedback factor in the integration phase
    gain_out_v: np.ndarray | None = None # OTA DC gain curve, none for an ideal OTA
    gain_db: np.ndarray | None = None
    limit_v: float = np.inf              # output clips here, the end of the measured gain curve
    step_out_v: np.ndarray | None = None # P2 step errors, rows sizes, columns read-out times
    step_times_ns: np.ndarray | None = None
    step_error: np.ndarray | None = None
    thermal_v2: float = 0.0              # OTA thermal noise, variance of one sample at the stage input
    flicker_v2: float = 0.0              # OTA flicker excess in band, 1 kHz to 200 kHz, at the stage input
    cs_f: float = np.inf                 # per side, for kT/C
    offset_v: float = 0.0                # OTA input-referred
    ripple_v: float = 0.0                # supply ripple at the stage input, amplitude
    leak: float = 0.0                    # share of the held output lost each transfer, beyond finite gain
    reference_scale: float = 1.0         # DAC charge per transfer against the input's
    transfer_error: tuple = (0.0, 0.0)   # charge error c2 x^2 + c3 x^3 at the stage input, from its transfer run


@dataclass
class Loop:
    int1: Stage = field(default_factory=Stage)
    int2: Stage = field(default_factory=Stage)
    feedforward: tuple = (1.0, 4.0, 4.0) # array units on X, I1 and I2
    comparator_offset_v: float = 0.0     # at the comparator input, U/9 for the 1:4:4 array
    comparator_hysteresis_v: float = 0.0 # pull toward the previous decision
    decision_input_mv: np.ndarray | None = None
    decision_ns: np.ndarray | None = None
    temperature_k: float = 300.15
    ripple_hz: float = 100e3
    sample_rate: float = SAMPLE_RATE


@dataclass
class Trace:
    y: np.ndarray
    i1: np.ndarray                       # held in P1 of each cycle, as the summing network sees it
    i2: np.ndarray
    u: np.ndarray                        # comparator input, volts
    settle_ns: np.ndarray


# OTA GAIN AND SETTLING

def interpolate(x, xp, fp):
    """np.interp of one point on lists, with numpy's arithmetic. The loop calls it a few times a
    sample, where numpy's call overhead was most of the model's time."""
    if x <= xp[0]:
        return fp[0]
    if x >= xp[-1]:
        return fp[-1]
    j = bisect_right(xp, x) - 1
    slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
    return slope * (x - xp[j]) + fp[j]


def open_loop_gain(stage, output):
    if stage.gain_db is None:
        return np.inf
    return 10 ** (np.interp(abs(output), stage.gain_out_v, stage.gain_db) / 20)


def static_error(stage, output):
    """Share of an ideal step lost to finite gain, 1/(beta A), at the output level reached."""
    return 1 / (stage.beta * open_loop_gain(stage, output))


def dynamic_error_table(stage):
    """Step errors beyond the static part, log magnitude, rows sizes and columns times."""
    sizes = np.asarray(stage.step_out_v, float)
    static = np.array([static_error(stage, size / 2) for size in sizes])
    dynamic = np.asarray(stage.step_error, float) - static[:, None]
    return np.log(np.maximum(dynamic, 1e-7))


class Transfer:
    """One stage's charge transfer with its gain curve and settling table held as lists."""

    def __init__(self, stage, table=None):
        self.stage = stage
        self.gain_out = None if stage.gain_db is None else [float(v) for v in stage.gain_out_v]
        self.gain_db = None if stage.gain_db is None else [float(v) for v in stage.gain_db]
        self.table = None
        if table is not None:
            self.sizes = [float(v) for v in stage.step_out_v]
            self.times = [float(v) for v in stage.step_times_ns]
            self.table = [[float(v) for v in column] for column in np.asarray(table, float).T]

    def gain(self, output):
        if self.gain_db is None:
            return np.inf
        return 10 ** (interpolate(abs(output), self.gain_out, self.gain_db) / 20)

    def settling_error(self, step, time_ns):
        """Incomplete settling of a step, linear in size and exponential in time between the measured points.

        A step given no time at all, or less than the table reaches back to, loses at most all of itself.
        """
        if self.table is None:
            return 0.0
        sizes, times = self.sizes, self.times
        size = min(max(abs(step), sizes[0]), sizes[-1])
        if size >= sizes[-1]:
            column = [errors[-1] for errors in self.table]
        elif size <= sizes[0]:
            column = [errors[0] for errors in self.table]
        else:
            j = bisect_right(sizes, size) - 1
            span, offset = sizes[j + 1] - sizes[j], size - sizes[j]
            column = [(errors[j + 1] - errors[j]) / span * offset + errors[j] for errors in self.table]
        # Outside the read-outs the error only falls with time. A ringing step whose error rises
        # between the read-outs would otherwise grow without bound past the last one.
        slope = min((column[-1] - column[0]) / (times[-1] - times[0]), 0.0)
        if time_ns <= times[0]:
            log_error = column[0] + slope * (time_ns - times[0])
        elif time_ns >= times[-1]:
            log_error = column[-1] + slope * (time_ns - times[-1])
        else:
            log_error = interpolate(time_ns, times, column)
        return min(math.exp(log_error), 1.0)

    def integrate(self, state, stage_input, time_ns):
        """One charge transfer: Vo' = Vo (1 - leak) (1 + 1/A)/(1 + 1/(beta A)) + k Vin (1 - e_settle)/(1 + 1/(beta A))."""
        stage = self.stage
        step = stage.ratio * stage_input
        gain = self.gain(state + step)
        loss = 1 + 1 / (stage.beta * gain)
        step = step * (1 - self.settling_error(step, time_ns))
        output = (state * (1 - stage.leak) * (1 + 1 / gain) + step) / loss
        return max(-stage.limit_v, min(stage.limit_v, float(output)))


def settling_error(stage, table, step, time_ns):
    return Transfer(stage, table).settling_error(step, time_ns)


def integrate(stage, table, state, stage_input, time_ns):
    return Transfer(stage, table).integrate(state, stage_input, time_ns)


# COMPARATOR

class Decision:
    """Decision time from the measured table, log-linear below its smallest input.

    A regenerative latch resolves in a time that grows with the log of 1/u, so the slope between
    the two smallest measured inputs carries on below them into the near ties.
    """

    def __init__(self, loop):
        self.table = loop.decision_ns is not None
        if self.table:
            self.inputs = [float(v) for v in np.log(loop.decision_input_mv)]
            self.times = [float(v) for v in np.asarray(loop.decision_ns, float)]

    def __call__(self, u):
        if not self.table:
            return 0.0
        inputs, times = self.inputs, self.times
        magnitude = math.log(max(abs(u) * 1e3, 1e-9))
        if magnitude >= inputs[0] or len(inputs) < 2:
            return interpolate(magnitude, inputs, times)
        slope = min((times[1] - times[0]) / (inputs[1] - inputs[0]), 0.0)
        return times[0] + slope * (magnitude - inputs[0])


def decision_time_ns(loop, u):
    return Decision(loop)(u)


def decide(loop, u, previous):
    """Comparator decision. A tie goes by the sign of the offset, never by sign(0)."""
    level = u + loop.comparator_offset_v + loop.comparator_hysteresis_v * previous
    if level == 0:
        if loop.comparator_offset_v == 0:
            raise ValueError("comparator tie with no offset to decide it")
        return 1.0 if loop.comparator_offset_v > 0 else -1.0
    return 1.0 if level > 0 else -1.0


# NOISE

def sample_noise_v(loop, stage):
    """Per-sample noise at a stage input: kT/C of both sides in both phases, the OTA's sampled
    thermal noise, and its in-band flicker excess spread white over fs/2."""
    ktc = 4 * BOLTZMANN * loop.temperature_k / stage.cs_f
    flicker = stage.flicker_v2 * (loop.sample_rate / 2) / (BAND - NOISE_FROM)
    return np.sqrt(ktc + stage.thermal_v2 + flicker)


# LOOP

def run(loop, x, seed, bits=None, noise=True, start=(0.0, 0.0)):
    """The loop over the input x from the integrator states start. bits, where given, replace the
    comparator's decisions, and noise=False leaves out kT/C and the OTA noise, as a transistor
    transient does."""
    x = np.asarray(x, float)
    count = len(x)
    if bits is not None and len(bits) < count:
        raise ValueError(f"{len(bits)} bits for {count} samples")
    rng = np.random.default_rng(seed)
    time = np.arange(count) / loop.sample_rate
    ripple = np.sin(2 * np.pi * loop.ripple_hz * time)
    scale = 1.0 if noise else 0.0
    noise1 = scale * sample_noise_v(loop, loop.int1) * rng.standard_normal(count)
    noise2 = scale * sample_noise_v(loop, loop.int2) * rng.standard_normal(count)
    input1 = x + noise1 + loop.int1.offset_v + loop.int1.ripple_v * ripple
    square, cube = loop.int1.transfer_error
    input1 = input1 + square * x ** 2 + cube * x ** 3
    extra2 = noise2 + loop.int2.offset_v + loop.int2.ripple_v * ripple
    table1 = None if loop.int1.step_error is None else dynamic_error_table(loop.int1)
    table2 = None if loop.int2.step_error is None else dynamic_error_table(loop.int2)
    transfer1, transfer2 = Transfer(loop.int1, table1), Transfer(loop.int2, table2)
    decision_time = Decision(loop)
    weight_x, weight_1, weight_2 = loop.feedforward
    total_weight = sum(loop.feedforward)
    reference1 = loop.int1.reference_scale
    offset = loop.comparator_offset_v

    # Plain lists in the loop, since numpy's per-element access is slow.
    x_list, input1_list, extra2_list = x.tolist(), input1.tolist(), extra2.tolist()
    bit_list = None if bits is None else [float(bit) for bit in bits[:count]]
    y, i1, i2, u, settle = ([0.0] * count for _ in range(5))
    state1, state2 = (float(value) for value in start)
    previous = 1.0
    for n in range(count):
        i1[n], i2[n] = state1, state2

        # P1: sample, sum and decide
        u[n] = (weight_x * x_list[n] + weight_1 * state1 + weight_2 * state2) / total_weight
        decision = decide(loop, u[n], previous)
        y[n] = decision if bit_list is None else bit_list[n]
        previous = y[n]
        settle[n] = SETTLE_WINDOW_NS - decision_time(u[n] + offset)

        # P2: both integrators transfer, INT1 after the decision
        state1_next = transfer1.integrate(state1, input1_list[n] - reference1 * y[n], settle[n])
        state2 = transfer2.integrate(state2, state1 + extra2_list[n], SETTLE_WINDOW_NS)
        state1 = state1_next
    return Trace(y=np.array(y), i1=np.array(i1), i2=np.array(i2), u=np.array(u), settle_ns=np.array(settle))
