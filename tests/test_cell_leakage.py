import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import cell_leakage  # noqa: E402
from measure import MeasureError  # noqa: E402

FLOP = "v.xlogic.vprobe_sg13g2_dfrbpq_1__state_4__dff_pn0#branch"
GATE = "v.xlogic.vprobe_sg13g2_nor2_1__137#branch"


def write(folder, flop, gate, supply, ready_n=0.0, clock_stop=1.32):
    path = folder / "leakage.txt"
    rows = [f" {t:.4e} {t:.4e} 1.32 {ready_n} {clock_stop} {flop:.4e} {gate:.4e} {supply:.4e}"
            for t in (1e-6, 1.5e-6, 2e-6)]
    path.write_text(f" time time vddsw ready_n clock_stop {FLOP} {GATE} vddsw#branch\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("flop, gate", [(20e-9, 3e-9), (3e-9, 20e-9)])
def test_known_currents_in_both_orders(tmp_path, flop, gate):
    cells, total = cell_leakage.cell_currents(write(tmp_path, flop, gate, -30e-9))
    assert cells["state_4__dff_pn0"] == ("sg13g2_dfrbpq_1", pytest.approx(flop))
    assert cells["137"] == ("sg13g2_nor2_1", pytest.approx(gate))
    figures = cell_leakage.summary(cells, total)
    assert figures["leak_total_na"] == pytest.approx(30)
    assert figures["leak_cells_na"] == pytest.approx(23)
    assert figures["leak_buffers_na"] == pytest.approx(7)
    assert figures["leak_largest_na"] == pytest.approx(20)
    assert figures["leak_storage_share"] == pytest.approx(flop / 23e-9)
    assert cell_leakage.table(cells).splitlines()[2].startswith("| state_4__dff_pn0 |" if flop > gate else "| 137 |")


@pytest.mark.parametrize("ready_n, clock_stop", [(1.32, 1.32), (0.0, 0.0)])
def test_state_other_than_on_fails(tmp_path, ready_n, clock_stop):
    with pytest.raises(MeasureError, match="not resting in ON"):
        cell_leakage.cell_currents(write(tmp_path, 20e-9, 3e-9, -30e-9, ready_n, clock_stop))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        cell_leakage.cell_currents(tmp_path / "leakage.txt")


def test_no_probe_fails(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text(" time vddsw#branch\n 0 -1e-9\n 1e-6 -1e-9\n")
    with pytest.raises(MeasureError, match="no cell supply probe"):
        cell_leakage.cell_currents(path)


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path, 20e-9, 3e-9, -30e-9)
    path.write_text(path.read_text().replace("-3.0000e-08", "-3.0e-0x", 1))
    with pytest.raises(MeasureError, match="unreadable"):
        cell_leakage.cell_currents(path)


def test_current_into_supply_fails(tmp_path):
    cells, total = cell_leakage.cell_currents(write(tmp_path, 20e-9, -3e-9, -17e-9))
    with pytest.raises(MeasureError, match="into VDD"):
        cell_leakage.summary(cells, total)
