"""Deliberate bugs in the bias solve, each caught by the bias test against ngspice"""

import pytest

import planted

NGSPICE_TEST = "tests/test_bias_ngspice.py::test_bias_nodes_within_5_mv_of_ngspice_at_tt"
CASES = [("bias_stack_one_diode.patch", [NGSPICE_TEST]), ("bias_stack_one_finger.patch", [NGSPICE_TEST])]


def test_copy_without_a_patch_passes(tmp_path):
    code, counts = planted.run_tests(planted.copy_with(tmp_path), sorted({test for _, tests in CASES
                                                                         for test in tests}))
    print(f"copy without a patch: exit {code}, {counts}")
    assert code == 0 and counts.get("failed", 0) == 0 and counts.get("passed", 0) >= 1


@pytest.mark.parametrize("patch, tests", CASES, ids=[name for name, _ in CASES])
def test_deliberate_bug_fails_its_tests(tmp_path, patch, tests):
    code, counts = planted.run_tests(planted.copy_with(tmp_path, patch), tests)
    print(f"{patch}: exit {code}, {counts}")
    assert code == 1 and counts.get("failed", 0) >= 1 and not counts.get("error")
