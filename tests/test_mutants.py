"""Deliberate test bugs, each caught by the tests that guard what it breaks"""

import pytest

import planted

REPORT = "tests/test_check_report.py"
PARTS = "tests/test_predict_parts.py"
GATE = "tests/test_gate.py"
GATE_TARGET = "tests/test_gate_target.py"
LINEAR = "tests/test_linear.py"
BIAS = "tests/test_bias_ngspice.py::test_bias_nodes_within_5_mv_of_ngspice_at_tt"
THREE_STACK = "tests/test_bias_ngspice.py::test_three_finger_ncas_stack_within_5_mv_of_ngspice_at_tt"
CASES = [
    # check and gate
    ("check_report_none.patch", [f"{REPORT}::test_report_lists_every_miss",
                                 f"{REPORT}::test_report_prints_none_under_an_empty_list"]),
    ("check_misses_none.patch", [f"{REPORT}::test_misses_are_sorted_and_unique_in_either_order",
                                 f"{REPORT}::test_no_miss_gives_an_empty_list",
                                 f"{REPORT}::test_verdict_on_the_miss_lists"]),
    ("gate_limit_none.patch", [f"{GATE}::test_limit_text_of_a_lower_and_an_upper_limit",
                               f"{GATE}::test_report_prints_each_gate_limit_in_its_header_and_stop_lines"]),
    ("gate_not_strict.patch", [f"{GATE_TARGET}::test_figure_must_be_tighter_than_its_row"]),
    ("gate_offset_ratio_three.patch", [f"{GATE_TARGET}::test_figure_must_be_tighter_than_its_row",
                                       f"{GATE_TARGET}::test_offset_room_is_the_nearer_bound_in_either_order"]),
    ("gate_headroom_fixed.patch", [f"{GATE}::test_verdict_follows_each_gate_value_of_the_target"]),
    ("gate_crossing_swapped.patch", [f"{GATE}::test_crossing_level_carries_its_own_name_and_process"]),
    ("check_gm_scaling.patch", [f"{REPORT}::test_gm_is_compared_in_microsiemens"]),
    ("check_lookup_scaling.patch", [f"{REPORT}::test_looked_up_gm_is_compared_in_microsiemens",
                                    f"{REPORT}::test_lookup_gm_of_either_sign_is_its_magnitude"]),
    ("check_offset_step.patch", ["tests/test_check.py::test_offset_sensitivity_is_per_millivolt_at_any_step"]),
    ("check_corner_below_sweep.patch", ["tests/test_check.py::test_corner_below_the_noise_sweep_stops_as_undecided"]),

    # prediction
    ("predict_roots_limit.patch", [f"{PARTS}::test_roots_keep_what_lies_below_ten_times_the_ugb",
                                   f"{PARTS}::test_roots_without_a_crossing_keep_everything_below_10_ghz"]),
    ("predict_noise_corner_step.patch", [f"{PARTS}::test_noise_corner_of_white_plus_flicker_on_a_coarse_grid"]),
    ("predict_offset_degeneration.patch", [f"{PARTS}::test_offset_refers_the_degenerated_sink_to_the_input"]),
    ("predict_noise_fingers.patch", [f"{PARTS}::test_reader_scales_currents_noise_and_capacitance_by_the_fingers"]),

    # tables and linear circuits
    ("lookup_missing_path.patch", ["tests/test_tables_units.py::test_missing_table_error_names_its_file"]),
    ("lookup_missing_noise.patch", ["tests/test_tables_units.py::test_table_lacking_one_array_is_refused_naming_it"]),
    ("linear_rows_finite_negated.patch",
     [f"{LINEAR}::test_node_rows_that_are_not_finite_fail_and_finite_ones_are_returned"]),
    ("linear_rows_always_direct.patch", [f"{LINEAR}::test_az1_circuits_together_keep_their_own_sweep_and_rows"]),

    # layout check
    ("layout_check_bodies.patch",
     ["tests/test_layout_check.py::test_built_pair_ties_its_well_to_tail_and_the_substrate_to_vss",
      "tests/test_layout_check.py::test_cell_with_an_n_tap_but_no_p_tap_fails"]),

    # splines
    ("spline_basis_axis.patch",
     ["tests/test_spline.py::test_basis_at_the_middle_of_uniform_knots_against_the_formula"]),

    # bias solve against ngspice
    ("bias_stack_one_diode.patch", [BIAS]),
    ("bias_stack_one_finger.patch", [BIAS]),
    ("bias_stack_lower_source.patch", [THREE_STACK]),
    ("bias_pbias_unit.patch", ["tests/test_bias_solve.py::test_pbias_diode_carries_the_reference_current"]),
]


def test_copy_without_a_patch_passes(tmp_path):
    tests = sorted({test for _, named in CASES for test in named})
    code, counts = planted.run_tests(planted.copy_with(tmp_path), tests)
    print(f"copy without a patch: exit {code}, {counts}")
    assert code == 0 and counts.get("failed", 0) == 0 and counts.get("passed", 0) >= len(tests)


@pytest.mark.parametrize("patch, tests", CASES, ids=[name for name, _ in CASES])
def test_deliberate_bug_fails_its_tests(tmp_path, patch, tests):
    code, counts = planted.run_tests(planted.copy_with(tmp_path, patch), tests)
    print(f"{patch}: exit {code}, {counts}")
    assert code == 1 and counts.get("failed", 0) >= 1 and not counts.get("error")
