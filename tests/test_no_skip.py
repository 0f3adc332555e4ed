pytest_plugins = ["pytester"]

CASES = '''
import pytest

def test_missing_import():
    pytest.importorskip("nomodule_of_dholp")

@pytest.mark.skip(reason="off")
def test_marked_skip():
    pass

@pytest.mark.xfail(strict=True, reason="listed miss")
def test_listed_miss():
    assert False

def test_plain():
    pass
'''


def test_a_skip_fails_and_a_listed_miss_does_not(pytester):
    pytester.makepyfile(CASES)
    result = pytester.runpytest("-p", "no_skip")
    # a skip mark acts at set-up, so it fails there and counts as an error
    result.assert_outcomes(passed=1, failed=1, errors=1, xfailed=1)
    result.stdout.fnmatch_lines(["*skipped tests fail here*nomodule_of_dholp*"])


def test_without_the_plugin_the_same_file_skips(pytester):
    pytester.makepyfile(CASES)
    result = pytester.runpytest("-p", "no:no_skip")
    result.assert_outcomes(passed=1, skipped=2, xfailed=1)
