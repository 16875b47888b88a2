"""Shared reading of the whole-circuit benches (dc, sine)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from luazero import measure  # noqa: E402

START_CLOCKS = 16
WINDOW_CLOCKS = 128
SAMPLE_DELAY = 50e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def vdig():
    value = os.environ.get("SIGNOFF_VDIG")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDIG is not set")
    return float(value)


def clock_samples(data, supply):
    """Clock rising edges after reset release, and the output code level read 50 ns after each."""
    t = data["time"]
    release = measure.edge_times(t, data["v(rst_n)"], supply / 2, rising=True)
    if release.size != 1:
        raise measure.MeasureError(f"expected one reset release, found {release.size}")
    edges = measure.edge_times(t, data["v(clk)"], supply / 2, rising=True)
    edges = edges[edges > release[0]]
    needed = START_CLOCKS + WINDOW_CLOCKS
    if edges.size < needed or edges[needed - 1] + SAMPLE_DELAY > t[-1]:
        raise measure.MeasureError(f"the record holds {edges.size} clocks after reset, {needed} are needed")
    edges = edges[:needed]
    times = edges + SAMPLE_DELAY
    bits = [measure.sample(t, data[f"v(code{bit})"], times) for bit in (3, 2, 1, 0)]
    return edges, times, measure.code_level(measure.codes(bits, supply))


def say(name, value):
    print(f"{name} = {value:.6g}")
