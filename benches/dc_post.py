"""Figures of the dc bench: 128-clock mean error, start-up, SAR timing and role rotation."""

from common import START_CLOCKS, clock_samples, measure, run_folder, say, vdig

IDEAL = 0.3
STARTUP_WINDOW = 16
STARTUP_TOLERANCE = 0.03

supply = vdig()
data = measure.read_wrdata(run_folder() / "dc.txt")
t = data["time"]
edges, times, levels = clock_samples(data, supply)

say("error_pct_fs", measure.dc_error_pct_fs(levels[START_CLOCKS:], IDEAL))
say("mean_mv", levels[START_CLOCKS:].mean() * 1e3)
say("startup_clocks", measure.startup_clocks(levels, IDEAL, STARTUP_TOLERANCE, STARTUP_WINDOW))

roles = [measure.logic_level(measure.sample(t, data[f"v(xdut.s{k})"], times), supply) for k in range(3)]
say("rotation_errors", measure.rotation_errors(*roles))

window = t >= edges[START_CLOCKS] - 1e-9
conversion = measure.conversion_times(t[window], data["v(xdut.phs)"][window], data["v(xdut.done)"][window], supply)
say("conversion_ns", conversion.max() * 1e9)
