"""Figures of the sine bench: tracking of the sinc3-filtered output."""

from common import START_CLOCKS, clock_samples, measure, run_folder, say, vdig

DECIMATION = 8
# y[k+1] carries x[k]; the code read in S(m) is y[m-1], and x[k] is sampled at the end of S(k)
DELAY = 2
HALF_PERIOD_SAMPLE = 0.5

supply = vdig()
data = measure.read_wrdata(run_folder() / "sine.txt")
t = data["time"]
edges, times, levels = clock_samples(data, supply)
period = (edges[-1] - edges[0]) / (edges.size - 1)
inputs = measure.sample(t, data["v(ip0)"] - data["v(in0)"], edges + HALF_PERIOD_SAMPLE * period)

say("track_error_pct_fs", measure.tracking_error_pct_fs(levels[START_CLOCKS:], inputs[START_CLOCKS:], DECIMATION, DELAY))
