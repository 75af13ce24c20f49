# ==============================================================================
# tests/test_benches.py : bench decks against the cell source and configuration
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from lustick.loads import read_limits

REPO = Path(__file__).resolve().parents[1]
BUF = "lustick_dycml_buf_1"
SOURCE = REPO / "cells" / BUF / f"{BUF}.py"
LOADS = REPO / "build" / "loads" / f"{BUF}.sp"
DECKS = ("buf", "buf_cascade", "buf_pins", "buf_check", "buf_caps")


def configuration():
    return tomllib.loads((REPO / "signoff" / "lustick.toml").read_text())


def test_bench_loads_are_the_source_limits():
    limits, wire = read_limits(SOURCE)
    parameters = {}
    for line in LOADS.read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+)\s+= (\S+)", line)
        if match:
            parameters[match.group(1)] = float(match.group(2))
    expected = {f"cload_{port.lower()}": value * 1e-15 for port, value in limits.items()}
    expected["cwire"] = wire * 1e-15
    assert parameters == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("deck", DECKS)
def test_deck_takes_the_loads_from_the_build(deck):
    text = (REPO / "benches" / f"{deck}.sp").read_text()
    assert f".include $ROOT/build/loads/{BUF}.sp" in text
    assert not re.search(r"\b\d+(\.\d+)?f\b", text), "a load written in the deck"


def test_every_bench_deck_is_committed():
    benches = configuration()["bench"]
    assert benches
    for bench in benches:
        if "command" in bench:
            # a command bench runs a deck of its own, named in its module
            module = bench["command"].split()[2]
            assert (REPO / (module.replace(".", "/") + ".py")).is_file(), bench["name"]
            continue
        assert (REPO / bench["deck"]).is_file(), bench["name"]


def test_chain_command_runs_the_committed_deck():
    from lustick import chain
    assert (REPO / chain.BENCH).is_file()
    bench = {bench["name"]: bench for bench in configuration()["bench"]}["chain"]
    assert bench["command"] == "python3 -m lustick.chain bench"
    assert bench["cell"] == "lustick_dycml_buf_1"


def test_completion_reduces_the_buffer_run():
    benches = {bench["name"]: bench for bench in configuration()["bench"]}
    assert benches["buf_completion"]["deck"] == benches["buf"]["deck"]
    assert benches["buf_completion"]["post"].endswith("lustick.measure buf_completion")
    rows = {row["name"]: row["figure"] for row in configuration()["spec"]}
    assert rows["buf_t_c"] == "buf_completion.t_c_ps"
    assert rows["buf_t_r"] == "buf_completion.t_r_ps"
