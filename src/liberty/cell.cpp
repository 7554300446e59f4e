#include "liberty/cell.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>

namespace aglitch::liberty {

namespace {

bool is_supply(const std::string& port) { return port == "VDD" || port == "VSS"; }

// The single pin of a function such as "CLK" or "!GATE_N"
std::string only_variable(const Function& function, const std::string& what, const std::string& cell)
{
    const std::set<std::string> names = function.variables();
    if (names.size() != 1)
        throw std::invalid_argument(cell + ": " + what + " \"" + function.text() + "\" must name one pin");
    return *names.begin();
}

std::vector<Vector> every_vector(const std::vector<std::string>& pins)
{
    std::vector<Vector> vectors;
    const std::size_t count = std::size_t{1} << pins.size();
    for (std::size_t code = 0; code < count; ++code) {
        Vector vector;
        for (std::size_t k = 0; k < pins.size(); ++k)
            vector[pins[k]] = (code >> k) & 1U;
        vectors.push_back(vector);
    }
    return vectors;
}

bool level_of(const std::string& var, const std::string& cell)
{
    if (var == "H")
        return true;
    if (var == "L")
        return false;
    throw std::invalid_argument(cell + ": clear_preset_var \"" + var + "\" must be H or L");
}

}

CellModel::CellModel(const std::string& name, const std::vector<std::string>& ports, const CellFunction& function)
    : name_(name), function_(function)
{
    for (const std::string& port : ports) {
        if (is_supply(port))
            continue;
        if (function.outputs.count(port))
            outputs_.push_back(port);
        else
            inputs_.push_back(port);
    }
    if (outputs_.size() != function.outputs.size())
        throw std::invalid_argument(name + ": the configured outputs are not all ports of the netlist");
    if (outputs_.empty() || inputs_.empty())
        throw std::invalid_argument(name + " needs an input and an output");
    for (const auto& [pin, text] : function.outputs)
        output_functions_[pin] = Function(text);

    const bool ff = function.storage == "ff";
    const bool latch = function.storage == "latch";
    if (!ff && !latch && !function.storage.empty())
        throw std::invalid_argument(name + ": storage \"" + function.storage + "\" is neither ff nor latch");
    if (ff) {
        next_state_ = Function(function.next_state);
        clocked_on_ = Function(function.clocked_on);
        only_variable(clocked_on_, "clocked_on", name);
    }
    if (latch) {
        data_in_ = Function(function.data_in);
        enable_ = Function(function.enable);
        only_variable(enable_, "enable", name);
    }
    if (!function.clear.empty())
        clear_ = Function(function.clear);
    if (!function.preset.empty())
        preset_ = Function(function.preset);
    if (!clear_.empty() && !preset_.empty()) {
        level_of(function.clear_preset_var1, name);
        level_of(function.clear_preset_var2, name);
    }

    // Every pin that a function names must be an input, or IQ and IQN
    std::set<std::string> known(inputs_.begin(), inputs_.end());
    known.insert("IQ");
    known.insert("IQN");
    for (const Function* each : {&next_state_, &clocked_on_, &data_in_, &enable_, &clear_, &preset_})
        for (const std::string& variable : each->variables())
            if (!known.count(variable) || variable == "IQ" || variable == "IQN")
                throw std::invalid_argument(name + ": \"" + each->text() + "\" names " + variable + ", which is not an input");
    for (const auto& [pin, output] : output_functions_)
        for (const std::string& variable : output.variables())
            if (!known.count(variable))
                throw std::invalid_argument(name + ": the function of " + pin + " names " + variable + ", which is not an input");
}

std::string CellModel::clock_pin() const
{
    if (flop())
        return only_variable(clocked_on_, "clocked_on", name_);
    if (latch())
        return only_variable(enable_, "enable", name_);
    return "";
}

bool CellModel::clock_active_high() const
{
    const std::string pin = clock_pin();
    const Function& function = flop() ? clocked_on_ : enable_;
    Vector values;
    for (const std::string& input : inputs_)
        values[input] = false;
    values[pin] = true;
    return function(values);
}

std::vector<std::string> CellModel::clear_pins() const
{
    const std::set<std::string> names = clear_.variables();
    return {names.begin(), names.end()};
}

std::vector<std::string> CellModel::preset_pins() const
{
    const std::set<std::string> names = preset_.variables();
    return {names.begin(), names.end()};
}

bool CellModel::clear_active(const Vector& inputs) const { return !clear_.empty() && clear_(inputs); }
bool CellModel::preset_active(const Vector& inputs) const { return !preset_.empty() && preset_(inputs); }
bool CellModel::next_state(const Vector& inputs) const { return next_state_(inputs); }
bool CellModel::enabled(const Vector& inputs) const { return enable_(inputs); }

CellState CellModel::start(const Vector& inputs) const
{
    CellState state;
    state.inputs = inputs;
    if (latch() && enabled(inputs)) {
        state.iq = data_in_(inputs);
        state.iqn = !state.iq;
    }
    const bool clear = clear_active(inputs);
    const bool preset = preset_active(inputs);
    if (clear && preset) {
        state.iq = level_of(function_.clear_preset_var1, name_);
        state.iqn = level_of(function_.clear_preset_var2, name_);
    } else if (clear || preset) {
        state.iq = preset;
        state.iqn = !preset;
    }
    return state;
}

CellState CellModel::apply(const CellState& state, const std::string& pin, bool level, Cause* cause) const
{
    CellState next = state;
    next.inputs[pin] = level;
    Cause why = Cause::none;

    // Storage
    if (flop() && !clocked_on_(state.inputs) && clocked_on_(next.inputs)) {
        next.iq = next_state_(state.inputs);
        next.iqn = !next.iq;
        why = Cause::edge;
    }
    if (latch() && enabled(next.inputs)) {
        next.iq = data_in_(next.inputs);
        next.iqn = !next.iq;
        why = enabled(state.inputs) ? Cause::data : Cause::enable;
    }

    // Clear and preset
    const bool clear = clear_active(next.inputs);
    const bool preset = preset_active(next.inputs);
    if (clear && preset) {
        next.iq = level_of(function_.clear_preset_var1, name_);
        next.iqn = level_of(function_.clear_preset_var2, name_);
    } else if (clear || preset) {
        next.iq = preset;
        next.iqn = !preset;
    }
    if (clear && !clear_active(state.inputs))
        why = Cause::clear;
    else if (preset && !preset_active(state.inputs))
        why = Cause::preset;
    else if ((clear_active(state.inputs) && !clear) || (preset_active(state.inputs) && !preset))
        why = latch() && enabled(next.inputs) ? Cause::data : Cause::none;
    if (!sequential())
        why = Cause::logic;
    if (cause)
        *cause = why;
    return next;
}

Vector CellModel::with_storage(const CellState& state) const
{
    Vector values = state.inputs;
    values["IQ"] = state.iq;
    values["IQN"] = state.iqn;
    return values;
}

Vector CellModel::outputs_of(const CellState& state) const
{
    const Vector values = with_storage(state);
    Vector outputs;
    for (const std::string& pin : outputs_)
        outputs[pin] = output_functions_.at(pin)(values);
    return outputs;
}

std::vector<CellState> CellModel::play(const Sequence& sequence) const
{
    std::vector<CellState> states = {start(sequence.start)};
    for (const Step& step : sequence.steps)
        states.push_back(apply(states.back(), step.pin, step.level));
    return states;
}

Sequence CellModel::prepare(bool value, const Vector& target) const
{
    Sequence sequence;
    if (!sequential()) {
        sequence.start = target;
        return sequence;
    }

    // A vector that stores value on the clock's edge or while the latch is open, as near the target as may be
    const std::string clock = clock_pin();
    const bool active = clock_active_high();
    const Vector* best = nullptr;
    std::size_t best_distance = inputs_.size() + 1;
    const std::vector<Vector> vectors = every_vector(inputs_);
    for (const Vector& vector : vectors) {
        if (clear_active(vector) || preset_active(vector))
            continue;
        const bool clock_at_rest = vector.at(clock) != active;
        if (flop() && (!clock_at_rest || next_state_(vector) != value))
            continue;
        if (latch() && (clock_at_rest || data_in_(vector) != value))
            continue;
        std::size_t distance = 0;
        for (const auto& [pin, level] : vector)
            distance += pin != clock && target.at(pin) != level;
        if (distance < best_distance) {
            best = &vector;
            best_distance = distance;
        }
    }
    if (!best)
        throw std::invalid_argument(name_ + " has no input vector that stores " + std::to_string(value));
    sequence.start = *best;

    // Store, then walk to the target
    Vector now = *best;
    auto move = [&](const std::string& pin, bool level) {
        if (now.at(pin) != level) {
            sequence.steps.push_back({pin, level});
            now[pin] = level;
        }
    };
    if (flop()) {
        move(clock, active);
        move(clock, target.at(clock));
    } else {
        move(clock, !active);
    }
    for (const std::string& pin : inputs_)
        if (pin != clock)
            move(pin, target.at(pin));
    move(clock, target.at(clock));
    return sequence;
}

Sequence CellModel::prepare_by_reset(const std::string& pin, const Vector& target) const
{
    const std::vector<std::string> clears = clear_pins();
    const std::vector<std::string> presets = preset_pins();
    const bool is_clear = std::find(clears.begin(), clears.end(), pin) != clears.end();
    const bool is_preset = std::find(presets.begin(), presets.end(), pin) != presets.end();
    if (!is_clear && !is_preset)
        throw std::invalid_argument(name_ + ": " + pin + " is neither a clear nor a preset pin");
    if (clear_active(target) || preset_active(target))
        throw std::invalid_argument(name_ + ": the target of a release of " + pin + " holds a clear or preset active");

    Sequence sequence;
    sequence.start = target;
    sequence.start[pin] = !target.at(pin);
    const bool forced = is_preset;
    if (!(is_clear ? clear_active(sequence.start) : preset_active(sequence.start)) || (is_clear && preset_active(sequence.start)) ||
        (is_preset && clear_active(sequence.start)))
        throw std::invalid_argument(name_ + ": " + pin + " at the other level of the target does not force " + std::to_string(forced) +
                                    " alone");
    sequence.steps.push_back({pin, target.at(pin)});
    return sequence;
}

std::vector<Transition> CellModel::transitions() const
{
    std::vector<Transition> found;
    std::set<std::string> seen;
    for (const std::string& pin : inputs_) {
        std::vector<std::string> others;
        for (const std::string& input : inputs_)
            if (input != pin)
                others.push_back(input);
        for (bool rises : {true, false}) {
            for (Vector side : every_vector(others)) {
                side[pin] = !rises;
                for (bool stored : sequential() ? std::vector<bool>{false, true} : std::vector<bool>{false}) {
                    Sequence sequence = prepare(stored, side);
                    sequence.steps.push_back({pin, rises});
                    sequence.launch = sequence.steps.size() - 1;
                    const std::vector<CellState> states = play(sequence);
                    const CellState& before = states[sequence.launch];
                    Cause cause = Cause::none;
                    const CellState after = apply(before, pin, rises, &cause);
                    const Vector outputs_before = outputs_of(before);
                    const Vector outputs_after = outputs_of(after);
                    for (const std::string& output : outputs_) {
                        if (outputs_before.at(output) == outputs_after.at(output) || cause == Cause::none)
                            continue;
                        Transition transition{pin, rises, output, outputs_after.at(output), cause, sequence,
                                              when(before.inputs, outputs_before)};
                        const std::string key = pin + (rises ? "+" : "-") + output + transition.side;
                        if (seen.insert(key).second)
                            found.push_back(transition);
                    }
                }
            }
        }
    }
    return found;
}

std::string CellModel::when(const Vector& inputs, const Vector& outputs) const
{
    std::string text;
    auto add = [&](const std::string& pin, bool level) {
        text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    };
    for (const std::string& pin : inputs_)
        if (inputs.count(pin))
            add(pin, inputs.at(pin));
    for (const std::string& pin : outputs_)
        if (outputs.count(pin))
            add(pin, outputs.at(pin));
    return text;
}

}
