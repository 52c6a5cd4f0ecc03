import importlib.util
import json
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from flank_quad.placer import RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH
from flank_quad.rules import deck_path, read_rules

GENERATOR = ROOT / "tech" / "make_lclayout_tech.py"
COMMITTED = ROOT / "tech" / "sg13g2_lclayout.py"


def generate(out, *args):
    return subprocess.run([sys.executable, str(GENERATOR), str(out), *args], capture_output=True, text=True)


def load(path):
    spec = importlib.util.spec_from_file_location(f"tech_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def in_db_units(tech, microns):
    return round(microns * 1e-6 / tech.db_unit)


@pytest.fixture(scope="module")
def tech(tmp_path_factory):
    out = tmp_path_factory.mktemp("tech") / "sg13g2_lclayout.py"
    result = generate(out)
    assert result.returncode == 0, result.stderr
    return load(out)


def test_first_line_names_the_generator():
    first = COMMITTED.read_text().splitlines()[0]
    assert "tech/make_lclayout_tech.py" in first and "do not edit" in first


def test_values_follow_the_deck(tech):
    rules = read_rules(keys=("Gat_a", "Cnt_a", "M1_a", "M1_b"))
    gate = in_db_units(tech, rules["Gat_a"])
    contact = in_db_units(tech, rules["Cnt_a"])
    metal1_width = in_db_units(tech, rules["M1_a"])
    metal1_space = in_db_units(tech, rules["M1_b"])
    assert tech.minimum_width[tech.l_poly] == gate
    assert tech.wire_width[tech.l_poly] == gate
    assert {tech.via_size[layer] for layer in (tech.l_ndiff_contact, tech.l_pdiff_contact, tech.l_poly_contact)} == {contact}
    assert tech.minimum_width[tech.l_metal1] == tech.minimum_pin_width == metal1_width
    assert tech.min_spacing[(tech.l_metal1, tech.l_metal1)] == metal1_space


def test_frame_is_the_core_site(tech):
    assert tech.unit_cell_height == in_db_units(tech, ROW_HEIGHT)
    assert tech.power_rail_width == in_db_units(tech, RAIL_WIDTH)
    assert tech.site_width == in_db_units(tech, SITE_WIDTH)
    assert tech.unit_cell_width % tech.site_width == 0


def test_a_changed_rule_reaches_the_file(tmp_path):
    table = json.loads(deck_path().read_text())
    table["drc_rules"]["M1_b"] = 0.2
    table["drc_rules"]["Cnt_a"] = 0.17
    deck = tmp_path / "deck.json"
    deck.write_text(json.dumps(table))
    out = tmp_path / "changed.py"
    result = generate(out, "--rules", str(deck))
    assert result.returncode == 0, result.stderr
    changed = load(out)
    assert changed.min_spacing[(changed.l_metal1, changed.l_metal1)] == 200
    assert changed.via_size[changed.l_ndiff_contact] == 170


@pytest.mark.parametrize("deck, message", [
    (CASES / "garbled_rules.json", "cannot read drc_rules"),
    (None, "rule values not found"),
])
def test_unreadable_deck_fails(tmp_path, deck, message):
    out = tmp_path / "tech.py"
    result = generate(out, "--rules", str(deck or tmp_path / "none.json"))
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_committed_file_is_fresh(tmp_path):
    out = tmp_path / "sg13g2_lclayout.py"
    result = generate(out)
    assert result.returncode == 0, result.stderr
    assert COMMITTED.read_text() == out.read_text(), "tech/sg13g2_lclayout.py is stale; run tech/make_lclayout_tech.py"
