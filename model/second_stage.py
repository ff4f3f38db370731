"""Second stage of the cascade in the model, against the third integrator of a transistor run."""
import numpy as np

from model import agreement, cascade_model, parameters
from model.loop import Loop, run

FEEDFORWARD = (1.0, 8.0, 8.0)   # second summing array, units on X2, I3 and I4
TIE_OFFSET_V = 1e-6             # decides an exact tie, far below any held input of a transistor run
START_CYCLE = 40                # the model starts at cycle 41 from the mode change


def model_loop(figures, offset_v=TIE_OFFSET_V):
    """INT3 and INT4 from their block figures, without noise or mismatch.

    Each integrator transfers the charge per cycle of its clocked block run, read at the end of
    P1 as the summing array and the next stage see it, on its OTA's gain curve.
    """
    cycle = cascade_model.cycle_figures(figures)
    if cycle is None:
        raise ValueError("block figures lack the clocked runs' per-cycle gains of INT3 and INT4")
    int3 = cascade_model.measured_transfer(parameters.quiet_stage(figures, "int3"), cycle["int3_cycle_gain"],
                                           cycle["int3_cycle_leak"], cycle["int3_cycle_ref_gain"])
    int4 = cascade_model.measured_transfer(parameters.quiet_stage(figures, "int4"), cycle["int4_cycle_gain"],
                                           cycle["int4_cycle_leak"])
    return Loop(int1=int3, int2=int4, feedforward=FEEDFORWARD, comparator_offset_v=offset_v)


def read_cycles(cycles):
    """X2, held I3 and I4 at the end of P1, and Y2 of each cycle from the mode change."""
    columns = {}
    for name in ("x2", "i3", "i4", "y2"):
        if name not in cycles:
            raise ValueError(f"the cycle record has no {name}")
        columns[name] = np.asarray(cycles[name], float)
    count = {values.size for values in columns.values()}
    if len(count) != 1 or count.pop() <= START_CYCLE + 10:
        raise ValueError("the cycle record's columns differ in length or are too short")
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError("the cycle record has a value that is not a number")
    if not np.all(np.abs(columns["y2"]) == 1):
        raise ValueError("Y2 holds values other than +1 and -1")
    return columns


def figures(cycles, block_figures, offset_v=TIE_OFFSET_V):
    """RMS agreement of the model's I3 with the transistors' over the cycles after START_CYCLE.

    The model starts from the held I3 and I4 of the first of those cycles, takes the run's X2 and
    decides its own bits. The model run from the mode change, with the same start-up, is printed
    beside it.
    """
    record = read_cycles(cycles)
    loop = model_loop(block_figures, offset_v)
    x2, i3, i4, y2 = record["x2"], record["i3"], record["i4"], record["y2"]
    first = START_CYCLE
    trace = run(loop, x2[first:], seed=0, noise=False, start=(i3[first], i4[first]))
    measured = agreement.rms(i3[first:], 0)
    modelled = agreement.rms(trace.i1, 0)
    free = run(loop, x2, seed=0, noise=False, start=(i3[0], i4[0]))
    free_rms = agreement.rms(free.i1, first)
    return {
        "int3_rms_error_pct": agreement.error_pct(modelled, measured),
        "int3_rms_free_error_pct": agreement.error_pct(free_rms, measured),
        "int3_bits_equal_pct": agreement.bits_equal_pct(trace.y, y2[first:], 0),
        "int3_rms_transistor_v": measured,
        "int3_rms_model_v": modelled,
        "int3_rms_free_v": free_rms,
        "int4_rms_transistor_v": agreement.rms(i4[first:], 0),
        "int4_rms_model_v": agreement.rms(trace.i2, 0),
    }
