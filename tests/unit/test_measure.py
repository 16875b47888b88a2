from pathlib import Path

import numpy as np
import pytest

from luazero.measure import (
    MeasureError,
    check_operating_points,
    code_level,
    codes,
    edge_times,
    gain_db,
    logic_level,
    middlebrook,
    phase_margin,
    read_wrdata,
    sample,
    settling_time,
    sinc3,
    tracking_error_pct_fs,
)

CASES = Path(__file__).resolve().parents[1] / "cases"
VDIG = 1.2
NS = 1e-9


# read_wrdata

def test_read_wrdata_transient():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(phs)", "v(out)", "i(vdd)"]
    np.testing.assert_allclose(data["time"], [0, 1e-9, 2e-9, 3e-9])
    np.testing.assert_allclose(data["v(out)"], [0, 0.1, 0.4, 0.9])
    np.testing.assert_allclose(data["i(vdd)"], [-1e-3, -1.5e-3, -2e-3, -1e-3])


def test_read_wrdata_complex_pairs():
    data = read_wrdata(CASES / "wrdata_ac.txt", complex_names=True)
    assert list(data) == ["frequency", "mag", "v(out)", "v(in)"]
    assert data["mag"].dtype.kind == "f"
    np.testing.assert_allclose(data["v(out)"], [3 - 4j, -1j, -0.1])
    np.testing.assert_allclose(data["v(in)"], [1, 1, 1])


def test_read_wrdata_complex_without_flag_raises():
    with pytest.raises(MeasureError, match="complex_names"):
        read_wrdata(CASES / "wrdata_ac.txt")


GARBLED = {
    "empty": "",
    "no_header": " 0.0 1.0\n 1.0 2.0\n",
    "non_numeric": " time v(a)\n 0.0 1.0\n 1.0 abc\n",
    "short_row": " time v(a) v(b)\n 0.0 1.0 2.0\n 1.0 2.0\n",
    "one_row": " time v(a)\n 0.0 1.0\n",
    "not_increasing": " time v(a)\n 0.0 1.0\n 2.0 2.0\n 2.0 3.0\n",
    "nan": " time v(a)\n 0.0 1.0\n 1.0 nan\n",
    "scale_repeated": " time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1.0 2.0 1.0 3.0\n",
    "scale_only": " time\n 0.0\n 1.0\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_read_wrdata_garbled_raises(tmp_path, name):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[name])
    with pytest.raises(MeasureError):
        read_wrdata(path, complex_names=True)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


# sample, logic levels, codes

def test_sample_interpolates():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 10.0, 40.0]
    np.testing.assert_allclose(sample(t, v, [0.5, 1.5, 2.0]), [5.0, 25.0, 40.0])
    assert sample(t, v, 0.25) == pytest.approx(2.5)


@pytest.mark.parametrize("times", [[2.5], [-0.1], [np.nan], []])
def test_sample_outside_or_garbled_raises(times):
    with pytest.raises(MeasureError):
        sample([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], times)


def test_sample_bad_axis_raises():
    with pytest.raises(MeasureError):
        sample([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])
    with pytest.raises(MeasureError):
        sample([0.0, 1.0, 2.0], [0.0, 1.0], [0.5])


def test_logic_level():
    np.testing.assert_array_equal(logic_level([0.1, 1.1, 0.35, 0.85], VDIG), [0, 1, 0, 1])
    assert logic_level(1.2, VDIG) == 1


@pytest.mark.parametrize("value", [0.6, 0.4, 0.8, np.nan, 1200.0])
def test_logic_level_unknown_raises(value):
    with pytest.raises(MeasureError):
        logic_level([0.0, value], VDIG)


def test_codes_msb_first():
    high, low = VDIG, 0.0
    bits = [
        [high, low, low, high],
        [low, high, low, high],
        [low, low, high, high],
        [high, low, low, low],
    ]
    np.testing.assert_array_equal(codes(bits, VDIG), [9, 4, 2, 14])


@pytest.mark.parametrize("bits", [
    [],
    [[0.0, 1.2], [0.0]],
    [[0.0, 0.6], [0.0, 1.2]],
    [0.0, 1.2],
])
def test_codes_garbled_raises(bits):
    with pytest.raises(MeasureError):
        codes(bits, VDIG)


def test_code_level():
    np.testing.assert_allclose(code_level([0, 7, 8, 15]), [-0.66, -0.044, 0.044, 0.66])
    assert code_level(12) == pytest.approx(0.396)


@pytest.mark.parametrize("code", [16, -1, 3.0, True, [], [1, 2.5]])
def test_code_level_out_of_range_raises(code):
    with pytest.raises(MeasureError):
        code_level(code)


# modulator accuracy


def test_sinc3_dc_and_ramp():
    np.testing.assert_allclose(sinc3(np.full(40, 0.37), 4), np.full(8, 0.37), rtol=1e-12)
    # ramp comes out delayed by (3 D - 3) / 2 inputs
    np.testing.assert_allclose(sinc3(np.arange(40.0), 4), 4 * np.arange(8) + 4.5, rtol=1e-12)


def test_sinc3_step():
    # kernel for D = 4 is [1 3 6 10 12 12 10 6 3 1] / 64 and the first output uses inputs 0..9
    x = np.zeros(40)
    x[9:] = 1.0
    np.testing.assert_allclose(sinc3(x, 4)[:5], [1 / 64, 32 / 64, 63 / 64, 1.0, 1.0], rtol=1e-12)


def test_sinc3_first_output_needs_3d_minus_2_inputs():
    assert sinc3(np.ones(10), 4).size == 1
    assert sinc3(np.ones(13), 4).size == 1
    assert sinc3(np.ones(14), 4).size == 2
    with pytest.raises(MeasureError):
        sinc3(np.ones(9), 4)


@pytest.mark.parametrize("decimation", [0, 2.5, "4", None])
def test_sinc3_bad_decimation_raises(decimation):
    with pytest.raises(MeasureError):
        sinc3(np.ones(40), decimation)


def _ramp_input():
    return 0.001 * (np.arange(400) - 200.0)


def _lagged(x, lag):
    # the ramp goes on before clock 0, so every clock is defined
    return x - 0.001 * lag


def test_tracking_error_aligned_is_zero():
    x = _ramp_input()
    assert tracking_error_pct_fs(_lagged(x, 1), x, 8) == pytest.approx(0.0, abs=1e-9)
    assert tracking_error_pct_fs(_lagged(x, 2), x, 8, delay=2) == pytest.approx(0.0, abs=1e-9)


def test_tracking_error_known_values():
    x = _ramp_input()
    assert tracking_error_pct_fs(_lagged(x, 1) + 0.006, x, 8) == pytest.approx(1.0)
    # one clock of misalignment on a 1 mV per clock ramp
    assert tracking_error_pct_fs(_lagged(x, 2), x, 8) == pytest.approx(0.1 / 0.6)
    assert tracking_error_pct_fs(_lagged(x, 3), x, 8) == pytest.approx(0.2 / 0.6)


def test_tracking_error_is_rms():
    # with D = 1 every clock passes, and the 399 aligned clocks hold 199 at +6 mV and 200 at -3 mV
    x = _ramp_input()
    offset = np.where(np.arange(400) % 2 == 0, 0.006, -0.003)
    rms = np.sqrt((199 * 0.006 ** 2 + 200 * 0.003 ** 2) / 399)
    assert tracking_error_pct_fs(_lagged(x, 1) + offset, x, 1) == pytest.approx(rms / 0.6 * 100)


@pytest.mark.parametrize("output, delay", [
    (np.zeros(399), 1),
    (np.zeros(400), 400),
    (np.full(400, 1.0), 1),
    (np.zeros(400), -1),
])
def test_tracking_error_garbled_raises(output, delay):
    with pytest.raises(MeasureError):
        tracking_error_pct_fs(output, _ramp_input(), 8, delay=delay)


# timing

def test_edge_times():
    t = np.arange(6.0)
    v = [0.0, 0.2, 1.0, 1.0, 0.6, 0.0]
    np.testing.assert_allclose(edge_times(t, v, 0.5), [1.375])
    np.testing.assert_allclose(edge_times(t, v, 0.5, rising=False), [4 + 1 / 6])


def test_edge_times_several():
    t = np.arange(8.0)
    v = [0, 1, 1, 0, 0, 1, 0, 0]
    np.testing.assert_allclose(edge_times(t, v, 0.25), [0.25, 4.25])
    np.testing.assert_allclose(edge_times(t, v, 0.25, rising=False), [2.75, 5.75])


@pytest.mark.parametrize("threshold, rising", [(None, True), ("0.5", True), (0.5, "yes")])
def test_edge_times_garbled_raises(threshold, rising):
    with pytest.raises(MeasureError):
        edge_times([0.0, 1.0], [0.0, 1.0], threshold, rising)


# loop and settling

FREQ = np.logspace(2, 9, 701)


def test_phase_margin_single_pole():
    loop_gain = 1000 / (1 + 1j * FREQ / 1e4)
    margin, crossover = phase_margin(FREQ, loop_gain)
    expected = 1e4 * np.sqrt(1000 ** 2 - 1)
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(expected / 1e4)), abs=0.05)


def test_phase_margin_integrator_and_pole():
    pole = 1e7
    loop_gain = pole / (1j * FREQ) / (1 + 1j * FREQ / pole)
    margin, crossover = phase_margin(FREQ, loop_gain)
    expected = pole * np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected / pole)), abs=0.05)
    assert margin == pytest.approx(51.83, abs=0.05)


def test_phase_margin_unwraps_past_minus_180():
    loop_gain = 1000 / (1 + 1j * FREQ / 1e5) ** 3
    margin, crossover = phase_margin(FREQ, loop_gain)
    assert crossover == pytest.approx(1e5 * np.sqrt(99), rel=2e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(99))), abs=0.1)


@pytest.mark.parametrize("phases, expected", [
    ([-90, -120, -150, -160], 60.0),
    ([-90, -150, -120, -130], 30.0),
])
def test_phase_margin_takes_the_first_crossing(phases, expected):
    # |T| falls through 1 at 10 kHz, rises again at 1 MHz and falls at 100 MHz
    x = np.linspace(3, 9, 577)
    magnitude = 10 ** np.interp(x, [3, 4.5, 5.5, 6.5, 7.5, 9], [1, -0.5, -0.5, 0.5, 0.5, -1])
    phase = np.interp(x, [3, 4, 8, 9], phases)
    margin, crossover = phase_margin(10 ** x, magnitude * np.exp(1j * np.radians(phase)))
    assert crossover == pytest.approx(1e4, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("freq, loop_gain", [
    (FREQ, np.abs(1000 / (1 + 1j * FREQ / 1e4))),
    (FREQ, 1e9 / (1 + 1j * FREQ / 1e4)),
    (FREQ, 0.5 / (1 + 1j * FREQ / 1e4)),
    (FREQ[::-1], 1000 / (1 + 1j * FREQ / 1e4)),
    (FREQ, np.where(FREQ > 1e6, np.nan, 1000) / (1 + 1j * FREQ / 1e4)),
])
def test_phase_margin_garbled_raises(freq, loop_gain):
    with pytest.raises(MeasureError):
        phase_margin(freq, loop_gain)


def _exponential_step(sign):
    t = np.linspace(0, 10e-6, 100001)
    tau = 100 * NS
    rise = 0.5 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau))
    return t, 0.2 + sign * rise


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_exponential(sign):
    t, v = _exponential_step(sign)
    expected = 100 * NS * np.log(1000)
    assert settling_time(t, v, 1e-6) == pytest.approx(expected, rel=1e-3)
    assert settling_time(t, v, 1e-6, tolerance=1e-2) == pytest.approx(expected * 2 / 3, rel=1e-3)


@pytest.mark.parametrize("first, second, expected", [
    (1.05, 1.03, 600 + 50 / 1.5),
    (1.03, 1.05, 640.0),
])
def test_settling_time_takes_the_last_excursion(first, second, expected):
    t = np.arange(21) * 50 * NS
    v = np.ones(21)
    v[0] = 0.0
    v[6] = first
    v[12] = second
    assert settling_time(t, v, 0.0, tolerance=0.01) == pytest.approx(expected * NS)


def test_settling_time_explicit_final():
    # the first segment ramps 0 to 1 V in 50 ns and enters the band at final - 1 % of the step
    t = np.arange(21) * 50 * NS
    v = np.ones(21)
    v[0] = 0.0
    assert settling_time(t, v, 0.0, tolerance=0.01) == pytest.approx(49.5 * NS)
    assert settling_time(t, v, 0.0, tolerance=0.01, final=1.004) == pytest.approx(50 * 1.004 * 0.99 * NS)


@pytest.mark.parametrize("v, t_start, tolerance, final", [
    (np.ones(21), 0.0, 0.01, None),
    (np.r_[0.0, np.ones(20)], 0.0, 0.01, 2.0),
    (np.r_[0.0, np.ones(18), 1.05, 1.0], 0.0, 0.01, None),
    (np.r_[0.0, np.ones(20)], 2e-6, 0.01, None),
    (np.r_[0.0, np.ones(20)], 0.0, 1.5, None),
    (np.r_[0.0, np.ones(19), np.nan], 0.0, 0.01, None),
])
def test_settling_time_unsettled_or_garbled_raises(v, t_start, tolerance, final):
    t = np.arange(21) * 50 * NS
    with pytest.raises(MeasureError):
        settling_time(t, v, t_start, tolerance=tolerance, final=final)


# middlebrook and gain_db

def _injections(h, source, load):
    ratio = load / source
    return h + 1 / ratio, (1 + h) * ratio


def test_middlebrook_recovers_the_loaded_loop_gain():
    freq = np.logspace(3, 9, 61)
    h = 3000 / (1 + 1j * freq / 1e4) / (1 + 1j * freq / 5e7)
    source = 2e3 + 0j * freq
    load = 1 / (1j * 2 * np.pi * freq * 2e-12)
    tv, ti = _injections(h, source, load)
    expected = h * load / (source + load)
    assert np.allclose(middlebrook(tv, ti), expected, rtol=1e-9)
    # either injection alone is wrong where the source impedance is not small
    assert not np.allclose(tv, expected, rtol=0.05)


def test_middlebrook_is_symmetric_in_its_two_injections():
    tv = np.array([10 + 2j, 3 - 1j])
    ti = np.array([50 - 5j, 0.5 + 0.5j])
    assert np.allclose(middlebrook(tv, ti), middlebrook(ti, tv))


def test_middlebrook_of_an_ideal_break_is_the_loop_gain():
    # zero source impedance: the voltage injection alone is exact and Ti is infinite in the limit
    tv = np.array([100 + 0j, -2 + 1j])
    ti = np.array([1e12 + 0j, 1e12 + 0j])
    assert np.allclose(middlebrook(tv, ti), tv, rtol=1e-6)


@pytest.mark.parametrize("tv, ti", [
    (np.array([1.0, 2.0]), np.array([1 + 0j, 2 + 0j])),
    (np.array([1 + 0j]), np.array([1 + 0j, 2 + 0j])),
    (np.array([], dtype=complex), np.array([], dtype=complex)),
    (np.array([np.nan + 0j]), np.array([1 + 0j])),
    (np.array([-1 + 0j]), np.array([-1 + 0j])),
])
def test_middlebrook_rejects_garbled_input(tv, ti):
    with pytest.raises(MeasureError):
        middlebrook(tv, ti)


def test_gain_db_known_values():
    assert gain_db(1000) == pytest.approx(60)
    assert gain_db(-0.5 + 0j) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        gain_db(0)
    with pytest.raises(MeasureError):
        gain_db(np.array([1.0, 2.0]))


# phase margin signs

def test_phase_margin_of_a_loop_with_positive_feedback_at_low_frequency_is_negative():
    freq = np.logspace(3, 9, 601)
    one_pole = 1000 / (1 + 1j * freq / 1e4)
    margin, _ = phase_margin(freq, -one_pole)
    assert margin == pytest.approx(-90, abs=1)
    margin, _ = phase_margin(freq, one_pole * np.exp(0.5j * np.pi / 180))
    assert margin == pytest.approx(90.5, abs=1)


def test_phase_margin_of_a_leading_phase_at_crossover_is_negative():
    freq = np.logspace(3, 9, 601)
    # a pole in the right half plane makes the phase lead while the gain falls
    unstable = 1000 / (1 - 1j * freq / 1e4)
    margin, _ = phase_margin(freq, unstable)
    assert margin == pytest.approx(-90, abs=1)


OP_CONVERGED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""

OP_FALLBACK = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_operating_points_converged_passes():
    check_operating_points(OP_CONVERGED + OP_CONVERGED)


@pytest.mark.parametrize("log", [OP_FALLBACK + OP_CONVERGED, OP_CONVERGED + OP_FALLBACK])
def test_operating_points_fallback_raises(log):
    with pytest.raises(MeasureError, match="1 operating point"):
        check_operating_points(log)


@pytest.mark.parametrize("log", ["", "   ", None, OP_CONVERGED + "doAnalyses: TRAN:  Timestep too small"])
def test_operating_points_missing_or_failed_raises(log):
    with pytest.raises(MeasureError):
        check_operating_points(log)
