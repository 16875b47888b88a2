import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import common  # noqa: E402
from luazero.measure import MeasureError  # noqa: E402

PERIOD = 312.5e-9
VDIG = 1.2


def _record(codes, release=1e-6, clocks_before=3):
    """A 1 ns record with reset, clock and code bits, codes changing in each phase I."""
    first = release - clocks_before * PERIOD + PERIOD / 2
    t = np.arange(0, first + (len(codes) + clocks_before + 1) * PERIOD, 1e-9)
    phase = ((t - first) % PERIOD) < PERIOD / 2
    data = {"time": t, "v(rst_n)": np.where(t > release, VDIG, 0.0), "v(clk)": np.where((t >= first) & phase, VDIG, 0.0)}
    index = np.clip(np.floor((t - first - PERIOD / 2) / PERIOD).astype(int) - clocks_before + 1, 0, len(codes) - 1)
    for bit in range(4):
        data[f"v(code{bit})"] = ((np.asarray(codes)[index] >> bit) & 1) * VDIG
    return data


def test_clock_samples_reads_each_code_once_after_reset(monkeypatch):
    monkeypatch.setattr(common, "START_CLOCKS", 2)
    monkeypatch.setattr(common, "WINDOW_CLOCKS", 4)
    codes = [3, 15, 0, 8, 7, 12, 1]
    edges, times, levels = common.clock_samples(_record(codes), VDIG)
    assert edges.size == 6
    assert np.allclose(np.diff(edges), PERIOD, atol=1.5e-9)
    expected = (2 * np.array(codes[:6]) - 15) / 15 * 0.66
    assert np.allclose(levels, expected)


def test_clock_samples_fails_on_a_short_record(monkeypatch):
    monkeypatch.setattr(common, "START_CLOCKS", 4)
    monkeypatch.setattr(common, "WINDOW_CLOCKS", 8)
    with pytest.raises(MeasureError):
        common.clock_samples(_record([1, 2, 3]), VDIG)


def test_clock_samples_needs_one_reset_release(monkeypatch):
    data = _record([1, 2, 3, 4, 5, 6, 7])
    data["v(rst_n)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        common.clock_samples(data, VDIG)
