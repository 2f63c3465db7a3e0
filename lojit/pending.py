"""Reads signoff/pending and fails when an accuracy gate stands on it."""

import re
import sys

# Signoff checks and project keys that are accuracy gates. A gate is met or CI fails;
# it never waits on the list.
GATE_KEYS = [
    re.compile(r"^[^:]+:reference(:|$)"),
    # signoff's pin capacitance item, its own charge over swing, may stand with both figures
    re.compile(r"^[^:]+:arcs(:(?![^:]*/capacitance/[^/:]+$)|$)"),
    re.compile(r"^lojit:gate:"),
    re.compile(r"^lojit:(unseen|pathcheck|branch|spice)(:|$)"),
]
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    pass


def read_rows(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = ROW.match(line)
        if not found or ":" not in found.group(1):
            raise PendingError(f"line {number} is not KEY REASON with a NAME:CHECK key: {line!r}")
        rows.append((found.group(1), found.group(2).strip()))
    return rows


def gates(rows):
    return [(key, reason) for key, reason in rows if any(pattern.search(key) for pattern in GATE_KEYS)]


def main(argv):
    if len(argv) != 1:
        print("usage: python -m lojit.pending signoff/pending", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            rows = read_rows(handle.read())
    except (OSError, PendingError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    standing = gates(rows)
    for key, reason in standing:
        print(f"pending: accuracy gate {key} stands on the list: {reason}", file=sys.stderr)
    print(f"pending: {len(rows)} rows, {len(standing)} accuracy gates")
    return 1 if standing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
