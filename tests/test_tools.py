"""Drivers fail with a clear line naming the problem (quick)."""
import pytest

from stscl import build, tools


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tools.ToolError, match="PDK_ROOT is not set"):
        tools.pdk_root()


def test_pdk_root_without_sky130a(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tools.ToolError, match="has no sky130A"):
        tools.pdk_root()


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(tools.ToolError, match="tool 'magic' is not on PATH"):
        tools.tool("magic")


def test_unknown_cell_stops_before_any_work(capsys):
    with pytest.raises(KeyError, match="unknown cell"):
        build.main(["scl_nosuchcell"])


def test_failed_build_leaves_no_stale_views(monkeypatch, tmp_path):
    """A build that fails half-way removes the old views instead of leaving them looking current."""
    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "CDL", tmp_path / "no_cdl_here")
    old = tmp_path / "scl_buf"
    old.mkdir()
    (old / "scl_buf.gds").write_text("stale")
    with pytest.raises(tools.ToolError, match="scl_buf: no hand-written reference"):
        build.build_cell("scl_buf")
    assert not old.exists()
