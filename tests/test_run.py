"""The test command's verdict (tests/run.py): a test recorded as skipped fails the run as a
failed one does. Each outcome is planted on the run's own result, as a runner records it."""
import io
import sys
import unittest

from tests import run


def verdict(outcome):
    """run.passed of a one-test run whose result records `outcome(result, test)`."""
    case = type("Case", (unittest.TestCase,), {"test_it": lambda self: None})   # not collected by discovery
    result, test = run.Recorder(io.StringIO(), False, 0), case("test_it")
    result.startTest(test)
    outcome(result, test)
    result.stopTest(test)
    return run.passed(result)


def failure(result, test):
    try:
        raise AssertionError("planted")
    except AssertionError:
        result.addFailure(test, sys.exc_info())


class Verdict(unittest.TestCase):
    def test_passing_run_passes(self):
        self.assertTrue(verdict(lambda result, test: result.addSuccess(test)))

    def test_planted_skip_fails_the_run(self):
        self.assertFalse(verdict(lambda result, test: result.addSkip(test, "planted")))

    def test_planted_failure_fails_the_run(self):
        self.assertFalse(verdict(failure))
