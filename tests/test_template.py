import copy
import json

import pytest

from yardsizer import rules, template


@pytest.fixture(scope="module")
def kit_rules():
    return rules.load()


@pytest.fixture()
def drawn():
    return copy.deepcopy(template.load())


def rules_found(drawn, kit_rules):
    return {finding.rule for finding in template.check(drawn, kit_rules)}


def test_template_meets_the_kit(drawn, kit_rules):
    assert template.check(drawn, kit_rules) == []


def test_edges_at_exactly_the_limit(drawn, kit_rules):
    # pSD top and tie pSD sit exactly on pSD.i and pSD.j
    assert drawn["psd"]["top"] - (drawn["site"]["height"] - drawn["devices"]["offset"]) == pytest.approx(kit_rules["pSD.i"])
    assert drawn["devices"]["offset"] - drawn["psd"]["tie_top"] == pytest.approx(kit_rules["pSD.j"])


# JUST PAST EACH LIMIT
@pytest.mark.parametrize("section, key, moved, rule", [
    ("psd", "top", 4.855, "pSD.i"),
    ("psd", "bottom", 2.365, "pSD.i"),
    ("psd", "bottom", 2.335, "pSD.j"),
    ("psd", "tie_top", 0.185, "pSD.j"),
    ("psd", "tie_top", 0.165, "Cnt.g2"),
    ("psd", "tie_side_overhang", 0.025, "pSD.c1"),
    ("psd", "top", 4.955, "Cnt.g1"),
    ("nwell", "bottom", 2.345, "NW.d"),
    ("nwell", "bottom", 2.355, "NW.c"),
    ("nwell", "side_overhang", 0.235, "NW.e"),
    ("nwell", "top_overhang", 0.385, "NW.e"),
    ("ties", "height", 0.295, "Cnt.c"),
    ("ties", "contact_size", 0.155, "Cnt.a"),
    ("ties", "contact_size", 0.165, "Cnt.a"),
    ("rails", "width", 0.255, "M1.c1"),
    ("devices", "nmos_top", 2.045, "NW.d"),
    ("devices", "min_length", 0.125, "Gat.a"),
    ("devices", "min_width", 0.145, "Act.a"),
    ("columns", "pitch", 0.48, "column"),
    ("site", "height", 5.0, "tracks"),
    ("psd", "top", 4.8625, "grid"),
])
def test_just_past_the_limit(drawn, kit_rules, section, key, moved, rule):
    drawn[section][key] = moved
    assert rule in rules_found(drawn, kit_rules)


def test_every_finding_is_reported(drawn, kit_rules):
    drawn["psd"]["top"] = 4.855
    drawn["nwell"]["side_overhang"] = 0.2
    assert {"pSD.i", "NW.e"} <= rules_found(drawn, kit_rules)


# MISSING OR GARBLED INPUT
def test_missing_template(tmp_path):
    with pytest.raises(template.TemplateError):
        template.load(tmp_path / "none.toml")


def test_garbled_template(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[site\nheight = ")
    with pytest.raises(template.TemplateError):
        template.load(path)


def test_missing_key(drawn, kit_rules):
    del drawn["psd"]["top"]
    with pytest.raises(template.TemplateError):
        template.check(drawn, kit_rules)


def test_value_not_a_number(drawn, kit_rules):
    drawn["psd"]["top"] = "4.86"
    with pytest.raises(template.TemplateError):
        template.check(drawn, kit_rules)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError):
        rules.load()


def test_wrong_kit_name(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.load(tmp_path / "nokit" / "rules.json")


def test_garbled_rule_file(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"rules": {}}))
    with pytest.raises(rules.RuleError):
        rules.load(path)


def test_rule_missing_from_kit(tmp_path, drawn):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"Act_a": 0.15}}))
    with pytest.raises(rules.RuleError):
        template.check(drawn, rules.load(path))
