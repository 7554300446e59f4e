#!/usr/bin/python3
# Stands in for ngspice on a deck of decks/verdict_point.sp. The victim sits at its held rail and the receiver's Q at
# its stored rail before the event, and a triangular glitch of AGLITCH_VERDICT_PEAK_MV (300 by default) leaves the
# held rail at the event. AGLITCH_VERDICT_UPSET=1 moves Q to the far rail. AGLITCH_VERDICT_FAULT may hold one fault:
# "exit" exits with 1, "missing NAME" leaves out the measure NAME, "unsettled" prints Q half way between the rails
# before the event, and "short" stops the last transient short of its stop time.
import os
import re
import sys

VDD = 1.2
STEP = 5e-12

TITLE = re.compile(r"^\* verdict check, \S+ \S+ (held_low|held_high) ")
RAIL = re.compile(r"^bexcursion excursion 0 v = abs\(v\(\S+\) - (\S+)\)$")
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
EVENT = re.compile(r"^meas tran receiver_before find v\(\S+\) at=(\S+)$")
BEGIN = re.compile(r"^echo batch_begin (\d+)$")
TAG = re.compile(r'^echo -n "batch_tag (\d+) (.*) "$')


def fail(text):
    print("Error: " + text)
    sys.exit(1)


def main():
    if len(sys.argv) != 3 or sys.argv[1] != "-b":
        fail("expected -b DECK")
    fault = os.environ.get("AGLITCH_VERDICT_FAULT", "")
    if fault == "exit":
        fail("a fault that exits with 1")
    missing = fault.split()[1] if fault.startswith("missing ") else ""
    peak = float(os.environ.get("AGLITCH_VERDICT_PEAK_MV", "300")) / 1000
    upset = os.environ.get("AGLITCH_VERDICT_UPSET", "") == "1"

    with open(sys.argv[2]) as deck:
        lines = [line.strip() for line in deck.read().splitlines()]
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        fail("the deck's first line is no verdict check title")
    held_low = title.group(1) == "held_low"
    rails = [float(match.group(1)) for match in map(RAIL.match, lines) if match]
    stops = [float(match.group(2)) for match in map(TRAN.match, lines) if match]
    events = [float(match.group(1)) for match in map(EVENT.match, lines) if match]
    begins = [match.group(1) for match in map(BEGIN.match, lines) if match]
    tags = [(match.group(1), match.group(2)) for match in map(TAG.match, lines) if match]
    if len(rails) != 1 or not stops or len(events) != 1:
        fail("the deck has no stored rail, transient or event")
    rail = rails[0]
    event = events[0] + 10e-12
    stored_before = VDD / 2 if fault == "unsettled" else rail
    # a data pin's capturing edge stores the held level, and Q keeps its stored one on the other pins
    expected = (0.0 if held_low else VDD) if begins else rail
    final = VDD - expected if upset else expected
    excursion = VDD if upset else 1e-4

    # the glitch peaks 100 ps after the event and is over 200 ps later
    folder = os.path.dirname(os.path.abspath(sys.argv[2]))
    with open(os.path.join(folder, "glitch.txt"), "w") as waveform:
        count = int(stops[0] / STEP)
        for k in range(count + 1):
            time = k * STEP
            departure = 0.0
            if event <= time <= event + 100e-12:
                departure = peak * (time - event) / 100e-12
            elif event + 100e-12 < time <= event + 300e-12:
                departure = peak * (event + 300e-12 - time) / 200e-12
            volts = departure if held_low else VDD - departure
            waveform.write("%.12e %.12e\n" % (time, volts))

    def value(name, number):
        if name != missing:
            print("%-20s=  %.9e" % (name, number))

    def tag(index, words, stop):
        print("batch_tag %s %s last_time = %.17e" % (index, words, stop))

    print("stand-in for ngspice, deck " + sys.argv[2])
    if not begins:
        value("receiver_before", 0.0 if held_low else VDD)
        value("stored_before", stored_before)
        value("excursion", excursion)
        value("final", final)
        return
    if len(begins) != 2 or len(tags) != 2 or len(stops) != 2:
        fail("the batch holds no glitch alone and no capture")
    glitch_end = event + 250e-12
    print("batch_begin 1")
    print("batch_begin 1", file=sys.stderr)
    value("receiver_before", 0.0 if held_low else VDD)
    value("stored_before", stored_before)
    value("peak", peak)
    value("glitch_end", glitch_end)
    value("capture", glitch_end)
    value("judged", glitch_end + 2.005e-9)
    tag(tags[0][0], tags[0][1], stops[0])
    print("batch_begin 2")
    print("batch_begin 2", file=sys.stderr)
    value("excursion", excursion)
    value("final", final)
    tag(tags[1][0], tags[1][1], stops[1] / 2 if fault == "short" else stops[1])
    print("ngspice-45 done")


main()
