# ==============================================================================
# logic_bench.py - conversion control bench and reset test in Icarus
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

BENCH = "model/logic_tb.sv"
RESET_BENCH = "model/logic_reset_tb.sv"
MODEL = "model/ortolan_analog.sv"
RTL = "rtl/sar_logic.sv"
NETLIST = "build/logic/sar_logic.v"

# Codes per LSB of input on the nominal model: its top plate holds 32 Cu, 2.4% of
# that as wiring and 11 fF (0.55 Cu) of switch and comparator, 33.318 Cu in all,
# and samples the input on all but C4's 3 Cu, so (33.318 - 3) / 32.
CODE_GAIN = 0.94744

# Seeds and comparator noise of each bench run
RUNS = [
    ("noiseless", ["+ideal", "+seed=1", "+conversions=200", f"+code_gain={CODE_GAIN}"]),
    ("noisy", ["+seed=2", "+comparator_noise=0.0005"]),
]

LISTED_LINES = 100

BENCH_RESULT = re.compile(r"RESULT conversions=(\d+) completed=(\d+) cut_short=(\d+) failures=(\d+)")
RESET_RESULT = re.compile(r"RESULT checks=(\d+) unknowns=(\d+)")

# Icarus 13 cannot time the kit's ifnone paths and says so; the paths are unused.
KNOWN_NOTICE = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_bench(sources, output, log):
    """iverilog -g2012 of the sources into output; raises BenchError on any error."""
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path(output).is_file():
        lines = [line for line in (result.stdout + result.stderr).splitlines() if not KNOWN_NOTICE.search(line)]
        raise BenchError(f"iverilog failed ({result.returncode}): " + " | ".join(lines[:5]))


def run_bench(compiled, plusargs, log):
    command = ["vvp", "-n", str(compiled), *plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp {' '.join(plusargs)} exited with {result.returncode}: {text.strip()[-300:]}")
    return text


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def single_result(text, pattern, what):
    matches = [pattern.fullmatch(line.strip()) for line in text.splitlines() if line.startswith("RESULT")]
    if len(matches) != 1 or matches[0] is None:
        raise BenchError(f"{what}: expected one result line, found {len(matches)} or a garbled one")
    return [int(group) for group in matches[0].groups()]


def parse_bench(text):
    """Counts of one logic bench run; its FAIL lines must add up to its failure count."""
    conversions, completed, cut_short, failures = single_result(text, BENCH_RESULT, "logic bench")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise BenchError(f"logic bench: {failures} failures counted but {listed} listed")
    if completed == 0:
        raise BenchError("logic bench: no conversion completed")
    return {"conversions": conversions, "completed": completed, "cut_short": cut_short, "failures": failures}


def parse_reset(text):
    checks, unknowns = single_result(text, RESET_RESULT, "reset test")
    listed = sum(1 for line in text.splitlines() if line.startswith("UNKNOWN "))
    if listed != unknowns:
        raise BenchError(f"reset test: {unknowns} unknowns counted but {listed} listed")
    if checks == 0:
        raise BenchError("reset test: no check made")
    return {"checks": checks, "unknowns": unknowns}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cell_models():
    return [CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]


def print_listed(name, text, prefix):
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    for line in lines[:LISTED_LINES]:
        print(f"{name}: {line}")
    if len(lines) > LISTED_LINES:
        print(f"{name}: {len(lines) - LISTED_LINES} more, in the run's log")


def logic_bench(root, work, model):
    compiled = work / "logic_tb.vvp"
    compile_bench([root / BENCH, model, root / RTL, *cell_models()], compiled, work / "logic_tb_compile.log")
    totals = {"conversions": 0, "completed": 0, "cut_short": 0, "failures": 0}
    for name, plusargs in RUNS:
        text = run_bench(compiled, plusargs, work / f"logic_tb_{name}.log")
        counts = parse_bench(text)
        print_listed(name, text, "FAIL ")
        print(f"# {name} run: {counts['conversions']} conversions, {counts['completed']} completed, "
              f"{counts['cut_short']} cut short, {counts['failures']} failures")
        for key in totals:
            totals[key] += counts[key]
    return totals


def reset_test(root, work, design, name):
    compiled = work / f"logic_reset_{name}.vvp"
    compile_bench([root / RESET_BENCH, design, *cell_models()], compiled, work / f"logic_reset_{name}_compile.log")
    text = run_bench(compiled, [], work / f"logic_reset_{name}.log")
    print_listed(name, text, "UNKNOWN ")
    return parse_reset(text)["unknowns"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project tree to test")
    parser.add_argument("--model", type=Path, help="analog model source (default: the project's)")
    args = parser.parse_args()
    root = args.root.resolve()
    model = (args.model or root / MODEL).resolve()

    netlist = root / NETLIST
    if not netlist.is_file():
        print(f"error: {NETLIST} is missing (make logic)", file=sys.stderr)
        return 1
    if netlist.stat().st_mtime < (root / RTL).stat().st_mtime:
        print(f"error: {NETLIST} is older than {RTL} (make logic)", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as scratch:
        work = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        work.mkdir(parents=True, exist_ok=True)
        try:
            totals = logic_bench(root, work, model)
            rtl_unknowns = reset_test(root, work, root / RTL, "rtl")
            netlist_unknowns = reset_test(root, work, netlist, "netlist")
        except (BenchError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    print(f"conversions = {totals['conversions']}")
    print(f"cut_short = {totals['cut_short']}")
    print(f"failures = {totals['failures']}")
    print(f"reset_unknowns_rtl = {rtl_unknowns}")
    print(f"reset_unknowns_netlist = {netlist_unknowns}")
    print(f"reset_unknowns = {rtl_unknowns + netlist_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
