"""Checks of the built tables"""

from pathlib import Path

import numpy as np
import pytest

from arnsize import kit
from arnsize.tables import TableError, lookup
from arnsize.tables.sweep import SATURATED_VDS

TABLES = Path("build/tables")
LIMITS = "signoff/az1.limits.toml"
WIDTHS = {"nfet_01v8": 4.0, "pfet_01v8": 4.0, "pfet_01v8_lvt": 10.0}


def _tables():
    if not TABLES.is_dir():
        pytest.fail(f"{TABLES} is missing; run 'make tables' before the tests")
    for corner in kit.corners(LIMITS):
        for model, width in WIDTHS.items():
            yield corner, model, lookup.open_table(TABLES, corner, model, width)


def test_every_corner_and_device_has_its_table():
    found = [(corner.name, model, table.temp) for corner, model, table in _tables()]
    print(f"tables: {len(found)} tables read")
    assert len(found) == 9
    for corner, model, table in _tables():
        assert table.process == corner.process and table.temp == corner.temp
        assert table.lengths[0] == 0.35 and table.lengths[-1] >= 8


def test_header_states_usable_range_for_each_length():
    for corner, model, table in _tables():
        assert len(table.ranges) == table.lengths.size
        for floor, ceiling in table.ranges:
            assert 0 < floor < ceiling


def test_gm_id_falls_across_the_usable_range():
    # every saturated sweep must have gm/ID falling monotonically above the stated floor
    for corner, model, table in _tables():
        for index_length, length in enumerate(table.lengths):
            floor, ceiling = table.ranges[index_length]
            for index_bulk in range(table.vsb.size):
                for index_drain in np.nonzero(table.vds >= SATURATED_VDS)[0]:
                    current = table.arrays["id"][index_length, index_bulk, index_drain]
                    ratio = table.arrays["gm"][index_length, index_bulk, index_drain] / current
                    inside = current / table.finger_width_um >= floor
                    assert np.all(np.diff(ratio[inside]) < 0), \
                        f"{corner.name} {model} L={length:g}: gm/ID rises above the floor {floor:.3g} A/um"


def test_pfet_bump_lies_below_the_usable_range():
    corner = kit.corners(LIMITS)[0]
    table = lookup.open_table(TABLES, corner, "pfet_01v8", 4.0)
    index_length = list(table.lengths).index(4.0)
    current = table.arrays["id"][index_length, 0, list(table.vds).index(0.9)]
    ratio = table.arrays["gm"][index_length, 0, list(table.vds).index(0.9)] / current
    rises = np.nonzero(np.diff(ratio) >= 0)[0]
    bump_density = current[rises[-1]] / table.finger_width_um
    floor, _ = table.ranges[index_length]
    print(f"tables: tt pfet_01v8 L=4: gm/ID bump at {bump_density:.3g} A/um, usable from {floor:.3g} A/um")
    assert rises.size > 0 and bump_density < floor
    with pytest.raises(TableError, match="outside the usable density range"):
        table.point(4.0, 0.9, 0.0, density=bump_density)
