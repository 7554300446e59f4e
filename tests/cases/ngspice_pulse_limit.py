#!/usr/bin/python3
# Stands in for ngspice on a deck of `aglitch liberty`. Its cell works after a pulse that is at least as wide, middle
# to middle of its edges, as the limit that AGLITCH_PULSE_LIMITS_PS gives for the pulse's side state, as entries
# "SIDE=PS" separated by ";", and fails after a narrower one. Arcs, leakage and pins get fixed values, and every
# other constraint probe fails, so that its search ends on its first step.
# It runs under the system's Python, since a version manager's shim on PATH adds a tenth of a second to each
# of its hundreds of starts.
import os
import re
import sys

VDD = 1.08

BLOCK = re.compile(r"^\* (ARC|CONSTRAINT|LEAKAGE|CAPACITANCE|POWER) (\w+): (.*)$")
PULSE = re.compile(r"(high|low) pulse of (\w+) from (\S+), ")
SENTINEL = re.compile(r"^bsentinel_\w+ \S+ 0 v = v\(\S+\) ([+-]) ")


def fail(text):
    print("Error: " + text)
    sys.exit(1)


def source_times(lines, pin, probe):
    name = "vin_" + pin.lower() + "_" + probe + " "
    for line in lines:
        if line.startswith(name):
            values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
            return values[0::2]
    fail("no source of " + pin + " in the probe " + probe)


def main():
    if len(sys.argv) != 3 or sys.argv[1] != "-b":
        fail("expected -b DECK")
    limits = {}
    for entry in os.environ.get("AGLITCH_PULSE_LIMITS_PS", "").split(";"):
        if "=" not in entry:
            fail("AGLITCH_PULSE_LIMITS_PS holds '" + entry + "', not SIDE=PS")
        side, value = entry.split("=", 1)
        limits[side] = float(value) * 1e-12
    with open(sys.argv[2]) as deck:
        lines = deck.read().splitlines()

    blocks = []
    for number, line in enumerate(lines):
        match = BLOCK.match(line)
        if match:
            blocks.append((match.group(1), match.group(2), match.group(3), number))
    if not blocks:
        fail("the deck holds no probe")

    for kind, probe, described, start in blocks:
        body = lines[start:]
        if kind == "ARC":
            print(f"delay_{probe} = 1.0e-10")
            print(f"slew_{probe} = 5.0e-11")
            print(f"charge_{probe} = -1.0e-15")
        elif kind == "LEAKAGE":
            print(f"leakage_{probe} = -1.0e-9")
        elif kind == "CAPACITANCE":
            print(f"rise_charge_{probe} = -1.0e-15")
            print(f"fall_charge_{probe} = 1.0e-15")
        elif kind == "POWER":
            print(f"rise_charge_{probe} = -1.0e-15")
            print(f"fall_charge_{probe} = -1.0e-15")
        else:
            sentinel = next((SENTINEL.match(line) for line in body if SENTINEL.match(line)), None)
            if not sentinel:
                fail("the probe " + probe + " has no sentinel")
            target = VDD if sentinel.group(1) == "+" else 0.0
            works = False
            pulse = PULSE.search(described)
            if pulse:
                times = source_times(body, pulse.group(2), probe)
                # The pulse is the last two edges of its pin, each a start and an end point
                first = (times[-4] + times[-3]) / 2
                second = (times[-2] + times[-1]) / 2
                if pulse.group(3) not in limits:
                    fail("no limit for the side state " + pulse.group(3))
                works = second - first >= limits[pulse.group(3)]
            print(f"cross_{probe} = 1.0e-9")
            print(f"final_{probe} = {target if works else VDD - target}")
            print(f"excursion_{probe} = 0.0")


main()
