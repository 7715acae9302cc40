"""Tests of the ngspice log check"""

from klovco import ngspice


def test_gmin_fallback_that_source_stepping_completes_passes():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert ngspice.fatal_lines(log) == []


def test_failed_source_stepping_is_fatal():
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    assert ngspice.fatal_lines(log) == ["Warning: source stepping failed"]


def test_transient_operating_point_is_fatal():
    assert ngspice.fatal_lines("Note: Transient op started\n")


def test_errors_and_small_timesteps_are_fatal():
    for line in ("Error: no such vector", "doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted: failed"):
        assert ngspice.fatal_lines(line + "\n") == [line]
