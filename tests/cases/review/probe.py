#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
EDGE_PS = 10
HEIGHT_BRACKET = 0.005 * VDD
WIDTH_BRACKET_PS = 1
WIDTHS_PS = [20, 50, 100, 200, 500, 1000, 2000]
TRISES = [0, 100]

LATCH_RESET = "reset_release_dllrq_1.sp"
FLOP_RESET = "reset_release_dfrbp_1.sp"
FLOP_CLOCK = "clock_glitch_dfrbp_1.sp"


# SIMULATION

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK")
    if not root or kit != "ihp-sg13g2":
        sys.exit("set PDK_ROOT, and PDK=ihp-sg13g2")
    folder = Path(root) / kit
    if not folder.is_dir():
        sys.exit(f"no kit {kit} under {root}")
    return folder


def spiceinit():
    path = kit_folder() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        sys.exit(f"no .spiceinit in the kit at {path}")
    return path


# Heated copies are made from the kit's netlist at run time, never kept here.
def heated(cell):
    netlist = (kit_folder() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    found = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist, re.MULTILINE | re.DOTALL)
    if not found:
        sys.exit(f"no subcircuit {cell} in the kit's netlist")
    lines = found.group(0).split("\n")
    copy = [lines[0].replace(f".subckt {cell} ", f".subckt {cell}_heated ", 1) + " trise=0"]
    copy += [line + " trise={trise}" if line.startswith("X") else line for line in lines[1:]]
    return "\n".join(copy) + "\n"


def with_params(text, params):
    for name, value in params.items():
        pattern = re.compile(rf"^\.param {name}=.*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name}={value}", text)
        if count != 1:
            raise ValueError(f"deck has no single .param {name}")
    return text


def simulate(deck, **params):
    text = with_params((HERE / deck).read_text(), params)
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        shutil.copy(spiceinit(), work / ".spiceinit")
        for cell in re.findall(r"^\.include (\w+)_heated\.spice", text, re.MULTILINE):
            (work / f"{cell}_heated.spice").write_text(heated(cell))
        (work / deck).write_text(text)
        run = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    measures = {}
    for line in run.stdout.splitlines():
        found = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if found:
            measures[found.group(1)] = float(found.group(2))
    if "upset" not in measures:
        raise RuntimeError(f"{deck} {params} gave no verdict\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    measures["upset"] = measures["upset"] > 0.5
    return measures


# BISECTION

def narrowest_width(deck, widths, **params):
    runs = [(width, simulate(deck, width=f"{width}p", **params)) for width in widths]
    upsetting = [width for width, result in runs if result["upset"]]
    if not upsetting:
        return runs, None
    high = min(upsetting)
    low = max([EDGE_PS] + [width for width, result in runs if not result["upset"] and width < high])
    while high - low > WIDTH_BRACKET_PS:
        middle = (low + high) / 2
        if simulate(deck, width=f"{middle}p", **params)["upset"]:
            high = middle
        else:
            low = middle
    return runs, (low, high)


def lowest_height(deck, bracket=HEIGHT_BRACKET, **params):
    at_rail = simulate(deck, height=VDD, **params)
    if not at_rail["upset"]:
        return None, at_rail
    low, high = 0.0, VDD
    below, above = simulate(deck, height=low, **params), at_rail
    if below["upset"]:
        raise RuntimeError(f"{deck} {params} upsets with no glitch")
    while high - low >= bracket:
        middle = (low + high) / 2
        result = simulate(deck, height=middle, **params)
        if result["upset"]:
            high, above = middle, result
        else:
            low, below = middle, result
    return (low, high), (below, above)


# CASES

def case_reset(pool):
    print("CASE 1  full-rail release glitch on an active RESET_B")
    jobs = {(deck, trise): pool.submit(narrowest_width, deck, WIDTHS_PS, trise=trise)
            for deck in (LATCH_RESET, FLOP_RESET) for trise in TRISES}
    for (deck, trise), job in jobs.items():
        runs, bracket = job.result()
        print(f"\n{deck}  trise={trise}")
        print(f"{'width ps':>9} {'Q set':>6} {'Q reset':>8} {'excursion V':>12} {'Q at 2 ns':>10}  upset")
        for width, result in runs:
            print(f"{width:>9} {result['q_set']:>6.3f} {result['q_cleared']:>8.3f} {result['excursion']:>12.3f} "
                  f"{result['q_final']:>10.3f}  {'yes' if result['upset'] else 'no'}")
        if bracket:
            print(f"narrowest upsetting width between {bracket[0]:.1f} and {bracket[1]:.1f} ps")
        else:
            print(f"no upset up to {max(WIDTHS_PS)} ps")


def case_clock(pool, widths, bracket):
    print("\nCASE 2  rising CLK glitch, narrowest full-rail width that upsets")
    jobs = {(stored, trise): pool.submit(narrowest_width, FLOP_CLOCK, WIDTHS_PS, stored=stored, trise=trise)
            for stored in (0, 1) for trise in TRISES}
    print(f"{'Q held':>7} {'trise':>6}  narrowest width ps")
    for (stored, trise), job in jobs.items():
        _, found = job.result()
        span = f"{found[0]:.1f} to {found[1]:.1f}" if found else f"none up to {max(WIDTHS_PS)}"
        print(f"{stored:>7} {trise:>6}  {span}")

    print("\nCASE 2 and 3  rising CLK glitch, lowest upsetting height")
    jobs = {(width, stored, trise): pool.submit(lowest_height, FLOP_CLOCK, bracket, width=f"{width}p",
                                                stored=stored, trise=trise)
            for width in widths for stored in (0, 1) for trise in TRISES}
    print(f"{'width ps':>9} {'Q held':>7} {'trise':>6} {'passes V':>9} {'upsets V':>9} "
          f"{'excursion below':>16} {'excursion above':>16} {'Q at 2 ns':>10}")
    for (width, stored, trise), job in jobs.items():
        found, results = job.result()
        if found is None:
            print(f"{width:>9} {stored:>7} {trise:>6} {'no upset at VDD':>19}   "
                  f"excursion at VDD {results['excursion']:.3f} V")
            continue
        below, above = results
        print(f"{width:>9} {stored:>7} {trise:>6} {found[0]:>9.4f} {found[1]:>9.4f} "
              f"{below['excursion']:>16.3f} {above['excursion']:>16.3f} {above['q_final']:>10.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=["reset", "clock", "all"])
    parser.add_argument("--clock-widths", default="100,150,200", help="comma-separated widths in ps")
    parser.add_argument("--bracket-mv", type=float, default=HEIGHT_BRACKET * 1000,
                        help="height bracket at which bisection stops")
    args = parser.parse_args()
    widths = [float(width) for width in args.clock_widths.split(",")]
    bracket = args.bracket_mv / 1000

    # Two ngspice processes at most, as the machine is shared.
    with ThreadPoolExecutor(max_workers=2) as pool:
        if args.case in ("reset", "all"):
            case_reset(pool)
        if args.case in ("clock", "all"):
            case_clock(pool, widths, bracket)


if __name__ == "__main__":
    main()
