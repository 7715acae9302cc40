"""Tests of the layout rule checks"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("rules_*.txt"))
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# GDS layer and datatype of each case layer, as the kit's deck defines them
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
FIGURES = ["lu_b_violations", "wide_spacing_violations"] + [f"wide_spacing_{metal}_violations" for metal in METALS]

# Draw every other rectangle in a child cell, so the check must flatten
DRAW = """
import json, sys
import klayout.db as db
layers, rectangles, path = json.loads(sys.argv[1]), json.loads(sys.argv[2]), sys.argv[3]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
child = layout.create_cell("part")
top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
for number, (name, left, bottom, right, top_edge) in enumerate(rectangles):
    cell = child if number % 2 else top
    cell.shapes(layout.layer(*layers[name])).insert(db.DBox(left, bottom, right, top_edge))
layout.write(path)
"""


def read_case(path):
    """Rectangles and expected figures of a case file."""
    rectangles, expected = [], {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if line.startswith("# expect "):
            match = re.fullmatch(r"# expect (\w+) = (\d+)", line.strip())
            assert match, f"{path.name}: bad expectation {line!r}"
            expected[match[1]] = int(match[2])
        elif not line.startswith("#"):
            assert words[0] in LAYERS and len(words) == 5, f"{path.name}: bad rectangle {line!r}"
            rectangles.append([words[0]] + [float(word) for word in words[1:]])
    assert expected, f"{path.name} expects nothing"

    # Expect zero for every figure not named, and a total over the layers
    full = {name: expected.get(name, 0) for name in FIGURES}
    if "wide_spacing_violations" not in expected:
        full["wide_spacing_violations"] = sum(full[f"wide_spacing_{metal}_violations"] for metal in METALS)
    return rectangles, full


def draw(path, gds):
    rectangles, _ = read_case(path)
    subprocess.run([PYTHON, "-c", DRAW, json.dumps(LAYERS), json.dumps(rectangles), str(gds)], check=True, timeout=60)
    return gds


def run_rules(*arguments, environment=None):
    result = subprocess.run([PYTHON, "-m", "klovco.rules", *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300, env=environment)
    print(result.stderr, end="")
    return result


def figures_of(stdout):
    return {match[1]: int(match[2]) for match in re.finditer(r"^(\w+) = (-?\d+)$", stdout, re.MULTILINE)}


def test_klayout_loads_under_the_rules_interpreter():
    result = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"{PYTHON} can't import klayout.db: {result.stderr}"


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case_gives_the_expected_counts(case, tmp_path):
    _, expected = read_case(case)
    result = run_rules(draw(case, tmp_path / "case.gds"), "case")
    print(f"{case.stem}: {result.stdout.split()}")
    assert result.returncode == 0
    assert figures_of(result.stdout) == expected
    assert len(result.stdout.splitlines()) == len(FIGURES)


def test_layout_without_nplus_says_so(tmp_path):
    result = run_rules(draw(ROOT / "tests" / "cases" / "rules_lu_b_no_nplus.txt", tmp_path / "case.gds"), "case")
    assert result.returncode == 0
    assert figures_of(result.stdout)["lu_b_violations"] == 0
    assert "no N+" in result.stderr


def test_only_top_cell_is_taken_without_a_name(tmp_path):
    result = run_rules(draw(ROOT / "tests" / "cases" / "rules_wide_both_sides.txt", tmp_path / "case.gds"))
    assert result.returncode == 0
    assert figures_of(result.stdout)["wide_spacing_metal2_violations"] == 2


def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds", "case")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    result = run_rules(gds, "case")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


def test_missing_cell_fails(tmp_path):
    result = run_rules(draw(ROOT / "tests" / "cases" / "rules_wide_metal1_fail.txt", tmp_path / "case.gds"), "vco_core")
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}


def test_missing_layer_table_fails(tmp_path):
    gds = draw(ROOT / "tests" / "cases" / "rules_wide_metal1_fail.txt", tmp_path / "case.gds")
    result = run_rules(gds, "case", environment={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert figures_of(result.stdout) == {}
