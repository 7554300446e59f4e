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

std::string instance(const std::string& name, const std::string& subcircuit_text, const std::map<std::string, std::string>& nets,
                     const std::string& cell, const std::string& parameters);

// One coupled_net.sp run of the point at its temperature
spice::Run reference_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                         const std::filesystem::path& folder);

struct Waveform {
    std::vector<double> time;
    std::vector<double> volts;
};

Waveform read_waveform(const std::filesystem::path& file);

// The glitch of a finished reference run, checked against ngspice's own measures
Glitch reference_glitch(const Config& config, const Point& point, const spice::Outcome& outcome);

}
