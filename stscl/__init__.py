"""STSCL standard cells for SKY130 (sky130A), abutting sky130_fd_sc_hd.

Bad input at the command line: every ``python -m stscl.<tool>`` answers an input it cannot use
(a missing file, tool or kit, an unknown cell, a broken rule table) with one ``error:`` line on
stderr and exit status 2, never a traceback.  The errors that mean this derive from
:class:`InputError` (or are ``FileNotFoundError``); :func:`_hook` prints them when nothing
caught them, including those raised while a tool's modules are imported (a bad rule value is
found when the rule table is read)."""
from __future__ import annotations

import os
import sys


class InputError(Exception):
    """An input the project cannot use: a missing file, tool or kit, an unknown name, a broken
    table.  Uncaught at the command line: one ``error:`` line, exit status 2."""


EXIT_INPUT = 2  # the exit status of an InputError at the command line


def error_line(e: BaseException) -> str:
    """The one line an input error prints: its message's first line (a KeyError's without quotes)."""
    text = str(e.args[0]) if isinstance(e, KeyError) and e.args else str(e)
    if isinstance(e, FileNotFoundError) and e.filename and not text.strip():
        text = f"no such file: {e.filename}"
    first = (text.strip().splitlines() or [type(e).__name__])[0]
    return f"error: {first}"


_previous_hook = sys.excepthook


def _hook(kind, e, tb):
    if isinstance(e, (InputError, FileNotFoundError)):
        try:
            sys.stdout.flush()
        except (OSError, ValueError):  # a broken pipe, a closed stdout: the error line still goes out
            pass
        sys.stderr.write(error_line(e) + "\n")
        sys.stderr.flush()
        os._exit(EXIT_INPUT)  # the interpreter would exit 1 after any hook
    _previous_hook(kind, e, tb)


sys.excepthook = _hook
