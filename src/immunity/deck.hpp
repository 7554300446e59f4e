#pragma once

#include <filesystem>
#include <map>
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

// One glitch of a batch
struct Glitch {
    double width_s = 0;
    double height_v = 0;
};

// Several glitches on the states of one probe, played in one ngspice process that loads the models once. Every
// glitch has the same sources before its start, so all start from the state that they store.
struct Batch {
    Row row;
    double temperature_c = 0;
    std::vector<State> states;
    std::vector<Glitch> glitches;
};

// The first pass of a batch: the first glitch's sources up to its start, every node voltage at the end printed in full
spice::Run store_run(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder,
                     const Batch& batch, const std::filesystem::path& folder);

// .ic lines of every node voltage of a finished store run
std::string initial_condition_lines(const spice::Outcome& outcome);

// The state that a store run leaves, as .ic lines for a batch of the same row and temperature and the stored Q of each
// of its states. The batch's states may be others with the same sources up to the glitch, as the alignment groups of a
// data row are, and their nodes are renamed. Other sources are an error, and so is a stored Q further from the rail
// that its state holds than the upset share of VDD.
struct StoredState {
    std::string lines;
    std::map<std::string, double> output_v;
};
StoredState stored_state(const Config& config, const CellPlan& plan, const Batch& found, const Batch& batch, const spice::Outcome& outcome);

// The stimulus of a batch, which starts from the stored state: every source holds from time 0 the level that it has at
// the glitch's start, and every later point, the excursion window and the judged time move earlier by (start - lead)
Stimulus from_stored_state(const Stimulus& stimulus, double lead_s);

// The second pass: each glitch sets every source that moves and runs the transient from the stored state, to which
// the .ic lines of the first pass hold the operating point
spice::Run batch_run(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder,
                     const Batch& batch, const std::string& stored, const std::filesystem::path& folder);

// What one state did under one glitch
struct Measured {
    double excursion_v = 0;
    double final_v = 0;
    bool upset = false;
};

// For each glitch of a finished batch, the measures of each state. Q of every state must start each glitch at the
// level that the store run left it at, or the operating point has not taken the stored state.
std::vector<std::vector<Measured>> batch_measures(const Config& config, const CellPlan& plan, const Batch& batch, const spice::Outcome& outcome,
                                                  const std::map<std::string, double>& stored_output_v);

// The words of a glitch in its tag
std::string glitch_words(const Glitch& glitch);

// Q leaves its rail by more than upset_share of VDD inside the excursion window, or sits on the far side of VDD/2
// from the level it must hold when judged
bool upset(const Config& config, const Stimulus& stimulus, double excursion_v, double final_v);

// The verdict of each state of a finished probe
std::vector<bool> upsets(const Config& config, const CellPlan& plan, const Probe& probe, const spice::Outcome& outcome);

}
