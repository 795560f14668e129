"""Rows of the pending list"""

import re
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
ROW = re.compile(r"^(?P<key>[\w*.-]+(?::[\w*./@-]+){1,2}) {2}(?P<reason>\S.*)$")

# Accuracy gates, by the part of a row's key that names them
GATES = {
    "kit median": lambda key: key.split(":")[1] == "reference",
    "unseen points": lambda key: "unseen" in key,
    "timed paths": lambda key: "timed" in key or key.split(":")[1] == "paths",
}


def rows(text):
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"pending line {number} is not 'KEY  reason': {line!r}")
        found.append(match.group("key"))
    return found


def gate_rows(keys, gate):
    return [key for key in keys if GATES[gate](key)]


def test_every_row_parses():
    keys = rows(PENDING.read_text())
    print(f"{len(keys)} rows")
    assert keys


@pytest.mark.parametrize("line", ["plan:reference:ro_mid_ss no reason", "reference  no check", "plan:a:b  "])
def test_garbled_row_is_refused(line):
    with pytest.raises(ValueError, match="not 'KEY  reason'"):
        rows(line + "\n")


def test_gate_rows_are_found():
    keys = rows("plan:reference:ro_mid_ss  a reason\nplan:unseen-points:gate  a reason\n"
                "plan:timed:paths  a reason\nfull:liberty:ro_ff/present  a reason\n")
    assert gate_rows(keys, "kit median") == ["plan:reference:ro_mid_ss"]
    assert gate_rows(keys, "unseen points") == ["plan:unseen-points:gate"]
    assert gate_rows(keys, "timed paths") == ["plan:timed:paths"]


@pytest.mark.parametrize("gate", [
    "kit median",
    "unseen points",
    pytest.param("timed paths", marks=pytest.mark.xfail(
        strict=True, reason="tests/paths is not built yet (issue 18)")),
])
def test_no_gate_stands_on_the_list(gate):
    found = gate_rows(rows(PENDING.read_text()), gate)
    assert not found, f"the {gate} gate stands on signoff/pending: {found}"
