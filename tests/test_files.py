"""The project's TOML reader"""

import pytest

from usher_tables import grids, kit
from usher_tables.files import read_toml


class CaseError(ValueError):
    pass


def test_table_of_a_file(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('[cell_a]\nload = [1.0, 2.5]\n')
    assert read_toml(path, CaseError) == {"cell_a": {"load": [1.0, 2.5]}}
    assert read_toml(str(path), CaseError) == {"cell_a": {"load": [1.0, 2.5]}}


@pytest.mark.parametrize("content, message", [
    (None, "case.toml: cannot read"),
    ("[cell_a\nload = [1.0]\n", "case.toml: not TOML"),
    ("load = \n", "case.toml: not TOML"),
    (b"load = [1.0]\n\xff\xfe\n", "case.toml: not TOML"),
])
def test_missing_or_garbled_file_raises_the_callers_error(tmp_path, content, message):
    path = tmp_path / "case.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    with pytest.raises(CaseError, match=message):
        read_toml(path, CaseError)


# The readers of the project's TOML files, each with its own error
READERS = [
    (grids.load_grids, grids.GridError),
    (grids.Bound.from_limits, grids.GridError),
    (grids.Check.from_file, grids.GridError),
    (kit.load_corners, kit.KitError),
]


@pytest.mark.parametrize("reader, error", READERS)
def test_every_reader_fails_on_a_missing_or_garbled_file(tmp_path, reader, error):
    path = tmp_path / "case.toml"
    with pytest.raises(error, match="cannot read"):
        reader(path)
    path.write_text("[cell_a\n")
    with pytest.raises(error, match="not TOML"):
        reader(path)
