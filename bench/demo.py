#!/usr/bin/env python3
"""One enrolment and read-back of two fixed-seed columns at typical, shown cell by cell"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import column_record  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "demo"


def show(sample, record_path):
    enrol, marks, reads, done = column_record.parse(record_path.read_text())
    read_back = dict(reads)
    print(f"\nColumn of sample {sample}, high range, tt, 1.2 V, 27 C ({record_path.relative_to(ROOT)})")
    print("cell  p read  n read  mask  value  read-back  ")
    for address in sorted(marks):
        mask, value = marks[address]
        back = read_back.get(address)
        verdict = ""
        if mask:
            verdict = "match" if back == value else "ERROR"
        print(f"{address:4d}  {enrol[(address, 'p')]:6d}  {enrol[(address, 'n')]:6d}  {mask:4d}  {value:5d}"
              f"  {back:9d}  {verdict}")
    found = column_record.figures(record_path.read_text())
    print(f"marked {found['marked']} of {column_record.CELLS}, errors {found['errors']}, "
          f"minority {found['minority']}, DONE {'seen' if done else 'missing'}")


def main():
    command = ["signoff", "sim", "signoff/rhombus_mark.toml", "column", "--corner", "tt",
               "--samples", "2", "-j", "2", "--out", str(OUT)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    for sample in (1, 2):
        record = OUT / "spec" / "column" / f"tt_sample_{sample}" / "column_record.txt"
        if not record.exists():
            print(f"no decision record at {record}", file=sys.stderr)
            return 1
        show(sample, record)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
