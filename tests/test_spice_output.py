import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from toddle_rail.spice_output import (SpiceOutputError, joined_halves, read_figures, read_plots, read_raw, read_table,
                                     sweep_halves)

DECK = Path(__file__).parent / "cases" / "rc_lowpass.cir"


def generated_cases():
    """Raw files and tables made afresh by ngspice from the RC deck."""
    folder = Path(tempfile.mkdtemp(prefix="rc_lowpass_"))
    shutil.copy(DECK, folder)
    subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, check=True, capture_output=True)
    return folder


CASES = generated_cases()
TAU = 1e-6
RISE = 1e-6


def ramp_response(time):
    """RC output for a 0 to 1 V ramp of RISE seconds, tau = RC."""
    during = (time - TAU * (1 - np.exp(-time / TAU))) / RISE
    after = 1 - TAU / RISE * np.exp(-(time - RISE) / TAU) * (1 - np.exp(-RISE / TAU))
    return np.where(time < RISE, during, after)


# good files

@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_transient_follows_the_rc_ramp_response(name):
    plot = read_raw(CASES / name)

    assert plot.names == ("time", "v(in)", "v(out)")
    assert plot.points == 63
    assert plot.scale[0] == 0 and plot.scale[-1] == pytest.approx(5e-6)
    assert plot.vector("V(OUT)") == pytest.approx(ramp_response(plot.scale), abs=2e-3)


def test_binary_and_ascii_raw_agree():
    binary = read_raw(CASES / "rc_tran_binary.raw")
    ascii_ = read_raw(CASES / "rc_tran_ascii.raw")

    assert binary.values == pytest.approx(ascii_.values, rel=1e-14, abs=1e-300)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ac_vector_is_the_complex_rc_response(name):
    plot = read_raw(CASES / name)
    frequency = plot.scale
    response = 1 / (1 + 2j * np.pi * frequency * TAU)

    assert plot.vector("v(out)").dtype == complex
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e7)
    assert plot.vector("v(out)") == pytest.approx(response, rel=1e-9)


def test_dc_sweep_scale_is_the_swept_source():
    plot = read_raw(CASES / "rc_dc_binary.raw")

    assert plot.names[0] == "v(v-sweep)"
    assert plot.scale == pytest.approx([0, 0.25, 0.5, 0.75, 1.0])
    assert plot.vector("v(out)") == pytest.approx(plot.scale)
    assert plot.vector("i(v1)") == pytest.approx(np.zeros(5), abs=1e-15)


def test_wrdata_tables_match_the_raw_files():
    tran = read_raw(CASES / "rc_tran_binary.raw")
    table = read_table(CASES / "rc_tran.txt", ["v(in)", "v(out)"])
    assert table.scale == pytest.approx(tran.scale, rel=1e-9)
    assert table.vector("v(out)") == pytest.approx(tran.vector("v(out)"), rel=1e-9, abs=1e-15)

    ac = read_raw(CASES / "rc_ac_binary.raw")
    table = read_table(CASES / "rc_ac.txt", ["v(out)"], complex_values=True)
    assert table.vector("v(out)") == pytest.approx(ac.vector("v(out)"), rel=1e-9)


def test_several_plots_in_one_file(tmp_path):
    both = tmp_path / "both.raw"
    both.write_bytes((CASES / "rc_tran_binary.raw").read_bytes() + (CASES / "rc_ac_ascii.raw").read_bytes())

    tran, ac = read_plots(both)
    assert (tran.title, tran.points) == ("Transient Analysis", 63)
    assert (ac.title, ac.points) == ("AC Analysis", 13)
    with pytest.raises(SpiceOutputError, match="holds 2 plots"):
        read_raw(both)


def test_missing_vector_names_the_ones_present():
    with pytest.raises(SpiceOutputError, match=r"no vector 'v\(mid\)', only time, v\(in\), v\(out\)"):
        read_raw(CASES / "rc_tran_binary.raw").vector("v(mid)")


# truncated and garbled raw files

def test_truncated_binary_raw_fails_with_the_counts(tmp_path):
    short = tmp_path / "short.raw"
    short.write_bytes((CASES / "rc_tran_binary.raw").read_bytes()[:-20])

    # 3 doubles a point, so 20 bytes short leaves 62 whole points
    match = r"short\.raw: header says 63 points, data holds 62 \(1492 of 1512 bytes\)"
    with pytest.raises(SpiceOutputError, match=match):
        read_raw(short)


def test_truncated_ascii_raw_fails_with_the_counts(tmp_path):
    short = tmp_path / "short.raw"
    lines = (CASES / "rc_tran_ascii.raw").read_text().splitlines(keepends=True)
    short.write_text("".join(lines[:-6]))

    # four lines a point, so point 61 keeps its index and two of its three values
    match = r"short\.raw: header says 63 points, data holds 61 and 3 stray values"
    with pytest.raises(SpiceOutputError, match=match):
        read_raw(short)


def test_variable_count_must_match_the_list(tmp_path):
    edited = tmp_path / "edited.raw"
    text = (CASES / "rc_tran_ascii.raw").read_text()
    edited.write_text(text.replace("No. Variables: 3", "No. Variables: 4"))

    with pytest.raises(SpiceOutputError, match="header says 4 variables but lists 3"):
        read_raw(edited)


def test_garbled_ascii_raw_value_names_the_point(tmp_path):
    garbled = tmp_path / "garbled.raw"
    text = (CASES / "rc_tran_ascii.raw").read_text()
    garbled.write_text(text.replace("2.498750624687656e-07", "2.49875O624687656e-07"))

    match = r"garbled\.raw: '2\.49875O624687656e-07' in point 1 is not a number"
    with pytest.raises(SpiceOutputError, match=match):
        read_raw(garbled)


# garbled tables

def test_garbled_table_token_names_file_and_line(tmp_path):
    garbled = tmp_path / "garbled.txt"
    lines = (CASES / "rc_tran.txt").read_text().splitlines(keepends=True)
    lines[4] = lines[4].replace("8.2375160438e-06", "8.2375160438e-0x")
    garbled.write_text("".join(lines))

    with pytest.raises(SpiceOutputError, match=r"garbled\.txt:5: '8\.2375160438e-0x' is not a number"):
        read_table(garbled, ["v(in)", "v(out)"])


def test_table_line_with_a_missing_column_names_file_and_line(tmp_path):
    garbled = tmp_path / "garbled.txt"
    lines = (CASES / "rc_tran.txt").read_text().splitlines(keepends=True)
    lines[6] = " ".join(lines[6].split()[:3]) + "\n"
    garbled.write_text("".join(lines))

    with pytest.raises(SpiceOutputError, match=r"garbled\.txt:7: 3 columns, expected 4 for 2 vectors"):
        read_table(garbled, ["v(in)", "v(out)"])


def test_table_read_with_the_wrong_vector_count_fails_on_line_one():
    with pytest.raises(SpiceOutputError, match=r"rc_tran\.txt:1: 4 columns, expected 6 for 3 vectors"):
        read_table(CASES / "rc_tran.txt", ["v(in)", "v(out)", "i(v1)"])


def test_table_scale_columns_must_agree(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0e+00 1.0e+00 0.0e+00 2.0e+00\n 1.0e-09 1.0e+00 2.0e-09 2.0e+00\n")

    with pytest.raises(SpiceOutputError, match=r"garbled\.txt:2: the scale columns disagree"):
        read_table(garbled, ["v(a)", "v(b)"])


def test_empty_raw_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")

    with pytest.raises(SpiceOutputError, match=r"empty\.raw: empty file"):
        read_raw(empty)


def test_empty_table_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")

    with pytest.raises(SpiceOutputError, match=r"empty\.txt: no data"):
        read_table(empty, ["v(out)"])


# printed figures

PRINTED = """\
Note: No compatibility mode selected!
flat_pct = 4.123000000e+00
xo_code = 5
thd_db    =   -7.12e+01
"""


def test_figures_read_by_name():
    assert read_figures(PRINTED, ["flat_pct", "THD_DB", "xo_code"]) == {
        "flat_pct": 4.123,
        "THD_DB": -71.2,
        "xo_code": 5.0,
    }


def test_repeated_figure_fails():
    with pytest.raises(SpiceOutputError, match="figure 'flat_pct' is repeated on lines 2, 5"):
        read_figures(PRINTED + "flat_pct = 4.2\n", ["flat_pct"])


@pytest.mark.parametrize("value", ["4.1 %", "four", "", "nan"])
def test_garbled_figure_fails(value):
    with pytest.raises(SpiceOutputError, match="figure 'flat_pct' on line 1 is not"):
        read_figures(f"flat_pct = {value}\n", ["flat_pct"])


def test_missing_figure_fails_but_unasked_lines_do_not_matter():
    assert read_figures(PRINTED + "junk = ???\n", ["xo_code"]) == {"xo_code": 5.0}
    with pytest.raises(SpiceOutputError, match="figure 'ugb_mhz' is missing"):
        read_figures(PRINTED, ["ugb_mhz"])


def test_sweep_halves_start_inside():
    assert sweep_halves("vin", 0, 3.3, 0.05, 1.65) == ["dc vin 1.6500 0.0000 -0.0500", "dc vin 1.7000 3.3000 0.0500"]


def test_sweep_halves_start_at_top_is_one_run():
    assert sweep_halves("vcm", 0, 1.0, 0.05, 1.0) == ["dc vcm 1.0000 0.0000 -0.0500"]


def test_sweep_halves_start_outside_fails():
    with pytest.raises(SpiceOutputError):
        sweep_halves("vin", 0, 3.3, 0.05, 3.5)


def _halves_table(tmp_path, scale):
    path = tmp_path / "halves.txt"
    path.write_text("".join(f"{x:g} {2 * x:g}\n" for x in scale))
    return read_table(path, ["twice"])


def test_joined_halves_rises(tmp_path):
    plot = joined_halves(_halves_table(tmp_path, [0.2, 0.1, 0.0, 0.3, 0.4]))
    assert np.allclose(plot.scale, [0.0, 0.1, 0.2, 0.3, 0.4])
    assert np.allclose(plot.vector("twice"), [0.0, 0.2, 0.4, 0.6, 0.8])


def test_joined_halves_falling_only(tmp_path):
    assert np.allclose(joined_halves(_halves_table(tmp_path, [0.2, 0.1, 0.0])).scale, [0.0, 0.1, 0.2])


def test_joined_halves_refuses_overlap(tmp_path):
    with pytest.raises(SpiceOutputError):
        joined_halves(_halves_table(tmp_path, [0.2, 0.1, 0.0, 0.2, 0.3]))


def test_joined_halves_refuses_a_second_fall(tmp_path):
    with pytest.raises(SpiceOutputError):
        joined_halves(_halves_table(tmp_path, [0.2, 0.1, 0.3, 0.4, 0.35]))
