"""One batch run of ngspice in a work folder, one thread, its log kept beside the deck."""

import os
import subprocess
from pathlib import Path


class NgspiceError(Exception):
    pass


def run(work, deck):
    """The log's text of `ngspice -b DECK` run in WORK."""
    log = Path(work) / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise NgspiceError(f"ngspice failed on {Path(work) / deck} (log {log})")
    return text
