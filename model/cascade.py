"""Ideal 2-2 cascade: both stages' difference equations and the cancellation word."""
import numpy as np

TIE_OFFSET = 1e-6           # comparator offset that decides an exact tie
STARTUP = 40                # EN2 samples before the cascaded word
HISTORY = 2                 # samples after reset before the GSM word


def decide(u, offset=TIE_OFFSET):
    """A tie goes by the sign of the offset, never by sign(0)."""
    level = u + offset
    if level == 0:
        if offset == 0:
            raise ValueError("comparator tie with no offset to decide it")
        return 1.0 if offset > 0 else -1.0
    return 1.0 if level > 0 else -1.0


def _bits(values, name, count=None):
    array = np.asarray(values)
    if array.ndim != 1 or (count is not None and array.size != count):
        raise ValueError(f"{name} must be a 1-D record of {count if count is not None else 'any'} samples")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(bool)


# STAGES

def first_stage(x, offset=TIE_OFFSET):
    """Y1, I1 and I2 of each cycle from the input in units of the reference."""
    x = np.asarray(x, float)
    if x.ndim != 1 or not np.all(np.isfinite(x)) or np.any(np.abs(x) > 1):
        raise ValueError("the input must be a finite 1-D record within the reference")
    y1, i1, i2 = np.empty_like(x), np.empty_like(x), np.empty_like(x)
    state1 = state2 = 0.0
    for n, sample in enumerate(x):
        i1[n], i2[n] = state1, state2
        y1[n] = decide(sample + 4 * state1 + 4 * state2, offset)
        state1, state2 = state1 + 0.5 * (sample - y1[n]), state2 + 0.5 * state1
    return y1, i1, i2


def second_stage(x2, enable, offset=TIE_OFFSET, frozen=-1.0):
    """Y2 of each cycle, I3 and I4; a cycle with EN2 low repeats the last Y2 and holds the states."""
    x2 = np.asarray(x2, float)
    enable = _bits(enable, "EN2", x2.size)
    if frozen not in (-1.0, 1.0):
        raise ValueError("the frozen bit must be +1 or -1")
    y2, i3, i4 = np.empty_like(x2), np.empty_like(x2), np.empty_like(x2)
    state3 = state4 = 0.0
    last = frozen
    for n, sample in enumerate(x2):
        i3[n], i4[n] = state3, state4
        if enable[n]:
            last = decide(sample + 8 * state3 + 8 * state4, offset)
            state3, state4 = state3 + 0.25 * (sample - last), state4 + 0.5 * state3
        y2[n] = last
    return y2, i3, i4


def bitstreams(x, enable, offset=TIE_OFFSET):
    """DOUT, DOUT2 and EN2 as the logic samples them at each rising edge.

    EN2 sampled at edge r runs the second stage's cycle r, and both stages'
    bits of cycle r are sampled at edge r + 1.
    """
    enable = _bits(enable, "EN2", len(x))
    y1, _, i2 = first_stage(x, offset)
    y2, _, _ = second_stage(i2, enable, offset)
    dout = np.concatenate(([False], y1[:-1] > 0))
    dout2 = np.concatenate(([False], y2[:-1] > 0))
    return dout, dout2, enable


# CANCELLATION

def words(dout, dout2, enable, reset):
    """Word, VALID and the cascaded flag for the samples of each edge r.

        Y[r] = Y1[r-2] + 4 (Y2[r] - 2 Y2[r-1] + Y2[r-2])   after 40 high EN2 samples, else Y1[r-2]

    A word is valid once the samples r-2 to r all came after reset, and
    cascaded once EN2 was high at the 40 edges r-1 to r-40 with no reset
    from r-40 on. An invalid word reads 0.
    """
    reset = _bits(reset, "reset", len(dout))
    d1 = _bits(dout, "DOUT", reset.size)
    d2 = _bits(dout2, "DOUT2", reset.size)
    enable = _bits(enable, "EN2", reset.size)
    y1 = np.where(d1, 1, -1)
    y2 = np.where(d2, 1, -1)

    word = np.zeros(reset.size, int)
    valid = np.zeros(reset.size, bool)
    cascaded = np.zeros(reset.size, bool)
    for r in range(reset.size):
        if r < HISTORY or reset[r - HISTORY:r + 1].any():
            continue
        valid[r] = True
        span = slice(r - STARTUP, r)
        cascaded[r] = r >= STARTUP and enable[span].all() and not reset[r - STARTUP:r + 1].any()
        word[r] = y1[r - 2]
        if cascaded[r]:
            word[r] += 4 * (y2[r] - 2 * y2[r - 1] + y2[r - 2])
    return word, valid, cascaded


def outputs(word, valid, reset, latency=1):
    """YOUT and VALID after each edge: the word of `latency` edges before, 0 while in reset."""
    reset = _bits(reset, "reset", len(word))
    if latency < 0:
        raise ValueError("latency must not be negative")
    yout = np.zeros(reset.size, int)
    flag = np.zeros(reset.size, bool)
    yout[latency:] = np.where(valid, word, 0)[:reset.size - latency]
    flag[latency:] = np.asarray(valid, bool)[:reset.size - latency]
    yout[reset], flag[reset] = 0, False
    return yout, flag
