"""What every entry point shares (the issue "The not-met list tells the whole truth"): bad input is one line
naming the problem and exit 2,
never a traceback. That covers argparse's own errors (no usage block), a wrong kit or PDK_ROOT
(tech.SetupError), a worker count below 1 (--jobs or $ENTWINE_JOBS), a build folder that cannot
be written or is full, which is refused before any work starts, and an input that cannot be read
(readerror.ReadError: a garbled kit file, report or tool output, named with its line or section)."""
from __future__ import annotations

import argparse
import errno
import os
import sys
from pathlib import Path

from . import cores
from .readerror import ReadError
from .tech import SetupError

PROBE_BYTES = 1 << 20    # a build folder without 1 MiB free is full for every command
WRITE_ERRORS = {errno.EROFS: "read-only", errno.ENOSPC: "full", errno.EDQUOT: "over its quota",
                errno.EACCES: "not writable", errno.EPERM: "not writable"}


class Parser(argparse.ArgumentParser):
    """argparse with its errors on one line, '<prog>: error: <message>', exit 2 (no usage block)."""

    def error(self, message):
        self.exit(2, f"{self.prog.split()[0]}: error: {message}\n")     # a subcommand's prog is "entwine build"


def worker_count(text: str) -> int:
    """argparse type of --jobs: a whole number of at least 1."""
    try:
        return cores.positive(text, "--jobs")
    except SetupError as e:
        raise argparse.ArgumentTypeError(str(e)) from None


def os_error_text(e: OSError) -> str:
    """One line for a failed file operation: what, where, and why."""
    where = f" {e.filename}" if e.filename else ""
    state = WRITE_ERRORS.get(e.errno)
    if state:
        return f"cannot write{where}: {e.strerror} (the folder is {state})"
    return f"{e.strerror or type(e).__name__}:{where or ' ' + str(e)}"


def require_writable(folder: Path) -> None:
    """Refuse a build folder that cannot be written or is full, before any work: make it, then
    write, flush and remove a probe file of PROBE_BYTES."""
    folder = Path(folder)
    probe = folder / f".entwine-probe-{os.getpid()}"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with open(probe, "wb") as f:
            f.write(bytes(PROBE_BYTES))
            f.flush()
            os.fsync(f.fileno())
    except OSError as e:
        state = WRITE_ERRORS.get(e.errno, "unusable")
        raise SetupError(f"the build folder {folder} is {state}: {e.strerror}; nothing was run") from None
    finally:
        try:
            probe.unlink(missing_ok=True)
        except OSError:
            pass


def guarded(run, prog: str = "entwine") -> int:
    """run()'s exit code, or 2 with one line on stderr for a setup error, an input that cannot be read
    or a failed file operation."""
    try:
        return run()
    except (SetupError, ReadError) as e:
        message = str(e)
    except OSError as e:
        message = os_error_text(e)
    print(f"{prog}: error: {message}", file=sys.stderr)
    return 2
