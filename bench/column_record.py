#!/usr/bin/env python3
"""Column bench figures from the decision record that the cosimulated controller leaves."""
import os
import sys

CELLS = 16


class RecordError(ValueError):
    pass


def _bit(word, line):
    if word not in ("0", "1"):
        raise RecordError(f"not a bit: {line!r}")
    return int(word)


def _address(word, line):
    if not word.isdigit() or int(word) > 255:
        raise RecordError(f"not an address: {line!r}")
    return int(word)


def parse(text):
    """Enrolment reads, NVM writes and read-back decisions, in record order."""
    enrol, marks, reads, done, last_time = {}, {}, [], False, -1
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if done:
            raise RecordError(f"line after done: {line!r}")
        if not words[0].isdigit() or int(words[0]) < last_time:
            raise RecordError(f"bad or backward time: {line!r}")
        last_time = int(words[0])
        kind, rest = (words[1], words[2:]) if len(words) > 1 else ("", [])

        if kind == "enrol" and len(rest) == 3 and rest[1] in ("p", "n"):
            if reads:
                raise RecordError(f"enrolment read after read-back began: {line!r}")
            key = (_address(rest[0], line), rest[1])
            if key in enrol:
                raise RecordError(f"second {rest[1]} read of one cell: {line!r}")
            enrol[key] = _bit(rest[2], line)
        elif kind == "mark" and len(rest) == 3:
            marks[_address(rest[0], line)] = (_bit(rest[1], line), _bit(rest[2], line))
        elif kind == "read" and len(rest) == 2:
            reads.append((_address(rest[0], line), _bit(rest[1], line)))
        elif kind == "done" and not rest:
            done = True
        else:
            raise RecordError(f"unreadable line: {line!r}")
    return enrol, marks, reads, done


def figures(text):
    """errors, marked and minority, only for a whole enrolment and read-back."""
    enrol, marks, reads, done = parse(text)
    if not done:
        raise RecordError("the controller never raised DONE")
    if len(enrol) != 2 * CELLS or len(reads) != CELLS:
        raise RecordError(f"{len(enrol)} enrolment and {len(reads)} read-back decisions, not {2 * CELLS} and {CELLS}")
    addresses = {address for address, _ in enrol}
    if {address for address, _ in reads} != addresses or set(marks) != addresses:
        raise RecordError("read-back, NVM writes and enrolment cover different cells")

    # the NVM must hold what the two enrolment reads say
    for address in addresses:
        p_read, n_read = enrol[(address, "p")], enrol[(address, "n")]
        if marks[address] != (int(p_read == n_read), p_read):
            raise RecordError(f"cell {address}: NVM holds {marks[address]} after reads p={p_read} n={n_read}")

    marked = [address for address in addresses if marks[address][0]]
    errors = sum(1 for address, bit in reads if marks[address][0] and bit != marks[address][1])
    ones = sum(bit for _, bit in reads)
    return {"errors": errors, "marked": len(marked), "minority": min(ones, CELLS - ones)}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "column_record.txt")
    try:
        with open(path) as record:
            found = figures(record.read())
    except (OSError, RecordError) as error:
        print(f"column record {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
