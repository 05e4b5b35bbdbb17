"""The one list of unmet figures (reports/unmet.md) is well formed, and no
release tag exists while it holds a row."""
import subprocess

from stscl.tech import paths

UNMET = paths.REPORTS / "unmet.md"
HEAD = "| figure | target | measured | where measured |"


def rows() -> list[list[str]]:
    lines = UNMET.read_text().splitlines()
    assert HEAD in lines, f"{UNMET}: no table headed {HEAD!r}"
    out = []
    for ln in lines[lines.index(HEAD) + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip("|").split("|")]
        out.append(cells)
    return out


def test_rows_have_four_filled_columns():
    for r in rows():
        assert len(r) == 4 and all(r), f"{UNMET}: malformed row {r}"


def test_no_release_while_rows_remain():
    if not rows():
        return
    tags = subprocess.run(["git", "tag", "-l", "v*"], cwd=paths.ROOT, capture_output=True, text=True).stdout.split()
    assert not tags, f"release tags {tags} exist while {UNMET} holds {len(rows())} rows"


def test_ci_prints_the_list():
    text = (paths.ROOT / ".ci" / "run").read_text()
    assert "reports/unmet.md" in text and "make test" in text
