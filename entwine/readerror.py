"""The project's one error for an input that cannot be read (the issue "CI that passes on every run",
part 3): a tool's output, a kit file or a committed report. Its message starts with the file's path,
then the line or the section it could not read, then what was wrong, so a CI log names the file.

A ValueError: callers that catch ValueError (a figure that cannot be read is a row of the not-met
list, a '-' in a report) keep doing so. Dependency-free, so every module may raise it.

Text readers that take a string raise ValueError naming what they could not read; `section` puts
the group they were reading in front of that, and `reading`, at the boundary where the file is
known, turns it into a ReadError naming the file.
"""
from __future__ import annotations

import contextlib
from pathlib import Path


class ReadError(ValueError):
    """An input that cannot be read: '<path>: <line or section>: <what was wrong>'."""

    def __init__(self, path: str | Path, where: str | None, what: str):
        self.path, self.where, self.what = str(path), where, what
        super().__init__(f"{path}: {where}: {what}" if where else f"{path}: {what}")

    def __reduce__(self):      # rebuilt whole when a worker process sends it back
        return type(self), (self.path, self.where, self.what)


def line_of(text: str, pos: int) -> str:
    """'line <n>' of the character at `pos` of a file's text."""
    return f"line {text.count(chr(10), 0, pos) + 1}"


@contextlib.contextmanager
def section(label: str):
    """A ValueError raised inside gains `label / ` in front: the group it was raised in."""
    try:
        yield
    except ReadError:
        raise
    except ValueError as e:
        raise ValueError(f"{label} / {e}") from e


@contextlib.contextmanager
def reading(path: str | Path, where: str | None = None):
    """A ValueError raised inside becomes a ReadError naming `path` (and `where`); a ReadError
    already naming its file passes unchanged."""
    try:
        yield
    except ReadError:
        raise
    except ValueError as e:
        raise ReadError(path, where, str(e)) from e


def read_with(path: str | Path, reader, *args):
    """reader(the text of the file at `path`, *args), its ValueError a ReadError naming the file."""
    text = Path(path).read_text()
    with reading(path):
        return reader(text, *args)


@contextlib.contextmanager
def naming(path: str | Path, kind: type[Exception]):
    """An error of `kind` raised inside is raised again as a `kind` whose message starts with
    `path`: a tool's log reader keeps its own error and names the log it read."""
    try:
        yield
    except kind as e:
        if str(e).startswith(f"{path}: "):
            raise
        raise kind(f"{path}: {e}") from e
