"""Deliberate test bugs on a copy of the package"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "mutants"
# read only by the tests, so the copy links them
LINKED = ("build", "design", "targets", "signoff", "doc", "pyproject.toml")
RUN_LIMIT_S = 900
SUMMARY = re.compile(r"^=*\s*(\d+ \w+(?:, \d+ \w+)*) in [\d.]+s\b")


def copy_with(tmp_path, patch=None):
    """A copy of the package and its tests with one deliberate test bug applied."""
    copy = tmp_path / "copy"
    skipped = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    shutil.copytree(ROOT / "arnsize", copy / "arnsize", ignore=skipped)
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=skipped)
    for name in LINKED:
        if (ROOT / name).exists():
            (copy / name).symlink_to(ROOT / name)
    if patch is not None:
        patch = MUTANTS / patch
        if not patch.is_file():
            pytest.fail(f"{patch}: no such patch")
        done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=copy,
                              capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(f"{patch.name} does not apply: {done.stdout}{done.stderr}")
    return copy


def run_tests(copy, tests):
    """Some tests of the copy on the copy's package: the counts of pytest's summary line, by outcome."""
    env = dict(os.environ, PYTHONPATH=f"{copy}{os.pathsep}{copy / 'tests'}", PYTHONDONTWRITEBYTECODE="1")
    where = subprocess.run([sys.executable, "-c", "import arnsize; print(arnsize.__file__)"], cwd=copy, env=env,
                           capture_output=True, text=True)
    if not where.stdout.startswith(str(copy)):
        pytest.fail(f"the copy imports arnsize from {where.stdout.strip() or where.stderr[-300:]}")

    # run the named tests of the copy; one that does not exist is a collection error, never a pass
    try:
        done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-o",
                               "addopts=", *tests], cwd=copy, env=env, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"the tests of the copy did not finish within {RUN_LIMIT_S} s")
    print(done.stdout[-3000:], done.stderr[-1000:])
    lines = [SUMMARY.match(line) for line in done.stdout.splitlines()]
    summary = [match[1] for match in lines if match]
    if not summary:
        pytest.fail(f"no pytest summary line in the copy's run: {done.stdout[-500:]}{done.stderr[-500:]}")
    counts = {}
    for part in summary[-1].split(", "):
        number, _, outcome = part.partition(" ")
        if not number.isdigit():
            pytest.fail(f"unread pytest summary {summary[-1]!r}")
        counts[outcome.rstrip("s") if outcome in ("errors", "warnings") else outcome] = int(number)
    return done.returncode, counts
