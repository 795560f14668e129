"""OSDI module names"""

import ctypes
import hashlib
from pathlib import Path


class OsdiError(RuntimeError):
    pass


_pointer = ctypes.c_void_p
_count = ctypes.c_uint32


class Descriptor03(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("num_nodes", _count),
        ("num_terminals", _count),
        ("nodes", _pointer),
        ("num_jacobian_entries", _count),
        ("jacobian_entries", _pointer),
        ("num_collapsible", _count),
        ("collapsible", _pointer),
        ("collapsed_offset", _count),
        ("noise_sources", _pointer),
        ("num_noise_src", _count),
        ("num_params", _count),
        ("num_instance_params", _count),
        ("num_opvars", _count),
        ("param_opvar", _pointer),
        ("node_mapping_offset", _count),
        ("jacobian_ptr_resist_offset", _count),
        ("num_states", _count),
        ("state_idx_off", _count),
        ("bound_step_offset", _count),
        ("instance_size", _count),
        ("model_size", _count),
        ("access", _pointer),
        ("setup_model", _pointer),
        ("setup_instance", _pointer),
        ("eval", _pointer),
        ("load_noise", _pointer),
        ("load_residual_resist", _pointer),
        ("load_residual_react", _pointer),
        ("load_limit_rhs_resist", _pointer),
        ("load_limit_rhs_react", _pointer),
        ("load_spice_rhs_dc", _pointer),
        ("load_spice_rhs_tran", _pointer),
        ("load_jacobian_resist", _pointer),
        ("load_jacobian_react", _pointer),
        ("load_jacobian_tran", _pointer),
    ]


class Descriptor04(ctypes.Structure):
    _fields_ = Descriptor03._fields_ + [
        ("given_flag_model", _pointer),
        ("given_flag_instance", _pointer),
        ("num_resistive_jacobian_entries", _count),
        ("num_reactive_jacobian_entries", _count),
        ("write_jacobian_array_resist", _pointer),
        ("write_jacobian_array_react", _pointer),
        ("num_inputs", _count),
        ("inputs", _pointer),
        ("load_jacobian_with_offset_resist", _pointer),
        ("load_jacobian_with_offset_react", _pointer),
        ("unknown_nature", _pointer),
        ("residual_nature", _pointer),
        ("noise_source_type", _pointer),
        ("load_noise_params", _pointer),
    ]


DESCRIPTOR_LAYOUTS = {(0, 3): Descriptor03, (0, 4): Descriptor04}

_names_by_content = {}


def _read_count(library, symbol, path):
    try:
        return ctypes.c_uint32.in_dll(library, symbol).value
    except ValueError:
        raise OsdiError(f"{path}: not an OSDI file (no {symbol} symbol)") from None


def _load_names(path):
    try:
        library = ctypes.CDLL(str(path.resolve()))
    except OSError as error:
        raise OsdiError(f"{path}: not a loadable shared object ({error})") from None

    # Check the version before trusting any layout
    major = _read_count(library, "OSDI_VERSION_MAJOR", path)
    minor = _read_count(library, "OSDI_VERSION_MINOR", path)
    layout = DESCRIPTOR_LAYOUTS.get((major, minor))
    if layout is None:
        known = ", ".join(f"{a}.{b}" for a, b in DESCRIPTOR_LAYOUTS)
        raise OsdiError(f"{path}: OSDI version {major}.{minor} is not one of the known versions ({known})")

    # Step by the exported size where there is one.
    # OpenVAF-reloaded appends fields to the 0.4 descriptor and exports its
    # real size, so the header layout gives only the least size.
    stride = ctypes.sizeof(layout)
    try:
        exported = ctypes.c_uint32.in_dll(library, "OSDI_DESCRIPTOR_SIZE").value
    except ValueError:
        exported = None
    if exported is not None:
        if exported < stride:
            raise OsdiError(
                f"{path}: OSDI_DESCRIPTOR_SIZE is {exported} bytes, less than the "
                f"{stride} bytes of the OSDI {major}.{minor} descriptor"
            )
        stride = exported

    # Read the name of each descriptor
    count = _read_count(library, "OSDI_NUM_DESCRIPTORS", path)
    if count == 0:
        raise OsdiError(f"{path}: OSDI_NUM_DESCRIPTORS is 0, the file exports no module")
    try:
        base = ctypes.addressof(ctypes.c_char.in_dll(library, "OSDI_DESCRIPTORS"))
    except ValueError:
        raise OsdiError(f"{path}: not an OSDI file (no OSDI_DESCRIPTORS symbol)") from None
    names = []
    for index in range(count):
        name = layout.from_address(base + index * stride).name
        if not name:
            raise OsdiError(f"{path}: descriptor {index} has no module name")
        names.append(name.decode())
    return names


def module_names(path) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise OsdiError(f"{path}: no such OSDI file")

    # Load each distinct file once.
    # Every run folder holds its own copy, and a loaded library stays mapped
    # until the process ends.
    content = path.read_bytes()
    key = hashlib.sha256(content).hexdigest()
    if key not in _names_by_content:
        _names_by_content[key] = _load_names(path)
    return list(_names_by_content[key])
