# ==============================================================================
# test_tables.py: refusals of the characterisation table readers
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from isearchsizer import tables
from isearchsizer.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("trip.csv", "charge.csv", "switch.csv", "delay.csv", "sigma.csv")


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
                                          ("sigma.csv", "sigma_mv"), ("switch.csv", "q_inj_fc")])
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


# ------------------------------------------------------------------------------
# Autozeroed detector
# ------------------------------------------------------------------------------
AZ_NAMES = ("az_trip.csv", "az_charge.csv", "az_inject.csv", "az_wake.csv", "az_sigma.csv", "az_history.csv")


@pytest.fixture()
def az_copied(copied):
    for name in AZ_NAMES:
        shutil.copy(ROOT / "data" / name, copied / name)
    return copied


def garble(path, column, value=None):
    header = [line for line in path.read_text().splitlines() if not line.startswith("#")][0].split(",")
    row = second_line(path).split(",")
    row[header.index(column)] = row[header.index(column)] + "x" if value is None else value
    edit(path, second_line(path), ",".join(row))


def test_committed_az_tables_load():
    loaded = tables.load_autozero(ROOT / "data")
    assert loaded.candidates() and loaded.sigma and loaded.wake


@pytest.mark.parametrize("name", AZ_NAMES)
def test_missing_az_table_fails(az_copied, name):
    (az_copied / name).unlink()
    with pytest.raises(TableError, match="missing"):
        tables.load_autozero(az_copied)


@pytest.mark.parametrize("name, column", [("az_trip.csv", "crowbar_ua"), ("az_charge.csv", "d+0.000"),
                                          ("az_inject.csv", "q_inj_fc"), ("az_wake.csv", "wake_ns"),
                                          ("az_sigma.csv", "sigma_hi_mv"), ("az_history.csv", "history_mv")])
def test_garbled_az_number_fails(az_copied, name, column):
    garble(az_copied / name, column)
    with pytest.raises(TableError, match="not a number"):
        tables.load_autozero(az_copied)


@pytest.mark.parametrize("name, column", [("az_trip.csv", "crowbar_ua"), ("az_wake.csv", "reset_ns"),
                                          ("az_sigma.csv", "c_tot_ff"), ("az_inject.csv", "load_ff")])
def test_non_positive_az_figure_fails(az_copied, name, column):
    garble(az_copied / name, column, "0")
    with pytest.raises(TableError, match="not positive"):
        tables.load_autozero(az_copied)


@pytest.mark.parametrize("name", AZ_NAMES)
def test_repeated_az_row_fails(az_copied, name):
    path = az_copied / name
    path.write_text(path.read_text() + second_line(path) + "\n")
    with pytest.raises(TableError, match="twice"):
        tables.load_autozero(az_copied)


def test_az_charge_columns_must_cross_the_trip(az_copied):
    path = az_copied / "az_charge.csv"
    path.write_text(path.read_text().replace(",d+0.", ",e+0."))
    with pytest.raises(TableError, match="through the trip"):
        tables.load_autozero(az_copied)


def test_unknown_az_quantity_fails(az_copied):
    edit(az_copied / "az_charge.csv", ",q_fc,", ",q_pc,")
    with pytest.raises(TableError, match="quantity"):
        tables.load_autozero(az_copied)


# ------------------------------------------------------------------------------
# Search history
# ------------------------------------------------------------------------------
def test_history_without_its_spread_column_fails(az_copied):
    edit(az_copied / "az_history.csv", ",history_mv", ",history")
    with pytest.raises(TableError, match="no column history_mv"):
        tables.load_autozero(az_copied)


def test_ragged_history_row_fails(az_copied):
    path = az_copied / "az_history.csv"
    row = second_line(path)
    edit(path, row, row.rsplit(",", 1)[0])
    with pytest.raises(TableError, match="fields"):
        tables.load_autozero(az_copied)


def test_negative_history_spread_fails(az_copied):
    garble(az_copied / "az_history.csv", "history_mv", "-0.1")
    with pytest.raises(TableError, match="negative"):
        tables.load_autozero(az_copied)


def test_history_load_must_be_positive(az_copied):
    garble(az_copied / "az_history.csv", "load_ff", "0")
    with pytest.raises(TableError, match="not positive"):
        tables.load_autozero(az_copied)


def test_history_read_in_volts():
    loaded = tables.load_autozero(ROOT / "data")
    spreads = [spread for table in loaded.history.values() for spread in table.values()]
    assert spreads and max(spreads) < 0.05 and min(spreads) >= 0
