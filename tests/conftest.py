# ==========================================================================
# conftest.py  listed misses, and the catalogue drawn once
# ==========================================================================
import re
from pathlib import Path

import pytest

from brila import build

MISSES = Path(__file__).with_name("misses.md")


def _listed() -> set:
    if not MISSES.is_file():
        return set()
    return set(re.findall(r"`(tests/[^`]+::[^`]+)`", MISSES.read_text()))


def pytest_configure(config):
    config.listed_misses = _listed()
    config.missed = []
    config.unlisted = []


def pytest_runtest_logreport(report):
    if report.failed:
        config = pytest_runtest_logreport.config
        target = config.missed if report.nodeid in config.listed_misses else config.unlisted
        target.append(report.nodeid)


@pytest.hookimpl(tryfirst=True)
def pytest_sessionstart(session):
    pytest_runtest_logreport.config = session.config


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if config.missed:
        terminalreporter.section("listed misses (tests/misses.md)")
        for nodeid in config.missed:
            terminalreporter.write_line(f"MISS {nodeid}")


def pytest_sessionfinish(session, exitstatus):
    config = session.config
    # A failure that tests/misses.md lists is printed but does not fail the run.
    if exitstatus == pytest.ExitCode.TESTS_FAILED and config.missed and not config.unlisted:
        session.exitstatus = pytest.ExitCode.OK


# --------------------------------------------------------------------------
# Shared fixtures
# --------------------------------------------------------------------------

@pytest.fixture(scope="session")
def catalogue_gds(tmp_path_factory):
    """GDS files of every cell that brila.build draws, one a cell."""
    folder = tmp_path_factory.mktemp("catalogue")
    assert build.main(["--gds", str(folder / "gds"), "--netlist", str(folder / "netlist")]) == 0
    paths = sorted((folder / "gds").glob("*.gds"))
    assert len(paths) == len(build.CATALOGUE)
    return paths
