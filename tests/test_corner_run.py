"""bench/corner_run.py: the frozen code of the corner's process, and the run's deck, on known inputs; a missing
or garbled code table, a missing process and a deck without the macro's netlist fail."""

import json
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import corner_run  # noqa: E402


def table(tmp_path, content):
    path = tmp_path / "frozen.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(path)


def test_frozen_code_per_process(tmp_path):
    path = table(tmp_path, {"generator": "trim/frozen.py", "codes": {"tt": 8, "ss": 6, "ff": 11}})
    assert corner_run.frozen_code("ss", path) == 6
    assert corner_run.frozen_code("ff", path) == 11
    assert corner_run.frozen_code("tt", path) == 8


@pytest.mark.parametrize("content", ["", "{not json", {"codes": {"tt": 8}}, {"codes": {"ss": 16}},
                                     {"codes": {"ss": "6"}}, {"codes": {"ss": True}}, {"tt": 8}, [6]])
def test_frozen_code_missing_or_garbled_fails(tmp_path, content):
    path = table(tmp_path, content)
    with pytest.raises(corner_run.RunError):
        corner_run.frozen_code("ss", path)


def test_frozen_code_without_a_table_fails(tmp_path):
    with pytest.raises(corner_run.RunError):
        corner_run.frozen_code("tt", str(tmp_path / "absent.json"))


DECK = """* a bench
.include ../netlist/jerit.sp
.include host.sp
.param vdd=1.8
.end
"""


def test_compose_puts_the_top_in_place_of_its_include():
    bench = os.path.join(ROOT, "bench")
    text = corner_run.compose(DECK, bench, "/h/header.spice", "/n/cells.spice", ["VTRIM0 H_TRIM0 0 {1*vdd}"],
                              "* top\n.subckt jerit A\n.ends jerit\n")
    lines = text.splitlines()
    assert lines[:3] == ["* a bench", '.include "/h/header.spice"', '.include "/n/cells.spice"']
    assert "VTRIM0 H_TRIM0 0 {1*vdd}" in lines
    assert ".subckt jerit A" in lines and not any("netlist/jerit.sp" in line for line in lines)
    assert f'.include "{os.path.join(bench, "host.sp")}"' in lines
    assert lines.index(".subckt jerit A") < lines.index(".end")
    # the deck's own supply is dropped: the header's .param vdd (the corner's) must be the only one
    assert not any(line.startswith(".param vdd") for line in lines)


def test_top_cells_drop_the_leaf_includes():
    text = corner_run.top_cells()
    assert ".subckt jerit" in text.lower()
    assert not any(line.lower().lstrip().startswith(".include") for line in text.splitlines())


@pytest.mark.parametrize("deck", ["* a bench\n.include host.sp\n.end\n",
                                  "* a bench\n.include ../netlist/jerit.sp\n.include ../netlist/jerit.sp\n.end\n", ""])
def test_compose_without_the_macro_once_fails(deck):
    with pytest.raises(corner_run.RunError):
        corner_run.compose(deck, os.path.join(ROOT, "bench"), "/h", "/n", [], ".subckt jerit A\n.ends\n")


def test_main_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        corner_run.main(["corner_run.py", "macro"])
    with pytest.raises(SystemExit):
        corner_run.main(["corner_run.py", "bogus"])
