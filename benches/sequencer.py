# ============================================================================
# sequencer.py  Icarus benches of the sequencer RTL and gates
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic/sequencer.sv"

# Kit's standard cells
STDCELL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [STDCELL / "verilog/sg13g2_stdcell.v", STDCELL / "verilog/sg13g2_udp.v"]

# Testbench and the figures that it must print
BENCHES = {
    "tb_sequencer":       ("checks", "failures"),
    "tb_sequencer_reset": ("checks", "failures", "unknown_outputs"),
}

# Icarus skips the cells' specify blocks but still reports every ifnone path
# in them. Only that message is let through.
SPECIFY = re.compile(r"^\S*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")

FIGURE = re.compile(r"^(\w+) = (\d+)$")
REPORTS = {
    "mismatch": re.compile(r"^mismatch "),
    "unknown":  re.compile(r"^unknown "),
    "hole":     re.compile(r"^coverage hole: "),
    "coverage": re.compile(r"^coverage: "),
}


# ============================================================================
# Tools
# ============================================================================

def run_tool(command, folder, name, allowed=None):
    """Run one tool in the folder; fail on a non-zero exit or an unexpected message."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(f"$ {' '.join(map(str, command))}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise SystemExit(f"{name}: {command[0]} exited with {done.returncode}; see {log}")
    stray = [line for line in done.stderr.splitlines() if line.strip() and not (allowed and allowed.match(line))]
    if stray:
        raise SystemExit(f"{name}: {command[0]} said '{stray[0]}'; see {log}")
    return done.stdout


def synthesise(folder):
    """Gate-level netlist of the sequencer on the kit's standard cells."""
    for path in [LIBERTY] + CELL_MODELS:
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
    netlist = folder / "sequencer_gates.v"
    script = "\n".join([
        f"read_slang {RTL}",
        "synth -top sequencer -flatten",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean -purge",
        f"write_verilog -noattr -noexpr {netlist.name}",
    ]) + "\n"
    (folder / "synth.ys").write_text(script)
    run_tool(["yosys", "-q", "-s", "synth.ys"], folder, "synth")
    text = netlist.read_text()
    if not re.search(r"(?m)^module sequencer\(", text):
        raise SystemExit(f"{netlist}: no module sequencer")
    if "\\$" in text:
        raise SystemExit(f"{netlist}: cells left unmapped")
    return netlist


# ============================================================================
# One testbench on one design
# ============================================================================

def parse(text, bench, name):
    """Figures of one testbench run; every line must be one that it prints."""
    figures, counts = {}, dict.fromkeys(REPORTS, 0)
    for line in text.splitlines():
        if not line.strip():
            continue
        if match := FIGURE.match(line):
            if match[1] in figures:
                raise SystemExit(f"{name}: {match[1]} printed twice")
            figures[match[1]] = int(match[2])
            continue
        kind = next((kind for kind, pattern in REPORTS.items() if pattern.match(line)), None)
        if kind is None:
            raise SystemExit(f"{name}: unexpected line '{line}'")
        counts[kind] += 1

    if sorted(figures) != sorted(BENCHES[bench]):
        raise SystemExit(f"{name}: printed {sorted(figures)}, expected {sorted(BENCHES[bench])}")
    if figures["checks"] == 0:
        raise SystemExit(f"{name}: no checks made")

    # Each failure and each unknown output is also reported on its own line
    if figures["failures"] != counts["mismatch"] + counts["hole"]:
        raise SystemExit(f"{name}: failures = {figures['failures']} but {counts['mismatch']} mismatch "
                         f"and {counts['hole']} coverage lines")
    if figures.get("unknown_outputs", 0) != counts["unknown"]:
        raise SystemExit(f"{name}: unknown_outputs = {figures['unknown_outputs']} but "
                         f"{counts['unknown']} unknown lines")
    return figures


def simulate(folder, design, sources, bench, allowed=None):
    """Compile and run one testbench; its figures."""
    name = f"{design}_{bench}"
    source = ROOT / f"logic/{bench}.sv"
    run_tool(["iverilog", "-g2012", "-s", bench, "-o", f"{name}.vvp", source, *sources],
             folder, f"{name}_compile", allowed)
    output = run_tool(["vvp", "-n", f"{name}.vvp"], folder, name)
    return parse(output, bench, name)


# ============================================================================
# Main
# ============================================================================

def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("not run by signoff: SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The gates are looked at only through the ports, because synthesis
    # merges equal registers (octant[1] with sel_b).
    designs = {
        "rtl":   ([RTL], None),
        "gates": ([synthesise(folder)] + CELL_MODELS, SPECIFY),
    }

    failures = unknown = 0
    for design, (sources, allowed) in designs.items():
        for bench in BENCHES:
            figures = simulate(folder, design, sources, bench, allowed)
            failures += figures["failures"]
            unknown += figures.get("unknown_outputs", 0)
            print(f"{design} {bench}: {figures['checks']} checks, {figures['failures']} failing, "
                  f"{figures.get('unknown_outputs', 0)} unknown")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    sys.exit(main())
