# ==============================================================================
# test_tables.py: refusals of the characterisation table readers
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from isearchsizer import tables
from isearchsizer.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("trip.csv", "charge.csv", "switch.csv", "delay.csv", "sigma.csv", "wiring.csv")


@pytest.fixture()
def copied(tmp_path):
    for name in NAMES:
        shutil.copy(ROOT / "data" / name, tmp_path / name)
    return tmp_path


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, count))


def second_line(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")][1]


def test_committed_tables_load():
    loaded = tables.load(ROOT / "data")
    assert loaded.sizes() and loaded.supplies() == [1.08, 1.2, 1.32]


@pytest.mark.parametrize("name", NAMES)
def test_missing_table_fails(copied, name):
    (copied / name).unlink()
    with pytest.raises(TableError, match="missing"):
        tables.load(copied)


@pytest.mark.parametrize("name, column", [("trip.csv", "trip_v"), ("charge.csv", "x0.500"), ("delay.csv", "delay_ns"),
                                          ("sigma.csv", "sigma_mv"), ("switch.csv", "q_inj_fc"), ("wiring.csv", "value")])
def test_garbled_number_fails(copied, name, column):
    path = copied / name
    header = [line for line in path.read_text().splitlines() if not line.startswith("#")][0].split(",")
    row = second_line(path).split(",")
    row[header.index(column)] += "x"
    edit(path, second_line(path), ",".join(row))
    with pytest.raises(TableError, match="not a number"):
        tables.load(copied)


def test_ragged_row_fails(copied):
    path = copied / "trip.csv"
    row = second_line(path)
    edit(path, row, row + ",7")
    with pytest.raises(TableError, match="fields"):
        tables.load(copied)


def test_missing_column_fails(copied):
    edit(copied / "trip.csv", ",trip_v", ",trip")
    with pytest.raises(TableError, match="no column trip_v"):
        tables.load(copied)


def test_header_only_fails(copied):
    path = copied / "switch.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(TableError, match="no rows"):
        tables.load(copied)


def test_unknown_quantity_fails(copied):
    edit(copied / "charge.csv", ",q_fc,", ",q_pc,")
    with pytest.raises(TableError, match="quantity"):
        tables.load(copied)


def test_missing_wiring_group_fails(copied):
    path = copied / "wiring.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("mid,")) + "\n")
    with pytest.raises(TableError, match="no mid"):
        tables.load(copied)


def test_negative_sigma_fails(copied):
    path = copied / "sigma.csv"
    header = [line for line in path.read_text().splitlines() if not line.startswith("#")][0].split(",")
    row = second_line(path).split(",")
    row[header.index("sigma_mv")] = "-" + row[header.index("sigma_mv")]
    edit(path, second_line(path), ",".join(row))
    with pytest.raises(TableError, match="not positive"):
        tables.load(copied)


def test_sigma_fit_of_missing_length_fails():
    with pytest.raises(TableError, match="no trip sigma"):
        tables.load(ROOT / "data").sigma_fit(1.08, 0.77)
