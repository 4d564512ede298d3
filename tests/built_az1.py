"""The committed AZ1 sizing and its target with the built tables, for the tests that predict from them"""

from pathlib import Path

import pytest

from arnsize import kit, sizes, target
from arnsize.az1 import predict

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
TARGET = ROOT / "targets" / "az1.yaml"


def load():
    """The target, the committed sizes, the target's corners by name and every table they use, opened;
    a test fails where the tables are not built."""
    if not TABLES.is_dir():
        pytest.fail(f"{TABLES} is missing; run 'make tables' before the tests")
    goal = target.load(TARGET)
    sized = sizes.load(COMMITTED)
    corners = {corner.name: corner for corner in kit.corners(goal.limits)}
    return goal, sized, corners, predict.open_tables(TABLES, corners, sized, goal.kit)
