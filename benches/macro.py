# ============================================================================
# macro.py  deck assembly and ngspice runs for command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import check_op

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"(?im)^(?:error|.*\bfatal\b|.*timestep too small|.*no such vector|.*simulation\(s\) aborted"
                    r"|.*interrupted due to error|.*too many iterations without convergence).*$")


# ============================================================================
# Corner and run folder
# ============================================================================

def corner():
    """The corner that signoff hands to a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdig": float(os.environ["SIGNOFF_VDIG"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        }
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")


# ============================================================================
# Deck text
# ============================================================================

# Leaf cells of the macro, each in design/CELL.sp
LEAVES = ("ppf", "apf_section", "vtoi", "follower", "combiner", "limiter", "bias",
          "level_shift", "quad_driver", "test_mux", "coupling")


def other_cells(netlist):
    """Schematics of the leaf cells that signoff's netlist does not define.

    A configuration of one drawn block supplies that block alone; the deck
    takes every other cell from its schematic.
    """
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
    return [ROOT / f"design/{cell}.sp" for cell in LEAVES if cell not in defined]


def deck_head(title, run):
    """Title, models, cells and the macro's upper levels, as a command deck needs them."""
    return "\n".join([
        title,
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        *(f'.include "{path}"' for path in other_cells(run["netlist"])),
        f'.include "{ROOT}/design/path.sp"',
        f'.include "{ROOT}/design/comet_shift.sp"',
        f'.include "{ROOT}/benches/lib/fixture.sp"',
        f'.include "{ROOT}/benches/lib/logic_inputs.sp"',
    ]) + "\n"


def sequencer(run):
    """The sequencer harness, with its RTL object linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the object is linked
    under a lower-case name beside the deck.
    """
    source = ROOT / "build/logic/sequencer.vvp"
    if not source.is_file():
        raise SystemExit(f"{source} is missing: run make first")
    link = run["folder"] / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(source)
    text = (ROOT / "benches/lib/sequencer_io.sp").read_text()
    return text.replace("$ROOT/build/logic/sequencer.vvp", "./sequencer.vvp")


def clock(name, node, vdig, edges, high=0.4e-9):
    """A clock of 100 ps edges that rises (50 % point) at each given time."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 50e-12, 0.0), (edge + 50e-12, vdig),
                   (edge + high - 50e-12, vdig), (edge + high + 50e-12, 0.0)]
    return pwl(name, node, "0", *zip(*points))


def pwl(name, plus, minus, times, values):
    """A PWL voltage source over (time, value) points."""
    points = " ".join(f"{time:.5e} {value:.6f}" for time, value in zip(times, values))
    return f"{name} {plus} {minus} pwl({points})\n"


# ============================================================================
# Running ngspice
# ============================================================================

def run_deck(run, name, text, runs=1):
    """Write and run one deck in the run folder; raise on any ngspice error.

    runs is the number of transients in the deck, each of which must start
    from a converged operating point. The only time limit is signoff's.
    """
    deck = run["folder"] / f"{name}.sp"
    log = run["folder"] / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run["folder"], stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    found = ERRORS.findall(output)
    if done.returncode != 0 or found:
        raise SystemExit(f"{deck}: ngspice failed ({found[:2] or done.returncode}); see {log}")
    check_op.check(output, runs, log)
    return output
