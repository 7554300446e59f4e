#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/reference.hpp"
#include "immunity/plan.hpp"
#include "spice/run.hpp"

namespace aglitch::immunity {

// The corner's header and the cells' netlist that the decks include, as for the glitch reference decks
using Sources = glitch::ReferenceSources;

// One deck: every listed state of a row under the same glitch, each on its own copy of the cell
struct Probe {
    Row row;
    double temperature_c = 0;
    double width_s = 0;
    double height_v = 0;
    std::vector<State> states;
};

spice::Run probe_run(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder,
                     const Probe& probe, const std::filesystem::path& folder);

// Q leaves its rail by more than upset_share of VDD inside the excursion window, or sits on the far side of VDD/2
// from the level it must hold when judged
bool upset(const Config& config, const Stimulus& stimulus, double excursion_v, double final_v);

// The verdict of each state of a finished probe
std::vector<bool> upsets(const Config& config, const CellPlan& plan, const Probe& probe, const spice::Outcome& outcome);

}
