# ============================================================================
# check_op.py  operating-point check of an ngspice log
# ============================================================================
# python3 benches/check_op.py RUNS checks $SIGNOFF_DIR/run.log of a plain deck
# that runs RUNS transients.

import os
import re
import sys
from pathlib import Path

# ngspice prints "Note: Transient op started" when gmin and source stepping
# both fail, and its end state need not be a DC solution.
FALLBACK = re.compile(r"(?i)transient op|transient operating point")
SOLVED = "Initial Transient Solution"


def check(text, runs, name):
    """Raise unless every one of runs transients started from a converged operating point."""
    if found := FALLBACK.search(text):
        raise SystemExit(f"{name}: the operating point fell back to a transient one ('{found[0]}')")
    solved = text.count(SOLVED)
    if solved != runs:
        raise SystemExit(f"{name}: {solved} operating points solved for {runs} transients")


def check_run(runs):
    """Check the run log of a plain deck in its signoff run folder."""
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no run log")
    check(log.read_text(errors="replace"), runs, log)


if __name__ == "__main__":
    check_run(int(sys.argv[1]))
