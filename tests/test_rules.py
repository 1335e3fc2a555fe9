"""Rule table and rule use"""

import ast
import re

import pytest

from conftest import ROOT
from minrect.rules import KIT, RULES, RuleError, check_kit, rule


GENERATORS = ([ROOT / "minrect" / "cell.py", ROOT / "minrect" / "stages.py"]
              + sorted((ROOT / "minrect" / "primitives").glob("*.py")))

# Shape of a rule name such as Gat.a, M1.c1 or grid
RULE_NAME = re.compile(r"^(grid|[A-Za-z][A-Za-z0-9]*\.[a-z][a-z0-9]*)$")

# Named constants of Magic's technology files, with the file named in their comment
ALLOWED_CONSTANTS = {"MAGIC_PNP_ISLAND", "MAGIC_VIA_BORDER", "MAGIC_MIM_CUTS"}

# Scale factors from nm to um and from nm2 to um2 in messages and netlists
UNIT_SCALES = {1000, 1e6}


def parsed(path):
    return ast.parse(path.read_text(), filename=str(path))


def rule_names_called(tree):
    """Rule names passed as literals to rule, area_rule, cite and need"""
    names = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Call) or not isinstance(node.func, ast.Name):
            continue
        position = {"rule": 0, "area_rule": 0, "cite": 0, "need": 1}.get(node.func.id)
        if position is None or len(node.args) <= position:
            continue
        argument = node.args[position]
        if isinstance(argument, ast.Constant) and isinstance(argument.value, str):
            names.append((node.lineno, argument.value))
    return names


def constant_target(node):
    """Name assigned by a module-level assignment, if one"""
    if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
        return node.targets[0].id
    return None


def bare_numbers(tree, skip_constants):
    """Numeric literals other than 0, 1 and 2 that could be lengths"""
    skipped = set()

    # Skip allowed constants, constant subscripts and unit scale divisors
    for node in tree.body:
        if constant_target(node) in skip_constants:
            skipped.update(id(child) for child in ast.walk(node))
    for node in ast.walk(tree):
        if isinstance(node, ast.Subscript) and isinstance(node.slice, ast.Constant):
            skipped.add(id(node.slice))
        if (isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div)
                and isinstance(node.right, ast.Constant) and node.right.value in UNIT_SCALES):
            skipped.add(id(node.right))

    found = []
    for node in ast.walk(tree):
        if id(node) in skipped or not isinstance(node, ast.Constant):
            continue
        value = node.value
        if isinstance(value, bool) or not isinstance(value, (int, float, complex)):
            continue
        if value not in (0, 1, 2):
            found.append((node.lineno, value))
    return found


def test_scanners_on_sample():
    # Check that the scans see code and skip comments, docstrings and indices
    sample = ast.parse('"""Sizes 130"""\n# space 170\nx = rule("Gat.a") + 130\n'
                       'need(v, "Foo.z", "L")\ny = v / 1000 + t[3]\nz = area_rule("M1.d") * 0.5\n')
    print("sample:", bare_numbers(sample, set()), rule_names_called(sample))
    assert bare_numbers(sample, set()) == [(3, 130), (6, 0.5)]
    assert sorted(name for _, name in rule_names_called(sample)) == ["Foo.z", "Gat.a", "M1.d"]


def test_generator_sources_found():
    names = [path.name for path in GENERATORS]
    print("generator sources:", ", ".join(names))
    assert {"cell.py", "mos.py", "pair.py", "via.py"} <= set(names)


@pytest.mark.parametrize("path", GENERATORS, ids=lambda path: path.name)
def test_called_rule_names_exist(path):
    names = rule_names_called(parsed(path))
    print(f"{path.name}: {len(names)} rule names in calls")
    missing = [(line, name) for line, name in names if name not in RULES]
    assert not missing, f"{path.name} uses rules missing from minrect.rules: {missing}"


def test_rule_calls_are_found():
    # Refuse a scan that finds nothing, so that it cannot pass by accident
    total = sum(len(rule_names_called(parsed(path))) for path in GENERATORS)
    print(f"{total} rule names in calls over all generator sources")
    assert total > 50


@pytest.mark.parametrize("path", GENERATORS, ids=lambda path: path.name)
def test_rule_like_strings_exist(path):
    # Cover names held in tables, such as KINDS length_rule and min_width_rule
    names = [(node.lineno, node.value) for node in ast.walk(parsed(path))
             if isinstance(node, ast.Constant) and isinstance(node.value, str) and RULE_NAME.match(node.value)]
    print(f"{path.name}: {len(names)} rule-like strings")
    missing = [(line, name) for line, name in names if name not in RULES]
    assert not missing, f"{path.name} names rules missing from minrect.rules: {missing}"


@pytest.mark.parametrize("path", GENERATORS, ids=lambda path: path.name)
def test_no_bare_length_numbers(path):
    found = bare_numbers(parsed(path), ALLOWED_CONSTANTS)
    print(f"{path.name}: bare numbers {found}")
    assert not found, f"{path.name} holds bare numbers (line, value): {found}"


@pytest.mark.parametrize("name, module", [("MAGIC_PNP_ISLAND", "mos.py"), ("MAGIC_VIA_BORDER", "via.py"),
                                          ("MAGIC_MIM_CUTS", "mim.py")])
def test_magic_constant_names_its_source(name, module):
    source = (ROOT / "minrect" / "primitives" / module).read_text().splitlines()
    index = next(i for i, line in enumerate(source) if line.startswith(f"{name} ="))
    comment = []
    for line in reversed(source[:index]):
        if not line.startswith("#"):
            break
        comment.append(line)
    text = " ".join(comment)
    print(f"{name} at {module}:{index + 1}: {text}")
    assert re.search(r"ihp-sg13g2-cif(in|out)\.tech", text), f"{name} has no comment naming the kit's Magic file"


def test_magic_via_border_matches_kit():
    from minrect.primitives.via import MAGIC_VIA_BORDER
    import os
    cifout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-cifout.tech")
    text = open(cifout).read()
    for via, border in MAGIC_VIA_BORDER.items():
        pattern = rf"layer {via.upper()}\s+{via}\b.*?squares-grid (\d+)"
        match = re.search(pattern, text, re.S)
        assert match, f"no squares-grid for {via} in {cifout}"
        print(f"{via}: kit border {match.group(1)} nm, minrect {border} nm")
        assert int(match.group(1)) == border


def test_magic_mim_cuts_match_kit():
    from minrect.primitives.mim import MAGIC_MIM_CUTS
    import os
    cifout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-cifout.tech")
    match = re.search(r"layer MIMCC\s+mimcc\b.*?squares-grid (\d+) (\d+) (\d+)", open(cifout).read(), re.S)
    assert match, f"no squares-grid for mimcc in {cifout}"
    kit = dict(zip(("border", "size", "space"), map(int, match.groups())))
    print(f"mimcc: kit {kit}, minrect {MAGIC_MIM_CUTS}")
    assert kit == MAGIC_MIM_CUTS


def test_rule_entries():
    print(f"{len(RULES)} rules")
    assert RULES
    for name, entry in RULES.items():
        assert entry.name == name
        assert re.fullmatch(r"\d+(\.\d+)*", entry.section), f"{name} has section {entry.section!r}"
        assert entry.text, f"{name} has no text"
        assert entry.value_um >= 0, f"{name} is negative"


def test_grid_is_5_nm():
    assert rule("grid") == 5


def test_unknown_rule_refused():
    with pytest.raises(RuleError, match="Gat.zz"):
        rule("Gat.zz")


def test_kit_name():
    check_kit(KIT)
    with pytest.raises(RuleError, match="nokit"):
        check_kit("nokit")


# Rules that the kit's KLayout table does not hold, read from the rules document alone
NOT_IN_KIT_TABLE = {"Mn.c1"}


def test_rules_agree_with_kit_table():
    import json
    import os
    table = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                         "rule_decks", "sg13g2_tech_default.json")
    values = json.load(open(table))["drc_rules"]

    # The table spells the MIM rules Mim_a and so on
    folded = {key.lower(): value for key, value in values.items()}
    for name, entry in RULES.items():
        kit_value = folded.get(name.replace(".", "_").lower())
        print(f"{name}: minrect {entry.value_um}, kit table {kit_value}")
        if name in NOT_IN_KIT_TABLE:
            assert kit_value is None
            continue
        assert kit_value is not None, f"{name} is missing from the kit table"
        assert abs(kit_value - entry.value_um) < 1e-9, f"{name}: {entry.value_um} against {kit_value}"
