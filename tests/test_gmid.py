import math

import pytest

from model import gmid

SCALE = 5e-3
CGG = 1e-14


def square_law_rows(vds, gds_ratio):
    # id = k vgs^2, so gm/id = 2 / vgs exactly
    rows = []
    for step in range(2, 21):
        vgs = 0.05 * step
        current = SCALE * vgs ** 2
        rows.append((vgs, vds, current, 2 * SCALE * vgs, current / gds_ratio, CGG))
    return rows


def write_table(path, rows, header=gmid.COLUMNS):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9e}" for value in row) + "\n")
    return path


@pytest.fixture
def table(tmp_path):
    rows = square_law_rows(0.9, 20.0) + square_law_rows(0.2, 5.0)
    return gmid.read_table(write_table(tmp_path / "device_l1.csv", rows))


def test_reader_keeps_columns(table):
    assert set(table) == set(gmid.COLUMNS)
    assert len(table["vgs"]) == 38
    assert table["id"][0] == pytest.approx(SCALE * 0.01, rel=1e-6)


def test_current_density_at_grid_point(table):
    # gm/id = 10 at vgs = 0.2 V
    expected = SCALE * 0.04 / gmid.WIDTH_UM
    assert gmid.current_density(table, 10.0, 0.9) == pytest.approx(expected, rel=1e-6)


def test_current_density_between_points(table):
    gm_id = 2 / 0.225
    expected = SCALE * 0.225 ** 2 / gmid.WIDTH_UM
    assert gmid.current_density(table, gm_id, 0.9) == pytest.approx(expected, rel=0.02)


def test_gain_and_ft(table):
    assert gmid.intrinsic_gain(table, 10.0, 0.9) == pytest.approx(200.0, rel=1e-6)
    assert gmid.intrinsic_gain(table, 10.0, 0.2) == pytest.approx(50.0, rel=1e-6)
    expected_ft = 2 * SCALE * 0.2 / (2 * math.pi * CGG)
    assert gmid.transit_frequency(table, 10.0, 0.9) == pytest.approx(expected_ft, rel=1e-6)
    assert gmid.gate_voltage(table, 10.0, 0.9) == pytest.approx(0.2, abs=1e-9)


def test_weak_inversion_bump_is_dropped(tmp_path):
    rows = square_law_rows(0.9, 20.0)
    # a leakage tail below the sweep, where gm/id falls again toward vgs = 0
    rows = [(0.05, 0.9, 1e-9, 2e-9, 1e-10, CGG)] + rows
    table = gmid.read_table(write_table(tmp_path / "bump.csv", rows))
    assert gmid.current_density(table, 10.0, 0.9) == pytest.approx(SCALE * 0.04 / gmid.WIDTH_UM, rel=1e-6)


def test_out_of_range_and_missing_vds(table):
    with pytest.raises(gmid.TableError):
        gmid.current_density(table, 50.0, 0.9)
    with pytest.raises(gmid.TableError):
        gmid.intrinsic_gain(table, 10.0, 0.5)


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "vgs,vds,id,gm\n0.1,0.9,1e-6,1e-5\n",
    "vgs,vds,id,gm,gds,cgg\n0.1,0.9,1e-6,1e-5,1e-7\n0.2,0.9,2e-6,2e-5,2e-7,1e-14\n",
    "vgs,vds,id,gm,gds,cgg\n0.1,0.9,1e-6,abc,1e-7,1e-14\n0.2,0.9,2e-6,2e-5,2e-7,1e-14\n",
    "vgs,vds,id,gm,gds,cgg\n0.1,0.9,1e-6,nan,1e-7,1e-14\n0.2,0.9,2e-6,2e-5,2e-7,1e-14\n",
    "vgs,vds,id,gm,gds,cgg\n0.1,0.9,1e-6,1e-5,1e-7,1e-14\n",
])
def test_garbled_table(tmp_path, text):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(gmid.TableError):
        gmid.read_table(path)


def test_deck_names_kit_vectors(tmp_path):
    deck = tmp_path / "gmid.spice"
    instances = gmid.write_deck(deck, tmp_path / "gmid.dat")
    text = deck.read_text()
    assert "set num_threads=1" in text
    assert "@m.x0.msky130_fd_pr__nfet_01v8[gm]" in text
    lvt = [i for i in instances if i[1] == "sky130_fd_pr__pfet_01v8_lvt"]
    assert min(length for _, _, length, _ in lvt) >= 0.35
    assert len(instances) == sum(len(lengths) for _, lengths in gmid.DEVICES.values()) * len(gmid.VDS_VALUES)
