# ==============================================================================
# tests/test_paths.py : output paths the compile command refuses
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stick"
SOURCES = {"inv.stk":     CASES / "inv.stk",
           "inv.spice":   CASES / "inv.spice",
           "sg13g2.json": ROOT / "rules" / "sg13g2.json"}
EARLIER = {"gds":    "inv.gds",
           "lef":    "inv.lef",
           "gaps":   "inv_gaps.txt",
           "access": "inv_access.txt"}

HIDE = ROOT / "tests" / "cases" / "hide_klayout"


# ==============================================================================
# Folder and command
# ==============================================================================

def environment(*front):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join([*map(str, front), str(ROOT)])
    return env


def compile_in(folder, outputs, *extra, env=None):
    """The compile command on the copied inverter, run inside FOLDER."""
    command = [sys.executable, "-m", "lustick.compile", "inv.stk", "inv.spice", "--rules", "sg13g2.json"]
    for option, name in outputs.items():
        command += [f"--{option}", name]
    return subprocess.run(command + list(extra), cwd=folder, env=env or environment(),
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def folder(tmp_path):
    """Inputs copied into tmp_path, beside the output set of a clean run."""
    for name, source in SOURCES.items():
        shutil.copy(source, tmp_path / name)
    result = compile_in(tmp_path, EARLIER)
    assert result.returncode == 0, result.stderr
    for name in EARLIER.values():
        assert (tmp_path / name).stat().st_size > 0, name
    return tmp_path


def assert_refused(result, message):
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    assert result.stderr.splitlines() == [f"lustick.compile: {message}"]
    assert result.stdout == ""


def assert_inputs_unchanged(folder):
    for name, source in SOURCES.items():
        assert (folder / name).read_bytes() == source.read_bytes(), name


def assert_gone(folder, names):
    left = [name for name in names if (folder / name).exists()]
    assert not left, f"earlier outputs still there: {left}"


# ==============================================================================
# Output naming an input
# ==============================================================================

@pytest.mark.parametrize("option, name, kind", [
    ("gds", "inv.stk", "stick diagram"),
    ("gaps", "inv.stk", "stick diagram"),
    ("gds", "./inv.stk", "stick diagram"),
    ("lef", "inv.spice", "netlist"),
    ("access", "sg13g2.json", "rule table"),
    ("lef", "link.stk", "stick diagram"),
], ids=["gds-stick", "gaps-stick", "dot-slash-stick", "lef-netlist", "access-rules", "symlink-stick"])
def test_output_naming_an_input_is_refused(folder, option, name, kind):
    (folder / "link.stk").symlink_to("inv.stk")
    outputs = dict(EARLIER, **{option: name})
    result = compile_in(folder, outputs)

    assert_refused(result, f"--{option} {Path(name)}: this is the input {kind}, so it is left unchanged")
    assert_inputs_unchanged(folder)
    assert (folder / "link.stk").resolve() == folder / "inv.stk"

    # the command's other outputs go, the earlier file it did not name stays
    assert_gone(folder, [earlier for other, earlier in EARLIER.items() if other != option])
    assert (folder / EARLIER[option]).stat().st_size > 0


def test_garbled_stick_named_as_an_output_survives(folder):
    garbled = (folder / "inv.stk").read_text().replace("n   mn", "n   m9", 1)
    assert garbled != (folder / "inv.stk").read_text()
    (folder / "inv.stk").write_text(garbled)

    result = compile_in(folder, dict(EARLIER, lef="inv.stk"))
    assert_refused(result, "--lef inv.stk: this is the input stick diagram, so it is left unchanged")
    assert (folder / "inv.stk").read_text() == garbled
    assert_gone(folder, [EARLIER["gds"], EARLIER["gaps"], EARLIER["access"]])


# ==============================================================================
# Outputs named twice
# ==============================================================================

@pytest.mark.parametrize("spelling", ["./inv.gds", "alias.gds"])
def test_outputs_named_twice_are_refused(folder, spelling):
    (folder / "alias.gds").symlink_to("inv.gds")
    result = compile_in(folder, dict(EARLIER, lef=spelling))

    assert_refused(result, f"--lef {Path(spelling)}: same file as --gds, but the outputs must name different files")
    assert_inputs_unchanged(folder)
    assert_gone(folder, [EARLIER["gds"], EARLIER["gaps"], EARLIER["access"]])
    assert (folder / EARLIER["lef"]).stat().st_size > 0


# ==============================================================================
# Output that is a folder
# ==============================================================================

@pytest.mark.parametrize("option", ["gds", "access"])
def test_output_folder_is_refused(folder, option):
    (folder / "views").mkdir()
    (folder / "views" / "kept.txt").write_text("kept\n")
    result = compile_in(folder, dict(EARLIER, **{option: "views"}))

    assert_refused(result, f"--{option} views: a folder, not a file")
    assert_inputs_unchanged(folder)
    assert (folder / "views" / "kept.txt").read_text() == "kept\n"
    assert_gone(folder, [earlier for other, earlier in EARLIER.items() if other != option])


# ==============================================================================
# Writers
# ==============================================================================

def test_unknown_writer_is_refused(folder):
    result = compile_in(folder, EARLIER, "--writer", "magic")
    assert_refused(result, "unknown GDS writer 'magic', use one of klayout, gdstk, auto")
    assert_inputs_unchanged(folder)
    assert_gone(folder, EARLIER.values())


def test_klayout_writer_without_klayout_is_refused(folder):
    env = environment(HIDE)

    # the hiding must bite
    blocked = subprocess.run([sys.executable, "-c", "import klayout.db"], env=env, capture_output=True, text=True)
    assert blocked.returncode != 0 and "is hidden by a lustick test" in blocked.stderr, blocked.stderr

    result = compile_in(folder, EARLIER, "--writer", "klayout", env=env)
    assert_refused(result, "GDS writer 'klayout' needs klayout.db, which does not import here, so use gdstk or auto")
    assert_inputs_unchanged(folder)
    assert_gone(folder, EARLIER.values())
