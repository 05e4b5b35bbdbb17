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


def test_failed_build_keeps_the_last_good_one(monkeypatch, tmp_path):
    """A build that fails half-way leaves the last good folder as it was and keeps its own
    files in <cell>.failed, named by the error."""
    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "CDL", tmp_path / "no_cdl_here")
    monkeypatch.setattr(build, "magic_views", lambda name, d: None)
    monkeypatch.setattr(build, "context_drc_step", lambda key, top, places: (key, lambda run: None))
    monkeypatch.setattr(build, "klayout_step", lambda key, *a, **k: (key, lambda run: None))
    good = tmp_path / "scl_buf"
    good.mkdir()
    (good / "scl_buf.gds").write_text("good")
    (good / "result.json").write_text("{}")
    with pytest.raises(tools.ToolError, match="scl_buf: no hand-written reference") as e:
        build.build_cell("scl_buf")
    assert (good / "scl_buf.gds").read_text() == "good" and sorted(p.name for p in good.iterdir()) == \
        ["result.json", "scl_buf.gds"]
    assert (tmp_path / "scl_buf.failed" / "scl_buf.mag").is_file() and not (tmp_path / "scl_buf.tmp").exists()
    # a step's error names its files where they are now
    monkeypatch.setattr(build, "CDL", tmp_path)
    (tmp_path / "scl_buf.cdl").write_text("* no subckt\n")
    monkeypatch.setattr(build, "lvs_step", lambda *a: ("netgen_lvs", lambda run: (_ for _ in ()).throw(
        tools.ToolError(f"scl_buf: netgen LVS: netgen exited 1; log {run.d / 'scl_buf.netgen.log'}"))))
    with pytest.raises(tools.ToolError) as e:
        build.build_cell("scl_buf")
    assert str(tmp_path / "scl_buf.failed" / "scl_buf.netgen.log") in str(e.value), e.value
    assert (good / "scl_buf.gds").read_text() == "good"


def test_passing_build_replaces_the_last_good_one(monkeypatch, tmp_path):
    """A build whose checks all pass replaces the folder whole; its result names files there."""
    monkeypatch.setattr(build, "BUILD", tmp_path)
    good = tmp_path / "scl_x"
    good.mkdir()
    (good / "old.txt").write_text("old")

    def step(run):
        (run.d / "new.txt").write_text("new")
        run.res["lvs"] = {"match": True, "log": run.file("new.txt")}

    res = build.pipeline("scl_x", good, [], [("s", step)])
    assert sorted(p.name for p in good.iterdir()) == ["new.txt", "result.json"]
    assert res["lvs"]["log"] == str(good / "new.txt")
    assert not any(p.name.startswith("scl_x.") for p in tmp_path.iterdir())


def test_failing_check_goes_to_failed_and_names_it(monkeypatch, tmp_path):
    """A check that finds something: the run lands in <cell>.failed, its result names the files
    there, the last good folder stays."""
    good = tmp_path / "scl_x"
    good.mkdir()
    (good / "old.txt").write_text("old")

    def step(run):
        (run.d / "x.lyrdb").write_text("report")
        run.res["klayout_array"] = {"count": 1, "summary": "li.3: 1", "file": run.file("x.lyrdb")}

    res = build.pipeline("scl_x", good, [], [("s", step)])
    assert [p.name for p in good.iterdir()] == ["old.txt"]
    assert res["klayout_array"]["file"] == str(tmp_path / "scl_x.failed" / "x.lyrdb")
    assert build.failures(res) == [f"scl_x: KLayout DRC on the abutment array: 1 errors: li.3: 1 "
                                   f"({tmp_path / 'scl_x.failed' / 'x.lyrdb'})"]
    assert (tmp_path / "scl_x.failed" / "x.lyrdb").is_file()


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


# ---- a report without its verdict is no pass -------------------------------------------
_MAGIC_OK = ("DRC_TOTAL 1\nDRC_RULE 1 {10 20} Local interconnect spacing < 0.17um (li.3)\n"
             "DRC_BOX {10.0 20.0} Local interconnect spacing < 0.17um (li.3)\nDRC_END 1\nMAGIC_DONE\n")


def test_magic_drc_report_is_read_whole():
    res = tools.parse_magic_drc(_MAGIC_OK, "scl_x: Magic drc(full) on scl_x_taps", "b/scl_x_taps.log")
    assert res.count == 1 and res.marks == (("Local interconnect spacing < 0.17um (li.3)", "", 0.05, 0.1),)


@pytest.mark.parametrize("cut,said", [("DRC_TOTAL 1\n", "printed no DRC total"),
                                      ("DRC_END 1\n", "has no closing line"),
                                      ("DRC_END 1", "DRC_END 2")])
def test_magic_drc_report_without_its_verdict_fails(cut, said):
    """The total or the closing line missing, or a closing line with another total: a ToolError
    naming the cell, the check and the log (never a count of 0)."""
    out = _MAGIC_OK.replace(cut, said if said.startswith("DRC_END") else "")
    with pytest.raises(tools.ToolError) as e:
        tools.parse_magic_drc(out, "scl_x: Magic drc(full) on scl_x_taps", "b/scl_x_taps.log")
    msg = str(e.value)
    assert msg.startswith("scl_x: Magic drc(full) on scl_x_taps: ") and "b/scl_x_taps.log" in msg, msg
    assert ("no DRC total" in msg) if cut.startswith("DRC_TOTAL") else ("no closing line" in msg), msg


_LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
  <item>
   <category>'li.3'</category>
   <cell>scl_x$1</cell>
   <values>
    <value>edge-pair: (3.71,0.425;3.71,1.23)|(3.545,1.271;3.545,0.415)</value>
   </values>
  </item>
 </items>
</report-database>
"""


def test_lyrdb_is_read_whole(tmp_path):
    (tmp_path / "r.lyrdb").write_text(_LYRDB)
    res = tools.read_lyrdb(tmp_path / "r.lyrdb", "scl_x: KLayout DRC")
    assert res.count == 1 and res.marks == (("li.3", "scl_x", 3.71, 0.425),) and res.rules["li.3"][0] == 1
    (tmp_path / "e.lyrdb").write_text(_LYRDB.replace(_LYRDB[_LYRDB.index("  <item>"):_LYRDB.index(" </items>")], ""))
    assert tools.read_lyrdb(tmp_path / "e.lyrdb").count == 0  # a whole report with no item: clean


@pytest.mark.parametrize("damage", ["cut", "no items", "no category", "no location", "empty"])
def test_lyrdb_without_its_verdict_fails(tmp_path, damage):
    text = {"cut": _LYRDB[:_LYRDB.index("</values>")],
            "no items": _LYRDB.replace("<items>", "<itemz>").replace("</items>", "</itemz>"),
            "no category": _LYRDB.replace("<category>'li.3'</category>", ""),
            "no location": _LYRDB.replace("edge-pair: (3.71,0.425;3.71,1.23)|(3.545,1.271;3.545,0.415)", "?"),
            "empty": ""}[damage]
    (tmp_path / "r.lyrdb").write_text(text)
    with pytest.raises(tools.ToolError) as e:
        tools.read_lyrdb(tmp_path / "r.lyrdb", "scl_x: KLayout DRC")
    assert str(e.value).startswith("scl_x: KLayout DRC: ") and str(tmp_path / "r.lyrdb") in str(e.value), e.value


@pytest.mark.parametrize("log_end,ok", [("release 2024.2.11_01.09\n", True), ("END: 64/20 (nwell)\n", False)])
def test_klayout_log_without_the_decks_last_line_fails(monkeypatch, tmp_path, log_end, ok):
    """KLayout exits 0 and writes a whole report, but its log lacks the deck's last line
    ('release ...'): the deck did not run to its end, no verdict."""
    def fake_run(cmd, cwd, log, what, timeout=1800):
        (tmp_path / "t.lyrdb").write_text(_LYRDB)
        return "DRC section\n" + log_end

    import klayout.db as db
    ly = db.Layout()
    ly.create_cell("t").shapes(ly.layer(67, 20)).insert(db.Box(0, 0, 170, 170))
    ly.write(str(tmp_path / "t.gds"))
    monkeypatch.setattr(tools, "run", fake_run)
    monkeypatch.setattr(tools, "tool", lambda n: n)
    if ok:
        assert tools.klayout_drc(tmp_path / "t.gds", "t", tmp_path, "scl_x: KLayout DRC").count == 1
    else:
        with pytest.raises(tools.ToolError, match=r"scl_x: KLayout DRC: the deck's closing line .* cut short"):
            tools.klayout_drc(tmp_path / "t.gds", "t", tmp_path, "scl_x: KLayout DRC")


def test_where_names_the_instance_of_each_marker():
    """Markers in the top's coordinates go to the instance whose box holds them; a marker KLayout
    found inside a cell goes to each instance of that cell; one between instances is named so."""
    from stscl.verify import context
    P = context.Place
    places = [P("scl_a", 0, 0, 1000, 2720), P("scl_b", 1000, 0, 1000, 2720, mirror_x=True),
              P("scl_b", 2000, 0, 1000, 2720, flip_y=True)]
    marks = [("li.3", "", 0.5, 1.0), ("li.3", "", 1.5, 1.0), ("li.3", "scl_b", 0.1, 0.1), ("li.3", "", 9.0, 9.0)]
    assert context.where(marks, "top", places) == {
        "scl_a at (0.000, 0.000) R0": 1, "scl_b at (1.000, 0.000) MY": 2, "scl_b at (2.000, 0.000) MX": 1,
        "top (between instances) at (9.000, 9.000)": 1}


def test_klayout_drc_of_an_empty_cell_fails(tmp_path):
    """A GDS whose top cell holds no shape: the kit deck finds 0 errors in it; that is no verdict."""
    import klayout.db as db
    ly = db.Layout()
    ly.create_cell("scl_x")
    ly.write(str(tmp_path / "e.gds"))
    with pytest.raises(tools.ToolError, match=r"scl_x: KLayout DRC: scl_x in .*e.gds holds no shape"):
        tools.klayout_drc(tmp_path / "e.gds", "scl_x", tmp_path, "scl_x: KLayout DRC")


@pytest.mark.parametrize("cell", ["scl_buf", "nosuch"])
def test_magic_reading_a_missing_cell_fails(tmp_path, cell):
    """Magic makes an empty cell when the .mag of a cell it loads is missing (and an empty cell
    passes DRC): the run fails naming the file; the cell that is there loads clean."""
    from stscl import build
    from stscl.layout.mag import write_mag
    write_mag(build.generate("scl_buf"), tmp_path / "scl_buf.mag")
    script = f"load {cell}\nputs MAGIC_DONE"
    if cell == "scl_buf":
        assert "MAGIC_DONE" in tools.magic(script, tmp_path, "t", "scl_x: Magic")
    else:
        with pytest.raises(tools.ToolError, match=r"scl_x: Magic: Magic could not read all of .*/nosuch.mag: "):
            tools.magic(script, tmp_path, "t", "scl_x: Magic")
