"""Drivers fail with a clear line naming the problem (quick)."""
import pytest

from stscl import build
from stscl.verify import tools


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tools.KitError, match="PDK_ROOT is not set"):
        tools.pdk_root()


def test_pdk_root_without_sky130a(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tools.KitError, match="has no sky130A"):
        tools.pdk_root()


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(tools.ToolError, match="tool 'magic' is not on PATH"):
        tools.tool("magic")


def test_unknown_cell_stops_before_any_work(capsys, monkeypatch):
    monkeypatch.setattr(build, "build_cell", lambda n: pytest.fail("built despite an unknown name"))
    assert build.cli(build.main, ["scl_buf", "scl_nosuchcell"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and "unknown cell 'scl_nosuchcell'" in err, err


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


def test_canonical_pex_orders_capacitors(tmp_path):
    """Two extractions of one layout that differ only in Magic's capacitor order
    become one text (the characterisation then repeats to the last digit)."""
    head = [".subckt c A B VGND", "X0 A B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35",
            "R0 A A.t0 12.5"]
    caps = ["A B 0.1f", "B VGND 0.20004f", "A VGND 0.3f", "A.t0 B 0"]
    # and with each pair's nodes the other way round, as Magic also writes them
    swapped = [" ".join([c.split()[1], c.split()[0], c.split()[2]]) for c in caps]
    texts = []
    for order in (caps, caps[::-1], swapped):
        p = tmp_path / f"o{len(texts)}.spice"
        p.write_text("\n".join(head + [f"C{i} {c}" for i, c in enumerate(order)] + [".ends"]) + "\n")
        tools.canonical_pex(p)
        texts.append(p.read_text())
    assert texts[0] == texts[1]
    lines = texts[0].splitlines()
    assert lines[:3] == head and lines[-1] == ".ends"
    assert lines[3:7] == ["C0 A B 0.1f", "C1 A VGND 0.3f", "C2 A.t0 B 0", "C3 B VGND 0.2f"]


# ---- the cut-down model file ------------------------------------------------------
def _device_deck():
    from stscl.characterize import spice
    body = "Vd d 0 DC 0.6\nVg g 0 DC 0.3\nVp dp 0 DC 0.4\n"
    ctl = "op\n"
    for k, dev in enumerate(spice.DEVICES):
        p = "pfet" in dev
        d, g = ("dp", "dp") if p else ("d", "g")
        body += f"Vm{k} {d} m{k} DC 0\n"
        # a p-fet with source at 1 V on n-well 1 V, gate 0.4 V; an n-fet in subthreshold at 0.3 V
        src = f"Vs{k} s{k} 0 DC 1.0\n" if p else ""
        body += src + (f"X{k} m{k} {g} s{k} s{k} sky130_fd_pr__{dev} w=1 l=0.5\n" if p
                       else f"X{k} m{k} {g} 0 0 sky130_fd_pr__{dev} w=1 l=0.5\n")
        ctl += f"echo RES i{k} $&i(vm{k})\n"
    return body, ctl


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cut_down_models_equal_the_kit_section(corner):
    from stscl.characterize import spice
    body, ctl = _device_deck()
    want = tuple(f"i{k}" for k in range(len(spice.DEVICES)))
    cut = spice.run(body, ctl, cell="models", corner=corner, want=want)
    full = spice.run(body, ctl, cell="models", corner=corner, want=want, full_models=True)
    assert all(abs(cut[w]) > 1e-12 for w in want), cut.values  # every device conducts
    for w in want:
        assert cut[w] == full[w], f"{corner} {w}: cut-down {cut[w]!r} vs kit section {full[w]!r}"
