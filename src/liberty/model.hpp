#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/header.hpp"

namespace aglitch::liberty {

// Values in SI units (s, F, J, W); the writer turns them into the header's units.
// index_2 is empty for a table of one variable.
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

// A delay arc has cell and transition tables, a constraint has rise and fall constraints.
// Delay tables take input_net_transition and total_output_net_capacitance, constraints constrained_pin_transition
// and related_pin_transition, and min_pulse_width related_pin_transition alone.
struct TimingArc {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;
    std::string sdf_cond;
    std::optional<Table> cell_rise;
    std::optional<Table> rise_transition;
    std::optional<Table> cell_fall;
    std::optional<Table> fall_transition;
    std::optional<Table> rise_constraint;
    std::optional<Table> fall_constraint;
};

// Energy of one transition less leakage and the load's charge. An output's tables take input_transition_time and
// total_output_net_capacitance, an input's take input_transition_time alone.
struct PowerArc {
    std::string pin;
    std::string related_pin;
    std::string when;
    std::optional<Table> rise_power;
    std::optional<Table> fall_power;
};

struct Pin {
    std::string name;
    std::string direction;
    std::string function;
    std::string nextstate_type;
    bool clock = false;
    double rise_capacitance_f = 0;
    double fall_capacitance_f = 0;
    double max_transition_s = 0;
    double min_capacitance_f = 0;
    double max_capacitance_f = 0;
};

struct LeakageState {
    std::string when;
    double power_w = 0;
};

// ff or latch group of a sequential cell; kind is "ff", "latch" or empty
struct Storage {
    std::string kind;
    std::string next_state;
    std::string clocked_on;
    std::string data_in;
    std::string enable;
    std::string clear;
    std::string preset;
    std::string clear_preset_var1;
    std::string clear_preset_var2;
};

struct Cell {
    std::string name;
    double area_um2 = 0;
    Storage storage;
    std::vector<Pin> pins;
    std::vector<TimingArc> timing;
    std::vector<PowerArc> power;
    std::vector<LeakageState> leakage;
};

struct Library {
    std::string name;
    std::string generated_by;
    Header header;
    std::vector<Cell> cells;
};

}
