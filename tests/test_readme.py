"""README commands"""

import re

from conftest import ROOT


def readme_commands():
    text = (ROOT / "README.md").read_text()
    return [line.strip() for line in text.splitlines() if re.match(r"^    python3 -m pip install", line)]


def test_readme_has_two_commands():
    commands = readme_commands()
    print("README commands:", commands)
    assert len(commands) == 2
    assert commands[0].endswith("make test")
    assert commands[1].endswith("make signoff")


def test_ci_runs_the_readme_commands():
    ci = [line.strip() for line in (ROOT / ".ci" / "run").read_text().splitlines()]
    for command in readme_commands():
        print("looking for:", command)
        assert command in ci, f".ci/run does not run the README command {command!r}"
