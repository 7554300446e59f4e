#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "config/config.hpp"

namespace aglitch::immunity {

// The glitch leaves the pin's held level towards the other. A clear or preset row holds its pin inactive, except
// clear_active, the open latch held in its clear or preset.
enum class RowKind { data, clock, clear_inactive, clear_active };

std::string name_of(RowKind kind);

struct State {
    std::string name;
    std::string described;
    Level stored = Level::low;
    Level clock = Level::low;
    double alignment_s = 0;
};

struct Row {
    std::string cell;
    std::string pin;
    Level held = Level::low;
    RowKind kind = RowKind::data;
    std::string described;
    std::vector<State> states;

    std::string name() const;
};

struct ImmunePin {
    std::string pin;
    Level held = Level::low;
    std::string reason;
};

struct PinWithoutCurve {
    std::string pin;
    std::string reason;
};

struct CellPlan {
    std::string cell;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<Row> rows;
    std::vector<ImmunePin> immune;
    std::vector<PinWithoutCurve> without_curve;
};

// Rows of the cell's data, clock, clear and preset pins. Data rows get their states from data_states once the setup
// window is known. Every input pin must have a role or a reason for having no curve.
CellPlan plan_cell(const Config& config, const std::string& cell, const std::string& subcircuit_text);

// Both stored values of a flop, at alignments spread evenly over the setup window. A latch is open before its
// capturing edge, so Q already follows D and only the alignments differ.
std::vector<State> data_states(const Config& config, const Row& row, double setup_window_s);

// The states of the setup search, each stored value at one alignment
std::vector<State> setup_states(const Config& config, const Row& row, double alignment_s);

// A piecewise-linear source in seconds and volts; one point is a constant
using Points = std::vector<std::pair<double, double>>;

struct Stimulus {
    std::map<std::string, Points> sources;
    double glitch_start_s = 0;
    bool excursion = true;
    double excursion_from_s = 0;
    double excursion_to_s = 0;
    Level rail = Level::low;
    Level expected = Level::low;
    double judged_s = 0;
};

// Sources of every input pin and what Q must do, for one state and one glitch
Stimulus stimulus(const Config& config, const CellPlan& plan, const Row& row, const State& state, double width_s, double height_v);

// The glitch's trailing edge at half height
double glitch_end_s(const Config& config, double width_s);

}
