"""OSDI module names"""

import ctypes
import os
import subprocess
from pathlib import Path

import pytest

from usher_tables.decks.osdi import DESCRIPTOR_LAYOUTS, OsdiError, module_names

OSDI_FOLDER = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
SIZE_03 = ctypes.sizeof(DESCRIPTOR_LAYOUTS[(0, 3)])
SIZE_04 = ctypes.sizeof(DESCRIPTOR_LAYOUTS[(0, 4)])


def build_object(folder, name, version, names, stride, exported_size=None, count=None):
    """Compile a shared object that exports OSDI symbols with the given layout."""
    entries = ", ".join(f'{{"{module}"}}' for module in names) or "{0}"
    size_line = "" if exported_size is None else f"const uint32_t OSDI_DESCRIPTOR_SIZE = {exported_size};"
    source = folder / f"{name}.c"
    source.write_text(
        "#include <stdint.h>\n"
        f"struct entry {{ const char *name; unsigned char rest[{stride} - sizeof(const char *)]; }};\n"
        f"const uint32_t OSDI_VERSION_MAJOR = {version[0]};\n"
        f"const uint32_t OSDI_VERSION_MINOR = {version[1]};\n"
        f"const uint32_t OSDI_NUM_DESCRIPTORS = {len(names) if count is None else count};\n"
        f"{size_line}\n"
        f"struct entry OSDI_DESCRIPTORS[] = {{ {entries} }};\n"
    )
    target = folder / f"{name}.osdi"
    subprocess.run(["cc", "-shared", "-fPIC", "-O0", "-o", str(target), str(source)], check=True)
    return target


# Kit files


@pytest.mark.parametrize(
    "file_name, expected",
    [("psp103.osdi", ["PSP103VA"]), ("psp103_nqs.osdi", ["PSPNQS103VA"])],
)
def test_kit_modules(file_name, expected):
    names = module_names(OSDI_FOLDER / file_name)
    print(f"{file_name}: {names}")
    assert names == expected


# Layouts and strides


def test_version_03_steps_by_its_layout(tmp_path):
    path = build_object(tmp_path, "v03", (0, 3), ["first", "second"], SIZE_03)
    assert module_names(path) == ["first", "second"]


def test_version_04_steps_by_exported_size(tmp_path):
    stride = SIZE_04 + 16
    path = build_object(tmp_path, "v04", (0, 4), ["first", "second", "third"], stride, exported_size=stride)
    assert module_names(path) == ["first", "second", "third"]


def test_version_04_without_size_uses_layout(tmp_path):
    path = build_object(tmp_path, "v04bare", (0, 4), ["first", "second"], SIZE_04)
    assert module_names(path) == ["first", "second"]


def test_exported_size_equal_to_layout_passes(tmp_path):
    path = build_object(tmp_path, "exact", (0, 4), ["first", "second"], SIZE_04, exported_size=SIZE_04)
    assert module_names(path) == ["first", "second"]


def test_exported_size_one_below_layout_fails(tmp_path):
    path = build_object(tmp_path, "short", (0, 4), ["first"], SIZE_04, exported_size=SIZE_04 - 1)
    with pytest.raises(OsdiError, match=f"{path}.*OSDI_DESCRIPTOR_SIZE is {SIZE_04 - 1}"):
        module_names(path)


@pytest.mark.parametrize("version", [(0, 2), (0, 5), (1, 4)])
def test_unknown_version_fails(tmp_path, version):
    path = build_object(tmp_path, f"v{version[0]}{version[1]}", version, ["first"], SIZE_04, SIZE_04)
    with pytest.raises(OsdiError, match=f"{path}.*version {version[0]}.{version[1]}"):
        module_names(path)


def test_no_descriptors_fails(tmp_path):
    path = build_object(tmp_path, "empty", (0, 4), [], SIZE_04, SIZE_04, count=0)
    with pytest.raises(OsdiError, match=f"{path}.*exports no module"):
        module_names(path)


# Files that are not OSDI


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.osdi"
    with pytest.raises(OsdiError, match=f"{path}"):
        module_names(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.osdi"
    path.write_text("* not a shared object\n")
    with pytest.raises(OsdiError, match=f"{path}.*not a loadable shared object"):
        module_names(path)


def test_shared_object_without_osdi_symbols_fails(tmp_path):
    source = tmp_path / "plain.c"
    source.write_text("int plain_value = 1;\n")
    path = tmp_path / "plain.osdi"
    subprocess.run(["cc", "-shared", "-fPIC", "-o", str(path), str(source)], check=True)
    with pytest.raises(OsdiError, match=f"{path}.*no OSDI_VERSION_MAJOR"):
        module_names(path)
