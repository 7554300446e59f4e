#!/usr/bin/env python3
"""Simulates a design and its mapped netlist side by side in Icarus Verilog and compares every output after each step."""

import argparse
import os
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "synth" / "yosys_cells_reference.v"
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
TOOL_SECONDS = 120

# Icarus parses every specify block of the kit's cell file and cannot take an ifnone condition on an edge-sensitive
# path, which the kit writes for its flops and latches. Every delay there is 0.0 and Icarus runs no timing checks by
# default, so the message changes nothing that we simulate. It is allowed from the kit's file alone.
KIT_NOTE = re.compile(r"^(?P<file>.+/sg13g2_stdcell\.v):\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")

COUNTS = ("both", "clear_alone", "preset_alone", "clear_released", "preset_released", "captured_zero", "captured_one",
          "edge_held")
COVERAGE = re.compile(r"^coverage (?P<instance>\S+) clock (?P<clock>rising|falling) preset (?P<preset>high|low) "
                      r"clear (?P<clear>high|low) " + " ".join(rf"{name} (?P<{name}>\d+)" for name in COUNTS) + "$")
MISMATCH = re.compile(r"^mismatch step (?P<step>\d+) after (?P<input>\d+) output (?P<output>\S+) rtl (?P<rtl>[01]) "
                      r"mapped (?P<mapped>[01xz])$")
COMPARED = re.compile(r"^compared (?P<output>\S+) (?P<count>\d+)$")
DONE = re.compile(r"^bench done steps (?P<steps>\d+) mismatches (?P<mismatches>\d+)$")
PORT = re.compile(r"^\s*(?P<direction>input|output|inout)\s+(?:\[(?P<high>\d+):(?P<low>\d+)\]\s+)?(?P<name>\S+);$")


def fail(message):
    print(f"FAIL simulation: {message}")
    sys.exit(1)


# PORTS OF THE MAPPED NETLIST
# Yosys's write_verilog gives one port a line, as input, output or inout with an optional [high:low] range.
def ports(netlist, module):
    text = netlist.read_text()
    match = re.search(rf"^module {re.escape(module)}\(.*?\);$(?P<body>.*?)^endmodule$", text, re.M | re.S)
    if not match:
        fail(f"no module {module} in {netlist}")
    found = []
    for line in match.group("body").splitlines():
        if not re.match(r"^\s*(input|output|inout)\b", line):
            continue
        port = PORT.match(line)
        if not port:
            fail(f"unparsed port line in {netlist}: {line.strip()}")
        if port["direction"] == "inout":
            fail(f"port {port['name']} of {module} is an inout, which the bench cannot drive")
        if port["name"].startswith("\\"):
            fail(f"port {port['name']} of {module} has an escaped name, which the bench does not write")
        high = int(port["high"]) if port["high"] else 0
        low = int(port["low"]) if port["low"] else 0
        if low > high:
            fail(f"port {port['name']} of {module} counts upwards, [{high}:{low}]")
        found.append((port["direction"], port["name"], high, low))
    if not any(direction == "input" for direction, *_ in found):
        fail(f"{module} has no input")
    if not any(direction == "output" for direction, *_ in found):
        fail(f"{module} has no output")
    return found


# BENCH
# One input bit toggles at each step, picked by a fixed seed, and every output bit is compared 1 ns later. An output
# bit that the design leaves at x or z is not compared, and any other must be equal in the mapped netlist. The event
# settled then lets the reference models count the state they hold, and the next step waits 1 ns more, so that they
# read it before the next input moves.
def bench(top, mapped_top, port_list, steps, seed):
    inputs = [(name, high, low) for direction, name, high, low in port_list if direction == "input"]
    outputs = [(name, high, low) for direction, name, high, low in port_list if direction == "output"]
    input_bits = [f"{name}[{bit}]" if high > 0 else name for name, high, low in inputs for bit in range(low, high + 1)]
    output_bits = [(name, bit, f"{name}[{bit}]" if high > 0 else name)
                   for name, high, low in outputs for bit in range(low, high + 1)]
    picker = random.Random(seed)
    toggles = [picker.randrange(len(input_bits)) for _ in range(steps)]

    # Every name of the design's ports takes a prefix, so that none meets a name of the bench.
    lines = ["`timescale 1ns/10ps", "module mapping_bench;"]
    for name, high, low in inputs:
        lines.append(f"    reg [{high}:{low}] drive_{name} = 0;")
    for name, high, low in outputs:
        lines.append(f"    wire [{high}:{low}] rtl_{name}, mapped_{name};")
    rtl_connections = ", ".join([f".{name}(drive_{name})" for name, *_ in inputs] +
                                [f".{name}(rtl_{name})" for name, *_ in outputs])
    mapped_connections = ", ".join([f".{name}(drive_{name})" for name, *_ in inputs] +
                                   [f".{name}(mapped_{name})" for name, *_ in outputs])
    lines.append(f"    {top} rtl ({rtl_connections});")
    lines.append(f"    {mapped_top} mapped ({mapped_connections});")
    lines.append("    event settled;")
    lines.append("    integer mismatches = 0;")
    lines.append(f"    integer compared [0:{len(output_bits) - 1}];")
    lines.append("    integer index;")
    lines.append("    task automatic compare(input integer step, input integer toggled);")
    lines.append("        begin")
    for index, (name, bit, label) in enumerate(output_bits):
        lines.append(f"            if (rtl_{name}[{bit}] === 1'b0 || rtl_{name}[{bit}] === 1'b1) begin")
        lines.append(f"                compared[{index}] = compared[{index}] + 1;")
        lines.append(f"                if (mapped_{name}[{bit}] !== rtl_{name}[{bit}]) begin")
        lines.append("                    mismatches = mismatches + 1;")
        lines.append(f'                    if (mismatches <= 20) $display("mismatch step %0d after %0d output {label} rtl %b mapped %b", '
                     f"step, toggled, rtl_{name}[{bit}], mapped_{name}[{bit}]);")
        lines.append("                end")
        lines.append("            end")
    lines.append("            -> settled;")
    lines.append("        end")
    lines.append("    endtask")
    lines.append("    initial begin")
    lines.append(f"        for (index = 0; index < {len(output_bits)}; index = index + 1) compared[index] = 0;")
    lines.append("        #1;")
    for step, toggle in enumerate(toggles, start=1):
        lines.append(f'        drive_{input_bits[toggle]} = ~drive_{input_bits[toggle]}; #1 compare({step}, {toggle}); #1;')
    for index, (name, bit, label) in enumerate(output_bits):
        lines.append(f'        $display("compared {label} %0d", compared[{index}]);')
    lines.append(f'        $display("bench done steps {steps} mismatches %0d", mismatches);')
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", [label for _, _, label in output_bits], input_bits


def run(command, what, scratch):
    try:
        result = subprocess.run(command, cwd=scratch, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except FileNotFoundError:
        fail(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        fail(f"{what} timed out after {TOOL_SECONDS} s")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", required=True, type=Path, help="the design as written")
    parser.add_argument("--mapped", required=True, type=Path, help="Yosys's netlist of the mapped design")
    parser.add_argument("--top", required=True, help="top module of the design; the netlist names it TOP_mapped")
    parser.add_argument("--steps", type=int, default=4000)
    parser.add_argument("--seed", type=int, default=13)
    arguments = parser.parse_args()

    # INPUTS
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set; the cells' Verilog model is the kit's")
    kit = Path(pdk_root) / KIT_VERILOG
    kit_files = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for path in [arguments.design, arguments.mapped, REFERENCE, *kit_files]:
        if not path.is_file():
            fail(f"{path} is missing")
    if arguments.steps < 1:
        fail("no steps to run")
    # Icarus 12 leaves the delayed signals of the kit's timing checks undriven, and the kit's flops read only those.
    version = run(["iverilog", "-V"], "iverilog -V", Path.cwd())
    first = (version.stdout + version.stderr).strip().splitlines()[:1]
    if not first or not re.match(r"^Icarus Verilog version 13\.", first[0]):
        fail(f"iverilog is not version 13: {first[0] if first else 'no version'}")
    mapped_top = f"{arguments.top}_mapped"
    port_list = ports(arguments.mapped, mapped_top)

    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder)
        text, output_labels, input_bits = bench(arguments.top, mapped_top, port_list, arguments.steps, arguments.seed)
        (scratch / "bench.v").write_text(text)

        # COMPILE
        # The bench comes first, so its timescale also holds for the design, the netlist and the reference models.
        sources = [scratch / "bench.v", arguments.design.resolve(), arguments.mapped.resolve(), REFERENCE, *kit_files]
        compiled = run(["iverilog", "-g2012", "-s", "mapping_bench", "-o", "bench.vvp", *[str(path) for path in sources]], "iverilog", scratch)
        kit_notes = 0
        for line in (compiled.stdout + compiled.stderr).splitlines():
            note = KIT_NOTE.match(line)
            if note and Path(note["file"]).resolve() == kit_files[0].resolve():
                kit_notes += 1
            elif line.strip():
                fail(f"iverilog: {line.strip()}")
        if compiled.returncode != 0:
            fail(f"iverilog: exit status {compiled.returncode}")

        # SIMULATE
        simulated = run(["vvp", "-n", "bench.vvp"], "vvp", scratch)
        if simulated.returncode != 0:
            fail(f"vvp: exit status {simulated.returncode}, {simulated.stderr.strip()[:200]}")
        if simulated.stderr.strip():
            fail(f"vvp: {simulated.stderr.strip().splitlines()[0]}")

    # RESULTS
    mismatch_lines = []
    compared = {}
    coverage = []
    done = None
    for line in simulated.stdout.splitlines():
        if MISMATCH.match(line):
            match = MISMATCH.match(line)
            mismatch_lines.append(f"step {match['step']} after {input_bits[int(match['input'])]} toggled, "
                                  f"{match['output']} is {match['rtl']} in the design and {match['mapped']} mapped")
        elif COMPARED.match(line):
            match = COMPARED.match(line)
            compared[match["output"]] = int(match["count"])
        elif COVERAGE.match(line):
            coverage.append(COVERAGE.match(line))
        elif DONE.match(line):
            done = DONE.match(line)
        elif re.match(r"^\S+:\d+: \$finish called at ", line) or not line.strip():
            continue
        else:
            fail(f"vvp: unparsed line: {line}")
    if done is None:
        fail("vvp: the bench did not finish")
    if int(done["steps"]) != arguments.steps:
        fail(f"vvp: the bench ran {done['steps']} steps of {arguments.steps}")
    if sorted(compared) != sorted(output_labels):
        fail(f"vvp: compared outputs {sorted(compared)} are not the netlist's {sorted(output_labels)}")

    problems = []
    mismatches = int(done["mismatches"])
    if mismatches > 0:
        problems.append(f"{mismatches} mismatches in {arguments.steps} steps, first: "
                        + "; ".join(mismatch_lines[:3]))
    never = [label for label in output_labels if compared[label] == 0]
    if never:
        problems.append(f"outputs never known in the design, so never compared: {', '.join(never)}")
    for match in coverage:
        missing = [name for name in COUNTS if int(match[name]) == 0]
        if missing:
            problems.append(f"{match['instance']} (clock {match['clock']}, preset {match['preset']}, clear {match['clear']}) "
                            f"never reached {', '.join(missing)}")
    kinds = sorted({f"{match['clock']}/{match['preset']}/{match['clear']}" for match in coverage})

    for match in coverage:
        counts = ", ".join(f"{name} {match[name]}" for name in COUNTS)
        print(f"  simulation: {match['instance']} clock {match['clock']}, preset {match['preset']}, clear {match['clear']}: {counts}")
    if kit_notes:
        print(f"  simulation: {kit_notes} notes of the kit's cell file on ifnone paths, allowed")
    if problems:
        for problem in problems:
            print(f"FAIL simulation: {problem}")
        sys.exit(1)
    bits = f"{len(output_labels)} output bit{'s' if len(output_labels) != 1 else ''}"
    if coverage:
        flops = (f"{len(coverage)} flop{'s' if len(coverage) != 1 else ''} with clear and preset, of {len(kinds)} "
                 f"kind{'s' if len(kinds) != 1 else ''}, each reached every case")
    else:
        flops = "no flop with clear and preset"
    print(f"PASS simulation: {arguments.steps} steps, {bits} compared {sum(compared.values())} times, no mismatch; {flops}")

if __name__ == "__main__":
    main()
