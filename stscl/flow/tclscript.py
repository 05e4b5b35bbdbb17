"""Tcl scripts of the flow: the text lives in ``stscl/flow/tcl/*.tcl``; Python
only supplies the parameters, as a preamble of ``set name value`` lines put
in front of the file's text (the run folder keeps the whole script)."""
from __future__ import annotations

from pathlib import Path

TCL_DIR = Path(__file__).resolve().parent / "tcl"


def word(value) -> str:
    """One Tcl word: a list/tuple becomes a Tcl list of its items, a bool 0/1,
    anything else its ``str``; braced unless it is a single plain word."""
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, (list, tuple)):
        text = " ".join(word(v) for v in value)
    else:
        text = str(value)
    if text and not any(ch in text for ch in ' \t\n;$[]{}"\\#'):
        return text
    if text.count("{") != text.count("}") or text.endswith("\\"):
        raise ValueError(f"cannot brace-quote for Tcl: {text[:60]!r}")
    return "{" + text + "}"


def script(name: str | tuple[str, ...], **params) -> str:
    """``set`` lines for ``params`` (in order) followed by ``tcl/<name>`` (several names: their
    texts one after the other, e.g. ``("sta_link.tcl", "block_sta.tcl")``)."""
    lines = [f"set {k} {word(v)}" for k, v in params.items()]
    names = (name,) if isinstance(name, str) else name
    return "\n".join(lines) + "\n" + "".join((TCL_DIR / n).read_text() for n in names)
