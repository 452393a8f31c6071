# ------------------------------------------------------------------------------------------------
# test_logic_bench.py: tests of the logic bench's result reading
# ------------------------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import logic  # noqa: E402


def xml(*tests):
    """results.xml with (name, error_type or None) testcases."""
    cases = "".join(f'<testcase name="{name}">' + (f'<failure error_type="{error}"/>' if error else "")
                    + "</testcase>" for name, error in tests)
    return f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>'


def rows(*cases):
    return "".join(json.dumps({"case": name, "passed": passed, "detail": {}}) + "\n" for name, passed in cases)


# ================================================================================================
# cocotb results
# ================================================================================================
def test_all_passed():
    got = logic.judge(["a", "b"], xml(("a", None), ("b", None)), rows(("a", True), ("b1", True), ("b2", True)))
    assert len(got) == 3 and sum(not row["passed"] for row in got) == 0


def test_failure_by_assertion_counts():
    got = logic.judge(["a", "b"], xml(("a", "AssertionError"), ("b", None)), rows(("a", False), ("b", True)))
    assert [row["passed"] for row in got] == [False, True]


def test_two_failing_cases_of_one_test():
    got = logic.judge(["a"], xml(("a", "AssertionError")), rows(("a1", False), ("a2", False), ("a3", True)))
    assert sum(not row["passed"] for row in got) == 2


@pytest.mark.parametrize("xml_text", [xml(("a", "RuntimeError")), xml(("a", "ValueError")),
                                      '<testsuites><testcase name="a"><failure/></testcase></testsuites>'])
def test_crash_cannot_run(xml_text):
    with pytest.raises(logic.CantRun, match="crashed"):
        logic.judge(["a"], xml_text, rows(("a", False)))


def test_failure_without_failing_case_cannot_run():
    with pytest.raises(logic.CantRun, match="without recording"):
        logic.judge(["a", "b"], xml(("a", "AssertionError"), ("b", None)), rows(("a", True), ("b", True)))


def test_missing_test_cannot_run():
    with pytest.raises(logic.CantRun, match="did not run: b"):
        logic.judge(["a", "b"], xml(("a", None)), rows(("a", True)))


@pytest.mark.parametrize("xml_text, rows_text", [
    ("<testsuites><testcase", rows(("a", True))),
    (xml(("a", None)), '{"case": "a", "passed": tr'),
    (xml(("a", None)), '{"case": "a"}\n'),
    (xml(("a", None)), ""),
])
def test_garbled_or_empty_cannot_run(xml_text, rows_text):
    with pytest.raises(logic.CantRun):
        logic.judge(["a"], xml_text, rows_text)


def test_nothing_selected_cannot_run():
    with pytest.raises(logic.CantRun):
        logic.judge([], xml(("a", None)), rows(("a", True)))


# ================================================================================================
# reset test output
# ================================================================================================
def test_reset_known_answer():
    assert logic.reset_result("unknown output x\nsamples = 48779\nunknown_outputs = 3\ncpu_min = 0.1\n") == (3, 48779)


@pytest.mark.parametrize("text", ["", "samples = 10\n", "unknown_outputs = 0\n",
                                  "samples = 0\nunknown_outputs = 0\n", "samples = x\nunknown_outputs = 0\n"])
def test_reset_garbled_cannot_run(text):
    with pytest.raises(logic.CantRun):
        logic.reset_result(text)
