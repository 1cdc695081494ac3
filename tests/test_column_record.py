import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import column_record  # noqa: E402


def record(p_reads, n_reads, read_back, stop_after=None):
    lines, time = [], 0
    for address, (p_read, n_read) in enumerate(zip(p_reads, n_reads)):
        for kind, bit in (("p", p_read), ("n", n_read)):
            time += 20
            lines.append(f"{time} enrol {address} {kind} {bit}")
        lines.append(f"{time} mark {address} {int(p_read == n_read)} {p_read}")
    for address, bit in enumerate(read_back):
        time += 20
        lines.append(f"{time} read {address} {bit}")
    lines.append(f"{time} done")
    if stop_after is not None:
        lines = lines[:stop_after]
    return "\n".join(lines) + "\n"


# 12 marked cells (2, 5, 9 and 12 unmarked), three of them (3, 7 and 8) read back
# wrong, 6 ones in read-back
P_READS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0]
N_READS = [1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1, 1, 0, 0]
READ_BACK = [1, 0, 1, 0, 0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0]


def test_known_record():
    found = column_record.figures(record(P_READS, N_READS, READ_BACK))
    marked = sum(p == n for p, n in zip(P_READS, N_READS))
    assert marked == 12
    # cell 3 marked 1 reads 0, cell 7 marked 0 reads 1, cell 8 marked 1 reads 0
    assert found == {"errors": 3, "marked": 12, "minority": 6}


def test_minority_both_orders():
    ones = [1] * 5 + [0] * 11
    assert column_record.figures(record(ones, ones, ones))["minority"] == 5
    zeros = [1 - bit for bit in ones]
    assert column_record.figures(record(zeros, zeros, zeros))["minority"] == 5


def test_errors_count_only_marked_cells():
    p_reads = [1] * 8 + [0] * 8
    n_reads = [1] * 4 + [0] * 12
    # every unmarked cell (4 to 7) reads back opposite to its p read
    read_back = [1] * 4 + [0] * 4 + [0] * 8
    found = column_record.figures(record(p_reads, n_reads, read_back))
    assert found["errors"] == 0 and found["marked"] == 12


def test_stuck_latch_has_no_minority():
    found = column_record.figures(record([0] * 16, [0] * 16, [0] * 16))
    assert found["minority"] == 0 and found["marked"] == 16


@pytest.mark.parametrize("cut", [-1, -2, 60])
def test_stopped_early_gives_no_value(cut):
    text = record(P_READS, N_READS, READ_BACK)
    lines = text.splitlines()
    with pytest.raises(column_record.RecordError):
        column_record.figures("\n".join(lines[:cut]) + "\n")


def test_committed_early_case_gives_no_value():
    path = ROOT / "tests/cases/column_record_early.txt"
    done = subprocess.run([sys.executable, str(ROOT / "bench/column_record.py"), str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    full = subprocess.run([sys.executable, str(ROOT / "bench/column_record.py"), str(ROOT / "tests/cases/column_record_full.txt")],
                          capture_output=True, text=True)
    assert full.returncode == 0 and "errors = " in full.stdout


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("enrol 3 p", "enrol 3 q"),
    lambda text: text.replace("read 5 ", "read 5 2 "),
    lambda text: text.replace("mark 0 1 1", "mark 0 0 1"),
    lambda text: text.replace("40 enrol", "x enrol"),
    lambda text: text + "999 read 0 1\n",
    lambda text: "",
])
def test_garbled_record_fails(damage):
    text = damage(record(P_READS, N_READS, READ_BACK))
    with pytest.raises(column_record.RecordError):
        column_record.figures(text)


def test_read_back_before_enrolment_ends_fails():
    lines = record(P_READS, N_READS, READ_BACK).splitlines()
    read = next(index for index, line in enumerate(lines) if " read " in line)
    lines.insert(5, lines.pop(read).replace(lines[read].split()[0], "20", 1))
    with pytest.raises(column_record.RecordError):
        column_record.figures("\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench/column_record.py"), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
