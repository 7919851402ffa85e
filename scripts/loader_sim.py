#!/usr/bin/env python3
# ==================================================================================================
# loader_sim.py  Icarus runs of the weight loader benches
# ==================================================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/mul_loader.sv"
TOP = "mul_loader"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# bench top, source, least checks of a whole run
BENCHES = (
    ("tb_mul_loader",   "benches/loader/tb_mul_loader.sv",   7000),
    ("tb_loader_reset", "benches/loader/tb_loader_reset.sv", 140),
)
FIGURES = ("failures", "unknown_outputs", "checks")


class LoaderSimError(Exception):
    """A bench that can't give its figures: missing tool, compile error, early stop, garbled log."""


# --------------------------------------------------------------------------------------------------
# Bench output
# --------------------------------------------------------------------------------------------------
def read_figures(text, source, least_checks):
    """{figure: count} of one bench's log. Each figure must be printed exactly once as a count,
    and a bench that made fewer than least_checks checks did not run through."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise LoaderSimError(f"{source}:{number}: {name} is not a count: {line.strip()}")
        if name in figures:
            raise LoaderSimError(f"{source}:{number}: {name} printed twice")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LoaderSimError(f"{source}: no {', '.join(missing)} line (the bench stopped early)")
    if figures["checks"] < least_checks:
        raise LoaderSimError(f"{source}: {figures['checks']} checks, fewer than the {least_checks} of a whole run")
    return figures


def total(runs):
    """Figures summed over the benches."""
    return {name: sum(figures[name] for figures in runs) for name in FIGURES}


# --------------------------------------------------------------------------------------------------
# Tools
# --------------------------------------------------------------------------------------------------
def run_tool(command, log, what):
    """Run a tool from the project root and keep its output in log; a tool that fails raises."""
    if shutil.which(command[0]) is None:
        raise LoaderSimError(f"{command[0]} is not on the PATH")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise LoaderSimError(f"{what}: {command[0]} exited with {result.returncode} (log {log})\n{tail}")
    return result.stdout


def kit_file(path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LoaderSimError("PDK_ROOT is not set")
    full = os.path.join(root, CELLS, path)
    if not os.path.isfile(full):
        raise LoaderSimError(f"{full}: no such kit file")
    return full


def cell_models(folder):
    """The kit's cell models as Icarus takes them. Icarus stops on `ifnone` edge-sensitive paths,
    so those are cut from a copy; every delay in the models is zero, so nothing else changes."""
    with open(kit_file("verilog/sg13g2_stdcell.v")) as handle:
        text = handle.read()
    copy = os.path.join(folder, "sg13g2_stdcell_icarus.v")
    with open(copy, "w") as handle:
        handle.write("// sg13g2_stdcell.v of the kit without its ifnone paths, written by loader_sim.py\n")
        handle.write(re.sub(r"\bifnone\s*\([^;]*;", "", text))
    return [copy, kit_file("verilog/sg13g2_udp.v")]


def synthesise(design, folder):
    """A gate netlist of the design in the kit's cells, from Yosys with the typical Liberty."""
    liberty = kit_file(LIBERTY)
    netlist = os.path.join(folder, "mul_loader_gates.v")
    script = (f"read_slang {' '.join(design)}; synth -top {TOP}; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; write_verilog -noattr {netlist}")
    run_tool(["yosys", "-q", "-p", script], os.path.join(folder, "yosys.log"), "synthesis")
    with open(netlist) as handle:
        if re.search(r"\\\$_", handle.read()):
            raise LoaderSimError(f"{netlist}: cells that the kit does not have")
    return netlist


def run_bench(top, source, design, folder, least_checks):
    executable = os.path.join(folder, f"{top}.vvp")
    run_tool(["iverilog", "-g2012", "-o", executable, "-s", top, *design, source],
             os.path.join(folder, f"{top}.compile.log"), top)
    log = os.path.join(folder, f"{top}.log")
    output = run_tool(["vvp", "-n", executable], log, top)
    return read_figures(output, log, least_checks)


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Icarus runs of the weight loader benches")
    parser.add_argument("--design", nargs="+", default=[RTL], help="loader sources (default: the RTL)")
    parser.add_argument("--gates", action="store_true", help="synthesise the design and simulate the gates")
    parser.add_argument("--netlist", help="simulate this gate netlist in the kit's cells instead")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else a new temporary one)")
    args = parser.parse_args(argv[1:])

    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="loader_sim_")
    folder = os.path.abspath(folder)
    try:
        os.makedirs(folder, exist_ok=True)
        design = [os.path.abspath(path) for path in args.design]
        for path in design + [os.path.join(ROOT, source) for _, source, _ in BENCHES]:
            if not os.path.isfile(path):
                raise LoaderSimError(f"{path}: no such source")
        if args.netlist:
            design = [os.path.abspath(args.netlist)] + cell_models(folder)
        elif args.gates:
            design = [synthesise(design, folder)] + cell_models(folder)

        runs = []
        for top, source, least_checks in BENCHES:
            figures = run_bench(top, source, design, folder, least_checks)
            print(f"{top}: " + ", ".join(f"{figures[name]} {name}" for name in FIGURES), file=sys.stderr)
            runs.append(figures)
    except LoaderSimError as error:
        print(f"loader_sim: {error}", file=sys.stderr)
        return 1

    for name, value in total(runs).items():
        print(f"{name} = {value}")
    print(f"loader_sim: logs in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
