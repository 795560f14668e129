"""Commands of the README"""

import os
import re
import shlex
import subprocess
from pathlib import Path

import pytest

from usher_tables import cli
from usher_tables.liberty import cells_of, parse_file

from test_scale import build  # noqa: F401 (fixture)

ROOT = Path(__file__).resolve().parent.parent
README = (ROOT / "README.md").read_text()

# Names in the text that stand for a command, not a command line, and values that stand for a number
PLACEHOLDERS = {"usher COMMAND --help"}
VALUES = {"N": "4", "P": "642.8ps"}


def readme_lines(start):
    """Command lines of the README that begin with a word in start, from code spans and code blocks."""
    lines = re.findall(r"`([^`\n]+)`", README)
    for block in re.findall(r"^```\n(.*?)^```", README, re.S | re.M):
        lines += block.splitlines()
    found = []
    for line in lines:
        words = shlex.split(line)
        while words and re.fullmatch(r"[A-Z_]+=\S*", words[0]):
            words.pop(0)
        if words and words[0] in start and line not in PLACEHOLDERS and line not in found:
            found.append(line)
    return found


USHER_LINES = [line for line in readme_lines({"usher", ".venv/bin/usher"}) if len(shlex.split(line)) > 2]
MAKE_LINES = readme_lines({"make"})


def test_the_readme_gives_commands_of_both_kinds():
    print(f"{len(USHER_LINES)} usher lines and {len(MAKE_LINES)} make lines")
    assert len(USHER_LINES) >= 15 and len(MAKE_LINES) >= 10


@pytest.mark.parametrize("line", USHER_LINES)
def test_every_usher_line_of_the_readme_parses(line):
    words = [VALUES.get(word, word) for word in shlex.split(line)[1:]]
    try:
        arguments = cli.command_parsers().parse_args(words)
    except SystemExit:
        pytest.fail(f"README line {line!r} is refused by the argument parser")
    assert arguments.command == words[0]


@pytest.mark.parametrize("line", MAKE_LINES)
def test_every_make_line_of_the_readme_is_a_known_goal(line, tmp_path):
    # make -n prints the recipes without running them; a goal that is not defined stops it
    environment = {name: text for name, text in os.environ.items() if not name.startswith("MAKE")}
    command = re.sub(r"^((?:[A-Z_]+=\S+ )*)make(?= |$)", r"\1make -n", line)
    assert " -n" in command, f"{line!r} would run the build, not print it"
    result = subprocess.run(["bash", "-c", command], cwd=ROOT, capture_output=True, text=True, timeout=180,
                            env=environment)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert "No rule to make target" not in result.stderr
    assert result.returncode == 0, result.stderr


def test_the_die_of_your_own_runs_as_written(build, tmp_path, capsys):  # noqa: F811
    line = next(line for line in USHER_LINES if "--name die42" in line)
    assert cli.main(shlex.split(line)[1:]) == 0
    assert [cell.args[0] for cell in cells_of(parse_file(tmp_path / "die42.lib"))]
    assert "usher scale: die42.lib, 2 cells" in capsys.readouterr().out


@pytest.mark.parametrize("period", ["642.8", "-1ps", "900ps"])
def test_refused_periods_of_the_readme_give_the_accepted_range(period, build, capsys):  # noqa: F811
    assert "is refused with the accepted range in picoseconds" in README
    assert cli.main(["scale", "--period", period, "--name", "die42", "--output", "die42.lib"]) == 1
    assert re.search(r"; the accepted range is \d+\.\d ps to \d+\.\d ps\n$", capsys.readouterr().err)
