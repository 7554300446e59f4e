#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "liberty/function.hpp"

namespace aglitch::liberty {

// How a cell stores and drives, as its Liberty function, ff and latch groups say in [liberty.cell.CELL]
using CellFunction = LibertyCellSettings;

using Vector = std::map<std::string, bool>;

// What made an output move at a step
enum class Cause { none, logic, edge, enable, data, clear, preset };

struct CellState {
    Vector inputs;
    bool iq = false;
    bool iqn = true;
};

struct Step {
    std::string pin;
    bool level = false;
};

// A stimulus from a starting vector, one pin changing at each step, and the step whose edge is measured
struct Sequence {
    Vector start;
    std::vector<Step> steps;
    std::size_t launch = static_cast<std::size_t>(-1);
};

// One way an input's edge moves an output
struct Transition {
    std::string related_pin;
    bool related_rises = false;
    std::string output;
    bool output_rises = false;
    Cause cause = Cause::none;
    Sequence sequence;
    std::string side;
};

class CellModel {
public:
    CellModel(const std::string& name, const std::vector<std::string>& ports, const CellFunction& function);

    const std::string& name() const { return name_; }
    const std::vector<std::string>& inputs() const { return inputs_; }
    const std::vector<std::string>& outputs() const { return outputs_; }
    const CellFunction& function() const { return function_; }
    bool flop() const { return function_.storage == "ff"; }
    bool latch() const { return function_.storage == "latch"; }
    bool sequential() const { return flop() || latch(); }

    // The pin of clocked_on or enable, and whether its active edge or level is high
    std::string clock_pin() const;
    bool clock_active_high() const;
    std::vector<std::string> clear_pins() const;
    std::vector<std::string> preset_pins() const;

    bool clear_active(const Vector& inputs) const;
    bool preset_active(const Vector& inputs) const;
    bool next_state(const Vector& inputs) const;
    bool enabled(const Vector& inputs) const;

    // The state after one input changes, and why the storage moved
    CellState apply(const CellState& state, const std::string& pin, bool level, Cause* cause = nullptr) const;
    CellState start(const Vector& inputs) const;
    Vector outputs_of(const CellState& state) const;

    // States after each step of a sequence, the start first
    std::vector<CellState> play(const Sequence& sequence) const;

    // A stimulus that stores value, then walks one pin at a time to target, clock pins last
    Sequence prepare(bool value, const Vector& target) const;

    // A stimulus that holds a clear or preset pin active at the target, so that the cell stores what it forces, and
    // then releases it
    Sequence prepare_by_reset(const std::string& pin, const Vector& target) const;

    // Every input edge that moves an output, from every side vector and stored value
    std::vector<Transition> transitions() const;

    // The Liberty when of a vector and the outputs it gives, such as "!CLK&D&RESET_B&!Q&Q_N"
    std::string when(const Vector& inputs, const Vector& outputs) const;

private:
    std::string name_;
    std::vector<std::string> inputs_;
    std::vector<std::string> outputs_;
    CellFunction function_;
    std::map<std::string, Function> output_functions_;
    Function next_state_;
    Function clocked_on_;
    Function data_in_;
    Function enable_;
    Function clear_;
    Function preset_;

    Vector with_storage(const CellState& state) const;
};

}
