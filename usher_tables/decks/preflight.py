"""Deck preflight"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from usher_tables.decks.osdi import OsdiError, module_names

KIT_NAME = "ihp-sg13g2"
KIT_SPICEINIT = Path("libs.tech/ngspice/.spiceinit")

# Types that ngspice resolves without OSDI: the keywords of its .model parser
# (inpdomod.c) and the XSPICE code models that the installed ngspice-45 lists
# with devhelp
BUILTIN_MODEL_TYPES = frozenset(
    """
    r res c l sw csw urc ltra txl cpl d npn pnp njf pjf nmf pmf nhfet phfet
    nmos pmos nsoi psoi vdmos vdmosn vdmosp ndev numd nbjt numos poly
    spice2poly climit divide d_dt gain hyst ilimit int limit mult
    multi_input_pwl oneshot pwl sine slew square summer xfer s_xfer triangle
    filesource delay pwlts adc_bridge dac_bridge bidi_bridge d_and d_buffer
    d_dff d_dlatch d_fdiv d_genlut d_inverter d_jkff d_lut d_nand d_nor
    d_open_c d_open_e d_or d_osc d_process d_pulldown d_pullup d_pwm d_ram
    d_source d_srff d_srlatch d_state d_tff d_tristate d_xnor d_xor d_cosim
    aswitch capacitoric cmeter core inductoric lcouple lmeter potentiometer
    zener memristor sidiode pswitch seegen d_to_real real_delay real_gain
    real_to_v table2d table3d mlin tline cpline cpmlin msopen
    """.split()
)

RULE_SPICEINIT = "spiceinit"
RULE_PRE_OSDI = "pre_osdi"
RULE_INSTANCE = "instance"
RULE_MODEL = "model"
RULE_READ = "read"

_INLINE_COMMENT = re.compile(r"(;|\s\$(?=\s|$)).*$")
_ARGUMENT = re.compile(r"\"[^\"]*\"|'[^']*'|\S+")
_VARIABLE = re.compile(r"\$\{(\w+)\}|\$(\w+)")
_SOURCE_PATH = re.compile(r"set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)\s*$", re.IGNORECASE)
_MODEL = re.compile(r"\.model\s+(\S+)\s+([^\s(]+)", re.IGNORECASE)
_BIN_SUFFIX = re.compile(r"\.\d+$")


@dataclass(frozen=True)
class Problem:
    rule: str
    where: str
    text: str

    def __str__(self):
        return f"{self.where}: [{self.rule}] {self.text}"


class PreflightError(Exception):
    def __init__(self, deck, problems):
        self.deck = deck
        self.problems = list(problems)
        self.rules = {problem.rule for problem in self.problems}
        lines = [f"{deck}: preflight rejected the deck"]
        lines += [f"  {problem}" for problem in self.problems]
        super().__init__("\n".join(lines))


def ngspice_environment() -> dict:
    environment = dict(os.environ)
    environment["PDK"] = KIT_NAME
    return environment


def _arguments(text):
    return [word.strip("\"'") for word in _ARGUMENT.findall(text)]


def _logical_lines(path, skip_title):
    lines = []
    orphans = []
    in_control = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if skip_title and number == 1:
            continue
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        keyword = text.split()[0].lower()

        # Keep control lines whole, since $ and ; mean other things there
        if in_control:
            in_control = keyword != ".endc"
            lines.append([number, text, True])
            continue

        # Drop inline comments and join continuations
        text = _INLINE_COMMENT.sub("", text).strip()
        if not text:
            continue
        if text.startswith("+"):
            if lines and not lines[-1][2]:
                lines[-1][1] += " " + text[1:].strip()
            else:
                orphans.append(number)
            continue
        in_control = keyword == ".control"
        lines.append([number, text, False])
    return lines, orphans


class _Preflight:
    def __init__(self, run_dir, deck_name, kit_root):
        self.run_dir = Path(run_dir).resolve()
        self.deck = self.run_dir / deck_name
        self.kit_root = Path(kit_root)
        self.environment = ngspice_environment()
        self.problems = []
        self.source_path = []
        self.reading = []
        self.modules = {}
        self.models = []
        self.subcircuits = set()
        self.instances = []
        self.through = None

    def where(self, path, number=None):
        shown = path.name if path.parent == self.run_dir else str(path)
        return shown if number is None else f"{shown}:{number}"

    def report(self, rule, path, number, text, through=None):
        through = through or self.through
        if through is not None and path != self.deck:
            text += f" (read through {self.deck.name}:{through})"
        self.problems.append(Problem(rule, self.where(path, number), text))

    def run(self):
        if not self.deck.is_file():
            raise PreflightError(self.deck, [Problem(RULE_READ, str(self.deck), "deck not found")])
        self.check_spiceinit()
        self.read_source_path()
        self.read_file(self.deck, None, is_deck=True)
        self.check_models()
        self.check_instances()
        if self.problems:
            raise PreflightError(self.deck, dict.fromkeys(self.problems))

    # Rule: the kit's .spiceinit beside the deck

    def check_spiceinit(self):
        kit_file = self.kit_root / KIT_SPICEINIT
        beside = self.run_dir / ".spiceinit"
        if not kit_file.is_file():
            self.report(RULE_READ, kit_file, None, "kit .spiceinit not found")
            return
        if not beside.is_file():
            self.report(RULE_SPICEINIT, beside, None, f"no .spiceinit beside the deck (copy {kit_file})")
            return

        ours = beside.read_bytes()
        kit = kit_file.read_bytes()
        if ours != kit:
            pairs = zip(ours, kit)
            first = next((index for index, (a, b) in enumerate(pairs) if a != b), min(len(ours), len(kit)))
            self.report(
                RULE_SPICEINIT,
                beside,
                None,
                f"differs from {kit_file} from byte {first} on ({len(ours)} bytes, kit {len(kit)})",
            )

    # Source path from .spiceinit

    def read_source_path(self):
        spiceinit = self.run_dir / ".spiceinit"
        if not spiceinit.is_file():
            return
        for number, raw in enumerate(spiceinit.read_text(errors="replace").splitlines(), start=1):
            text = raw.strip()
            if text.startswith("*") or not re.match(r"set(cs)?\s+sourcepath\b", text, re.IGNORECASE):
                continue
            match = _SOURCE_PATH.match(text)
            if not match:
                self.report(RULE_READ, spiceinit, number, "sourcepath line not understood")
                continue

            # Expand each entry, $sourcepath being the list so far
            entries = []
            for token in match.group(1).split():
                if token.lower() == "$sourcepath":
                    entries += self.source_path
                    continue
                expanded = self.expand(token, spiceinit, number)
                if expanded is not None:
                    entries.append(Path(expanded))
            self.source_path = entries

    def expand(self, token, path, number):
        missing = []

        def value(match):
            name = match.group(1) or match.group(2)
            if name not in self.environment:
                missing.append(name)
                return ""
            return self.environment[name]

        expanded = _VARIABLE.sub(value, token)
        if missing:
            self.report(RULE_READ, path, number, f"${missing[0]} is not set in the environment")
            return None
        return expanded

    def resolve(self, name, path, number):
        candidate = Path(name)
        if candidate.is_absolute():
            places = [candidate]
        else:
            folders = list(dict.fromkeys([path.parent, self.run_dir, *self.source_path]))
            places = [folder / candidate for folder in folders]
        for place in places:
            if place.is_file():
                return place
        looked = ", ".join(str(place.parent) for place in places)
        self.report(RULE_READ, path, number, f"{name} not found (looked in {looked})")
        return None

    # Netlist reading

    def read_file(self, path, section, is_deck=False, caller=None):
        key = (path.resolve(), section.lower() if section else None)
        if caller is not None and caller[0] == self.deck:
            self.through = caller[1]
        if key in self.reading:
            self.report(RULE_READ, *caller, f"{path} {section or ''} reads itself")
            return
        self.reading.append(key)
        try:
            lines, orphans = _logical_lines(path, skip_title=is_deck)
            for number in orphans:
                self.report(RULE_READ, path, number, "continuation line with no line before it")
            if section is not None:
                lines = self.section_lines(lines, path, section, caller)
            self.read_lines(lines, path, is_deck)
        finally:
            self.reading.pop()
            if caller is not None and caller[0] == self.deck:
                self.through = None

    def section_lines(self, lines, path, section, caller):
        start = None
        for index, (number, text, in_control) in enumerate(lines):
            words = _arguments(text)
            if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
                start = index + 1
                break
        if start is None:
            self.report(RULE_READ, *caller, f"section {section} not found in {path}")
            return []
        for index in range(start, len(lines)):
            if lines[index][1].split()[0].lower() == ".endl":
                return lines[start:index]
        self.report(RULE_READ, path, lines[start - 1][0], f"section {section} has no .endl")
        return []

    def read_lines(self, lines, path, is_deck):
        skipping = None
        commands_seen = False
        for number, text, in_control in lines:
            words = _arguments(text)
            keyword = words[0].lower()

            # Skip library sections that nobody asked for
            if skipping is not None:
                if keyword == ".endl":
                    skipping = None
                continue
            if keyword == ".lib" and len(words) == 2:
                skipping = (number, words[1])
                continue

            # Control blocks
            if keyword == ".control":
                commands_seen = False
                if not is_deck:
                    self.report(RULE_READ, path, number, ".control block in a file the deck reads")
                continue
            if keyword == ".endc":
                continue
            if in_control:
                if is_deck:
                    commands_seen = self.control_line(path, number, words, commands_seen)
                continue

            # Netlist lines
            if keyword == ".end":
                break
            if keyword in ("pre_osdi", "osdi"):
                self.report(
                    RULE_PRE_OSDI,
                    path,
                    number,
                    f"{words[0]} outside .control, so ngspice never runs it (put pre_osdi ./FILE in .control)",
                )
            elif keyword.startswith("."):
                self.dot_line(path, number, text, words)
            elif text[0].isalpha():
                self.instance_line(path, number, text)
            else:
                self.report(RULE_READ, path, number, f"line not understood: {text}")

        if skipping is not None:
            self.report(RULE_READ, path, skipping[0], f".lib {skipping[1]} opens a section that no .endl closes")

    def dot_line(self, path, number, text, words):
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                self.report(RULE_READ, path, number, f"{words[0]} takes one file name")
                return
            target = self.resolve(words[1], path, number)
            if target is not None:
                self.read_file(target, None, caller=(path, number))
        elif keyword == ".lib":
            if len(words) != 3:
                self.report(RULE_READ, path, number, ".lib takes a file and a section name")
                return
            target = self.resolve(words[1], path, number)
            if target is not None:
                self.read_file(target, words[2], caller=(path, number))
        elif keyword == ".model":
            match = _MODEL.match(text)
            if not match:
                self.report(RULE_READ, path, number, f".model line without name and type: {text}")
                return
            self.models.append((path, number, match.group(1), match.group(2), self.through))
        elif keyword == ".subckt" and len(words) >= 2:
            self.subcircuits.add(words[1].lower())

    def instance_line(self, path, number, text):
        # Keep the words before the first parameter, dropping its name
        head = text.split("=", 1)[0].split()
        if "=" in text:
            head = head[:-1]
        name = text.split()[0]
        self.instances.append((path, number, name, head[1:], self.through))

    # Rule: pre_osdi first in .control, from the run folder

    def control_line(self, path, number, words, commands_seen):
        command = words[0].lower()
        if command == "osdi":
            self.report(
                RULE_PRE_OSDI,
                path,
                number,
                "osdi loads the model after the netlist is read (use pre_osdi ./FILE)",
            )
            return True
        if command != "pre_osdi":
            return True
        if commands_seen:
            self.report(RULE_PRE_OSDI, path, number, "pre_osdi follows other commands in .control")
        if len(words) != 2:
            self.report(RULE_PRE_OSDI, path, number, "pre_osdi takes one file name")
            return commands_seen
        self.load_osdi(path, number, words[1])
        return commands_seen

    def load_osdi(self, path, number, name):
        candidate = Path(name)
        if candidate.is_absolute():
            self.report(RULE_PRE_OSDI, path, number, f"pre_osdi {name} is absolute (copy the file beside the deck and name ./FILE)")
            target = candidate
        elif name.startswith("./"):
            target = self.run_dir / name[2:]
            if not target.resolve().is_relative_to(self.run_dir):
                self.report(RULE_PRE_OSDI, path, number, f"pre_osdi {name} points outside the run folder")
        else:
            self.report(
                RULE_PRE_OSDI,
                path,
                number,
                f"pre_osdi {name} has no ./ prefix, so ngspice looks in its own library folder",
            )
            return

        # Read the modules of a file that ngspice will load
        if not target.is_file():
            self.report(RULE_PRE_OSDI, path, number, f"pre_osdi {name}: {target} not found")
            return
        try:
            names = module_names(target)
        except OsdiError as error:
            self.report(RULE_PRE_OSDI, path, number, str(error))
            return
        for module in names:
            self.modules[module.lower()] = module

    # Rule: model types are exported modules

    def check_models(self):
        loaded = ", ".join(sorted(self.modules.values())) or "none"
        for path, number, name, kind, through in self.models:
            if kind.lower() in BUILTIN_MODEL_TYPES or kind.lower() in self.modules:
                continue
            self.report(
                RULE_MODEL,
                path,
                number,
                f".model {name} has type {kind}, which is neither an ngspice type nor a module "
                f"of a file that the deck loads with pre_osdi (loaded: {loaded})",
                through,
            )

    # Rule: OSDI instances start with N

    def check_instances(self):
        osdi_models = {}
        for path, number, name, kind, through in self.models:
            if kind.lower() not in BUILTIN_MODEL_TYPES:
                osdi_models[name.lower()] = kind
                osdi_models[_BIN_SUFFIX.sub("", name.lower())] = kind

        for path, number, name, positional, through in self.instances:
            if name[0] in "nN":
                continue
            if name[0] in "xX" and positional and positional[-1].lower() in self.subcircuits:
                continue
            used = [word for word in positional if word.lower() in osdi_models]
            if used:
                model = used[-1]
                self.report(
                    RULE_INSTANCE,
                    path,
                    number,
                    f"{name} uses OSDI model {model} ({osdi_models[model.lower()]}), "
                    f"but ngspice takes it as a built-in device unless the name starts with N",
                    through,
                )


def preflight(run_dir, deck_name, kit_root) -> None:
    if Path(deck_name).name != deck_name:
        raise ValueError(f"deck name {deck_name} must be a file name inside the run folder")
    _Preflight(run_dir, deck_name, kit_root).run()
