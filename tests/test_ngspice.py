import pytest

from toddle_rail.ngspice import ERROR


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error: Transient op failed, timestep too small",
    "doAnalyses: TRAN:  Timestep too small; time = 1.54194e-07",
    "op simulation(s) aborted",
])
def test_log_lines_that_void_a_run(line):
    assert ERROR.search(f"Circuit: gm sweep\n{line}\nNo. of Data Rows : 331\n")


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Source stepping completed",
    "error_peak = 0.58751",
])
def test_log_lines_that_do_not(line):
    assert not ERROR.search(f"Circuit: gm sweep\n{line}\nNo. of Data Rows : 331\n")
