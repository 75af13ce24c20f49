# ==============================================================================
# tests/test_rules.py : rule table against the kit DRC deck
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from lustick import rules as rules_module  # noqa: E402
from lustick.rules import USED, RuleError, Rules, read_deck, main  # noqa: E402

TABLE = REPO / "rules" / "sg13g2.json"
CASES = REPO / "tests" / "cases" / "rules"
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"


# ==============================================================================
# Helpers
# ==============================================================================

@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the deck cannot be read")
    return root


def table_document():
    return json.loads(TABLE.read_text(encoding="utf-8"))


def write_document(path, document):
    path.write_text(json.dumps(document, ensure_ascii=False, indent=1), encoding="utf-8")
    return path


def copy_deck(pdk_root, target):
    # Only the value table and the files the committed table cites are copied.
    files = {f"{DECK}/{rules_module.VALUES}", f"{DECK}/{rules_module.MAXIMAL}"}
    files |= {entry["source"].rsplit(":", 1)[0] for entry in table_document()["rules"].values()}
    for name in files:
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(pdk_root) / name, destination)
    return target


def edit(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{old!r} not found exactly once in {path}"
    path.write_text(text.replace(old, new), encoding="utf-8")


def run(argv, capsys):
    status = main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ==============================================================================
# Committed table
# ==============================================================================

def test_table_matches_deck(pdk_root, capsys):
    status, out, err = run(["check", str(TABLE), "--pdk-root", pdk_root], capsys)
    assert status == 0, out + err
    assert out.strip() == f"{TABLE}: {len(USED)} rules match the deck"


def test_command_line_check(pdk_root):
    result = subprocess.run(
        [sys.executable, "-m", "lustick.rules", "check", str(TABLE), "--pdk-root", pdk_root],
        cwd=REPO, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr


def test_rebuild_gives_same_bytes(pdk_root, tmp_path, capsys):
    output = tmp_path / "sg13g2.json"
    status, out, err = run(["write", "-o", str(output), "--pdk-root", pdk_root], capsys)
    assert status == 0, err
    assert output.read_bytes() == TABLE.read_bytes()
    assert [path.name for path in tmp_path.iterdir()] == ["sg13g2.json"]


def test_table_holds_every_used_rule():
    table = Rules.load(TABLE)
    assert table.kit == "ihp-sg13g2"
    assert sorted(table.rules) == sorted(USED)
    assert table["Gat.b"] == 0.18
    assert table.dbu("Gat.b") == 180
    assert table.dbu("grid") == 5
    assert table.source("Gat.b") == f"{DECK}/feol/5_8_gatpoly.drc:37"
    for name in USED:
        path, line = table.source(name).rsplit(":", 1)
        assert path.startswith(DECK + "/") and int(line) > 0


def test_area_rules_in_square_nm():
    table = Rules.load(TABLE)
    assert table.unit("Act.d") == "um2"
    assert table.dbu("Act.d") == 122000
    assert table.unit("Act.c") == "um"
    assert table.dbu("Act.c") == 230


# ==============================================================================
# check against a changed table
# ==============================================================================

@pytest.mark.parametrize("name", ["Gat.b", "Gat.c", "M2.c1"])
@pytest.mark.parametrize("step", [0.005, -0.005])
def test_one_grid_step_fails_check(pdk_root, tmp_path, capsys, name, step):
    document = table_document()
    document["rules"][name]["value"] = round(document["rules"][name]["value"] + step, 3)
    table = write_document(tmp_path / "table.json", document)

    status, out, _ = run(["check", str(table), "--pdk-root", pdk_root], capsys)
    assert status == 1
    lines = out.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"{table}: {name}: value")


def test_changed_source_line_fails_check(pdk_root, tmp_path, capsys):
    document = table_document()
    document["rules"]["M1.b"]["source"] = f"{DECK}/beol/5_16_metal1.drc:38"
    table = write_document(tmp_path / "table.json", document)

    status, out, _ = run(["check", str(table), "--pdk-root", pdk_root], capsys)
    assert status == 1
    assert "M1.b: source" in out


def test_changed_key_fails_check(pdk_root, tmp_path, capsys):
    document = table_document()
    document["rules"]["M2.a"]["key"] = "M2_a"
    table = write_document(tmp_path / "table.json", document)

    status, out, _ = run(["check", str(table), "--pdk-root", pdk_root], capsys)
    assert status == 1
    assert "M2.a: key" in out


def test_missing_rule_fails_check(pdk_root, tmp_path, capsys):
    document = table_document()
    del document["rules"]["NW.f"]
    table = write_document(tmp_path / "table.json", document)

    status, out, _ = run(["check", str(table), "--pdk-root", pdk_root], capsys)
    assert status == 1
    assert "NW.f: missing from table" in out


def test_check_of_missing_table_fails(pdk_root, tmp_path, capsys):
    status, out, err = run(["check", str(tmp_path / "absent.json"), "--pdk-root", pdk_root], capsys)
    assert status == 2
    assert "absent.json: file not found" in err
    assert "match" not in out


def test_check_of_unreadable_deck_fails(tmp_path, capsys):
    status, out, err = run(["check", str(TABLE), "--pdk-root", str(tmp_path)], capsys)
    assert status == 2
    assert "DRC deck folder not found" in err
    assert "match" not in out


# ==============================================================================
# write against a changed deck
# ==============================================================================

@pytest.mark.parametrize("key, name", [("Gat_b", "Gat.b"), ("Gat_c", "Gat.c")])
def test_garbled_value_fails_write(pdk_root, tmp_path, capsys, key, name):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    values = root / DECK / "sg13g2_tech_default.json"
    edit(values, f'"{key}": 0.18,', f'"{key}": "0.1x8",')
    output = tmp_path / "out" / "sg13g2.json"
    output.parent.mkdir()

    status, out, err = run(["write", "-o", str(output), "--pdk-root", str(root)], capsys)
    assert status == 2
    assert "sg13g2_tech_default.json" in err
    assert key in err and name in err
    assert list(output.parent.iterdir()) == []


def test_failed_write_keeps_old_file(pdk_root, tmp_path, capsys):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "sg13g2_tech_default.json", '"Gat_b": 0.18,', '"Gat_b": "0.1x8",')
    output = tmp_path / "sg13g2.json"
    output.write_text("old table\n")

    status, _, _ = run(["write", "-o", str(output), "--pdk-root", str(root)], capsys)
    assert status == 2
    assert output.read_text() == "old table\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pdk", "sg13g2.json"]


@pytest.mark.parametrize("written", ["0.185", "0.175"])
def test_message_value_must_equal_key(pdk_root, tmp_path, written):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "sg13g2_maximal.drc", "over Activ (end cap) = 0.18", f"over Activ (end cap) = {written}")

    with pytest.raises(RuleError) as failure:
        read_deck(root)
    message = str(failure.value)
    assert "sg13g2_maximal.drc" in message and "Gat.c" in message
    assert written in message and "Gat_c = 0.18" in message


def test_copied_deck_gives_same_table(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    assert read_deck(root)["rules"] == table_document()["rules"]


def test_deck_without_key_fails(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "sg13g2_tech_default.json", '"Gat_b": 0.18,', "")

    with pytest.raises(RuleError, match=r"5_8_gatpoly\.drc:37: .*Gat_b.*Gat\.b.*has no Gat_b"):
        read_deck(root)


def test_deck_without_maximal_check_fails(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "sg13g2_maximal.drc", 'output("Cnt.f",', 'output("Cnt.x",')

    with pytest.raises(RuleError, match=r"rule Cnt\.f is not checked anywhere"):
        read_deck(root)


def test_deck_without_grid_check_fails(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "geometry/3_1_offgrid.drc", "    GRID = 5.nm\n", "")

    with pytest.raises(RuleError, match=r"rule grid has no GRID check"):
        read_deck(root)


def test_grid_must_equal_key(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "geometry/3_1_offgrid.drc", "GRID = 5.nm", "GRID = 10.nm")

    with pytest.raises(RuleError, match=r"3_1_offgrid\.drc:36: GRID is 0\.01 um .* grid = 0\.005"):
        read_deck(root)


def test_duplicate_key_in_deck_fails(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "sg13g2_tech_default.json", '"Gat_b": 0.18,', '"Gat_b": 0.18, "Gat_b": 0.2,')

    with pytest.raises(RuleError, match=r"key Gat_b appears twice"):
        read_deck(root)


def test_missing_maximal_deck_fails(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    (root / DECK / "sg13g2_maximal.drc").unlink()

    with pytest.raises(RuleError, match=r"sg13g2_maximal\.drc: file not found"):
        read_deck(root)


def test_unknown_kit_fails(pdk_root, tmp_path, capsys):
    with pytest.raises(RuleError, match=r"kit nokit is not supported"):
        read_deck(pdk_root, "nokit")

    output = tmp_path / "sg13g2.json"
    status, _, err = run(["write", "-o", str(output), "--pdk-root", pdk_root, "--kit", "nokit"], capsys)
    assert status == 2
    assert "nokit" in err
    assert not output.exists()


def test_missing_deck_folder_fails(tmp_path, capsys):
    with pytest.raises(RuleError, match=r"DRC deck folder not found"):
        read_deck(tmp_path)

    output = tmp_path / "sg13g2.json"
    status, _, err = run(["write", "-o", str(output), "--pdk-root", str(tmp_path)], capsys)
    assert status == 2
    assert "DRC deck folder not found" in err
    assert not output.exists()


def test_missing_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    output = tmp_path / "sg13g2.json"
    status, _, err = run(["write", "-o", str(output)], capsys)
    assert status == 2
    assert "no PDK root" in err
    assert not output.exists()


# ==============================================================================
# Rules.load and dbu
# ==============================================================================

def test_load_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match=r"absent\.json: file not found"):
        Rules.load(tmp_path / "absent.json")


def test_load_garbled_json_fails():
    with pytest.raises(RuleError, match=r"truncated\.json: not valid JSON"):
        Rules.load(CASES / "truncated.json")


def test_load_table_lacking_rule_fails(tmp_path):
    document = table_document()
    del document["rules"]["Cnt.g2"]
    table = write_document(tmp_path / "table.json", document)

    with pytest.raises(RuleError, match=r"table\.json: rule Cnt\.g2 is missing"):
        Rules.load(table)


@pytest.mark.parametrize("value", ["0.1x8", "0.18", None, True])
def test_load_non_numeric_value_fails(tmp_path, value):
    document = table_document()
    document["rules"]["Gat.b"]["value"] = value
    table = write_document(tmp_path / "table.json", document)

    with pytest.raises(RuleError, match=r"table\.json: value of rule Gat\.b"):
        Rules.load(table)


def test_load_rule_without_value_fails(tmp_path):
    document = table_document()
    del document["rules"]["M1.a"]["value"]
    table = write_document(tmp_path / "table.json", document)

    with pytest.raises(RuleError, match=r"table\.json: rule M1\.a has no value"):
        Rules.load(table)


def test_load_other_kit_fails(tmp_path):
    document = table_document()
    document["kit"] = "nokit"
    table = write_document(tmp_path / "table.json", document)

    with pytest.raises(RuleError, match=r"table\.json: kit is 'nokit'"):
        Rules.load(table)


def test_unknown_rule_fails():
    with pytest.raises(RuleError, match=r"no rule Gat\.z"):
        Rules.load(TABLE)["Gat.z"]


@pytest.mark.parametrize("value, nm", [(0.181, 181), (0.1805, None), (0.1795, None), (0.179, 179)])
def test_dbu_needs_whole_nm(tmp_path, value, nm):
    document = table_document()
    document["rules"]["Gat.b"]["value"] = value
    table = Rules.load(write_document(tmp_path / "table.json", document))

    if nm is None:
        with pytest.raises(RuleError, match=r"table\.json: rule Gat\.b = .* is not a whole number of nm"):
            table.dbu("Gat.b")
    else:
        assert table.dbu("Gat.b") == nm


def test_dbu_of_area_needs_whole_square_nm(tmp_path):
    document = table_document()
    document["rules"]["Act.d"]["value"] = 0.1220005
    table = Rules.load(write_document(tmp_path / "table.json", document))

    with pytest.raises(RuleError, match=r"rule Act\.d .* is not a whole number of nm"):
        table.dbu("Act.d")


@pytest.mark.parametrize("above, below, expected", [
    (1, 3, "comment above"), (3, 1, "comment below"), (2, 2, "comment above"),
])
def test_nearest_rule_comment(above, below, expected):
    lines = ["# Rule Gat.b: comment above is 0.18 um"]
    lines += ["x = 1"] * (above - 1)
    lines += ["gat_b_value = drc_rules['Gat_b'].to_f"]
    lines += ["x = 1"] * (below - 1)
    lines += ["# Rule Gat.b: comment below is 0.18 um"]
    assert rules_module.rule_comment(lines, above, "Gat_b", "deck.drc:1") == expected


@pytest.mark.parametrize("value, refused", [(0.005, False), (0.0, True), (-0.005, True)])
def test_load_needs_positive_values(tmp_path, value, refused):
    document = table_document()
    document["rules"]["Cnt.f"]["value"] = value
    table = write_document(tmp_path / "table.json", document)

    if refused:
        with pytest.raises(RuleError, match=r"table\.json: value of rule Cnt\.f is .*, a rule value must be positive"):
            Rules.load(table)
    else:
        assert Rules.load(table).dbu("Cnt.f") == 5


def test_zero_in_deck_fails_write(pdk_root, tmp_path):
    root = copy_deck(pdk_root, tmp_path / "pdk")
    edit(root / DECK / "sg13g2_tech_default.json", '"Gat_b": 0.18,', '"Gat_b": 0,')

    with pytest.raises(RuleError, match=r"5_8_gatpoly\.drc:\d+: rule Gat\.b is 0 in the deck"):
        read_deck(root)


def test_compile_refuses_a_table_the_check_rejects(tmp_path):
    document = table_document()
    document["rules"]["Cnt.f"]["value"] = -0.11
    table = write_document(tmp_path / "table.json", document)
    result = subprocess.run([sys.executable, "-m", "lustick.compile", "cells/lustick_tap/lustick_tap.stk",
                             "tests/cases/stick/inv.spice", "--rules", str(table),
                             "--gds", str(tmp_path / "out.gds")],
                            cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 1
    assert "rule Cnt.f" in result.stderr and "must be positive" in result.stderr
    assert not (tmp_path / "out.gds").exists()
