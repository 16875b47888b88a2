"""Figures of the settle bench: 0.1 % settling of the step, and the voltage the tracking arrays sample."""

from common import measure, run_folder, say, vdig

TOLERANCE = 1e-3
BEFORE_END = 1e-9
BEFORE_START = 0.5e-9

supply = vdig()
data = measure.read_wrdata(run_folder() / "settle.txt")
t = data["time"]
w = data["v(outp)"] - data["v(outn)"]
release = measure.edge_times(t, data["v(rst0)"], supply / 2, rising=False)
if release.size != 1:
    raise measure.MeasureError(f"expected one reset release, found {release.size}")
starts = measure.edge_times(t, data["v(phi)"], supply / 2, rising=True)
ends = measure.edge_times(t, data["v(phi)"], supply / 2, rising=False)
samples = measure.edge_times(t, data["v(phie)"], supply / 2, rising=False)
start = starts[starts > release[0]]
if start.size == 0:
    raise measure.MeasureError("no phase I after the reset release")
end = ends[ends > start[0]]
sample = samples[samples > start[0]]
if end.size == 0 or sample.size == 0:
    raise measure.MeasureError("the measured phase I is cut off by the end of the record")

# the arrays sample when phie falls; their top-plate switches kick the outputs after that
final = measure.sample(t, w, sample[0] - BEFORE_END)
phase = t <= sample[0] - BEFORE_END
say("settle_ns", measure.settling_time(t[phase], w[phase], start[0], TOLERANCE, final) * 1e9)
# the step starts from the output held in the non-overlap gap, before the Cs switches conduct
say("step_mv", (final - measure.sample(t, w, start[0] - BEFORE_START)) * 1e3)
tracked = data["v(xarr1.gp3)"] - data["v(xarr1.gn3)"]
say("track_error_mv", abs(measure.sample(t, tracked - w, sample[0] - BEFORE_END)) * 1e3)
