"""Figures of the trim bench: input-referred step between adjacent trim codes.

Each group of the bench is a reset clock, a settling clock at the group's first code and one
clock for each of its four codes. The change over each whole clock carries the trim charge and
the integrator's leak, which is solved out with the reset charge (g = Cs/Cf = 1, so the change
is the input-referred offset).
"""

import numpy as np

from common import measure, run_folder, say, vdig

CODES = 128
CODES_PER_GROUP = 4
END_OF_PHASE = 3e-9

supply = vdig()
data = measure.read_wrdata(run_folder() / "trim.txt")
t = data["time"]
w = data["v(outp)"] - data["v(outn)"]
releases = measure.edge_times(t, data["v(rst0)"], supply / 2, rising=False)
edges = measure.edge_times(t, data["v(clk)"], supply / 2, rising=True)
if releases.size != CODES // CODES_PER_GROUP:
    raise measure.MeasureError(f"expected {CODES // CODES_PER_GROUP} reset releases, found {releases.size}")

changes, previous, codes, after_reset = [], [], [], []
for group, release in enumerate(releases):
    before = edges[edges < release][-1:]
    following = edges[edges > release][:CODES_PER_GROUP + 1]
    if before.size == 0 or following.size < CODES_PER_GROUP + 1:
        raise measure.MeasureError(f"the group released at {release:.6g} s is cut off by the record")
    levels = measure.sample(t, w, np.concatenate((before, following)) - END_OF_PHASE)
    first = group * CODES_PER_GROUP
    changes.extend(np.diff(levels))
    previous.extend(levels[:-1])
    codes.extend([first] + list(range(first, first + CODES_PER_GROUP)))
    after_reset.extend([True] + [False] * CODES_PER_GROUP)

offsets, leak, jump = measure.trim_offsets(np.array(changes), np.array(previous), np.array(codes),
                                           np.array(after_reset), CODES)
step_min, step_max = measure.trim_steps(offsets * 1e3)
say("step_min_mv", step_min)
say("step_max_mv", step_max)
say("leak_ppm", leak * 1e6)
