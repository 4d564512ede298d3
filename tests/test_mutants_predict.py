"""Deliberate test bugs in the prediction, each caught by its tests"""

import pytest

import planted

PARTS = "tests/test_predict_parts.py"
CASES = [
    ("predict_roots_limit.patch", [f"{PARTS}::test_roots_keep_what_lies_below_ten_times_the_ugb",
                                   f"{PARTS}::test_roots_without_a_crossing_keep_everything_below_10_ghz"]),
    ("predict_noise_corner_step.patch", [f"{PARTS}::test_noise_corner_of_white_plus_flicker_on_a_coarse_grid"]),
    ("predict_offset_degeneration.patch", [f"{PARTS}::test_offset_refers_the_degenerated_sink_to_the_input"]),
    ("predict_noise_fingers.patch",
     [f"{PARTS}::test_reader_scales_currents_noise_and_capacitance_by_the_fingers"]),
]


def test_copy_without_a_patch_passes(tmp_path):
    code, counts = planted.run_tests(planted.copy_with(tmp_path), [test for _, tests in CASES for test in tests])
    print(f"copy without a patch: {counts}")
    assert code == 0 and counts.get("failed", 0) == 0 and counts.get("passed", 0) >= 1


@pytest.mark.parametrize("patch, tests", CASES, ids=[name for name, _ in CASES])
def test_deliberate_bug_fails_its_tests(tmp_path, patch, tests):
    code, counts = planted.run_tests(planted.copy_with(tmp_path, patch), tests)
    print(f"{patch}: {counts}")
    assert code == 1 and counts.get("failed", 0) >= 1 and not counts.get("error")
