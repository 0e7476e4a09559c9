# ---------------------------------------------------------------------------
# refsource.py         250 MHz reference source of the benches
# ---------------------------------------------------------------------------

import math

F_REF     = 250e6
T_REF     = 1 / F_REF
REF_EDGE  = 100e-12          # 10-90 %, the slowest edge allowed
REF_SWING = 0.35
REF_POINT = 5e-12            # breakpoint spacing along each edge


def reference_pwl(first, stop, swing=REF_SWING, edge=REF_EDGE):
    """ref_in as linear ramps of the given 10-90 % edge, rising at first and
    every T_REF after, with one point every REF_POINT along each rising ramp.

    The points are breakpoints, so the time step follows the receiver's
    output edge. At ff that edge is faster than a 4 ps largest step, and the
    samplers' first decision on it collapsed the step (doc/failures.md,
    section 1.8). The falling ramps keep their two corners, because the same
    points there stalled the loop deck at ss and ff."""
    ramp = edge / 0.8
    count = int(math.ceil(ramp / REF_POINT))
    points = [(0.0, 0.0)]
    cycle = 0
    while first + cycle * T_REF - ramp / 2 < stop:
        rise = first + cycle * T_REF - ramp / 2
        for i in range(count + 1):
            points.append((rise + ramp * i / count, swing * i / count))
        fall = rise + T_REF / 2
        points += [(fall, swing), (fall + ramp, 0.0)]
        cycle += 1
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"
