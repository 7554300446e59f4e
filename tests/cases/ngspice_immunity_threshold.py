#!/usr/bin/python3
# Stands in for ngspice on a noise immunity deck. A state upsets when the glitch height in V is at or above
# a + b / width_ps, with "state a b" entries separated by ";" in AGLITCH_IMMUNITY_THRESHOLDS. An entry may add
# "from_ps to_ps share", a notch that lowers the threshold by that share for widths inside it.
# Not for data rows, where a flop state that is to change Q must end away from the rail of its excursion.
# It runs under the system's Python, since a version manager's shim on PATH adds a tenth of a second to each
# of its hundreds of starts.
import os
import re
import sys

VDD = 1.2

TITLE = re.compile(r"^\* noise immunity of (\S+) (\S+), (\S+) C, (\S+) ps wide and (\S+) mV high$")
STATE = re.compile(r"^\* STATE (\w+)$")
EXCURSION = re.compile(r"^\.meas tran excursion_(\w+) MAX par\('abs\(v\(\w+\) - ([^)]+)\)'\)")


def fail(text):
    print("Error: " + text)
    sys.exit(1)


def thresholds():
    spec = os.environ.get("AGLITCH_IMMUNITY_THRESHOLDS", "")
    if not spec.strip():
        fail("AGLITCH_IMMUNITY_THRESHOLDS is not set")
    result = {}
    for entry in spec.split(";"):
        fields = entry.split()
        if len(fields) not in (3, 6):
            fail("the threshold entry '" + entry + "' needs 3 or 6 fields")
        result[fields[0]] = [float(field) for field in fields[1:]]
    return result


def threshold(entry, width_ps):
    value = entry[0] + entry[1] / width_ps
    if len(entry) == 5 and entry[2] <= width_ps <= entry[3]:
        value *= 1 - entry[4]
    return value


def main():
    if len(sys.argv) != 3 or sys.argv[1] != "-b":
        fail("expected -b DECK")
    with open(sys.argv[2]) as deck:
        lines = deck.read().splitlines()

    title = TITLE.match(lines[0]) if lines else None
    if not title:
        fail("the deck's first line is no noise immunity title")
    width_ps = float(title.group(4))
    height_v = float(title.group(5)) / 1000

    # STATES AND THEIR RAILS
    states = [match.group(1) for match in map(STATE.match, lines) if match]
    rails = {}
    for line in lines:
        match = EXCURSION.match(line)
        if match:
            rails[match.group(1)] = float(match.group(2))
    if not states or sorted(states) != sorted(rails):
        fail("the deck's states " + str(states) + " do not match its excursion measures " + str(sorted(rails)))

    # VERDICTS
    table = thresholds()
    print("supply = " + repr(VDD))
    for state in states:
        if state not in table:
            fail("AGLITCH_IMMUNITY_THRESHOLDS gives no threshold for " + state)
        rail = rails[state]
        if height_v >= threshold(table[state], width_ps):
            print("excursion_" + state + " = " + repr(VDD))
            print("final_" + state + " = " + repr(VDD - rail))
        else:
            print("excursion_" + state + " = 0.0")
            print("final_" + state + " = " + repr(rail))


main()
