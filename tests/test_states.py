import re

import pytest

from ricsel import state
from tests.test_benches import ROOT

CASE = ROOT / "tests/cases/two_point_state.txt"


def test_last_point_of_a_raw_file():
    names, values = state.read_raw(CASE)
    assert names[:3] == ["time", "v(xdut.bp)", "v(xdut.xdriver.vcn)"]
    assert values[:3] == pytest.approx([2e-9, 1.18282, 1.95419])


def test_nodesets_keep_only_schematic_nets():
    names, values = state.read_raw(CASE)
    known = state.known_nets(ROOT / "circuit/ricsel.sp", "ricsel", ROOT / "circuit")
    assert state.nodesets(names, values, "xdut.", known) == [".nodeset v(xdut.bp)=1.18282", ".nodeset v(xdut.xdriver.vcn)=1.95419"]


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t1e-9\n",
                                  "Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t1e-9\n\tnope\n"])
def test_garbled_raw_files_fail(tmp_path, text):
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(state.StateError):
        state.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(state.StateError, match="missing"):
        state.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("nodesets, top, name", [("benches/states/ricsel.inc", "circuit/ricsel.sp", "ricsel")])
def test_committed_nodesets_name_nets_that_exist(nodesets, top, name):
    known = state.known_nets(ROOT / top, name, ROOT / "circuit")
    named = re.findall(r"^\.nodeset v\(xdut\.([^)]+)\)=", (ROOT / nodesets).read_text(), re.M)
    assert len(named) > 50
    stale = [net for net in named if net not in known]
    assert not stale, f"make states: {nodesets} names nets the schematics no longer have: {stale[:5]}"

