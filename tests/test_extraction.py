import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import extraction  # noqa: E402

KNOWN = ROOT / "tests/cases/couplings_known.spice"


def test_known_couplings():
    found = extraction.couplings(KNOWN)
    assert found["clocked_to_inner_ff"] == pytest.approx(2.0, abs=1e-9)
    assert found["head_to_cascode_source_ff"] == pytest.approx(1.5, abs=1e-9)
    assert found["gate_a_to_gate_b_ff"] == pytest.approx(7.0, abs=1e-9)
    assert found["sa_total_ff"] == pytest.approx(10.0, abs=1e-9)
    assert found["sb_total_ff"] == pytest.approx(12.0, abs=1e-9)
    assert found["ga1_total_ff"] == pytest.approx(3.0, abs=1e-9)
    assert found["gb2_total_ff"] == pytest.approx(4.05, abs=1e-9)
    assert found["sa_sb_difference_pct"] == pytest.approx(100 * 2 / 12, abs=1e-9)


def test_couplings_in_either_order_add(tmp_path):
    text = KNOWN.read_text().replace("Cw4 ga1 gb1 3f", "Cw4 ga1 gb1 3f\nCw11 gb1 ga1 1f")
    (tmp_path / "both.spice").write_text(text)
    assert extraction.couplings(tmp_path / "both.spice")["gate_a_to_gate_b_ff"] == pytest.approx(8.0, abs=1e-9)


@pytest.mark.parametrize("old, new, says", [
    ("X8 ca2 EQ_N cb1", "X8 ca2 EQ_N xx", "no net CB1"),
    ("Cw3 gb2 LAT_N 0.05f", "Cw3 gb2 LAT_N", "4"),
    ("Cw3 gb2 LAT_N 0.05f", "Cw3 gb2 LAT_N 0.05q", "cannot read the value"),
    ("X10 db2 da1 DOUT", "R10 db2 da1 DOUT", "cannot read the line"),
    (".subckt rm_sa", ".subckt rm_other", "0 subcircuits"),
])
def test_garbled_netlist_fails(tmp_path, old, new, says):
    text = KNOWN.read_text()
    assert old in text
    (tmp_path / "bad.spice").write_text(text.replace(old, new))
    with pytest.raises(extraction.ExtractionError, match=says):
        extraction.couplings(tmp_path / "bad.spice")


def test_clocked_coupling_over_its_limit_fails(tmp_path, capsys):
    assert extraction.main(["--couplings", str(KNOWN)]) == 1
    assert "clocked_to_inner_ff 2.000 fF above 0.5 fF" in capsys.readouterr().err
    quiet = KNOWN.read_text().replace("Cw0 head ca1 1.5f", "Cw0 head VDD 1.5f").replace("Cw1 LAT ma1 0.25f", "")
    quiet = quiet.replace("Cw2 da2 EQ 2e-16", "").replace("Cw3 gb2 LAT_N 0.05f", "Cw3 gb2 LAT_N 0.4f")
    (tmp_path / "quiet.spice").write_text(quiet)
    assert extraction.main(["--couplings", str(tmp_path / "quiet.spice")]) == 0
    assert "clocked_to_inner_ff = 0.400" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/extraction.py"), "--couplings",
                             str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def run_folder(tmp_path, body):
    folder = tmp_path / "spec" / "threshold" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(body)
    return tmp_path / "spec"


def test_run_folder_with_the_extraction(tmp_path):
    assert extraction.extracted_runs(run_folder(tmp_path, KNOWN.read_text())) == (1, 0)


def test_run_folder_of_a_bench_without_blocks_is_counted_apart(tmp_path):
    spec = run_folder(tmp_path, KNOWN.read_text())
    (spec / "logic" / "tt").mkdir(parents=True)
    (spec / "logic" / "tt" / "cells.spice").write_text("* The cells of bench logic\n")
    assert extraction.extracted_runs(spec) == (1, 1)
    with pytest.raises(extraction.ExtractionError, match="no cells.spice with rm_sa"):
        extraction.extracted_runs(spec / "logic")


def test_run_folder_without_rm_sa_fails(tmp_path):
    other = ".subckt rm_cell A B\nX0 A B VSS VSS sg13_lv_nmos w=1u l=1u\n.ends rm_cell\n"
    with pytest.raises(extraction.ExtractionError, match="0 subcircuits"):
        extraction.extracted_runs(run_folder(tmp_path, other))


def test_run_folder_with_the_schematic_fails(tmp_path):
    schematic = (ROOT / "cells/rm_sa.spice").read_text()
    with pytest.raises(extraction.ExtractionError, match="schematic"):
        extraction.extracted_runs(run_folder(tmp_path, schematic))


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="no cells.spice with rm_sa"):
        extraction.extracted_runs(tmp_path)
