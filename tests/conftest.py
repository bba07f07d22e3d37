import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import misses  # noqa: E402

KNOWN = {}
OUTCOMES = {}


def node_name(item):
    """Node id from the project's root, whatever folder pytest took as its root."""
    path = pathlib.Path(str(item.path)).resolve()
    try:
        relative = path.relative_to(ROOT).as_posix()
    except ValueError:
        return item.nodeid
    _, _, rest = item.nodeid.partition("::")
    return f"{relative}::{rest}" if rest else relative


def pytest_configure(config):
    try:
        KNOWN.update(misses.listed("pytest"))
    except misses.MissesError as error:
        raise pytest.UsageError(f"list of known misses: {error}") from None


def pytest_collection_modifyitems(config, items):
    for item in items:
        name = node_name(item)
        if name in KNOWN:
            item.user_properties.append(("known_miss", name))
            item.add_marker(pytest.mark.xfail(reason=f"known miss: {KNOWN[name]}", strict=False))


def pytest_runtest_logreport(report):
    name = dict(report.user_properties).get("known_miss")
    if name is None:
        return
    if report.when == "call" or report.outcome != "passed":
        OUTCOMES[name] = "fails" if hasattr(report, "wasxfail") and report.skipped else report.outcome


def pytest_terminal_summary(terminalreporter):
    if not KNOWN:
        return
    terminalreporter.section("known misses")
    for name, reason in KNOWN.items():
        outcome = OUTCOMES.get(name, "not run")
        label = {"fails": "known miss", "passed": "listed miss passes"}.get(outcome, outcome)
        terminalreporter.write_line(f"{label}: {name} (listed: {reason})")
