#include "liberty/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include "liberty/cell.hpp"
#include "liberty/probe.hpp"
#include "liberty/writer.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::liberty {

namespace fs = std::filesystem;

// COMMON

double lef_area_um2(const std::string& lef, const std::string& cell)
{
    std::istringstream lines(lef);
    std::string line;
    bool inside = false;
    while (std::getline(lines, line)) {
        const std::vector<std::string> words = spice::words(line);
        if (words.size() >= 2 && words[0] == "MACRO")
            inside = words[1] == cell;
        if (inside && words.size() >= 4 && words[0] == "SIZE" && words[2] == "BY")
            return std::stod(words[1]) * std::stod(words[3]);
        if (inside && words.size() >= 2 && words[0] == "END" && words[1] == cell)
            break;
    }
    throw std::runtime_error("the kit's LEF gives no SIZE for " + cell);
}

double bilinear(const std::vector<double>& xs, const std::vector<double>& ys, const std::vector<std::vector<double>>& values, double x,
                double y)
{
    auto interval = [](const std::vector<double>& axis, double value) {
        if (axis.size() < 2 || value < axis.front() || value > axis.back())
            throw std::out_of_range("a point lies outside the table");
        std::size_t k = std::upper_bound(axis.begin(), axis.end(), value) - axis.begin();
        k = std::min(std::max<std::size_t>(k, 1), axis.size() - 1);
        return k - 1;
    };
    const std::size_t i = interval(xs, x);
    const std::size_t j = interval(ys, y);
    const double u = (x - xs[i]) / (xs[i + 1] - xs[i]);
    const double v = (y - ys[j]) / (ys[j + 1] - ys[j]);
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
           u * v * values[i + 1][j + 1];
}

double refining_bound(double ngspice_value_s, double share, double floor_s)
{
    return std::max(share * std::abs(ngspice_value_s), floor_s);
}

bool misses_bound(double table_value_s, double ngspice_value_s, double share, double floor_s)
{
    return std::abs(table_value_s - ngspice_value_s) > refining_bound(ngspice_value_s, share, floor_s);
}

std::string point_name(const std::string& cell, const ArcPoint& point)
{
    return cell + " " + point.related_pin + " to " + point.pin + (point.rises ? " rising" : " falling") +
           (point.when.empty() ? "" : " when " + point.when);
}

// Points between grid points where a table is checked against ngspice: the middle of every slew interval on the
// first, middle and last load, the middle of every load interval on the first, middle and last slew, the middle of
// the first load interval on every slew, and the middle of the last cell of the table. The first load interval
// bends most, since at light loads the cell's own output edge sets the slew.
std::set<std::pair<double, double>> check_points(const std::vector<double>& slews, const std::vector<double>& loads)
{
    std::set<std::pair<double, double>> points;
    auto middle = [](const std::vector<double>& axis, std::size_t k) { return (axis[k - 1] + axis[k]) / 2; };
    for (std::size_t i = 1; i < slews.size(); ++i)
        for (std::size_t j : {std::size_t{0}, loads.size() / 2, loads.size() - 1})
            points.insert({middle(slews, i), loads[j]});
    for (std::size_t j = 1; j < loads.size(); ++j)
        for (std::size_t i : {std::size_t{0}, slews.size() / 2, slews.size() - 1})
            points.insert({slews[i], middle(loads, j)});
    for (double slew : slews)
        points.insert({slew, middle(loads, 1)});
    points.insert({middle(slews, slews.size() - 1), middle(loads, loads.size() - 1)});
    return points;
}

Refinement refinement(const std::vector<double>& slews, const std::vector<double>& loads,
                      const std::map<std::pair<double, double>, double>& samples, double share, double floor_s, const std::string& cell,
                      const std::string& what)
{
    std::vector<std::vector<double>> values(slews.size(), std::vector<double>(loads.size()));
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j) {
            const auto found = samples.find({slews[i], loads[j]});
            if (found == samples.end())
                throw std::invalid_argument(cell + " " + what + " has no sample at a grid point");
            values[i][j] = found->second;
        }
    Refinement result;
    std::set<double> new_slews;
    std::set<double> new_loads;
    for (const auto& [slew, load] : check_points(slews, loads)) {
        const auto found = samples.find({slew, load});
        if (found == samples.end())
            throw std::invalid_argument(cell + " " + what + " has no sample between grid points");
        const double table = bilinear(slews, loads, values, slew, load);
        if (!misses_bound(table, found->second, share, floor_s))
            continue;
        if (!std::binary_search(slews.begin(), slews.end(), slew))
            new_slews.insert(slew);
        if (!std::binary_search(loads.begin(), loads.end(), load))
            new_loads.insert(load);
        result.misses.push_back({cell, what, std::abs(table - found->second) * 1e12, std::abs(table - found->second) / std::abs(found->second),
                                 "slew " + spice::number(slew * 1e12) + " ps, load " + spice::number(load * 1e15) + " fF"});
    }
    result.slews.assign(new_slews.begin(), new_slews.end());
    result.loads.assign(new_loads.begin(), new_loads.end());
    return result;
}

std::string side_when(const CellModel& model, const Transition& transition, bool with_outputs)
{
    const std::vector<CellState> states = model.play(transition.sequence);
    const CellState& before = states.at(transition.sequence.launch);
    Vector inputs = before.inputs;
    inputs.erase(transition.related_pin);
    return model.when(inputs, with_outputs ? model.outputs_of(before) : Vector{});
}

std::vector<std::size_t> slowest_states(const std::vector<std::vector<double>>& delays)
{
    if (delays.empty())
        throw std::invalid_argument("no side state to choose from");
    std::set<std::size_t> kept;
    for (std::size_t k = 0; k < delays.front().size(); ++k) {
        std::size_t slowest = 0;
        for (std::size_t c = 0; c < delays.size(); ++c) {
            if (delays[c].size() != delays.front().size() || !std::isfinite(delays[c][k]))
                throw std::invalid_argument("a side state has no delay at a choice point");
            if (delays[c][k] > delays[slowest][k])
                slowest = c;
        }
        kept.insert(slowest);
    }
    return {kept.begin(), kept.end()};
}

std::vector<std::string> leave_out(Library& library, const std::map<std::string, std::string>& left_out, bool already_written)
{
    std::vector<std::string> applied;
    for (const auto& [key, reason] : left_out) {
        std::vector<std::string> parts;
        std::size_t start = 0;
        for (std::size_t slash = key.find('/'); ; slash = key.find('/', start)) {
            parts.push_back(key.substr(start, slash == std::string::npos ? std::string::npos : slash - start));
            if (slash == std::string::npos)
                break;
            start = slash + 1;
        }
        const bool power = parts.size() == 3 && parts[2] == "internal_power";
        if (!power && !(parts.size() == 4 && (parts[3] == "rise" || parts[3] == "fall")))
            throw std::invalid_argument("[liberty.left_out] key " + key + " is neither CELL/PIN/TIMING_TYPE/rise or fall nor CELL/PIN/internal_power");
        auto cell = std::find_if(library.cells.begin(), library.cells.end(), [&](const Cell& each) { return each.name == parts[0]; });
        if (cell == library.cells.end())
            continue;
        bool found = false;
        if (power) {
            const auto before = cell->power.size();
            cell->power.erase(std::remove_if(cell->power.begin(), cell->power.end(),
                                             [&](const PowerArc& arc) { return arc.pin == parts[1] && arc.related_pin.empty(); }),
                              cell->power.end());
            found = cell->power.size() != before;
        } else {
            for (auto arc = cell->timing.begin(); arc != cell->timing.end(); ++arc) {
                if (arc->pin != parts[1] || arc->timing_type != parts[2])
                    continue;
                std::optional<Table>& table = parts[3] == "rise" ? arc->rise_constraint : arc->fall_constraint;
                found = found || table.has_value();
                table.reset();
                if (!arc->rise_constraint && !arc->fall_constraint && !arc->cell_rise && !arc->cell_fall) {
                    cell->timing.erase(arc);
                    break;
                }
            }
        }
        if (!found && already_written)
            continue;
        if (!found)
            throw std::invalid_argument("[liberty.left_out] key " + key + " names no table of the slice");
        applied.push_back(key);
    }
    return applied;
}

namespace {

struct Context {
    const SliceRequest& request;
    const LibertySettings& settings;
    const Header& header;
    CellModel model;
    DeckContext deck;
    spice::Kit kit;
    int runs = 0;
    int probes = 0;

    double vdd() const { return settings.vdd; }

    double ramp(double slew_s, bool rises) const
    {
        return rises ? ramp_of(slew_s, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise,
                               header.slew_derate_from_library)
                     : ramp_of(slew_s, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall,
                               header.slew_derate_from_library);
    }

    double input_threshold(bool rises) const
    {
        return vdd() * (rises ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100;
    }

    double output_threshold(bool rises) const
    {
        return vdd() * (rises ? header.output_threshold_pct_rise : header.output_threshold_pct_fall) / 100;
    }

    // A step waits for the loaded outputs only when it moves them, or when it first stores a value the start left open
    std::vector<double> spacings(const Sequence& sequence, double load_f) const
    {
        std::vector<double> result = {spacing()};
        CellState state = model.start(sequence.start);
        bool known = !model.sequential() || (model.latch() && model.enabled(sequence.start)) || model.clear_active(sequence.start) ||
                     model.preset_active(sequence.start);
        for (const Step& step : sequence.steps) {
            Cause cause = Cause::none;
            const CellState next = model.apply(state, step.pin, step.level, &cause);
            const bool stores = cause == Cause::edge || cause == Cause::enable || cause == Cause::clear || cause == Cause::preset;
            const bool moves = model.outputs_of(state) != model.outputs_of(next);
            result.push_back(moves || (!known && stores) ? spacing(load_f) : spacing());
            known = known || stores;
            state = next;
        }
        return result;
    }

    // A constraint probe is judged this long after its last edge, since a cell near its limit can hold a wrong value
    // for a nanosecond or more before it settles
    double judge() const { return settings.judge_ns * 1e-9; }

    double preparation_ramp() const { return ramp(settings.preparation_slew_ns * 1e-9, true); }
    // Time for the outputs to settle after an edge, longer with the load
    double spacing(double load_f = 0) const
    {
        const double largest = settings.cell_settings.at(model.name()).largest_load_pf * 1e-12;
        return (settings.settle_ns + settings.settle_at_largest_load_ns * load_f / largest) * 1e-9;
    }

    // The probes of a batch in decks of at most probes_per_deck, run in the worker pool. Each probe's outcome is
    // the one of its deck.
    std::vector<spice::Outcome> outcomes;
    std::vector<std::size_t> deck_of;

    void run_probes(const fs::path& step, const std::string& title, const std::vector<Probe>& batch, double max_step_s)
    {
        // Probes of one group share their edge times, and every edge of a deck shortens the steps of all its probes
        std::vector<std::size_t> order(batch.size());
        for (std::size_t k = 0; k < order.size(); ++k)
            order[k] = k;
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return batch[a].group < batch[b].group; });

        std::vector<spice::Run> decks;
        deck_of.assign(batch.size(), 0);
        const std::size_t size = static_cast<std::size_t>(settings.probes_per_deck);
        for (std::size_t first = 0; first < order.size(); first += size) {
            std::vector<Probe> part;
            for (std::size_t k = first; k < std::min(order.size(), first + size); ++k) {
                part.push_back(batch[order[k]]);
                deck_of[order[k]] = decks.size();
            }
            decks.push_back(liberty::deck(this->deck, title, part, max_step_s, step / ("deck_" + std::to_string(decks.size()))));
        }
        runs += static_cast<int>(decks.size());
        probes += static_cast<int>(batch.size());
        outcomes = spice::execute(kit, step, decks, request.jobs);
    }

    const spice::Outcome& outcome_of(std::size_t probe) const { return outcomes.at(deck_of.at(probe)); }
};

std::string edge_word(bool rises) { return rises ? "RISE" : "FALL"; }

// ngspice finds a crossing after TD only when a time point lies between TD and the crossing, so measures start a
// quarter of the shortest settling time before the launch, well over one time step
constexpr double measure_lead_share = 0.25;

std::string probe_name(const std::string& prefix, std::size_t index) { return prefix + std::to_string(index); }

// The output that holds IQ, else the first
std::string stored_output(const CellModel& model)
{
    for (const std::string& output : model.outputs())
        if (model.function().outputs.at(output) == "IQ")
            return output;
    return model.outputs().front();
}

// ARCS

// energy_j is the supply's energy over window_s less the load's charge, with the state's leakage still in it
struct Sample {
    double delay_s = 0;
    double slew_s = 0;
    double energy_j = 0;
    double window_s = 0;
    std::string side;
};

struct ArcRow {
    std::string output;
    std::string related;
    std::string timing_type;
    bool output_rises = false;
    std::vector<Transition> candidates;
    std::vector<Transition> chosen;
    std::map<std::pair<double, double>, Sample> samples;
    std::string when;

    // The grid file keeps the side states of a row by this key
    std::string key() const { return output + "/" + related + "/" + timing_type + "/" + (output_rises ? "rise" : "fall"); }

    std::string name(const char* what) const
    {
        return std::string(what) + " of " + related + " to " + output + (output_rises ? " rising" : " falling") +
               (when.empty() ? "" : " when " + when);
    }
};

// A row whose slowest side state changes across the grid becomes one row for each kept state, each with its when,
// so that each table follows one state and stays smooth
std::vector<ArcRow> split_by_side(const CellModel& model, const std::vector<ArcRow>& rows)
{
    std::vector<ArcRow> split;
    for (const ArcRow& row : rows) {
        if (row.chosen.size() < 2) {
            split.push_back(row);
            continue;
        }
        std::set<std::string> plain;
        for (const Transition& transition : row.chosen)
            plain.insert(side_when(model, transition, false));
        const bool with_outputs = plain.size() != row.chosen.size();
        for (const Transition& transition : row.chosen) {
            ArcRow part = row;
            part.chosen = {transition};
            part.when = side_when(model, transition, with_outputs);
            split.push_back(part);
        }
    }
    return split;
}

std::string timing_type_of(const CellModel& model, const Transition& transition)
{
    const std::vector<std::string> clears = model.clear_pins();
    const std::vector<std::string> presets = model.preset_pins();
    const bool reset_pin = std::find(clears.begin(), clears.end(), transition.related_pin) != clears.end() ||
                           std::find(presets.begin(), presets.end(), transition.related_pin) != presets.end();
    if (reset_pin)
        return transition.output_rises ? "preset" : "clear";
    switch (transition.cause) {
    case Cause::edge:
    case Cause::enable:
        return transition.related_rises ? "rising_edge" : "falling_edge";
    default:
        return "combinational";
    }
}

Probe arc_probe(const Context& context, const ArcRow& row, const Transition& transition, double slew_s, double load_f,
                const std::string& name)
{
    Probe probe;
    probe.name = name;
    probe.block = "liberty_arc.sp";
    double launch = 0;
    const double launch_ramp = context.ramp(slew_s, transition.related_rises);
    probe.stimulus = timed(transition.sequence, context.preparation_ramp(), context.spacings(transition.sequence, load_f), launch_ramp,
                           &launch);
    probe.loads_f[row.output] = load_f;
    probe.described = row.related + (transition.related_rises ? " rising" : " falling") + " to " + row.output +
                      (row.output_rises ? " rising" : " falling") + " from " + transition.side + ", slew " +
                      spice::number(slew_s * 1e12) + " ps, load " + spice::number(load_f * 1e15) + " fF";
    const bool rises = row.output_rises;
    const double lower = context.vdd() * (rises ? context.header.slew_lower_threshold_pct_rise
                                                : context.header.slew_lower_threshold_pct_fall) / 100;
    const double upper = context.vdd() * (rises ? context.header.slew_upper_threshold_pct_rise
                                                : context.header.slew_upper_threshold_pct_fall) / 100;
    probe.fields = {{"input", net(row.related, name)},
                    {"input_threshold", spice::number(context.input_threshold(transition.related_rises))},
                    {"input_edge", edge_word(transition.related_rises)},
                    {"output", net(row.output, name)},
                    {"output_threshold", spice::number(context.output_threshold(rises))},
                    {"output_edge", edge_word(rises)},
                    {"slew_start", spice::number(rises ? lower : upper)},
                    {"slew_end", spice::number(rises ? upper : lower)},
                    {"from", spice::number(launch - measure_lead_share * context.spacing())},
                    {"to", spice::number(probe.stimulus.end_s)}};
    probe.measures = {"delay", "slew", "charge"};
    const double share = load_f / (context.settings.cell_settings.at(context.model.name()).largest_load_pf * 1e-12);
    probe.max_step_s = (context.settings.arc_step_ps + (context.settings.arc_step_at_largest_load_ps - context.settings.arc_step_ps) * share) * 1e-12;
    return probe;
}

Sample arc_sample(const Context& context, const Probe& probe, const spice::Outcome& outcome, bool output_rises, double load_f)
{
    Sample sample;
    sample.delay_s = measured(outcome, "delay", probe.name);
    sample.slew_s = measured(outcome, "slew", probe.name) * context.header.slew_derate_from_library;
    const double from = std::stod(probe.fields.at("from"));
    const double window = probe.stimulus.end_s - from;
    const double drawn = -measured(outcome, "charge", probe.name) * context.vdd();
    sample.window_s = window;
    sample.energy_j = drawn - (output_rises ? load_f * context.vdd() * context.vdd() : 0.0);
    if (!(sample.delay_s > 0) || !(sample.slew_s > 0))
        throw spice::SpiceError("the run " + outcome.folder.string() + " gives a delay or slew of " + probe.name +
                                " that is not above 0");
    return sample;
}

// Runs every row at the given points
void simulate_rows(Context& context, std::vector<ArcRow>& rows, const std::set<std::pair<double, double>>& points,
                   const fs::path& step)
{
    // Decks by load, so that probes of one deck settle alike
    std::vector<std::pair<double, double>> by_load(points.begin(), points.end());
    std::stable_sort(by_load.begin(), by_load.end(), [](const auto& a, const auto& b) { return a.second < b.second; });
    std::vector<Probe> probes;
    std::vector<std::tuple<std::size_t, const Transition*, double, double>> keys;
    for (const auto& [slew, load] : by_load)
        for (std::size_t r = 0; r < rows.size(); ++r)
            for (const Transition& transition : rows[r].chosen) {
                probes.push_back(arc_probe(context, rows[r], transition, slew, load, probe_name("a", probes.size())));
                char key[64];
                std::snprintf(key, sizeof key, "%012lld/%04zu", static_cast<long long>(std::llround(load * 1e18)), r);
                probes.back().group = key;
                keys.emplace_back(r, &transition, slew, load);
            }
    context.run_probes(step, context.model.name() + " arcs", probes, context.settings.arc_step_ps * 1e-12);

    // Each point keeps the slowest of the row's side states
    for (std::size_t p = 0; p < probes.size(); ++p) {
        const auto& [r, transition, slew, load] = keys[p];
        Sample sample = arc_sample(context, probes[p], context.outcome_of(p), rows[r].output_rises, load);
        sample.side = transition->side;
        const auto found = rows[r].samples.find({slew, load});
        const bool fresh = std::find_if(keys.begin(), keys.begin() + static_cast<long>(p), [&](const auto& key) {
                               return std::get<0>(key) == r && std::get<2>(key) == slew && std::get<3>(key) == load;
                           }) == keys.begin() + static_cast<long>(p);
        if (fresh || found == rows[r].samples.end() || sample.delay_s > found->second.delay_s)
            rows[r].samples[{slew, load}] = sample;
    }
}

// The side states that the grid file keeps for each row of several candidates
void side_states_of_grid(std::vector<ArcRow>& rows, const CellGrid& grid, const std::string& cell)
{
    for (ArcRow& row : rows) {
        if (row.candidates.size() == 1) {
            row.chosen = row.candidates;
            continue;
        }
        const auto kept = grid.side_states.find(row.key());
        if (kept == grid.side_states.end())
            throw std::runtime_error("the grid file keeps no side state of " + cell + " " + row.key());
        for (const std::string& side : kept->second) {
            const auto found = std::find_if(row.candidates.begin(), row.candidates.end(),
                                            [&](const Transition& transition) { return transition.side == side; });
            if (found == row.candidates.end())
                throw std::runtime_error("the grid file keeps the side state " + side + " of " + cell + " " + row.key() +
                                         ", which the cell's function does not give");
            row.chosen.push_back(*found);
        }
        if (row.chosen.empty())
            throw std::runtime_error("the grid file keeps no side state of " + cell + " " + row.key());
    }
}

// The side states of each row that are the slowest at a corner of the grid or at its middle. Where one state is the
// slowest at all five, the row keeps it alone, and otherwise the row is split by side state.
void choose_side_states(Context& context, std::vector<ArcRow>& rows, const std::vector<double>& slews, const std::vector<double>& loads,
                        const fs::path& step)
{
    const std::vector<std::pair<double, double>> points = {{slews.front(), loads.front()},
                                                           {slews.front(), loads.back()},
                                                           {slews.back(), loads.front()},
                                                           {slews.back(), loads.back()},
                                                           {slews[slews.size() / 2], loads[loads.size() / 2]}};
    std::vector<Probe> probes;
    std::vector<std::tuple<std::size_t, std::size_t, std::size_t>> keys;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        if (rows[r].candidates.size() == 1) {
            rows[r].chosen = rows[r].candidates;
            continue;
        }
        for (std::size_t c = 0; c < rows[r].candidates.size(); ++c)
            for (std::size_t k = 0; k < points.size(); ++k) {
                probes.push_back(arc_probe(context, rows[r], rows[r].candidates[c], points[k].first, points[k].second,
                                           probe_name("s", probes.size())));
                keys.emplace_back(r, c, k);
            }
    }
    if (probes.empty())
        return;
    context.run_probes(step / "sides", context.model.name() + " side states", probes, context.settings.arc_step_ps * 1e-12);
    std::map<std::size_t, std::vector<std::vector<double>>> delays;
    for (std::size_t p = 0; p < probes.size(); ++p) {
        const auto [r, c, k] = keys[p];
        auto& row = delays[r];
        row.resize(rows[r].candidates.size(), std::vector<double>(points.size(), std::numeric_limits<double>::quiet_NaN()));
        row[c][k] = measured(context.outcome_of(p), "delay", probes[p].name);
    }
    for (const auto& [r, row] : delays)
        for (std::size_t c : slowest_states(row))
            rows[r].chosen.push_back(rows[r].candidates[c]);
}

std::vector<std::vector<double>> grid_values(const ArcRow& row, const std::vector<double>& slews, const std::vector<double>& loads,
                                             double Sample::*member)
{
    std::vector<std::vector<double>> values(slews.size(), std::vector<double>(loads.size()));
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j)
            values[i][j] = row.samples.at({slews[i], loads[j]}).*member;
    return values;
}

Table table_of(const ArcRow& row, const std::vector<double>& slews, const std::vector<double>& loads, double Sample::*member)
{
    return {slews, loads, grid_values(row, slews, loads, member)};
}

// Simulates the grid and its middles, and adds a middle wherever a delay or slew between points misses
std::vector<Miss> refine(Context& context, std::vector<ArcRow>& rows, std::vector<double>& slews, std::vector<double>& loads,
                         int* added)
{
    const LibertySettings& settings = context.settings;
    const fs::path runs = context.request.runs / context.model.name() / "arcs";
    std::vector<Miss> misses;
    for (int round = 0; round <= settings.refinement_rounds; ++round) {
        const std::set<std::pair<double, double>> checks = check_points(slews, loads);
        std::set<std::pair<double, double>> wanted;
        for (double slew : slews)
            for (double load : loads)
                if (!rows.front().samples.count({slew, load}))
                    wanted.insert({slew, load});
        for (const auto& point : checks)
            if (!rows.front().samples.count(point))
                wanted.insert(point);
        if (!wanted.empty())
            simulate_rows(context, rows, wanted, runs / ("round_" + std::to_string(round)));

        std::set<double> new_slews;
        std::set<double> new_loads;
        misses.clear();
        for (const ArcRow& row : rows) {
            for (double Sample::*member : {&Sample::delay_s, &Sample::slew_s}) {
                std::map<std::pair<double, double>, double> samples;
                for (const auto& [point, sample] : row.samples)
                    samples[point] = sample.*member;
                const std::string what = row.name(member == &Sample::delay_s ? "delay" : "slew");
                const Refinement found = refinement(slews, loads, samples, settings.refinement_share,
                                                    settings.refinement_floor_ps * 1e-12, context.model.name(), what);
                new_slews.insert(found.slews.begin(), found.slews.end());
                new_loads.insert(found.loads.begin(), found.loads.end());
                misses.insert(misses.end(), found.misses.begin(), found.misses.end());
            }
        }
        if (misses.empty() || round == settings.refinement_rounds)
            break;
        *added += static_cast<int>(new_slews.size() + new_loads.size());
        slews.insert(slews.end(), new_slews.begin(), new_slews.end());
        loads.insert(loads.end(), new_loads.begin(), new_loads.end());
        std::sort(slews.begin(), slews.end());
        std::sort(loads.begin(), loads.end());
    }
    return misses;
}

std::string sense_of(const std::vector<ArcRow>& rows, const std::string& output, const std::string& related, const std::string& type)
{
    if (type == "rising_edge" || type == "falling_edge")
        return "non_unate";
    bool same = false;
    bool opposite = false;
    for (const ArcRow& row : rows)
        if (row.output == output && row.related == related && row.timing_type == type)
            for (const Transition& transition : row.candidates)
                (transition.related_rises == transition.output_rises ? same : opposite) = true;
    return same && opposite ? "non_unate" : same ? "positive_unate" : "negative_unate";
}

// CONSTRAINTS

// One search for the least offset or width that passes
struct Search {
    std::string pin;
    std::string related;
    std::string timing_type;
    bool constrained_rises = false;
    double constrained_slew_s = 0;
    double related_slew_s = 0;
    std::string side;
    // How the old value of a pulse is stored, by the clock or by a clear or preset
    std::string way;
    std::size_t phase = 0;
    std::size_t point = 0;
    std::function<Probe(double, const std::string&)> probe;
    // At or below 0 when the probe passes, infinite when it fails outright; reference is the reference probe's delay
    std::function<double(const spice::Outcome&, const Probe&, double reference)> margin;
    std::function<double(const spice::Outcome&, const Probe&)> reference_delay;
    bool capture = true;
    // A search whose margin is its delay's pushout first runs the widest offset for the delay it is held to
    bool reference_needed = true;
    double low = 0;
    double high = 0;
    double low_margin = std::numeric_limits<double>::infinity();
    double high_margin = std::numeric_limits<double>::infinity();
    double previous_high = std::numeric_limits<double>::quiet_NaN();
    double previous_high_margin = std::numeric_limits<double>::quiet_NaN();
    double floor = 0;
    double reference = 0;
    double result = std::numeric_limits<double>::quiet_NaN();
    std::string failure;

    std::string group() const
    {
        return timing_type + "/" + pin + "/" + spice::number(constrained_slew_s) + "/" + spice::number(related_slew_s) + "/" + side;
    }

    // The grid file keeps each search's value by this key
    std::string key() const { return group() + "/" + (constrained_rises ? "rise" : "fall") + (way.empty() ? "" : "/" + way); }
};

Probe constraint_probe(const Context& context, const std::string& name, const std::string& described, const Stimulus& stimulus,
                       const std::string& output, bool target, double from, double judged)
{
    Probe probe;
    probe.name = name;
    probe.block = "liberty_constraint.sp";
    probe.described = described;
    probe.stimulus = stimulus;
    probe.stimulus.end_s = std::max(probe.stimulus.end_s, judged + 1e-12);
    const double late = judged - context.spacing() / 4;
    const std::string swing = spice::number(2 * context.vdd());
    probe.fields = {{"output", net(output, name)},
                    {"sentinel", (target ? "+ " : "- ") + swing + "*u(time - " + spice::number(late) + ")"},
                    {"late", spice::number(late)},
                    {"output_threshold", spice::number(context.output_threshold(target))},
                    {"output_edge", edge_word(target)},
                    {"from", spice::number(from - measure_lead_share * context.spacing())},
                    {"judged", spice::number(judged)},
                    {"rail", spice::number(target ? context.vdd() : 0.0)}};
    probe.measures = {"cross", "final", "excursion"};
    for (const std::string& each : context.model.outputs())
        probe.loads_f[each] = context.settings.smallest_load_pf * 1e-12;
    return probe;
}

// Delay from the reference edge to the output's crossing; the sentinel time reads as never
double crossing_delay(const spice::Outcome& outcome, const Probe& probe, double edge_middle)
{
    const double cross = measured(outcome, "cross", probe.name);
    if (cross >= std::stod(probe.fields.at("late")) - 1e-15)
        return std::numeric_limits<double>::infinity();
    return cross - edge_middle;
}

bool final_at(const Context& context, const spice::Outcome& outcome, const Probe& probe, bool level)
{
    const double final_v = measured(outcome, "final", probe.name);
    return std::abs(final_v - (level ? context.vdd() : 0.0)) <= context.settings.glitch_share * context.vdd();
}

// A stimulus that plays the preparation, then two timed edges whose ramps are centred on given times
Stimulus two_edges(const Context& context, const Sequence& preparation, const Step& first, double first_middle, double first_ramp,
                   const Step& second, double second_middle, double second_ramp)
{
    Stimulus stimulus = timed(preparation, context.preparation_ramp(), context.spacing(), 0, nullptr);
    stimulus.edges.push_back({first.pin, first.level, first_middle - first_ramp / 2, first_ramp});
    stimulus.edges.push_back({second.pin, second.level, second_middle - second_ramp / 2, second_ramp});
    return stimulus;
}

// The time at which the timed edges may start, after the preparation has settled
double timed_start(const Context& context, const Sequence& preparation)
{
    return timed(preparation, context.preparation_ramp(), context.spacing(), 0, nullptr).end_s;
}

std::vector<Vector> side_vectors(const CellModel& model, const std::vector<std::string>& fixed)
{
    std::vector<std::string> free;
    for (const std::string& pin : model.inputs())
        if (std::find(fixed.begin(), fixed.end(), pin) == fixed.end())
            free.push_back(pin);
    std::vector<Vector> vectors;
    for (std::size_t code = 0; code < (std::size_t{1} << free.size()); ++code) {
        Vector vector;
        for (std::size_t k = 0; k < free.size(); ++k)
            vector[free[k]] = (code >> k) & 1U;
        vectors.push_back(vector);
    }
    return vectors;
}

// Setup and hold of each data pin, recovery and removal of each clear and preset pin, pulse widths
std::vector<Search> plan_searches(const Context& context)
{
    const CellModel& model = context.model;
    const LibertySettings& settings = context.settings;
    std::vector<Search> searches;
    if (!model.sequential())
        return searches;
    const std::string clock = model.clock_pin();
    const bool active = model.clock_active_high();
    const std::string output = stored_output(model);
    const std::string edge_name = model.flop() ? (active ? "rising" : "falling") : (active ? "falling" : "rising");
    const std::vector<double>& slews = settings.constraint_slews_ns;
    const std::vector<std::string> clears = model.clear_pins();
    std::vector<std::string> resets = clears;
    for (const std::string& pin : model.preset_pins())
        resets.push_back(pin);

    auto add = [&](Search search, std::size_t phase, std::size_t point) {
        search.phase = phase;
        search.point = point;
        searches.push_back(std::move(search));
    };

    // The closing or capturing edge of the clock: a flop captures on its active edge, a latch on leaving its open level
    const bool capture_level = model.flop() ? active : !active;

    // SETUP AND HOLD
    std::set<std::string> data_pins;
    if (model.flop()) {
        const std::set<std::string> names = Function(model.function().next_state).variables();
        data_pins.insert(names.begin(), names.end());
    } else {
        const std::set<std::string> names = Function(model.function().data_in).variables();
        data_pins.insert(names.begin(), names.end());
    }
    for (const std::string& pin : data_pins) {
        for (bool rises : {true, false}) {
            for (Vector side : side_vectors(model, {pin, clock})) {
                // A flop's clock rests before its edge, a latch is open before it closes
                side[clock] = model.flop() ? !active : active;
                Vector before = side;
                before[pin] = !rises;
                Vector after = side;
                after[pin] = rises;
                if (model.clear_active(before) || model.preset_active(before))
                    continue;
                const bool a = model.flop() ? model.next_state(before) : Function(model.function().data_in)(before);
                const bool b = model.flop() ? model.next_state(after) : Function(model.function().data_in)(after);
                if (a == b)
                    continue;
                const std::string side_text = model.when(before, {});
                for (std::size_t i = 0; i < slews.size(); ++i)
                    for (std::size_t j = 0; j < slews.size(); ++j) {
                        const double constrained = slews[i] * 1e-9;
                        const double related = slews[j] * 1e-9;
                        for (const char* kind : {"setup", "hold"}) {
                            const bool setup = std::string(kind) == "setup";
                            Search search;
                            search.pin = pin;
                            search.related = clock;
                            search.timing_type = std::string(kind) + "_" + edge_name;
                            search.constrained_rises = rises;
                            search.constrained_slew_s = constrained;
                            search.related_slew_s = related;
                            search.low = settings.earliest_offset_ns * 1e-9;
                            search.high = settings.latest_offset_ns * 1e-9;
                            // Setup stores a and expects b; hold stores b and expects a, the value before the change
                            const bool stored = setup ? a : b;
                            const bool expected = setup ? b : a;
                            const Sequence preparation = model.prepare(model.flop() ? stored : a, before);
                            const double start = timed_start(context, preparation);
                            const double data_ramp = context.ramp(constrained, rises);
                            const double clock_ramp = context.ramp(related, capture_level);
                            const bool flop = model.flop();
                            const std::string described = std::string(kind) + " of " + pin + (rises ? " rising" : " falling") +
                                                          " to the " + edge_name + " edge of " + clock + " from " + side_text;
                            search.capture = flop || setup;
                            search.side = side_text;
                            search.probe = [=, &context](double offset, const std::string& name) {
                                const double lead = setup ? offset : -offset;
                                const double centre = start + std::max(clock_ramp / 2, data_ramp / 2 + std::max(0.0, lead));
                                const double data_middle = centre - lead;
                                Stimulus stimulus = two_edges(context, preparation, {pin, rises}, data_middle, data_ramp,
                                                              {clock, capture_level}, centre, clock_ramp);
                                std::sort(stimulus.edges.begin(), stimulus.edges.end(),
                                          [](const Edge& x, const Edge& y) { return x.start_s < y.start_s; });
                                const double from = std::min(data_middle - data_ramp / 2, centre - clock_ramp / 2);
                                const double judged =
                                    std::max(centre + clock_ramp / 2, data_middle + data_ramp / 2) + context.judge();
                                Probe probe = constraint_probe(context, name, described, stimulus, output,
                                                               flop || setup ? expected : !expected, from, judged);
                                probe.marks["edge_middle"] = flop ? centre : data_middle;
                                if (!flop && !setup)
                                    probe.fields["rail"] = spice::number(expected ? context.vdd() : 0.0);
                                return probe;
                            };
                            search.reference_delay = [](const spice::Outcome& outcome, const Probe& probe) {
                                return crossing_delay(outcome, probe, probe.marks.at("edge_middle"));
                            };
                            search.margin = [=, &context](const spice::Outcome& outcome, const Probe& probe, double reference) {
                                if (!final_at(context, outcome, probe, expected))
                                    return std::numeric_limits<double>::infinity();
                                if (!flop && !setup)
                                    return measured(outcome, "excursion", probe.name) - context.settings.glitch_share * context.vdd();
                                const double delay = crossing_delay(outcome, probe, probe.marks.at("edge_middle"));
                                return delay - (1 + context.settings.pushout_share) * reference;
                            };
                            add(search, i, i * slews.size() + j);
                        }
                    }
            }
        }
    }

    // RECOVERY AND REMOVAL
    for (const std::string& reset : resets) {
        const bool is_clear = std::find(clears.begin(), clears.end(), reset) != clears.end();
        for (Vector side : side_vectors(model, {reset, clock})) {
            Vector released = side;
            released[clock] = model.flop() ? !active : active;
            // The release level of the pin: the one that makes its function inactive
            bool release_level = true;
            for (bool level : {true, false}) {
                Vector probe_vector = released;
                probe_vector[reset] = level;
                if (!(is_clear ? model.clear_active(probe_vector) : model.preset_active(probe_vector)))
                    release_level = level;
            }
            released[reset] = release_level;
            Vector held = released;
            held[reset] = !release_level;
            if (model.clear_active(released) || model.preset_active(released))
                continue;
            const bool forced = !is_clear;
            const bool captured = model.flop() ? model.next_state(released) : Function(model.function().data_in)(released);
            if (captured == forced)
                continue;
            const std::string side_text = model.when(released, {});
            for (std::size_t i = 0; i < slews.size(); ++i)
                for (std::size_t j = 0; j < slews.size(); ++j) {
                    const double constrained = slews[i] * 1e-9;
                    const double related = slews[j] * 1e-9;
                    for (const char* kind : {"recovery", "removal"}) {
                        const bool recovery = std::string(kind) == "recovery";
                        Search search;
                        search.pin = reset;
                        search.related = clock;
                        search.timing_type = std::string(kind) + "_" + edge_name;
                        search.constrained_rises = release_level;
                        search.constrained_slew_s = constrained;
                        search.related_slew_s = related;
                        search.low = settings.earliest_offset_ns * 1e-9;
                        search.high = settings.latest_offset_ns * 1e-9;
                        const Sequence preparation = model.prepare(forced, held);
                        const double start = timed_start(context, preparation);
                        const double reset_ramp = context.ramp(constrained, release_level);
                        const double clock_ramp = context.ramp(related, capture_level);
                        const bool flop = model.flop();
                        const std::string described = std::string(kind) + " of " + reset + " to the " + edge_name + " edge of " +
                                                      clock + " from " + side_text;
                        search.capture = recovery;
                        search.side = side_text;
                        search.probe = [=, &context](double offset, const std::string& name) {
                            const double lead = recovery ? offset : -offset;
                            const double centre = start + std::max(clock_ramp / 2, reset_ramp / 2 + std::max(0.0, lead));
                            const double release_middle = centre - lead;
                            Stimulus stimulus = two_edges(context, preparation, {reset, release_level}, release_middle, reset_ramp,
                                                          {clock, capture_level}, centre, clock_ramp);
                            std::sort(stimulus.edges.begin(), stimulus.edges.end(),
                                      [](const Edge& x, const Edge& y) { return x.start_s < y.start_s; });
                            const double from = std::min(release_middle - reset_ramp / 2, centre - clock_ramp / 2);
                            const double judged =
                                std::max(centre + clock_ramp / 2, release_middle + reset_ramp / 2) + context.judge();
                            Probe probe = constraint_probe(context, name, described, stimulus, output, captured, from, judged);
                            probe.marks["edge_middle"] = flop ? centre : release_middle;
                            if (!recovery)
                                probe.fields["rail"] = spice::number(forced ? context.vdd() : 0.0);
                            return probe;
                        };
                        search.reference_delay = [](const spice::Outcome& outcome, const Probe& probe) {
                            return crossing_delay(outcome, probe, probe.marks.at("edge_middle"));
                        };
                        search.margin = [=, &context](const spice::Outcome& outcome, const Probe& probe, double reference) {
                            if (!final_at(context, outcome, probe, recovery ? captured : forced))
                                return std::numeric_limits<double>::infinity();
                            if (!recovery)
                                return measured(outcome, "excursion", probe.name) - context.settings.glitch_share * context.vdd();
                            const double delay = crossing_delay(outcome, probe, probe.marks.at("edge_middle"));
                            return delay - (1 + context.settings.pushout_share) * reference;
                        };
                        add(search, i, i * slews.size() + j);
                    }
                }
            break;
        }
    }

    // MINIMUM PULSE WIDTH
    // A pulse works when the stored output settles at the rail that the function gives after it, as signoff's arcs
    // check judges a pulse. The table takes the widest over every side vector, every value the pulse stores or forces,
    // and every way the cell can hold the value before it: the clock, and a clear or preset that forces that value.
    struct Pulse {
        std::string pin;
        bool high = false;
        Vector before;
        bool expected = false;
        bool delay_from_first = true;
        Sequence preparation;
        std::string way;
    };
    std::vector<Pulse> pulses;
    auto add_pulse = [&](const std::string& pin, bool high, const Vector& before, bool stored, bool expected, bool delay_from_first) {
        pulses.push_back({pin, high, before, expected, delay_from_first, model.prepare(stored, before),
                          "stored " + std::to_string(stored) + " by " + clock});
        for (const std::string& reset : stored ? model.preset_pins() : model.clear_pins()) {
            if (reset == pin)
                continue;
            pulses.push_back({pin, high, before, expected, delay_from_first, model.prepare_by_reset(reset, before),
                              "stored " + std::to_string(stored) + " by " + reset});
        }
    };
    for (Vector side : side_vectors(model, {clock})) {
        if (model.clear_active(side) || model.preset_active(side))
            continue;

        // The clock's active pulse, and for a flop its rest pulse, each storing a new value
        side[clock] = !active;
        const bool value = model.flop() ? model.next_state(side) : Function(model.function().data_in)(side);
        add_pulse(clock, active, side, !value, value, true);
        if (model.flop()) {
            Vector resting = side;
            resting[clock] = active;
            add_pulse(clock, !active, resting, !value, value, false);
        }
    }
    for (const std::string& reset : resets) {
        const bool is_clear = std::find(clears.begin(), clears.end(), reset) != clears.end();
        for (Vector side : side_vectors(model, {reset, clock})) {
            side[clock] = !active;
            bool release_level = true;
            for (bool level : {true, false}) {
                Vector probe_vector = side;
                probe_vector[reset] = level;
                if (!(is_clear ? model.clear_active(probe_vector) : model.preset_active(probe_vector)))
                    release_level = level;
            }
            side[reset] = release_level;
            if (model.clear_active(side) || model.preset_active(side))
                continue;
            add_pulse(reset, !release_level, side, is_clear, !is_clear, true);
        }
    }
    for (const Pulse& pulse : pulses) {
        for (std::size_t j = 0; j < slews.size(); ++j) {
            const double slew = slews[j] * 1e-9;
            Search search;
            search.pin = pulse.pin;
            search.related = pulse.pin;
            search.timing_type = "min_pulse_width";
            search.constrained_rises = pulse.high;
            search.constrained_slew_s = slew;
            search.related_slew_s = slew;
            search.way = pulse.way;
            const Sequence preparation = pulse.preparation;
            const double first_ramp = context.ramp(slew, pulse.high);
            const double centre = timed_start(context, preparation) + first_ramp / 2;
            const double second_ramp = context.ramp(slew, !pulse.high);

            // A pulse narrower than its ramps would have its edges overlap
            search.low = std::max(settings.narrowest_pulse_ns * 1e-9, (first_ramp + second_ramp) / 2 + settings.resolution_ps * 1e-12);
            search.high = search.low + settings.widest_pulse_ns * 1e-9;
            search.floor = search.low;
            const std::string described = std::string(pulse.high ? "high" : "low") + " pulse of " + pulse.pin + " from " +
                                          model.when(pulse.before, {}) + ", " + pulse.way;
            search.capture = false;
            search.reference_needed = false;
            search.side = model.when(pulse.before, {});
            search.probe = [=, &context](double width, const std::string& name) {
                Stimulus stimulus = two_edges(context, preparation, {pulse.pin, pulse.high}, centre, first_ramp, {pulse.pin, !pulse.high},
                                              centre + width, second_ramp);
                const double judged = centre + width + second_ramp / 2 + context.judge();
                Probe probe = constraint_probe(context, name, described, stimulus, output, pulse.expected, centre - first_ramp / 2, judged);
                probe.marks["edge_middle"] = pulse.delay_from_first ? centre : centre + width;
                return probe;
            };
            search.reference_delay = [](const spice::Outcome&, const Probe&) { return 0.0; };
            const bool expected = pulse.expected;
            search.margin = [=, &context](const spice::Outcome& outcome, const Probe& probe, double) {
                return final_at(context, outcome, probe, expected) ? -1.0 : std::numeric_limits<double>::infinity();
            };
            add(search, j, j);
        }
    }
    return searches;
}

// Lock-step bisection of every search of a phase; a phase after the first starts from the result of its
// neighbour in the phase before
void run_searches(Context& context, std::vector<Search>& searches)
{
    const LibertySettings& settings = context.settings;
    const fs::path runs = context.request.runs / context.model.name() / "constraints";

    // From the grid file, every search starts at once on a bracket one resolution wide below its value there, which
    // widens until it holds the edge. A search that found no value there searches its whole range again.
    const double resolution = settings.resolution_ps * 1e-12;
    if (const CellGrid* grid = context.request.grid) {
        for (Search& search : searches) {
            const auto found = grid->constraints_s.find(search.key());
            if (found == grid->constraints_s.end())
                throw std::runtime_error("the grid file gives no value of the search " + search.key() + " of " + context.model.name());
            search.phase = 0;
            if (std::isnan(found->second))
                continue;
            const double full_low = search.timing_type == "min_pulse_width" ? search.floor : settings.earliest_offset_ns * 1e-9;
            search.high = std::max(found->second, full_low + resolution);
            search.low = std::max(full_low, search.high - resolution);
        }
    }
    std::size_t phases = 0;
    for (const Search& search : searches)
        phases = std::max(phases, search.phase + 1);

    // The neighbour of a search in the phase before has the same kind, pin, side and related slew
    for (std::size_t phase = 0; phase < phases; ++phase) {
        std::vector<Search*> active;
        for (Search& search : searches)
            if (search.phase == phase)
                active.push_back(&search);
        if (phase > 0 && !context.request.grid)
            for (Search* search : active)
                for (const Search& before : searches)
                    if (before.phase == phase - 1 && before.timing_type == search->timing_type && before.pin == search->pin &&
                        before.constrained_rises == search->constrained_rises &&
                        (search->timing_type == "min_pulse_width" || before.related_slew_s == search->related_slew_s) &&
                        before.side == search->side && before.way == search->way && std::isfinite(before.result)) {
                        // The constraint moves with the slew between the two points
                        const double window = settings.neighbour_window_ps * 1e-12 +
                                              settings.neighbour_slew_share * std::abs(search->constrained_slew_s - before.constrained_slew_s);
                        search->low = std::max(search->low, before.result - window);
                        search->high = std::max(search->low + 2 * settings.resolution_ps * 1e-12,
                                                std::min(search->high, before.result + window));
                        break;
                    }

        // Ends and references
        int step = 0;
        std::vector<Search*> bracketing = active;
        for (int expansion = 0; !bracketing.empty(); ++expansion) {
            std::vector<Probe> probes;
            std::vector<std::tuple<Search*, int>> roles;
            for (Search* search : bracketing) {
                const double widest = search->timing_type == "min_pulse_width" ? search->floor + settings.widest_pulse_ns * 1e-9
                                                                                 : settings.latest_offset_ns * 1e-9;
                if (expansion == 0 && search->reference_needed) {
                    probes.push_back(search->probe(widest, probe_name("r", probes.size())));
                    probes.back().marks["offset"] = widest;
                    probes.back().group = search->group();
                    roles.emplace_back(search, 0);
                }
                try {
                    probes.push_back(search->probe(search->low, probe_name("l", probes.size())));
                    probes.back().group = search->group();
                } catch (const std::exception& error) {
                    throw std::runtime_error(search->timing_type + " " + search->pin + " " + search->side + " at " +
                                             spice::number(search->low * 1e12) + " ps: " + error.what());
                }
                roles.emplace_back(search, 1);
                probes.push_back(search->probe(search->high, probe_name("h", probes.size())));
                probes.back().group = search->group();
                roles.emplace_back(search, 2);
            }
            const fs::path folder = runs / ("phase_" + std::to_string(phase)) / ("step_" + std::to_string(step++));
            context.run_probes(folder, context.model.name() + " constraint ends", probes, settings.constraint_step_ps * 1e-12);

            for (std::size_t p = 0; p < probes.size(); ++p) {
                auto [search, role] = roles[p];
                if (role == 0) {
                    search->reference = search->reference_delay(context.outcome_of(p), probes[p]);
                    if (search->capture && !std::isfinite(search->reference))
                        search->failure = "the reference probe " + probes[p].name + " in " + folder.string() + " never switched";
                    search->previous_high = probes[p].marks.at("offset");
                    search->previous_high_margin = search->margin(context.outcome_of(p), probes[p], search->reference);
                }
            }
            for (std::size_t p = 0; p < probes.size(); ++p) {
                auto [search, role] = roles[p];
                if (role == 1)
                    search->low_margin = search->margin(context.outcome_of(p), probes[p], search->reference);
                if (role == 2)
                    search->high_margin = search->margin(context.outcome_of(p), probes[p], search->reference);
            }
            std::vector<Search*> again;
            for (Search* search : bracketing) {
                if (!search->failure.empty())
                    continue;
                const bool low_passes = search->low_margin <= 0;
                const bool high_passes = search->high_margin <= 0;
                const double full_low = search->timing_type == "min_pulse_width" ? search->floor : settings.earliest_offset_ns * 1e-9;
                const double full_high = search->timing_type == "min_pulse_width" ? search->floor + settings.widest_pulse_ns * 1e-9
                                                                                    : settings.latest_offset_ns * 1e-9;
                const double width = search->high - search->low;
                if (!high_passes) {
                    if (search->high >= full_high || expansion >= settings.window_expansions) {
                        search->failure = "no offset up to " + spice::number(search->high * 1e12) + " ps passes (" + folder.string() + ")";
                        continue;
                    }
                    search->low = search->high;
                    search->low_margin = search->high_margin;
                    search->high = std::min(full_high, search->high + 2 * width);
                    again.push_back(search);
                } else if (low_passes) {
                    // A pulse that works at the narrowest its ramps allow has that width as its minimum
                    if (search->timing_type == "min_pulse_width" && search->low <= full_low) {
                        search->high = search->low;
                        search->high_margin = search->low_margin;
                        continue;
                    }
                    if (search->low <= full_low || expansion >= settings.window_expansions) {
                        search->failure = "even " + spice::number(search->low * 1e12) + " ps passes (" + folder.string() + ")";
                        continue;
                    }
                    search->high = search->low;
                    search->high_margin = search->low_margin;
                    search->low = std::max(full_low, search->low - 2 * width);
                    again.push_back(search);
                }
            }
            bracketing = again;
        }

        // Narrowing: a step straddles the secant estimate by one resolution when both ends have a finite margin, and
        // halves the bracket otherwise or when the last secant step did not halve it
        std::map<Search*, double> last_width;
        for (int count = 0; count < settings.bisection_steps; ++count) {
            std::vector<Probe> probes;
            std::vector<std::pair<Search*, double>> tried;
            for (Search* search : active) {
                const double width = search->high - search->low;
                if (!search->failure.empty() || width <= resolution)
                    continue;
                // A secant across the bracket, or else a line through the two nearest passing offsets
                double estimate = std::numeric_limits<double>::quiet_NaN();
                if (std::isfinite(search->low_margin) && std::isfinite(search->high_margin) && search->low_margin > search->high_margin)
                    estimate = search->high - search->high_margin * width / (search->high_margin - search->low_margin);
                else if (std::isfinite(search->high_margin) && std::isfinite(search->previous_high_margin) &&
                         search->previous_high > search->high && search->previous_high_margin < search->high_margin)
                    estimate = search->high - search->high_margin * (search->previous_high - search->high) /
                                                  (search->previous_high_margin - search->high_margin);
                const bool halving = !last_width.count(search) || width <= last_width[search] / 2;
                std::vector<double> offsets;
                if (std::isfinite(estimate) && estimate > search->low && estimate < search->high && halving && width > 2 * resolution) {
                    const double centre = std::min(std::max(estimate, search->low + resolution), search->high - resolution);
                    offsets = {centre - resolution / 2, centre + resolution / 2};
                } else {
                    offsets = {(search->low + search->high) / 2};
                }
                last_width[search] = width;
                for (double offset : offsets) {
                    probes.push_back(search->probe(offset, probe_name("m", probes.size())));
                    probes.back().group = search->group();
                    tried.emplace_back(search, offset);
                }
            }
            if (probes.empty())
                break;
            const fs::path folder = runs / ("phase_" + std::to_string(phase)) / ("step_" + std::to_string(step++));
            context.run_probes(folder, context.model.name() + " constraint search", probes, settings.constraint_step_ps * 1e-12);
            // Failures first, then passes above every failure, so that a pass below a failure, which the cell's own
            // noise can give within a picosecond, leaves the bracket on the safe side
            std::vector<double> margins(probes.size());
            for (std::size_t p = 0; p < probes.size(); ++p) {
                auto [search, offset] = tried[p];
                margins[p] = search->margin(context.outcome_of(p), probes[p], search->reference);
                if (margins[p] > 0 && offset > search->low && offset < search->high) {
                    search->low = offset;
                    search->low_margin = margins[p];
                }
            }
            for (std::size_t p = 0; p < probes.size(); ++p) {
                auto [search, offset] = tried[p];
                if (margins[p] <= 0 && offset < search->high && offset > search->low) {
                    search->previous_high = search->high;
                    search->previous_high_margin = search->high_margin;
                    search->high = offset;
                    search->high_margin = margins[p];
                }
            }
        }
        for (Search* search : active) {
            if (!search->failure.empty())
                continue;
            if (search->high - search->low > settings.resolution_ps * 1e-12)
                search->failure = "the bracket is still " + spice::number((search->high - search->low) * 1e12) + " ps wide after " +
                                  std::to_string(settings.bisection_steps) + " steps";
            else
                search->result = search->high;
        }
    }
}

// INPUT PINS AND LEAKAGE

// Every stored value and vector in which the pin's edges move no output
std::vector<Sequence> quiet_states(const CellModel& model, const std::string& pin)
{
    std::vector<Sequence> found;
    std::set<std::string> seen;
    for (bool stored : model.sequential() ? std::vector<bool>{false, true} : std::vector<bool>{false})
        for (Vector side : side_vectors(model, {pin})) {
            // A clear or preset held active on another pin would block the paths the pin drives
            Vector high = side;
            high[pin] = true;
            side[pin] = false;
            const bool other_reset = (model.clear_active(side) && model.clear_active(high)) ||
                                     (model.preset_active(side) && model.preset_active(high));
            if (other_reset)
                continue;
            Sequence sequence = model.prepare(stored, side);
            sequence.steps.push_back({pin, true});
            sequence.steps.push_back({pin, false});
            const std::vector<CellState> states = model.play(sequence);
            const std::size_t last = states.size() - 1;
            if (model.outputs_of(states[last - 2]) != model.outputs_of(states[last - 1]) ||
                model.outputs_of(states[last - 1]) != model.outputs_of(states[last]))
                continue;
            const CellState& low = states[last - 2];
            if (seen.insert(model.when(low.inputs, model.outputs_of(low))).second)
                found.push_back(sequence);
        }
    return found;
}

Context cell_context(const SliceRequest& request, const std::string& cell, const std::string& subcircuit)
{
    const LibertySettings& settings = request.config.liberty;
    return {request,
            settings,
            request.kit_header,
            CellModel(cell, spice::ports(subcircuit), settings.cell_settings.at(cell)),
            {cell, subcircuit, request.header, subcircuit, request.decks, settings.vdd},
            spice::Kit::from_environment(request.config.kit.name),
            0,
            0,
            {},
            {}};
}

// One row for each output, related pin, timing type and output edge, with every transition that gives it
std::vector<ArcRow> arc_rows(const CellModel& model)
{
    std::vector<ArcRow> rows;
    for (const Transition& transition : model.transitions()) {
        const std::string type = timing_type_of(model, transition);
        auto found = std::find_if(rows.begin(), rows.end(), [&](const ArcRow& row) {
            return row.output == transition.output && row.related == transition.related_pin && row.timing_type == type &&
                   row.output_rises == transition.output_rises;
        });
        if (found == rows.end()) {
            rows.push_back({transition.output, transition.related_pin, type, transition.output_rises, {}, {}, {}, {}});
            found = rows.end() - 1;
        }
        found->candidates.push_back(transition);
    }
    return rows;
}

}

PointSample slowest_sample(const std::vector<PointSample>& samples)
{
    if (samples.empty())
        throw std::invalid_argument("a point has no side state to choose from");
    return *std::max_element(samples.begin(), samples.end(),
                             [](const PointSample& a, const PointSample& b) { return a.delay_s < b.delay_s; });
}

std::vector<PointSample> run_points(const SliceRequest& request, const std::string& cell, const std::vector<ArcPoint>& points)
{
    if (!request.grid)
        throw std::invalid_argument("the points of " + cell + " need the side states of the grid file");
    const std::string subcircuit = spice::subcircuit(request.netlist, cell);
    Context context = cell_context(request, cell, subcircuit);
    std::vector<ArcRow> rows = arc_rows(context.model);
    side_states_of_grid(rows, *request.grid, cell);
    rows = split_by_side(context.model, rows);

    // Probes of each kept side state
    std::vector<Probe> probes;
    std::vector<std::pair<std::size_t, const ArcRow*>> keys;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const ArcPoint& point = points[k];
        std::vector<const ArcRow*> found;
        for (const ArcRow& row : rows)
            if (row.output == point.pin && row.related == point.related_pin && row.output_rises == point.rises && row.when == point.when)
                found.push_back(&row);
        const std::string named = point_name(cell, point);
        if (found.empty())
            throw std::invalid_argument(named + " is no arc of the slice");
        if (found.size() > 1)
            throw std::invalid_argument(named + " is " + std::to_string(found.size()) + " timing groups, and a point names one by its when");
        for (const Transition& transition : found.front()->chosen) {
            probes.push_back(arc_probe(context, *found.front(), transition, point.slew_s, point.load_f, probe_name("p", probes.size())));
            probes.back().max_step_s = point.max_step_s;
            keys.emplace_back(k, found.front());
        }
    }
    context.run_probes(request.runs / cell / "points", cell + " points", probes, 0);

    std::vector<std::vector<PointSample>> states(points.size());
    for (std::size_t p = 0; p < probes.size(); ++p) {
        const auto& [k, row] = keys[p];
        const Sample sample = arc_sample(context, probes[p], context.outcome_of(p), row->output_rises, points[k].load_f);
        states[k].push_back({sample.delay_s, sample.slew_s});
    }
    std::vector<PointSample> samples;
    for (const std::vector<PointSample>& each : states)
        samples.push_back(slowest_sample(each));
    return samples;
}

CellResult characterise_cell(const SliceRequest& request, const std::string& cell)
{
    const LibertySettings& settings = request.config.liberty;
    const LibertyCellSettings& cell_settings = settings.cell_settings.at(cell);
    const std::string subcircuit = spice::subcircuit(request.netlist, cell);
    Context context = cell_context(request, cell, subcircuit);
    const CellModel& model = context.model;
    CellResult result;
    Cell& out = result.cell;
    out.name = cell;
    out.area_um2 = lef_area_um2(request.lef, cell);

    // LEAKAGE
    // Every stored state under every input vector. Floating inner nodes of a stored state settle through leakage
    // itself, over hundreds of nanoseconds at 125 C, so each state is held that long at a long time step.
    std::vector<Probe> leakage_probes;
    std::map<std::string, double> leakage_of;
    std::map<std::string, std::size_t> leakage_probe;
    for (bool stored : model.sequential() ? std::vector<bool>{false, true} : std::vector<bool>{false})
        for (const Vector& vector : side_vectors(model, {})) {
            const Sequence sequence = model.prepare(stored, vector);
            const std::vector<CellState> states = model.play(sequence);
            const std::string when = model.when(states.back().inputs, model.outputs_of(states.back()));
            if (leakage_probe.count(when))
                continue;
            Probe probe;
            probe.name = probe_name("k", leakage_probes.size());
            probe.block = "liberty_leakage.sp";
            probe.described = when;
            probe.stimulus = timed(sequence, context.preparation_ramp(), context.spacing(), 0, nullptr);
            probe.stimulus.end_s += settings.leakage_settle_ns * 1e-9;
            probe.fields = {{"from", spice::number(probe.stimulus.end_s - settings.leakage_window_ns * 1e-9)},
                            {"to", spice::number(probe.stimulus.end_s)}};
            probe.measures = {"leakage"};
            leakage_probe[when] = leakage_probes.size();
            leakage_probes.push_back(probe);
        }
    context.run_probes(request.runs / cell / "leakage", cell + " leakage", leakage_probes, settings.leakage_step_ns * 1e-9);
    for (const auto& [when, index] : leakage_probe) {
        const double current = -measured(context.outcome_of(index), "leakage", leakage_probes[index].name);
        if (!(current > 0))
            throw spice::SpiceError("the run " + context.outcome_of(index).folder.string() + " gives a leakage of " + when +
                                    " that is not above 0");
        out.leakage.push_back({when, current * settings.vdd});
        leakage_of[when] = current * settings.vdd;
    }

    // ARCS
    std::vector<ArcRow> rows = arc_rows(model);
    std::vector<double> slews;
    std::vector<double> loads;
    if (request.grid) {
        slews = request.grid->slews_s;
        loads = request.grid->loads_f;
        side_states_of_grid(rows, *request.grid, cell);
        rows = split_by_side(model, rows);
        std::set<std::pair<double, double>> points;
        for (double slew : slews)
            for (double load : loads)
                points.insert({slew, load});
        simulate_rows(context, rows, points, request.runs / cell / "arcs" / "grid");
    } else {
        for (double slew : settings.slews_ns)
            slews.push_back(slew * 1e-9);
        for (double load : settings.loads_pf(cell))
            loads.push_back(load * 1e-12);
        choose_side_states(context, rows, slews, loads, request.runs / cell / "arcs");
        rows = split_by_side(model, rows);
        result.misses = refine(context, rows, slews, loads, &result.refinement_points);
    }
    result.grid.slews_s = slews;
    result.grid.loads_f = loads;
    for (const ArcRow& row : rows)
        if (row.candidates.size() > 1)
            for (const Transition& transition : row.chosen)
                result.grid.side_states[row.key()].push_back(transition.side);

    // PINS
    for (const std::string& port : spice::ports(subcircuit)) {
        if (port == "VDD" || port == "VSS")
            continue;
        Pin pin;
        pin.name = port;
        if (cell_settings.outputs.count(port)) {
            pin.direction = "output";
            pin.function = cell_settings.outputs.at(port);
            pin.min_capacitance_f = loads.front();
            pin.max_capacitance_f = loads.back();
        } else {
            pin.direction = "input";
            pin.clock = port == model.clock_pin() && model.flop();
            pin.max_transition_s = slews.back();
            if (cell_settings.nextstate_types.count(port))
                pin.nextstate_type = cell_settings.nextstate_types.at(port);
        }
        out.pins.push_back(pin);
    }
    if (model.flop())
        out.storage = {"ff", cell_settings.next_state, cell_settings.clocked_on, "", "", cell_settings.clear, cell_settings.preset,
                       cell_settings.clear_preset_var1, cell_settings.clear_preset_var2};
    if (model.latch())
        out.storage = {"latch", "", "", cell_settings.data_in, cell_settings.enable, cell_settings.clear, cell_settings.preset,
                       cell_settings.clear_preset_var1, cell_settings.clear_preset_var2};

    // Timing and power tables, a timing group for each output, related pin and type
    std::set<std::string> missed;
    for (const Miss& miss : result.misses)
        missed.insert(miss.arc);
    std::vector<std::string> written;
    for (const ArcRow& row : rows) {
        const std::string key = row.output + "/" + row.related + "/" + row.timing_type + "/" + row.when;
        if (std::find(written.begin(), written.end(), key) != written.end())
            continue;
        written.push_back(key);
        TimingArc arc;
        arc.pin = row.output;
        arc.related_pin = row.related;
        arc.timing_type = row.timing_type;
        arc.timing_sense = sense_of(rows, row.output, row.related, row.timing_type);
        arc.when = row.when;
        arc.sdf_cond = row.when.empty() ? "" : sdf_condition(row.when);
        PowerArc power;
        power.pin = row.output;
        power.related_pin = row.related;
        power.when = row.when;
        bool left_out = false;
        for (const ArcRow& each : rows) {
            if (each.output != row.output || each.related != row.related || each.timing_type != row.timing_type)
                continue;
            if (each.when != row.when)
                continue;
            left_out = left_out || missed.count(each.name("delay")) || missed.count(each.name("slew"));
            (each.output_rises ? arc.cell_rise : arc.cell_fall) = table_of(each, slews, loads, &Sample::delay_s);
            (each.output_rises ? arc.rise_transition : arc.fall_transition) = table_of(each, slews, loads, &Sample::slew_s);
            Table energy = table_of(each, slews, loads, &Sample::energy_j);
            for (std::size_t i = 0; i < slews.size(); ++i)
                for (std::size_t j = 0; j < loads.size(); ++j) {
                    const Sample& sample = each.samples.at({slews[i], loads[j]});
                    const auto leakage = leakage_of.find(sample.side);
                    if (leakage == leakage_of.end())
                        throw std::runtime_error(cell + " has no leakage of the state " + sample.side + " that its arc starts from");
                    energy.values[i][j] -= leakage->second * sample.window_s;
                }
            (each.output_rises ? power.rise_power : power.fall_power) = energy;
        }
        if (left_out)
            continue;
        out.timing.push_back(arc);
        out.power.push_back(power);
    }

    // CONSTRAINTS
    std::vector<Search> searches = plan_searches(context);
    run_searches(context, searches);
    for (const Search& search : searches)
        result.grid.constraints_s[search.key()] = search.result;
    std::vector<double> constraint_slews;
    for (double slew : settings.constraint_slews_ns)
        constraint_slews.push_back(slew * 1e-9);
    std::vector<std::string> groups;
    for (const Search& search : searches) {
        const std::string key = search.pin + "/" + search.related + "/" + search.timing_type;
        if (std::find(groups.begin(), groups.end(), key) == groups.end())
            groups.push_back(key);
    }
    for (const std::string& key : groups) {
        TimingArc arc;
        bool failed = false;
        std::string failure;
        std::map<bool, std::vector<std::vector<double>>> worst;
        for (const Search& search : searches) {
            if (search.pin + "/" + search.related + "/" + search.timing_type != key)
                continue;
            arc.pin = search.pin;
            arc.related_pin = search.related;
            arc.timing_type = search.timing_type;
            if (!search.failure.empty()) {
                failed = true;
                failure = search.failure;
                continue;
            }
            const bool pulse = search.timing_type == "min_pulse_width";
            auto& values = worst[search.constrained_rises];
            if (values.empty())
                values.assign(pulse ? 1 : constraint_slews.size(),
                              std::vector<double>(constraint_slews.size(), -std::numeric_limits<double>::infinity()));
            const std::size_t i = pulse ? 0 : search.point / constraint_slews.size();
            const std::size_t j = pulse ? search.point : search.point % constraint_slews.size();
            values[i][j] = std::max(values[i][j], search.result);
        }
        if (failed) {
            result.misses.push_back({cell, arc.timing_type + " of " + arc.pin + " to " + arc.related_pin, 0, 0, failure});
            continue;
        }
        for (const auto& [rises, values] : worst) {
            Table table;
            table.index_1 = constraint_slews;
            if (arc.timing_type == "min_pulse_width") {
                table.values = values;
            } else {
                table.index_2 = constraint_slews;
                table.values = values;
            }
            (rises ? arc.rise_constraint : arc.fall_constraint) = table;
        }
        out.timing.push_back(arc);
    }

    // CAPACITANCE, INPUT POWER AND LEAKAGE
    std::vector<Probe> probes;
    std::vector<std::pair<std::string, double>> input_keys;
    std::map<std::string, std::pair<std::string, std::string>> states_of_probe;
    std::map<std::string, std::string> when_of_probe;
    for (const std::string& pin : model.inputs()) {
        const std::vector<Sequence> quiet = quiet_states(model, pin);
        Sequence sequence;
        if (quiet.empty()) {
            Vector side;
            for (const std::string& input : model.inputs())
                side[input] = false;
            sequence = model.prepare(false, side);
            sequence.steps.push_back({pin, true});
            sequence.steps.push_back({pin, false});
        } else {
            sequence = quiet.front();
        }
        const double capacitance_slew = settings.capacitance_slew_ns * 1e-9;
        for (double slew : {capacitance_slew}) {
            Probe probe;
            probe.name = probe_name("c", probes.size());
            probe.block = "liberty_capacitance.sp";
            probe.described = "charge of " + pin + " over its swing";
            Sequence timed_sequence = sequence;
            timed_sequence.launch = sequence.steps.size() - 2;
            double launch = 0;
            probe.stimulus = timed(timed_sequence, context.ramp(slew, true), context.spacing(), context.ramp(slew, true), &launch);
            const double rise_ramp = context.ramp(slew, true);
            const Edge& fall = probe.stimulus.edges.back();
            probe.fields = {{"source", "vin_" + net(pin, probe.name)},
                            {"rise_from", spice::number(launch)},
                            {"rise_to", spice::number(launch + rise_ramp + context.spacing())},
                            {"fall_from", spice::number(fall.start_s)},
                            {"fall_to", spice::number(fall.start_s + fall.ramp_s + context.spacing() / 2)}};
            probe.stimulus.end_s = std::max(probe.stimulus.end_s, fall.start_s + fall.ramp_s + context.spacing());
            probe.measures = {"rise_charge", "fall_charge"};
            probes.push_back(probe);
            input_keys.emplace_back(pin, -1);
        }
        // One internal power group for each state in which the input toggles alone, with the state as its when, since
        // an input's energy depends on what its edge reaches: the open master latch of a flop, or a closed one
        for (std::size_t state = 0; state < quiet.size(); ++state)
            for (double slew : slews) {
                Probe probe;
                probe.name = probe_name("p", probes.size());
                probe.block = "liberty_power.sp";
                probe.described = "energy of " + pin + " toggling with no output moving, slew " + spice::number(slew * 1e12) + " ps";
                Sequence timed_sequence = quiet[state];
                timed_sequence.launch = timed_sequence.steps.size() - 2;
                double launch = 0;
                probe.stimulus = timed(timed_sequence, context.preparation_ramp(), context.spacing(), context.ramp(slew, true), &launch);
                probe.stimulus.edges.back().ramp_s = context.ramp(slew, false);
                const Edge& fall = probe.stimulus.edges.back();
                probe.stimulus.end_s = fall.start_s + fall.ramp_s + context.spacing();
                probe.fields = {{"rise_from", spice::number(launch)},
                                {"rise_to", spice::number(fall.start_s)},
                                {"fall_from", spice::number(fall.start_s)},
                                {"fall_to", spice::number(probe.stimulus.end_s)}};
                probe.measures = {"rise_charge", "fall_charge"};
                probes.push_back(probe);
                input_keys.emplace_back(pin, slew);

                // The leakage of the state before each edge is taken out of that edge's energy
                const std::vector<CellState> states = model.play(quiet[state]);
                const CellState& low = states[states.size() - 3];
                const CellState& high = states[states.size() - 2];
                states_of_probe[probe.name] = {model.when(low.inputs, model.outputs_of(low)),
                                               model.when(high.inputs, model.outputs_of(high))};
                Vector others = low.inputs;
                others.erase(pin);
                when_of_probe[probe.name] = model.when(others, model.outputs_of(low));
            }
    }

    context.run_probes(request.runs / cell / "pins", cell + " pins", probes, settings.pin_step_ps * 1e-12);
    std::map<std::pair<std::string, std::string>, std::map<double, std::pair<double, double>>> input_energy;
    for (std::size_t p = 0; p < input_keys.size(); ++p) {
        const auto& [pin, slew] = input_keys[p];
        const Probe& probe = probes[p];
        const spice::Outcome& outcome = context.outcome_of(p);
        if (slew < 0) {
            const double rise = -measured(outcome, "rise_charge", probe.name);
            const double fall = measured(outcome, "fall_charge", probe.name);
            if (!(rise > 0) || !(fall > 0))
                throw spice::SpiceError("the run " + outcome.folder.string() + " gives a pin charge of " + pin + " that is not above 0");
            for (Pin& each : out.pins)
                if (each.name == pin) {
                    each.rise_capacitance_f = rise / settings.vdd;
                    each.fall_capacitance_f = fall / settings.vdd;
                }
            continue;
        }
        const auto& [low_state, high_state] = states_of_probe.at(probe.name);
        if (!leakage_of.count(low_state) || !leakage_of.count(high_state))
            throw std::runtime_error(cell + " has no leakage of the state " + low_state + " or " + high_state + " that " + pin +
                                     " toggles from");
        const double rise_window = std::stod(probe.fields.at("rise_to")) - std::stod(probe.fields.at("rise_from"));
        const double fall_window = std::stod(probe.fields.at("fall_to")) - std::stod(probe.fields.at("fall_from"));
        const double rise = -measured(outcome, "rise_charge", probe.name) * settings.vdd - leakage_of.at(low_state) * rise_window;
        const double fall = -measured(outcome, "fall_charge", probe.name) * settings.vdd - leakage_of.at(high_state) * fall_window;
        const std::string& when = when_of_probe.at(probe.name);
        input_energy[{pin, when}][slew] = {rise, fall};
        if (slew == slews.front())
            result.quiet_energies.push_back({pin, when, rise, fall});
    }
    for (const auto& [key, energies] : input_energy) {
        std::vector<double> rises;
        std::vector<double> falls;
        for (double slew : slews) {
            rises.push_back(energies.at(slew).first);
            falls.push_back(energies.at(slew).second);
        }
        PowerArc power;
        power.pin = key.first;
        power.when = key.second;
        power.rise_power = Table{slews, {}, {rises}};
        power.fall_power = Table{slews, {}, {falls}};
        out.power.push_back(power);
    }


    result.runs = context.runs;
    result.probes = context.probes;
    return result;
}

}
