"""Run folders and ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from usher_tables.decks.preflight import KIT_NAME, KIT_SPICEINIT, ngspice_environment, preflight

KIT_OSDI_FOLDER = Path("libs.tech/ngspice/osdi")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi")

_PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}")
_NAME = re.compile(r"[A-Za-z_]\w*")
_ERROR_LINE = re.compile(
    r"\bError\b|\bERROR\b|error:|Simulation interrupted|no simulations run|simulation\(s\) aborted|Timestep too small|too many args"
)


_MEASURE_ERROR = re.compile(
    r"^Error: measure\s|^Error: &\w+: no such variable|simulation\(s\) aborted|Timestep too small"
)


class RenderError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


def default_kit_root() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(os.environ["PDK_ROOT"]) / KIT_NAME


def prepare_run_dir(run_dir, kit_root) -> None:
    run_dir = Path(run_dir)
    kit_root = Path(kit_root)
    sources = [kit_root / KIT_SPICEINIT] + [kit_root / KIT_OSDI_FOLDER / name for name in OSDI_FILES]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise FileNotFoundError(f"kit files not found: {', '.join(missing)}")

    # Replace by rename, because this process may still map an older copy
    run_dir.mkdir(parents=True, exist_ok=True)
    for source in sources:
        partial = run_dir / (source.name + ".partial")
        shutil.copyfile(source, partial)
        os.replace(partial, run_dir / source.name)


def render(template_text, values: dict) -> str:
    # Collect placeholders, with their line for errors
    wanted = set()
    garbled = []
    for match in _PLACEHOLDER.finditer(template_text):
        name = match.group(1)
        if _NAME.fullmatch(name):
            wanted.add(name)
        else:
            line = template_text.count("\n", 0, match.start()) + 1
            garbled.append(f"line {line}: {match.group(0)}")
    leftover = _PLACEHOLDER.sub("", template_text)
    if "{{" in leftover or "}}" in leftover:
        line = template_text.count("\n", 0, template_text.find("{{" if "{{" in leftover else "}}")) + 1
        garbled.append(f"line {line}: unmatched braces")

    # Match placeholders and values both ways
    errors = []
    unfilled = sorted(wanted - set(values))
    unused = sorted(set(values) - wanted)
    if unfilled:
        errors.append(f"no value for {', '.join(unfilled)}")
    if unused:
        errors.append(f"no placeholder for {', '.join(unused)}")
    if garbled:
        errors.append(f"placeholders not understood ({'; '.join(garbled)})")
    if errors:
        raise RenderError("; ".join(errors))

    return _PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template_text)


def run_ngspice(run_dir, deck_name, *, kit_root=None, measures_may_fail=False, progress=None) -> str:
    run_dir = Path(run_dir)
    if kit_root is None:
        kit_root = default_kit_root()
    preflight(run_dir, deck_name, kit_root)

    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError(f"{deck_name}: ngspice not found on PATH")

    # Read the output as it comes, so that a long deck can report each analysis
    lines = []
    with subprocess.Popen(
        [executable, "-b", deck_name],
        cwd=run_dir,
        env=ngspice_environment(),
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    ) as process:
        for line in process.stdout:
            lines.append(line)
            if progress is not None:
                progress(line)
    output = "".join(lines)
    (run_dir / f"{deck_name}.log").write_text(output)

    # Fail on the exit code or on ngspice's own error lines
    errors = [line.strip() for line in output.splitlines() if _ERROR_LINE.search(line)]

    # A measurement deck names its own failed measures by arc and grid point
    if measures_may_fail:
        errors = [line for line in errors if not _MEASURE_ERROR.search(line)]
    if process.returncode != 0 or errors:
        quoted = errors[0] if errors else "no error line in the output"
        raise SimulationError(
            f"{run_dir / deck_name}: ngspice exit code {process.returncode}, first error: {quoted}"
        )
    return output
