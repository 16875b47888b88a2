"""Figures of the dc bench: start-up, 128-clock mean error after start-up, SAR timing and role rotation."""

from common import WINDOW_CLOCKS, clock_samples, measure, run_folder, say, vdig

IDEAL = 0.3
STARTUP_WINDOW = 16
STARTUP_TOLERANCE = 0.03

supply = vdig()
data = measure.read_wrdata(run_folder() / "dc.txt")
t = data["time"]
edges, times, levels = clock_samples(data, supply)

startup = measure.startup_clocks(levels, IDEAL, STARTUP_TOLERANCE, STARTUP_WINDOW)
say("startup_clocks", startup)

window = measure.window_after_startup(levels, startup, WINDOW_CLOCKS)
say("error_pct_fs", measure.dc_error_pct_fs(window, IDEAL))
say("mean_mv", window.mean() * 1e3)

roles = [measure.logic_level(measure.sample(t, data[f"v(xdut.s{k})"], times), supply) for k in range(3)]
say("rotation_errors", measure.rotation_errors(*roles))

first = t >= edges[startup] - 1e-9
conversion = measure.conversion_times(t[first], data["v(xdut.phs)"][first], data["v(xdut.done)"][first], supply)
say("conversion_ns", conversion.max() * 1e9)
