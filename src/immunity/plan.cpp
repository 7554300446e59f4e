#include "immunity/plan.hpp"

#include <algorithm>
#include <sstream>
#include <stdexcept>

#include "spice/kit.hpp"

namespace aglitch::immunity {

namespace {

const std::vector<std::string> supplies = {"VDD", "VSS"};

std::string ps(double seconds)
{
    std::ostringstream text;
    text << seconds * 1e12;
    return text.str();
}

// Edges take edge seconds and are placed by their half-height crossing
class Source {
public:
    Source(Level level, double vdd, double edge) : vdd_(vdd), edge_(edge), level_(volts(level)) { points_.push_back({0, level_}); }

    void step(double at, Level level)
    {
        const double target = volts(level);
        add(at - edge_ / 2, level_);
        add(at + edge_ / 2, target);
        level_ = target;
    }

    // Width at half height, from start to the end of the trailing edge
    void glitch(double start, double width, double height)
    {
        const double peak = level_ + (level_ > vdd_ / 2 ? -height : height);
        add(start, level_);
        add(start + edge_, peak);
        add(start + width, peak);
        add(start + width + edge_, level_);
    }

    const Points& points() const { return points_; }

private:
    double volts(Level level) const { return level == Level::high ? vdd_ : 0.0; }

    void add(double time, double volts)
    {
        if (time < points_.back().first)
            throw std::logic_error("stimulus points go back in time at " + ps(time) + " ps");
        if (time == points_.back().first)
            points_.back().second = volts;
        else
            points_.push_back({time, volts});
    }

    double vdd_;
    double edge_;
    double level_;
    Points points_;
};

Level forced_by(const ImmunityCell& cell, const std::string& pin) { return pin == cell.clear ? Level::low : Level::high; }

std::string level_word(Level level) { return level == Level::low ? "low" : "high"; }

}

std::string name_of(RowKind kind)
{
    switch (kind) {
    case RowKind::data:
        return "data";
    case RowKind::clock:
        return "clock";
    case RowKind::clear_inactive:
        return "clear_inactive";
    case RowKind::clear_active:
        return "clear_active";
    }
    return "";
}

std::string Row::name() const { return pin + "_held_" + level_word(held); }

double glitch_end_s(const Config& config, double width_s)
{
    return config.immunity.glitch_start_ns * 1e-9 + config.immunity.edge_ps * 1e-12 / 2 + width_s;
}

// PLAN OF A CELL

CellPlan plan_cell(const Config& config, const std::string& cell, const std::string& subcircuit_text)
{
    const VictimState& state = config.victim_state(cell);
    const ImmunityCell& roles = config.immunity.cell(cell);
    CellPlan plan;
    plan.cell = cell;

    std::vector<std::string> outputs = {state.output};
    outputs.insert(outputs.end(), state.open.begin(), state.open.end());
    for (const std::string& port : spice::ports(subcircuit_text)) {
        if (std::find(supplies.begin(), supplies.end(), port) != supplies.end())
            continue;
        if (std::find(outputs.begin(), outputs.end(), port) != outputs.end())
            plan.outputs.push_back(port);
        else
            plan.inputs.push_back(port);
    }
    for (const std::string& output : outputs)
        if (std::find(plan.outputs.begin(), plan.outputs.end(), output) == plan.outputs.end())
            throw std::invalid_argument(cell + " has no port " + output);

    for (const std::string& pin : plan.inputs) {
        const bool role = pin == state.data || pin == state.clock || pin == roles.clear || pin == roles.preset;
        if (role)
            continue;
        auto reason = roles.no_curve.find(pin);
        if (reason == roles.no_curve.end())
            throw std::invalid_argument("the input " + pin + " of " + cell +
                                        " is no data, clock, clear or preset pin and has no reason in no_curve");
        if (!state.inputs.count(pin))
            throw std::invalid_argument("the input " + pin + " of " + cell + " has no level among the inputs of [victim_state." + cell + "]");
        plan.without_curve.push_back({pin, reason->second});
    }
    for (const std::string& pin : {state.data, state.clock, roles.clear, roles.preset})
        if (!pin.empty() && std::find(plan.inputs.begin(), plan.inputs.end(), pin) == plan.inputs.end())
            throw std::invalid_argument(cell + " has no input " + pin);

    // DATA
    for (Level held : {Level::low, Level::high}) {
        Row row{cell, state.data, held, RowKind::data, "", {}};
        row.described = state.data + " held " + level_word(held) + ", glitch ending before the capturing edge of " + state.clock;
        plan.rows.push_back(row);
    }

    // CLOCK OR GATE
    const Level idle = state.clock_idle;
    {
        Row row{cell, state.clock, idle, RowKind::clock, "", {}};
        row.described = roles.flop() ? state.clock + " held " + level_word(idle) + ", " + state.data + " opposite to Q"
                                     : state.clock + " at its closing level, " + state.data + " opposite to Q";
        for (Level stored : {Level::low, Level::high})
            row.states.push_back({"q_" + level_word(stored), "Q stored " + level_word(stored) + ", " + state.data + " " +
                                                                   level_word(other(stored)),
                                  stored, idle, 0});
        plan.rows.push_back(row);
    }
    if (roles.flop()) {
        Row row{cell, state.clock, other(idle), RowKind::clock, "", {}};
        row.described = state.clock + " held " + level_word(other(idle)) + ", " + state.data + " changed after the last edge";
        for (Level stored : {Level::low, Level::high})
            row.states.push_back({"q_" + level_word(stored), "Q stored " + level_word(stored) + ", " + state.data + " then " +
                                                                   level_word(other(stored)),
                                  stored, other(idle), 0});
        plan.rows.push_back(row);
    } else {
        plan.immune.push_back({state.clock, other(idle),
                               "immune by function: a latch held open follows " + state.data +
                                   ", and a short close keeps the value it already holds"});
    }

    // CLEAR AND PRESET
    for (const std::string& pin : {roles.clear, roles.preset}) {
        if (pin.empty())
            continue;
        const Level inactive = state.inputs.at(pin);
        const Level forced = forced_by(roles, pin);
        const std::string action = pin == roles.clear ? "clear" : "preset";
        Row row{cell, pin, inactive, RowKind::clear_inactive, "", {}};
        row.described = pin + " inactive, Q " + level_word(other(forced)) + ", " + state.clock + " at both levels";
        for (Level clock : {idle, other(idle)})
            row.states.push_back({"clock_" + level_word(clock), state.clock + " " + level_word(clock) + ", Q and " + state.data + " " +
                                                                     level_word(other(forced)),
                                  other(forced), clock, 0});
        plan.rows.push_back(row);

        if (roles.flop()) {
            plan.immune.push_back({pin, other(inactive),
                                   "immune by function: a flop's " + action +
                                       " held active holds Q, and a short release changes no state while the clock is still"});
        } else {
            Row active{cell, pin, other(inactive), RowKind::clear_active, "", {}};
            active.described = pin + " active with " + state.clock + " open and " + state.data + " " + level_word(other(forced)) +
                               ", Q held " + level_word(forced) + " by the " + action;
            active.states.push_back({"gate_open", state.clock + " open, " + state.data + " " + level_word(other(forced)), forced,
                                     other(idle), 0});
            plan.rows.push_back(active);
        }
    }
    return plan;
}

std::vector<State> data_states(const Config& config, const Row& row, double setup_window_s)
{
    const ImmunityCell& roles = config.immunity.cell(row.cell);
    const int count = config.immunity.alignments;
    std::vector<State> states;
    const std::vector<Level> stored = roles.flop() ? std::vector<Level>{Level::low, Level::high} : std::vector<Level>{row.held};
    for (Level value : stored) {
        for (int k = 0; k < count; ++k) {
            const double alignment = setup_window_s * k / (count - 1);
            const std::string name = "q_" + level_word(value) + "_end_" + std::to_string(k);
            states.push_back({name, "Q stored " + level_word(value) + ", glitch ending " + ps(alignment) + " ps before the capturing edge",
                              value, config.victim_state(row.cell).clock_idle, alignment});
        }
    }
    return states;
}

std::vector<State> setup_states(const Config& config, const Row& row, double alignment_s)
{
    const ImmunityCell& roles = config.immunity.cell(row.cell);
    const std::vector<Level> stored = roles.flop() ? std::vector<Level>{Level::low, Level::high} : std::vector<Level>{row.held};
    std::vector<State> states;
    for (Level value : stored)
        states.push_back({"q_" + level_word(value), "Q stored " + level_word(value) + ", glitch ending " + ps(alignment_s) +
                                                        " ps before the capturing edge",
                          value, config.victim_state(row.cell).clock_idle, alignment_s});
    return states;
}

// STIMULUS

Stimulus stimulus(const Config& config, const CellPlan& plan, const Row& row, const State& state, double width_s, double height_v)
{
    const ImmunitySettings& settings = config.immunity;
    const VictimState& roles = config.victim_state(plan.cell);
    const ImmunityCell& cell = settings.cell(plan.cell);
    const double vdd = config.kit.vdd;
    const double edge = settings.edge_ps * 1e-12;
    const double state_start = settings.state_start_ns * 1e-9;
    const double state_stop = state_start + settings.state_pulse_ns * 1e-9;
    const double data_change = settings.data_change_ns * 1e-9;
    const double glitch_start = settings.glitch_start_ns * 1e-9;
    const double settle = settings.settle_ns * 1e-9;
    const Level idle = roles.clock_idle;
    if (width_s < edge)
        throw std::invalid_argument("a glitch of " + ps(width_s) + " ps is narrower than its edges of " + ps(edge) + " ps");

    std::map<std::string, Source> sources;
    for (const std::string& pin : plan.inputs) {
        auto level = roles.inputs.find(pin);
        sources.emplace(pin, Source(level != roles.inputs.end() ? level->second : Level::low, vdd, edge));
    }
    auto source = [&](const std::string& pin, Level start) -> Source& {
        auto found = sources.find(pin);
        if (found == sources.end())
            throw std::invalid_argument(plan.cell + " has no input " + pin);
        found->second = Source(start, vdd, edge);
        return found->second;
    };

    Stimulus result;
    double last = glitch_start + width_s + edge;
    switch (row.kind) {
    case RowKind::clock: {
        Source& data = source(roles.data, state.stored);
        data.step(data_change, other(state.stored));
        Source& clock = source(roles.clock, idle);
        clock.step(state_start, other(idle));
        if (row.held == idle)
            clock.step(state_stop, idle);
        clock.glitch(glitch_start, width_s, height_v);
        result.rail = result.expected = state.stored;
        break;
    }
    case RowKind::clear_inactive: {
        source(roles.data, state.stored);
        Source& clock = source(roles.clock, idle);
        clock.step(state_start, other(idle));
        if (state.clock == idle)
            clock.step(state_stop, idle);
        source(row.pin, row.held).glitch(glitch_start, width_s, height_v);
        result.rail = result.expected = state.stored;
        break;
    }
    case RowKind::clear_active: {
        source(roles.data, other(state.stored));
        source(roles.clock, idle).step(state_start, other(idle));
        source(row.pin, row.held).glitch(glitch_start, width_s, height_v);
        result.rail = result.expected = state.stored;
        break;
    }
    case RowKind::data: {
        const double capture = glitch_end_s(config, width_s) + state.alignment_s;
        Source& clock = source(roles.clock, idle);
        if (cell.flop()) {
            Source& data = source(roles.data, state.stored);
            if (state.stored != row.held)
                data.step(data_change, row.held);
            data.glitch(glitch_start, width_s, height_v);
            clock.step(state_start, other(idle));
            clock.step(state_stop, idle);
            clock.step(capture, other(idle));
            result.rail = state.stored;
            result.excursion_to_s = state.stored == row.held ? 0 : capture;
        } else {
            source(roles.data, row.held).glitch(glitch_start, width_s, height_v);
            clock.step(state_start, other(idle));
            clock.step(capture, idle);
            result.rail = row.held;
            result.excursion = false;
        }
        result.expected = row.held;
        last = std::max(last, capture + edge / 2);
        break;
    }
    }

    result.judged_s = last + settle;
    result.glitch_start_s = glitch_start;
    result.excursion_from_s = glitch_start;
    if (result.excursion_to_s == 0)
        result.excursion_to_s = result.judged_s;
    for (const auto& [pin, pin_source] : sources)
        result.sources[pin] = pin_source.points();
    return result;
}

}
