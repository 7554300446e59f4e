#include "immunity/deck.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "glitch/reference.hpp"
#include "spice/batch.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"

namespace aglitch::immunity {

namespace {

// the supply that ngspice reports must be the configured VDD within this
constexpr double supply_agreement_v = 1e-3;

// Q of every state must start each glitch of a batch within this of the level that the store run left it at, which
// the .ic lines hold it to exactly
constexpr double start_agreement_v = 1e-6;

// The store run keeps only the last femtosecond of its transient, which holds its last time point alone, so that print
// all gives one value for each node
constexpr double kept_s = 1e-15;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string node(const std::string& pin, const State& state) { return lower(pin) + "_" + state.name; }

std::string source_line(const std::string& pin, const State& state, const Points& points)
{
    std::ostringstream line;
    line << "v" << node(pin, state) << " " << node(pin, state) << " 0 ";
    if (points.size() == 1) {
        line << "dc " << spice::number(points.front().second);
        return line.str();
    }
    line << "pwl(";
    for (std::size_t k = 0; k < points.size(); ++k)
        line << (k == 0 ? "" : " ") << spice::number(points[k].first) << " " << spice::number(points[k].second);
    line << ")";
    return line.str();
}

std::string level_net(Level level) { return level == Level::high ? "vdd" : "0"; }

// The sources, cell and load of one state under one glitch
std::map<std::string, std::string> state_fields(const Config& config, const CellPlan& plan, const Sources& sources, double trise,
                                                const State& state, const Stimulus& drive)
{
    const std::string cell_text = spice::subcircuit(sources.netlist, plan.cell);
    const std::string receiver_text = spice::subcircuit(sources.netlist, config.cells.receiver);
    const ReceiverState& receiver = config.receiver_state;
    const VictimState& roles = config.victim_state(plan.cell);

    std::string lines;
    for (const auto& [pin, points] : drive.sources)
        lines += source_line(pin, state, points) + "\n";

    std::map<std::string, std::string> nets = {{"VDD", "vdd"}, {"VSS", "0"}};
    for (const std::string& pin : plan.inputs)
        nets[pin] = node(pin, state);
    for (const std::string& pin : plan.outputs)
        nets[pin] = node(pin, state);
    const std::string output = node(roles.output, state);

    std::map<std::string, std::string> load = {{"VDD", "vdd"}, {"VSS", "0"}, {receiver.data, output}};
    for (const auto& [pin, level] : receiver.levels)
        if (pin != receiver.data)
            load[pin] = level_net(level);
    for (const std::string& pin : receiver.open)
        load[pin] = "load_" + lower(pin) + "_" + state.name;

    return {{"state", state.name},
            {"described", state.described},
            {"sources", lines},
            {"instance", glitch::instance("xcell_" + state.name, cell_text, nets, plan.cell + "_heated", "trise=" + spice::number(trise))},
            {"load", glitch::instance("xload_" + state.name, receiver_text, load, config.cells.receiver, "")},
            {"output", output},
            {"rail", spice::number(drive.rail == Level::high ? config.kit.vdd : 0.0)}};
}

std::string pwl_vector(const Points& points)
{
    std::string text = "[";
    for (const auto& [time, volts] : points)
        text += " " + spice::number(time) + " " + spice::number(volts);
    return text + " ]";
}

std::string suffixed(const std::string& name, std::size_t glitch) { return name + "_" + std::to_string(glitch); }

glitch::Wave wave_of(const Points& points)
{
    glitch::Wave wave;
    for (const auto& [time, volts] : points) {
        wave.time.push_back(time);
        wave.volts.push_back(volts);
    }
    return wave;
}

Points points_of(const glitch::Wave& wave)
{
    Points points;
    for (std::size_t k = 0; k < wave.time.size(); ++k)
        points.push_back({wave.time[k], wave.volts[k]});
    return points;
}

double level_at(const Points& points, double time) { return glitch::level_at(wave_of(points), time); }

// The points that the store run plays, up to the glitch's start
Points history(const Points& points, double start)
{
    Points kept;
    for (const auto& point : points)
        if (point.first < start)
            kept.push_back(point);
    kept.push_back({start, level_at(points, start)});
    return kept;
}

bool at_rest(const Points& points, double start, double quiet)
{
    const double level = level_at(points, start);
    if (level_at(points, start - quiet) != level)
        return false;
    for (const auto& [time, volts] : points)
        if (time > start - quiet && time < start && volts != level)
            return false;
    return true;
}

bool moves_from(const Points& points, double start) { return points.back().first >= start; }

// Every glitch of a batch on the circuit that its first glitch builds: the same sources up to the glitch's start, at
// rest before it, the same sources moving after it, and each state judged from the same rail
std::vector<std::vector<Stimulus>> batch_stimuli(const Config& config, const CellPlan& plan, const Batch& batch)
{
    if (batch.states.empty() || batch.glitches.empty())
        throw std::invalid_argument("a batch of " + plan.cell + " " + batch.row.name() + " holds no state or no glitch");
    std::vector<std::vector<Stimulus>> result;
    for (const Glitch& glitch : batch.glitches) {
        result.emplace_back();
        for (const State& state : batch.states)
            result.back().push_back(stimulus(config, plan, batch.row, state, glitch.width_s, glitch.height_v));
    }

    // STORED STATE AT REST
    const double start = result.front().front().glitch_start_s;
    const double quiet = config.immunity.playback_quiet_ps * 1e-12;
    for (std::size_t n = 0; n < batch.states.size(); ++n) {
        const Stimulus& drive = result.front()[n];
        if (drive.glitch_start_s != start)
            throw std::logic_error("the batch of " + plan.cell + " " + batch.row.name() + " starts the glitch of state " + batch.states[n].name +
                                   " at another time than that of " + batch.states.front().name);
        for (const auto& [pin, points] : drive.sources)
            if (!at_rest(points, start, quiet))
                throw std::logic_error("the batch of " + plan.cell + " " + batch.row.name() + ", state " + batch.states[n].name + ", moves " +
                                       pin + " within " + spice::number(config.immunity.playback_quiet_ps) +
                                       " ps before the glitch, so its stored state is not at rest");
    }

    // SAME CIRCUIT FOR EVERY GLITCH
    for (std::size_t g = 1; g < result.size(); ++g) {
        for (std::size_t n = 0; n < batch.states.size(); ++n) {
            const Stimulus& first = result.front()[n];
            const Stimulus& drive = result[g][n];
            auto differs = [&](const std::string& what) {
                throw std::logic_error("glitch " + std::to_string(g + 1) + " of the batch of " + plan.cell + " " + batch.row.name() + ", state " +
                                       batch.states[n].name + ", " + what + " than its first glitch");
            };
            if (drive.rail != first.rail || drive.expected != first.expected || drive.excursion != first.excursion ||
                drive.glitch_start_s != first.glitch_start_s)
                differs("is judged otherwise");
            if (drive.sources.size() != first.sources.size())
                differs("has other sources");
            for (const auto& [pin, points] : drive.sources) {
                const auto found = first.sources.find(pin);
                if (found == first.sources.end() || moves_from(points, start) != moves_from(found->second, start))
                    differs("drives " + pin + " otherwise");
                if (history(points, start) != history(found->second, start))
                    differs("drives " + pin + " otherwise before its glitch");
            }
        }
    }
    return result;
}

// The stimuli as the batch deck plays them, from the stored state
std::vector<std::vector<Stimulus>> played_stimuli(const Config& config, const CellPlan& plan, const Batch& batch)
{
    std::vector<std::vector<Stimulus>> result = batch_stimuli(config, plan, batch);
    for (std::vector<Stimulus>& glitch : result)
        for (Stimulus& drive : glitch)
            drive = from_stored_state(drive, config.immunity.playback_lead_ps * 1e-12);
    return result;
}

// A node belongs to a state where the state's name ends the node's own name or its instance's, as in q_q_low and
// xcell_q_low.net3
std::string renamed_node(const std::string& node, const std::map<std::string, std::string>& names)
{
    for (const auto& [from, to] : names) {
        for (std::size_t at = node.find(from); at != std::string::npos; at = node.find(from, at + 1)) {
            const std::size_t end = at + from.size();
            if (at > 0 && node[at - 1] == '_' && (end == node.size() || node[end] == '.'))
                return node.substr(0, at) + to + node.substr(end);
        }
    }
    return node;
}

std::string renamed_initial_conditions(const spice::Outcome& outcome, const std::map<std::string, std::string>& names)
{
    std::map<std::string, double> nodes;
    for (const auto& [name, volts] : outcome.values)
        // branch currents and the devices' own internal nodes carry a #
        if (name.find('#') == std::string::npos && name != "time")
            nodes[renamed_node(name, names)] = volts;
    std::string text;
    for (const auto& [name, volts] : nodes) {
        char value[40];
        std::snprintf(value, sizeof value, "%.17g", volts);
        text += ".ic v(" + name + ")=" + value + "\n";
    }
    if (text.empty())
        throw spice::SpiceError("the run " + outcome.folder.string() + " prints no node voltage");
    return text;
}

std::string batch_deck(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder, const Batch& batch,
                       const std::vector<Stimulus>& first, const std::string& stored, const std::string& analysis)
{
    const std::string state_template = spice::read_template(decks_folder, "immunity_batch_state.sp");
    const double trise = batch.temperature_c - config.kit.ambient_c;
    std::string blocks;
    for (std::size_t n = 0; n < batch.states.size(); ++n)
        blocks += spice::fill(state_template, state_fields(config, plan, sources, trise, batch.states[n], first[n]));
    return spice::fill(spice::read_template(decks_folder, "immunity_batch.sp"),
                       {{"cell", plan.cell},
                        {"row", batch.row.name()},
                        {"temperature", spice::number(batch.temperature_c)},
                        {"count", std::to_string(batch.glitches.size())},
                        {"header", sources.header},
                        {"cells", spice::heated_netlist(sources.netlist, {plan.cell, config.cells.receiver})},
                        {"states", blocks},
                        {"stored", stored},
                        {"analysis", analysis}});
}

}

spice::Run probe_run(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder,
                     const Probe& probe, const std::filesystem::path& folder)
{
    if (probe.states.empty())
        throw std::invalid_argument("a probe of " + plan.cell + " " + probe.row.name() + " holds no state");
    const std::string state_template = spice::read_template(decks_folder, "immunity_state.sp");
    const double trise = probe.temperature_c - config.kit.ambient_c;

    spice::Run run;
    run.folder = folder;
    run.expected.push_back("supply");
    std::string blocks;
    double stop = 0;
    for (const State& state : probe.states) {
        const Stimulus drive = stimulus(config, plan, probe.row, state, probe.width_s, probe.height_v);
        stop = std::max(stop, drive.judged_s);

        std::map<std::string, std::string> fields = state_fields(config, plan, sources, trise, state, drive);
        fields["from"] = spice::number(drive.excursion_from_s);
        fields["to"] = spice::number(drive.excursion_to_s);
        fields["judged"] = spice::number(drive.judged_s);
        blocks += spice::fill(state_template, fields);
        run.expected.push_back("excursion_" + state.name);
        run.expected.push_back("final_" + state.name);
    }

    run.deck = spice::fill(spice::read_template(decks_folder, "immunity.sp"),
                           {{"cell", plan.cell},
                            {"row", probe.row.name()},
                            {"temperature", spice::number(probe.temperature_c)},
                            {"width", spice::number(probe.width_s * 1e12)},
                            {"height", spice::number(probe.height_v * 1e3)},
                            {"header", sources.header},
                            {"cells", spice::heated_netlist(sources.netlist, {plan.cell, config.cells.receiver})},
                            {"states", blocks},
                            {"stop", spice::number(stop + 10e-12)},
                            {"step", spice::number(config.immunity.step_ps * 1e-12)}});
    return run;
}

bool upset(const Config& config, const Stimulus& stimulus, double excursion_v, double final_v)
{
    const double vdd = config.kit.vdd;
    const double expected = stimulus.expected == Level::high ? vdd : 0.0;
    if (stimulus.excursion && excursion_v > config.immunity.upset_share * vdd)
        return true;
    return std::abs(final_v - expected) > vdd / 2;
}

std::vector<bool> upsets(const Config& config, const CellPlan& plan, const Probe& probe, const spice::Outcome& outcome)
{
    const double supply = outcome.values.at("supply");
    if (std::abs(supply - config.kit.vdd) > supply_agreement_v)
        throw spice::SpiceError("the run " + outcome.folder.string() + " supplies " + spice::number(supply) + " V, not the configured " +
                                spice::number(config.kit.vdd) + " V");
    std::vector<bool> result;
    for (const State& state : probe.states) {
        const Stimulus drive = stimulus(config, plan, probe.row, state, probe.width_s, probe.height_v);
        result.push_back(upset(config, drive, outcome.values.at("excursion_" + state.name), outcome.values.at("final_" + state.name)));
    }
    return result;
}

// BATCHES

std::string glitch_words(const Glitch& glitch)
{
    return "width_ps=" + spice::number(glitch.width_s * 1e12) + " height_mv=" + spice::number(glitch.height_v * 1e3);
}

Stimulus from_stored_state(const Stimulus& stimulus, double lead_s)
{
    const double start = stimulus.glitch_start_s;
    const double shift = start - lead_s;
    if (!(lead_s > 0 && shift >= 0))
        throw std::logic_error("a lead of " + spice::number(lead_s * 1e12) + " ps does not fit before a glitch at " +
                               spice::number(start * 1e12) + " ps");
    Stimulus result = stimulus;
    const glitch::Timeline timeline{start, lead_s};
    for (auto& [pin, points] : result.sources)
        points = points_of(timeline.placed(wave_of(points)));
    result.glitch_start_s -= shift;
    result.excursion_from_s -= shift;
    result.excursion_to_s -= shift;
    result.judged_s -= shift;
    return result;
}

spice::Run store_run(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder,
                     const Batch& batch, const std::filesystem::path& folder)
{
    const std::vector<std::vector<Stimulus>> stimuli = batch_stimuli(config, plan, batch);
    const double start = stimuli.front().front().glitch_start_s;
    spice::Run run;
    run.folder = folder;
    run.deck = batch_deck(config, plan, sources, decks_folder, batch, stimuli.front(), "* found by this run",
                          spice::fill(spice::read_template(decks_folder, "immunity_store.sp"),
                                      {{"stop", spice::number(start)},
                                       {"kept", spice::number(start - kept_s)},
                                       {"step", spice::number(config.immunity.step_ps * 1e-12)}}));
    run.expected.push_back("time");
    run.expected.push_back("vdd");
    for (const State& state : batch.states)
        run.expected.push_back(node(config.victim_state(plan.cell).output, state));
    return run;
}

std::string initial_condition_lines(const spice::Outcome& outcome) { return renamed_initial_conditions(outcome, {}); }

StoredState stored_state(const Config& config, const CellPlan& plan, const Batch& found, const Batch& batch, const spice::Outcome& outcome)
{
    auto fail = [&](const std::string& why) {
        throw std::logic_error("the stored state of " + plan.cell + " " + found.row.name() + " cannot serve " + batch.row.name() +
                               " at " + spice::number(batch.temperature_c) + " C: " + why);
    };
    if (found.row.name() != batch.row.name() || found.temperature_c != batch.temperature_c || found.states.size() != batch.states.size())
        fail("the rows, temperatures or states differ");
    if (found.glitches.empty())
        fail("it holds no glitch");
    std::map<std::string, std::string> names;
    StoredState stored;
    const std::string output = config.victim_state(plan.cell).output;
    const Glitch& glitch = found.glitches.front();
    for (std::size_t n = 0; n < batch.states.size(); ++n) {
        const Stimulus a = stimulus(config, plan, found.row, found.states[n], glitch.width_s, glitch.height_v);
        const Stimulus b = stimulus(config, plan, batch.row, batch.states[n], glitch.width_s, glitch.height_v);
        if (a.sources.size() != b.sources.size())
            fail("the state " + batch.states[n].name + " has other sources");
        for (const auto& [pin, points] : a.sources) {
            const auto other = b.sources.find(pin);
            if (other == b.sources.end() || points.front() != other->second.front() ||
                moves_from(points, a.glitch_start_s) != moves_from(other->second, b.glitch_start_s))
                fail("the state " + batch.states[n].name + " starts " + pin + " elsewhere");
            if (a.glitch_start_s != b.glitch_start_s || history(points, a.glitch_start_s) != history(other->second, b.glitch_start_s))
                fail("the state " + batch.states[n].name + " drives " + pin + " otherwise before the glitch");
        }
        names[found.states[n].name] = batch.states[n].name;

        // STORED Q ON ITS RAIL
        const auto printed = outcome.values.find(node(output, found.states[n]));
        if (printed == outcome.values.end())
            throw spice::SpiceError("the store run " + outcome.folder.string() + " prints no Q of the state " + found.states[n].name);
        const double rail = a.rail == Level::high ? config.kit.vdd : 0.0;
        const double allowed = config.immunity.upset_share * config.kit.vdd;
        if (!(std::abs(printed->second - rail) <= allowed))
            throw spice::SpiceError("the store run " + outcome.folder.string() + " leaves Q of the state " + found.states[n].name + " at " +
                                    spice::number(printed->second) + " V, more than " + spice::number(allowed) + " V from the rail " +
                                    spice::number(rail) + " V that it must hold before the glitch");
        stored.output_v[batch.states[n].name] = printed->second;
    }
    stored.lines = renamed_initial_conditions(outcome, names);
    return stored;
}

spice::Run batch_run(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder,
                     const Batch& batch, const std::string& stored, const std::filesystem::path& folder)
{
    const std::vector<std::vector<Stimulus>> stimuli = played_stimuli(config, plan, batch);
    const std::string glitch_template = spice::read_template(decks_folder, "immunity_glitch.sp");
    const std::string measure_template = spice::read_template(decks_folder, "immunity_glitch_state.sp");
    const VictimState& roles = config.victim_state(plan.cell);

    spice::Run run;
    run.folder = folder;
    std::string glitches;
    for (std::size_t g = 0; g < batch.glitches.size(); ++g) {
        const std::string number = std::to_string(g + 1);
        std::string alters;
        std::string measures;
        std::string printed;
        double stop = 0;
        for (std::size_t n = 0; n < batch.states.size(); ++n) {
            const State& state = batch.states[n];
            const Stimulus& drive = stimuli[g][n];
            stop = std::max(stop, drive.judged_s);
            for (const auto& [pin, points] : drive.sources)
                if (points.size() > 1)
                    alters += "alter @v" + node(pin, state) + "[pwl] = " + pwl_vector(points) + "\n";
            measures += spice::fill(measure_template, {{"state", state.name},
                                                       {"glitch", number},
                                                       {"from", spice::number(drive.excursion_from_s)},
                                                       {"to", spice::number(drive.excursion_to_s)},
                                                       {"judged", spice::number(drive.judged_s)},
                                                       {"output", node(roles.output, state)}});
            for (const char* measure : {"start_", "excursion_", "final_"}) {
                printed += (printed.empty() ? "" : " ") + suffixed(measure + state.name, g + 1);
                run.expected.push_back(suffixed(std::string(measure) + state.name, g + 1));
            }
        }
        const std::string stop_text = spice::number(stop + 10e-12);
        const std::string words = glitch_words(batch.glitches[g]);
        glitches += spice::fill(glitch_template, {{"glitch", number},
                                                  {"begin", spice::begin_lines(number)},
                                                  {"alters", alters},
                                                  {"stop", stop_text},
                                                  {"step", spice::number(config.immunity.step_ps * 1e-12)},
                                                  {"measures", measures},
                                                  {"printed", printed},
                                                  {"tag", spice::tag_lines(number, words, true)}});
        run.expected.push_back(suffixed("supply", g + 1));
        run.iterations.push_back({words, std::stod(stop_text)});
    }
    std::string saved = "v(vdd)";
    for (const State& state : batch.states)
        saved += " v(" + node(roles.output, state) + ") v(excursion_" + state.name + ")";
    run.deck = batch_deck(config, plan, sources, decks_folder, batch, stimuli.front(), stored,
                          spice::fill(spice::read_template(decks_folder, "immunity_glitches.sp"), {{"saved", saved}, {"glitches", glitches}}));
    return run;
}

std::vector<std::vector<Measured>> batch_measures(const Config& config, const CellPlan& plan, const Batch& batch, const spice::Outcome& outcome,
                                                  const std::map<std::string, double>& stored_output_v)
{
    const std::vector<std::vector<Stimulus>> stimuli = played_stimuli(config, plan, batch);
    std::vector<std::vector<Measured>> result;
    for (std::size_t g = 0; g < batch.glitches.size(); ++g) {
        const double supply = outcome.values.at(suffixed("supply", g + 1));
        if (std::abs(supply - config.kit.vdd) > supply_agreement_v)
            throw spice::SpiceError("the run " + outcome.folder.string() + " supplies " + spice::number(supply) + " V under glitch " +
                                    std::to_string(g + 1) + ", not the configured " + spice::number(config.kit.vdd) + " V");
        result.emplace_back();
        for (std::size_t n = 0; n < batch.states.size(); ++n) {
            const double start = outcome.values.at(suffixed("start_" + batch.states[n].name, g + 1));
            const auto stored = stored_output_v.find(batch.states[n].name);
            if (stored == stored_output_v.end())
                throw std::logic_error("the batch " + outcome.folder.string() + " is given no stored Q of the state " + batch.states[n].name);
            if (!(std::abs(start - stored->second) <= start_agreement_v))
                throw spice::SpiceError("the run " + outcome.folder.string() + " failed: iteration " + std::to_string(g + 1) + " of " +
                                        std::to_string(batch.glitches.size()) + " (" + glitch_words(batch.glitches[g]) + ") starts Q of the state " +
                                        batch.states[n].name + " at " + spice::number(start) + " V, not at the stored " +
                                        spice::number(stored->second) + " V");
            Measured measured;
            measured.excursion_v = outcome.values.at(suffixed("excursion_" + batch.states[n].name, g + 1));
            measured.final_v = outcome.values.at(suffixed("final_" + batch.states[n].name, g + 1));
            measured.upset = upset(config, stimuli[g][n], measured.excursion_v, measured.final_v);
            result.back().push_back(measured);
        }
    }
    return result;
}

}
