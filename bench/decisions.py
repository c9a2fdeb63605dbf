import numpy as np

from tools.figures import emit
from tools.measure import decisions_against, read_strobes

MARGIN = 1e-3  # preamp output that the latch must follow, V
READ_BEFORE_EDGE = 5e-9  # d is read this long before the rising clk edge that follows the strobe


def report(record, table, supply, ts, first, last, suffix=""):
    """Count the decisions of clocks first to last - 1 taken against the preamp in one whole-circuit
    record, and keep their strobe table."""
    strobes, extra = read_strobes(record, supply, ts, ts / 2 - READ_BEFORE_EDGE, first, last)
    np.savetxt(table, strobes, fmt="%.6e", header="time_s int2_v preamp_v decision")
    count, largest = decisions_against(strobes, MARGIN)
    emit(f"strobes{suffix}", len(strobes))
    emit(f"extra_evaluations{suffix}", extra)
    emit(f"decisions_against_preamp{suffix}", count)
    emit(f"largest_against_mv{suffix}", largest, 1e3)
    return count, extra
