"""Which ngspice log lines fail a run."""

from kettle import sim

STEPPING = """Note: Starting source stepping
Warning: singular matrix:  check node phase

Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_singular_step_of_the_operating_point_is_not_a_failure():
    assert sim.log_errors(STEPPING) == []


def test_singular_matrix_in_the_transient_fails():
    assert sim.log_errors("Warning: singular matrix:  check node phase\nWarning: timestep too small\n")
    assert sim.log_errors(STEPPING + "Warning: singular matrix:  check node tankp\n")


def test_errors_and_aborts_fail():
    assert sim.log_errors("Error: no such vector v(x)\n")
    assert sim.log_errors("tran simulation(s) aborted\n")
    assert sim.log_errors("") == []
