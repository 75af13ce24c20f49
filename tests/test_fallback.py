# ==============================================================================
# tests/test_fallback.py : compile command with klayout hidden
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from lustick.layout import read_shapes

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lustick_dycml_buf_1", "lustick_tap")

HIDE = ROOT / "tests" / "cases" / "hide_klayout"


# ==============================================================================
# Environments
# ==============================================================================

def environment(hide_dir=None):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("LUSTICK_HDL21_PYTHON", str(ROOT / ".venv-hdl21" / "bin" / "python"))
    env.pop("PYTHONPATH", None)
    if hide_dir is not None:
        env["PYTHONPATH"] = str(hide_dir)
    return env


def run(arguments, env):
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def hidden():
    env = environment(HIDE)

    # the hiding must bite, and only on klayout
    blocked = run(["-c", "import klayout.db"], env)
    assert blocked.returncode != 0, "klayout.db still imports under the hider"
    assert "is hidden by a lustick test" in blocked.stderr, blocked.stderr
    assert run(["-c", "import gdstk"], env).returncode == 0
    return env


def test_klayout_is_visible_without_the_hider(hidden):
    visible = run(["-c", "import klayout.db"], environment())
    assert visible.returncode == 0, visible.stderr


# ==============================================================================
# Compile command
# ==============================================================================

def compile_views(name, netlist, out, env):
    stick = f"cells/{name}/{name}.stk"
    result = run(["-m", "lustick.compile", stick, str(netlist),
                  "--rules", "rules/sg13g2.json",
                  "--gds", str(out / f"{name}.gds"),
                  "--lef", str(out / f"{name}.lef"),
                  "--gaps", str(out / f"{name}.txt")], env)
    assert result.returncode == 0, result.stderr
    return out / f"{name}.gds", out / f"{name}.lef", out / f"{name}.txt"


@pytest.mark.parametrize("name", CELLS)
def test_compile_without_klayout_matches(tmp_path, hidden, name):
    hdl21 = Path(environment()["LUSTICK_HDL21_PYTHON"])
    assert hdl21.is_file(), f"no Hdl21 python at {hdl21}, so the netlist cannot be made"
    netlist = tmp_path / f"{name}.spice"
    made = run(["-m", "lustick.netlist", f"cells/{name}/{name}.py", "-o", str(netlist)],
               environment())
    assert made.returncode == 0, made.stderr

    (tmp_path / "hidden").mkdir()
    (tmp_path / "visible").mkdir()
    gds_hidden, lef_hidden, gaps_hidden = compile_views(name, netlist, tmp_path / "hidden", hidden)
    gds_visible, lef_visible, gaps_visible = compile_views(name, netlist, tmp_path / "visible",
                                                           environment())

    shapes = read_shapes(gds_visible, name)
    assert shapes, f"{gds_visible} holds no shapes"
    assert read_shapes(gds_hidden, name) == shapes
    assert lef_hidden.read_bytes() == lef_visible.read_bytes()
    assert b"\n  OBS\n" in lef_visible.read_bytes()
    assert gaps_hidden.read_bytes() == gaps_visible.read_bytes()
