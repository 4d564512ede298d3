"""Linear prediction on the built tables"""

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import built_az1
from arnsize.az1 import linear, predict, report
from arnsize.tables import TableError
from built_az1 import COMMITTED, TABLES, TARGET

ROOT = Path(__file__).resolve().parents[1]
SWAPPED = ROOT / "tests" / "faults" / "swapped_table_axes.patch"

# Predict at every level that a row needs and print one line a level: the figures, or the failure. Any
# exception other than a failed prediction escapes and ends the script with a traceback.
SCRIPT = """
import json, sys
sys.path.insert(0, sys.argv[4])
import arnsize
assert arnsize.__file__.startswith(sys.argv[4]), arnsize.__file__
from arnsize import kit, sizes, target
from arnsize.az1 import predict, report
from arnsize.tables import TableError
goal = target.load(sys.argv[1])
sized = sizes.load(sys.argv[2])
corners = {corner.name: corner for corner in kit.corners(goal.limits)}
supplies, wanted = report.levels(goal.limits, goal.vcm_v)
tables = predict.open_tables(sys.argv[3], corners, sized, goal.kit)
for name, vcm in wanted:
    condition = predict.Condition(name, supplies[name], vcm)
    try:
        found = predict.predict(sized, tables[name], condition, goal.output_v, goal.load_pf * 1e-12)
        print(json.dumps({"level": [name, vcm], "figures": found.figures}), flush=True)
    except TableError as error:
        print(json.dumps({"level": [name, vcm], "failed": str(error)}), flush=True)
"""


def loaded():
    return built_az1.load()


def run_copy(tmp_path, patch=None):
    """The prediction script on a copy of the package, with a patch applied to the copy."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "arnsize", copy / "arnsize")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(f"{patch.name} does not apply: {done.stdout}{done.stderr}")
    done = subprocess.run([sys.executable, "-c", SCRIPT, str(TARGET), str(COMMITTED), str(TABLES), str(copy)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout, done.stderr[-2000:])
    assert done.returncode == 0, f"the prediction crashed: {done.stderr[-400:]}"
    return [json.loads(line) for line in done.stdout.splitlines()]


def test_copy_without_a_patch_predicts_every_level(tmp_path):
    found = run_copy(tmp_path)
    assert len(found) == 8 and all("figures" in item for item in found)


def test_swapped_axes_give_failed_predictions_never_a_crash(tmp_path):
    found = run_copy(tmp_path, SWAPPED)
    failed = [item for item in found if "failed" in item]
    print(f"{len(failed)} of {len(found)} levels failed under the swapped axes")
    assert len(found) == 8
    for item in found:
        assert "figures" in item or item["failed"].strip()


def test_solver_failure_is_a_failed_prediction(monkeypatch):
    goal, sized, corners, tables = loaded()

    def singular(*_, **__):
        raise linear.SolveError("the node equations are singular")

    monkeypatch.setattr(predict.linear, "loop_figures_many", singular)
    with pytest.raises(TableError, match="no prediction at tt, vcm 0.3 V: the node equations are singular"):
        predict.predict(sized, tables["tt"], predict.Condition("tt", 1.8, 0.3), goal.output_v, 2e-12)


def test_benchmark_prints_the_six_conditions():
    goal, sized, corners, tables = loaded()
    supplies, wanted = report.levels(goal.limits, goal.vcm_v)
    conditions = [predict.Condition(name, supplies[name], vcm) for name, vcm in wanted]
    found, (seconds, count) = predict.predict_all(sized, tables, conditions, goal.output_v, 2e-12)
    text = predict.benchmark_text(predict.Benchmark([seconds], 1, count), 2.5)
    print(text)
    assert list(found) == wanted
    assert count == 6 and seconds > 0
    assert text.splitlines() == [
        "Tables opened in 2500 ms of CPU",
        f"Prediction time: median {seconds * 1e3:.1f} ms of CPU for one candidate at 6 conditions, over 1 "
        f"candidates predicted of 1 tried (the sizes with one role's length stepped over its table's lengths), "
        f"{'within' if seconds * 1e3 <= 20 else 'over'} the budget of 20 ms"]


@pytest.mark.parametrize("seconds, word", [([0.0201], "over"), ([0.0199], "within"),
                                           ([0.030, 0.0199, 0.001], "within"), ([0.001, 0.0201, 0.030], "over"),
                                           ([], "over")])
def test_benchmark_budget_on_both_sides(seconds, word):
    assert f", {word} the budget of 20 ms" in predict.benchmark_text(predict.Benchmark(seconds, 3, 6), 1.0)


def test_inner_node_of_the_bias_stack_lies_between_its_ends():
    goal, sized, corners, tables = loaded()
    nodes, *_ = predict.solve(sized, tables["tt"], predict.Condition("tt", 1.8, 0.3), goal.output_v)
    print({name: round(nodes[name], 4) for name in ("ncas", "mnn_1", "rnc")})
    assert nodes["rnc"] < nodes["mnn_1"] < nodes["ncas"]
    points = {item[0]: item for item in predict.group_points(sized, tables["tt"], nodes)}
    assert points["MNNS1"][3:6] == ("ncas", "ncas", "mnn_1")
    assert points["MNNS2"][3:6] == ("mnn_1", "ncas", "rnc")
    assert math.isclose(points["MNNS1"][7].id, points["MNNS2"][7].id, rel_tol=0.02)
