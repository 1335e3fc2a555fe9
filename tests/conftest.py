"""Shared test helpers"""

import re
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent

# Import minrect from this tree whatever the working folder
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from minrect.rules import RuleError  # noqa: E402


def parse_spice(text):
    """Subcircuits of a deck as {name: {"ports": [...], "devices": [...]}}"""
    circuits = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = {"ports": words[2:], "devices": []}
            circuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("X") and current is not None:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            current["devices"].append({"terminals": nodes[:-1], "model": nodes[-1], "params": params})
    return circuits


def microns(value):
    """SPICE size such as '2u' as a float in um"""
    assert value.endswith("u"), f"size {value!r} is not in um"
    return float(value[:-1])


def refused(call, *words):
    """Run a call that must fail and check that its message names each word"""
    with pytest.raises(RuleError) as caught:
        call()
    message = str(caught.value)
    print("refused:", message)
    for word in words:
        assert re.search(rf"(?<!\w){re.escape(word)}(?!\w)", message), f"{word!r} not named in: {message}"
    return message
