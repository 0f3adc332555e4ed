import pytest


# A skipped test reads as a pass in a summary that nobody opens, so every skip is reported as a
# failure. A strict expected failure is still allowed: it stands for a listed miss.
@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if report.skipped and not hasattr(report, "wasxfail"):
        reason = report.longrepr[2] if isinstance(report.longrepr, tuple) else str(report.longrepr)
        report.outcome = "failed"
        report.longrepr = "skipped tests fail here: %s" % reason
