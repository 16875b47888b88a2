"""Figures of the trim bench: input-referred step between adjacent trim codes.

Each group of the bench is a reset clock, a settling clock at the group's first code and one
clock for each of its four codes. The change over each whole clock carries the trim charge and
the integrator's leak; the first group holds one code, which gives the leak. With g = Cs/Cf = 1
the change is the input-referred offset.
"""

import numpy as np

from common import measure, run_folder, say, vdig
from make_trim_codes import CODES_PER_GROUP, GROUPS

CODES = GROUPS * CODES_PER_GROUP
END_OF_PHASE = 3e-9

supply = vdig()
data = measure.read_wrdata(run_folder() / "trim.txt")
t = data["time"]
w = data["v(outp)"] - data["v(outn)"]
releases = measure.edge_times(t, data["v(rst0)"], supply / 2, rising=False)
edges = measure.edge_times(t, data["v(clk)"], supply / 2, rising=True)
if releases.size != CODES // CODES_PER_GROUP + 1:
    raise measure.MeasureError(f"expected {CODES // CODES_PER_GROUP + 1} reset releases, found {releases.size}")


def group_levels(release):
    """Integrator output at the end of the settling clock and of each code clock."""
    following = edges[edges > release][:CODES_PER_GROUP + 1]
    if following.size < CODES_PER_GROUP + 1:
        raise measure.MeasureError(f"the group released at {release:.6g} s is cut off by the record")
    return measure.sample(t, w, following - END_OF_PHASE)


held = group_levels(releases[0])
leak = measure.integrator_leak(np.diff(held), held[:-1])

changes, previous, codes = [], [], []
for group, release in enumerate(releases[1:]):
    levels = group_levels(release)
    changes.extend(np.diff(levels))
    previous.extend(levels[:-1])
    codes.extend(range(group * CODES_PER_GROUP, (group + 1) * CODES_PER_GROUP))

offsets = measure.trim_offsets(np.array(changes), np.array(previous), np.array(codes), leak, CODES)
step_min, step_max = measure.trim_steps(offsets * 1e3)
say("step_min_mv", step_min)
say("step_max_mv", step_max)
say("leak_ppm", leak * 1e6)
