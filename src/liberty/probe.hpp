#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/cell.hpp"
#include "spice/run.hpp"

namespace aglitch::liberty {

// A straight ramp of one input from start_s, full swing in ramp_s
struct Edge {
    std::string pin;
    bool level = false;
    double start_s = 0;
    double ramp_s = 0;
};

struct Stimulus {
    Vector start;
    std::vector<Edge> edges;
    double end_s = 0;
};

// One copy of the cell in a deck, with its own sources, supply and loads, and a measurement block from a template
struct Probe {
    std::string name;
    std::string block;
    std::string described;
    Stimulus stimulus;
    std::map<std::string, double> loads_f;
    std::map<std::string, std::string> fields;
    std::vector<std::string> measures;
    std::map<std::string, double> marks;
    double max_step_s = 0;
    std::string group;
};

struct DeckContext {
    std::string cell;
    std::string subcircuit;
    std::string header;
    std::string netlist;
    std::string decks_folder;
    double vdd = 0;
};

// The net of a pin of a probe
std::string net(const std::string& pin, const std::string& probe);

// Full swing of a ramp whose slew runs between the lower and upper thresholds, as percentages
double ramp_of(double slew_s, double lower_pct, double upper_pct, double derate);

// The edges of a sequence, each step spacing_s after the last, the launch step at launch_s with its own ramp
Stimulus timed(const Sequence& sequence, double preparation_ramp_s, double spacing_s, double launch_ramp_s, double* launch_s);

// The same with a spacing after each step of its own
Stimulus timed(const Sequence& sequence, double preparation_ramp_s, const std::vector<double>& spacings_s, double launch_ramp_s,
               double* launch_s);

// One deck of probes in a run folder of its own, at the least max_step_s of its probes or else max_step_s
spice::Run deck(const DeckContext& context, const std::string& title, const std::vector<Probe>& probes, double max_step_s,
                const std::filesystem::path& folder);

// The measured value of a probe, which must be there
double measured(const spice::Outcome& outcome, const std::string& measure, const std::string& probe);

}
