import pytest

from bobtau import spice

pytest_plugins = ["pytester"]

LAUNCH_BUDGET = 40


def pytest_sessionfinish(session):
    if spice.launches > LAUNCH_BUDGET and session.exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_line(f"ngspice launches: {spice.launches}")
    if spice.launches > LAUNCH_BUDGET:
        terminalreporter.write_line(f"over the budget of {LAUNCH_BUDGET} launches a session, so the session fails")
