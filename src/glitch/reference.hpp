#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/model.hpp"
#include "spice/run.hpp"

namespace aglitch::glitch {

// What the reference decks are built from: the corner's header and the cells' netlist
struct ReferenceSources {
    std::string header;
    std::string netlist;
    std::string described;
};

// One instance line with a net for every port of the subcircuit. A port without a net is an error naming it.
std::string instance(const std::string& name, const std::string& subcircuit_text, const std::map<std::string, std::string>& nets,
                     const std::string& cell, const std::string& parameters);

// PULSES BEFORE THE EVENT

// A pulse leaves its idle level at start and returns at stop, each edge taking edge seconds
struct Pulse {
    double start = 0;
    double stop = 0;
    double edge = 0;
};

// The victim's clock or gate stores its held level, and the receiver's clock then stores Q equal to its D, shortly before
// the event
Pulse victim_clock_pulse();
Pulse receiver_clock_pulse(const Config& config);
// Where the receiving pin is the clock, the reset stores Q = D = low from the start
Pulse receiver_reset_pulse();

// The level the receiver stores in Q when the given pin receives the glitch
Level receiver_stored(const Config& config, const std::string& pin, Polarity polarity);

// The receiver's state for one receiving pin, in a sentence
std::string describe_receiver(const Config& config, const std::string& pin);

// One coupled_net.sp run of the point at its temperature
spice::Run reference_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                         const std::filesystem::path& folder);

struct Waveform {
    std::vector<double> time;
    std::vector<double> volts;
};

Waveform read_waveform(const std::filesystem::path& file);

// The glitch of a finished reference run, checked against ngspice's own measures, the victim settled before the event
// and the receiver's stored Q
Glitch reference_glitch(const Config& config, const Point& point, const spice::Outcome& outcome);

}
