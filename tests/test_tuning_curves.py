#------------------------------------------------------------------------------
# test_tuning_curves.py  Known answers for the tuning-curve tables
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning_curves  # noqa: E402

TableError = tuning_curves.TableError
HEADER = ["made by benches/tuning_curves.py, corner tt", "netlist: cells/, quaddiv schematic cells/quaddiv.sp"]
CODES = tuning_curves.CODES


def vtune_of(code):
    return 0.948 - 0.5 * code / 1023


def frequency_of(band, code):
    # 50 MHz between bands and -300 MHz/V, so band 6 lies nearest 4.0 GHz at code 512 (4.021 GHz)
    return 4.32e9 - 50e6 * band - 300e6 * (vtune_of(code) - 0.70)


def rows():
    return [(band, code, vtune_of(code), frequency_of(band, code), 1.1)
            for band in range(tuning_curves.BANDS) for code in CODES]


def write(path, header=HEADER, table=None):
    tuning_curves.write_table(path, header, rows() if table is None else table)
    return path


def test_table_known_answer(tmp_path):
    header, codes, vtunes, frequencies = tuning_curves.read_table(write(tmp_path / "tt.csv"))
    assert header == HEADER
    assert list(codes) == list(CODES)
    assert vtunes == pytest.approx([vtune_of(code) for code in CODES], abs=1e-6)
    assert frequencies.shape == (16, len(CODES))
    assert frequencies[3, 2] == pytest.approx(frequency_of(3, CODES[2]), rel=1e-6)


def test_centre_band_known_answer(tmp_path):
    _, codes, _, frequencies = tuning_curves.read_table(write(tmp_path / "tt.csv"))
    band, frequency = tuning_curves.centre_band(codes, frequencies)
    assert band == 6
    assert frequency == pytest.approx(4.0207e9, rel=1e-4)


def test_centre_band_out_of_reach(tmp_path):
    table = [(band, code, vtune, frequency + 2e9, amplitude) for band, code, vtune, frequency, amplitude in rows()]
    _, codes, _, frequencies = tuning_curves.read_table(write(tmp_path / "tt.csv", table=table))
    with pytest.raises(TableError, match="no band reaches"):
        tuning_curves.centre_band(codes, frequencies)


def test_table_missing(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        tuning_curves.read_table(tmp_path / "none.csv")


def test_table_without_header(tmp_path):
    with pytest.raises(TableError, match="header"):
        tuning_curves.read_table(write(tmp_path / "tt.csv", header=["corner tt"]))


def test_table_garbled_row(tmp_path):
    path = write(tmp_path / "tt.csv")
    path.write_text(path.read_text().replace("4.", "4.x", 1))
    with pytest.raises(TableError, match="cannot be read"):
        tuning_curves.read_table(path)


def test_table_short_row(tmp_path):
    path = write(tmp_path / "tt.csv")
    path.write_text(path.read_text() + "3,512,0.7\n")
    with pytest.raises(TableError, match="cannot be read"):
        tuning_curves.read_table(path)


def test_table_wrong_columns(tmp_path):
    path = write(tmp_path / "tt.csv")
    path.write_text(path.read_text().replace("frequency_hz", "f"))
    with pytest.raises(TableError, match="columns"):
        tuning_curves.read_table(path)


def test_table_missing_band(tmp_path):
    table = [row for row in rows() if row[0] != 7]
    with pytest.raises(TableError, match="bands"):
        tuning_curves.read_table(write(tmp_path / "tt.csv", table=table))


def test_table_gap(tmp_path):
    table = [row for row in rows() if row[:2] != (4, 341)]
    with pytest.raises(TableError, match="band 4, code 341"):
        tuning_curves.read_table(write(tmp_path / "tt.csv", table=table))


def test_table_too_few_codes(tmp_path):
    table = [row for row in rows() if row[1] in CODES[:4]]
    with pytest.raises(TableError, match="five or more"):
        tuning_curves.read_table(write(tmp_path / "tt.csv", table=table))


@pytest.mark.parametrize("frequency, amplitude", [(float("nan"), 1.1), (4e9, 0.03), (-4e9, 1.1)])
def test_table_invalid_point(tmp_path, frequency, amplitude):
    table = [(band, code, vtune, frequency, amplitude) if (band, code) == (2, 0) else (band, code, vtune, f, a)
             for band, code, vtune, f, a in rows()]
    with pytest.raises(TableError, match="band 2, code 0"):
        tuning_curves.read_table(write(tmp_path / "tt.csv", table=table))


def test_table_uneven_vtune(tmp_path):
    table = [(band, code, vtune + (0.01 if band == 5 else 0), f, a) for band, code, vtune, f, a in rows()]
    with pytest.raises(TableError, match="different vtune"):
        tuning_curves.read_table(write(tmp_path / "tt.csv", table=table))


def test_netlist_missing_quaddiv(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        tuning_curves.netlist_text(tmp_path / "quaddiv.spice")


def test_netlist_takes_given_quaddiv(tmp_path):
    given = tmp_path / "quaddiv.spice"
    given.write_text(".subckt quaddiv ckp ckn ip in qp qn ibias en vdd vss\nc1 ckp vss 1f\n.ends quaddiv\n")
    text = tuning_curves.netlist_text(given)
    assert text.lower().count(".subckt quaddiv ") == 1
    assert "c1 ckp vss 1f" in text
    assert ".subckt gblc" in text.lower()


def test_plot_rejects_mixed_netlists(tmp_path):
    tables = []
    for corner, netlist in (("tt", "netlist: a"), ("slow", "netlist: b")):
        path = write(tmp_path / f"{corner}.csv", header=[f"made by x, corner {corner}", netlist])
        tables.append((corner, tuning_curves.read_table(path)))
    with pytest.raises(TableError, match="2 netlists"):
        tuning_curves.draw(tables, tmp_path / "plot.png")


def test_plot_written(tmp_path):
    path = write(tmp_path / "tt.csv")
    tuning_curves.draw([("tt", tuning_curves.read_table(path))], tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000
    assert np.isfinite(tuning_curves.read_table(path)[3]).all()
