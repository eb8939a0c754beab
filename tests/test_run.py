"""The test command's verdict (tests/run.py): a skipped test fails the run as a failed one does."""
import io
import unittest

from tests import run


def verdict(body):
    """run.passed of a one-test run whose test does `body(self)`."""
    case = type("Case", (unittest.TestCase,), {"test_it": body})
    return run.passed(unittest.TextTestRunner(stream=io.StringIO(), resultclass=run.Recorder).run(case("test_it")))


class Verdict(unittest.TestCase):
    def test_passing_run_passes(self):
        self.assertTrue(verdict(lambda self: None))

    def test_planted_skip_fails_the_run(self):
        self.assertFalse(verdict(lambda self: self.skipTest("planted")))

    def test_planted_failure_fails_the_run(self):
        self.assertFalse(verdict(lambda self: self.fail("planted")))
