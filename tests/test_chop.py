import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.chop import CLOCK_DELAY, CLOCK_HIGH, CLOCK_PERIOD, MAX_STEP
from benches.chop_parts import CASCODES, SKEW, cascode_area, shifted_cascode, skewed_top, wide_switches
from toddle_rail.checks import MeasurementError
from toddle_rail.chop import folded_floor, peak_to_peak, period_means, settle_time, window_mean
from toddle_rail.marks import step_marks
from toddle_rail.noise import chopped_density, device_totals, inside, instance_path, outside_contributors
from toddle_rail.spice_output import Plot

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 50e-6


def square(time, high, low, duty):
    return np.where((time % PERIOD) < duty * PERIOD, high, low)


def edges_record(high, low, duty, periods=4):
    """A square wave sampled at its edges and on an uneven grid between them, as a transient writes it."""
    rough = np.cumsum(np.tile([0.7e-6, 1.9e-6, 0.4e-6], 400))
    edges = np.concatenate([[k * PERIOD, k * PERIOD + duty * PERIOD] for k in range(periods + 1)])
    near = np.concatenate([edges - 1e-9, edges + 1e-9])
    time = np.unique(np.concatenate([rough, edges, near, [0.0]]))
    time = time[(time >= 0) & (time <= periods * PERIOD)]
    return time, square(time + 1e-12, high, low, duty)


def test_square_wave_mean():
    # +1 mV for 45 % and -1 mV for 55 %: the mean is -0.1 mV
    time, values = edges_record(1e-3, -1e-3, 0.45)
    assert window_mean(time, values, PERIOD, 3 * PERIOD) == pytest.approx(-0.1e-3, abs=1e-7)


def test_ramp_mean_between_points():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert window_mean(time, 2 * time, 0.5, 3.5) == pytest.approx(4.0)


def test_period_means():
    time, values = edges_record(2e-3, 0.0, 0.5)
    means = period_means(time, values, [0.0, PERIOD / 2, PERIOD], PERIOD)
    assert means == pytest.approx([1e-3, 1e-3, 1e-3], abs=1e-8)


@pytest.mark.parametrize("time, values", [
    (np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4)),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.zeros(2)),
])
def test_garbled_records_fail(time, values):
    with pytest.raises(MeasurementError):
        window_mean(time, values, 0.0, 1.0)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        peak_to_peak(time, time, -0.5, 0.5)


def test_settle_time():
    ends = np.arange(1, 9) * 10.0
    final = 3.0

    # out by 20 before the third end and by 12 at the fourth, then within 10
    means = final + np.array([40.0, 20.0, -5.0, -12.0, 4.0, 1.0, 0.0, 0.0])
    assert settle_time(ends, means, final, 10.0, since=2.0) == pytest.approx(48.0)

    # the same misses in the other order
    means = final + np.array([-12.0, 40.0, 20.0, -5.0, 4.0, 1.0, 0.0, 0.0])
    assert settle_time(ends, means, final, 10.0, since=2.0) == pytest.approx(38.0)


def test_settle_time_within_from_the_first_period():
    assert settle_time([10.0, 20.0], [1.0, 1.0], 1.0, 0.1, since=0.0) == pytest.approx(10.0)


def test_settle_time_unsettled_fails():
    with pytest.raises(MeasurementError):
        settle_time([10.0, 20.0, 30.0], [0.0, 0.0, 5.0], 0.0, 1.0, since=0.0)


def test_peak_to_peak():
    time, values = edges_record(1.5e-3, -0.5e-3, 0.45)
    assert peak_to_peak(time, values, PERIOD, 2 * PERIOD) == pytest.approx(2e-3)


def test_white_floor_is_kept():
    frequency = np.logspace(-1, 6, 141)
    density = np.full(frequency.size, 40e-9)
    assert folded_floor(frequency, density, 20e3, 200e3) == pytest.approx(40e-9, rel=1e-9)


def test_flicker_folds_by_the_harmonic_weights():
    # power 1e-12/f V^2/Hz: harmonics 1, 3, 5, 7, 9 of 20 kHz, the rest at the ninth's density
    frequency = np.logspace(-1, 6, 141)
    density = np.sqrt(1e-12 / frequency)
    harmonics = np.array([1, 3, 5, 7, 9])
    weights = 8 / (np.pi * harmonics) ** 2
    power = 1e-12 / (harmonics * 20e3)
    expected = np.sqrt(np.sum(weights * power) + (1 - weights.sum()) * power[-1])
    assert folded_floor(frequency, density, 20e3, 200e3) == pytest.approx(expected, rel=1e-6)


def test_spectrum_short_of_the_harmonics_fails():
    frequency = np.logspace(-1, 4, 51)
    with pytest.raises(MeasurementError):
        folded_floor(frequency, np.ones(51), 20e3, 200e3)


NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
         "onoise_n.xdut.xinput.x1.nsg13_hv_nmos", "onoise_n.xdut.xinput.x1.nsg13_hv_nmos_flicker",
         "onoise_n.xdut.xinput.x1.nsg13_hv_nmos_idid",
         "onoise_n.xdut.xsumming.xcascode_p.nsg13_hv_pmos", "onoise_n.xdut.xsumming.xcascode_p.nsg13_hv_pmos_flicker",
         "onoise_r.xdut.xoutput.xrz_p.r1"]


def test_device_totals():
    assert device_totals(NAMES) == ["onoise_n.xdut.xinput.x1.nsg13_hv_nmos",
                                    "onoise_n.xdut.xsumming.xcascode_p.nsg13_hv_pmos",
                                    "onoise_r.xdut.xoutput.xrz_p.r1"]
    assert instance_path(NAMES[6]) == ("xdut", "xsumming", "xcascode_p")


def spectrum(gain=2.0):
    """An input device with 30 nV white and flicker, a cascode with flicker only, a resistor at 10 nV."""
    frequency = np.logspace(-1, 6, 71)
    pair = np.sqrt(30e-9**2 + 900e-9**2 / frequency)
    cascode = np.sqrt((100e-9) ** 2 / frequency)
    resistor = np.full(frequency.size, 10e-9)
    total = np.sqrt(pair**2 + cascode**2 + resistor**2)
    columns = [frequency, total, gain * total, gain * pair, gain * pair * 0.9, gain * pair * 0.1,
               gain * cascode, gain * cascode, gain * resistor]
    return Plot(Path("synthetic.raw"), "noise1", tuple(NAMES), np.column_stack(columns))


def test_chopped_density():
    plot = spectrum()
    chopped, floor, outside = chopped_density(plot, lambda path: path[1] == "xinput", 20e3, 200e3, 1.0)

    # the pair folds to about its white floor, the cascode and resistor keep their 1 Hz density
    inner = folded_floor(plot.scale, np.sqrt(30e-9**2 + 900e-9**2 / plot.scale), 20e3, 200e3)
    assert floor == pytest.approx(inner, rel=1e-6)
    assert 30e-9 < floor < 31e-9
    assert outside == pytest.approx(np.hypot(100e-9, 10e-9), rel=1e-6)
    assert chopped == pytest.approx(np.hypot(inner, outside), rel=1e-6)


def test_outside_contributors():
    plot = spectrum(gain=3.0)
    listed = outside_contributors(plot, lambda path: path[1] == "xinput", 1.0, 4)

    # input-referred, largest first, the pair left out as inside
    assert [name for name, _ in listed] == ["xdut.xsumming.xcascode_p", "xdut.xoutput.xrz_p"]
    assert listed[0][1] == pytest.approx(100e-9, rel=1e-6)
    assert listed[1][1] == pytest.approx(10e-9, rel=1e-6)
    assert outside_contributors(plot, lambda path: False, 1.0, 1)[0][0] == "xdut.xinput.x1"
    with pytest.raises(MeasurementError):
        outside_contributors(plot, lambda path: False, 3.0, 4)


def test_noise_that_does_not_add_up_fails():
    plot = spectrum()
    values = plot.values.copy()
    values[:, 6] *= 3
    with pytest.raises(MeasurementError):
        chopped_density(Plot(plot.path, plot.title, plot.names, values), lambda path: False, 20e3, 200e3, 1.0)


SUMMING = """.subckt summing_stage vdd vss fp fn gp gn nb nbc pb pbc stackp stackn s sb x xb
xchop_out vdd vss fp fn cascode_source_p cascode_source_n xb x sb s chopper wn=0.3u wp=40u ngp=4
xcascode_p gp pbc cascode_source_p vdd sg13_hv_pmos w=44.8u l=4.5u ng=7
xcascode_n top pbc cascode_source_n vdd sg13_hv_pmos w=44.8u l=4.5u ng=7
xmirror_cascode_in bottom nbc in_source vss sg13_hv_nmos w=28u l=1u ng=7
xmirror_cascode_out gn nbc out_source vss sg13_hv_nmos w=28u l=1u ng=7
.ends summing_stage
.subckt output_stage vdd vss gp gn out nb pb stackp stackn pd
.ends output_stage
"""


def test_step_marks_around_each_clk_edge():
    text = step_marks(CLOCK_DELAY, CLOCK_PERIOD, CLOCK_HIGH, MAX_STEP)
    corners = re.search(r"pwl\((.*) r=(\S+)\)", text)
    numbers = [float(word) for word in corners.group(1).split()]
    times = np.array(numbers[0::2])
    assert np.all(np.diff(times) > 0)
    assert float(corners.group(2)) in times

    # a corner every 10 ns from 20 ns before each edge to 100 ns after it, and none elsewhere
    inner = times[1:-1]
    falling = CLOCK_DELAY + CLOCK_HIGH * CLOCK_PERIOD
    assert np.min(np.abs(inner - CLOCK_DELAY)) < 1e-15 and np.min(np.abs(inner - falling)) < 1e-15
    assert np.all((np.abs(inner - CLOCK_DELAY - 40e-9) <= 60e-9 + 1e-15) | (np.abs(inner - falling - 40e-9) <= 60e-9 + 1e-15))
    assert len(inner) == 2 * 13
    assert np.diff(inner)[:12] == pytest.approx(10e-9)
    assert times[-1] - times[1] == pytest.approx(CLOCK_PERIOD)


def test_plain_decks_include_the_generated_marks():
    done = subprocess.run([sys.executable, "tools/marks.py", "--check"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    for deck in ("pd", "chop_follower"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert f".include {deck}_marks.spice" in text and "vmarks" not in text


def test_wide_switches_copy():
    wide = wide_switches(SUMMING)
    assert "chopper wn=0.3u wp=400u ngp=40\n" in wide
    assert wide.replace("wp=400u ngp=40", "wp=40u ngp=4") == SUMMING


def test_wide_switches_of_an_extracted_chopper():
    switches = "".join(f"xchop_out_x{kind}_{side}p a g b vdd sg13_hv_pmos w=2e-05 l=0.4u ng=2 ad=1p\n"
                       for kind in ("straight", "cross") for side in "ab")
    extracted = switches + "xchop_out_xstraight_an a g b vss sg13_hv_nmos w=0.3u l=0.45u ng=1\n"
    wide = wide_switches(extracted)
    assert wide.count("w=200u l=0.4u ng=20 ad=1p") == 4 and "w=0.3u l=0.45u ng=1" in wide
    with pytest.raises(MeasurementError):
        wide_switches(switches.replace("xchop_out_xcross_bp", "x9"))


def test_shifted_cascode_copies():
    shifted = shifted_cascode(SUMMING, "xcascode_p")
    assert "xcascode_p gp pbc_shifted cascode_source_p vdd" in shifted
    body = shifted.split(".ends summing_stage")[0]
    assert "vxcascode_p_shift pbc_shifted pbc 0.001" in body
    assert "xcascode_n top pbc cascode_source_n" in body

    shifted = shifted_cascode(SUMMING, "xmirror_cascode_out")
    assert "xmirror_cascode_out gn nbc_shifted out_source vss" in shifted
    assert "xmirror_cascode_in bottom nbc in_source vss" in shifted
    assert "vxmirror_cascode_out_shift nbc_shifted nbc 0.001" in shifted.split(".ends summing_stage")[0]


def test_cascode_mismatch_sigma():
    # one device's delvto over sqrt(w l), sqrt(2) of that between the two of a pair
    sigmas = {name: delvto / np.sqrt(cascode_area(SUMMING, instance)) * np.sqrt(2)
              for name, (instance, delvto) in CASCODES.items()}
    assert sigmas["cascode"] == pytest.approx(4.5e-3 / np.sqrt(44.8 * 4.5) * np.sqrt(2), rel=1e-9)
    assert sigmas["cascode"] == pytest.approx(0.448e-3, rel=1e-3)
    assert sigmas["mirror_cascode"] == pytest.approx(7e-3 / np.sqrt(28 * 1) * np.sqrt(2), rel=1e-9)


def test_copies_of_a_netlist_without_the_part_fail():
    renamed = SUMMING.replace("xchop_out", "xchopper_out").replace("xcascode_p", "xcascode_left")
    with pytest.raises(MeasurementError):
        wide_switches(renamed)
    with pytest.raises(MeasurementError):
        shifted_cascode(renamed, "xcascode_p")
    with pytest.raises(MeasurementError):
        cascode_area(renamed, "xcascode_p")


def test_skewed_top_moves_only_the_input_chopper():
    top = skewed_top(SKEW, 3.3)
    assert re.search(r"(?m)^xchop_in .* s_input sb_input x_input xb_input input_chopper$", top)
    assert re.search(r"(?m)^xsumming .* s sb x xb summing_stage$", top)
    assert top.rstrip().endswith(".ends")
    assert len(re.findall(r"(?m)^askew_", top)) == 8
    assert "askew_out_s [~sb_delayed] [s_input] skew_drive" in top
    assert "askew_out_xb [~x_delayed] [xb_input] skew_drive" in top
    assert "d_buffer(rise_delay=5e-09 fall_delay=5e-09)" in top
    assert "dac_bridge(out_low=0 out_high=3.3 " in top


def test_inside_the_choppers_by_schematic_or_extracted_name():
    assert inside(("xdut", "xsumming", "xchop_out", "xstraight_an"))
    assert inside(("xdut", "xsumming", "xchop_out_xstraight_an"))
    assert inside(("xdut", "xsumming", "xsource_p")) and inside(("xdut", "xinput", "x12"))
    assert not inside(("xdut", "xsumming", "xsource_pb"))
    assert not inside(("xdut", "xsumming", "xcascode_p")) and not inside(("xdut", "xsumming", "x40"))
    assert not inside(("xdut", "xoutput", "xout_p")) and not inside(("xsumming", "xsource_p"))
