#include "glitch/reference.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "wire/network.hpp"

namespace aglitch::glitch {

namespace {

// ngspice's own extremes and the ones read from the written waveform must agree this closely
constexpr double waveform_agreement_v = 1e-4;
// the victim must sit this close to its held rail before the aggressor moves, and the receiver's Q at its stored level
constexpr double settled_v = 1e-3;
// A held-high victim charges a long line slowly, to within 10 mV of VDD only about 1.5 ns after its clock edge on
// 1000 um at 125 C. The receiver's clock therefore pulses late, 0.9 ns before the event, and the kick of its edges on
// the line has decayed below 1 mV by the event.
constexpr double receiver_clock_lead_s = 900e-12;
constexpr double receiver_clock_width_s = 300e-12;
// the receiver's Q must not leave its stored rail by more than this share of VDD during the glitch
constexpr double upset_share = 0.1;

}

std::string instance(const std::string& name, const std::string& subcircuit_text, const std::map<std::string, std::string>& nets,
                     const std::string& cell, const std::string& parameters)
{
    const std::vector<std::string> ports = spice::ports(subcircuit_text);
    std::ostringstream line;
    line << name;
    for (const std::string& port : ports) {
        auto found = nets.find(port);
        if (found == nets.end())
            throw std::invalid_argument("instance " + name + " of " + cell + " has no net for its port " + port);
        line << " " << found->second;
    }
    for (const auto& [port, net] : nets)
        if (std::find(ports.begin(), ports.end(), port) == ports.end())
            throw std::invalid_argument("instance " + name + " of " + cell + " is given a net for " + port + ", which is no port of it");
    line << " " << cell;
    if (!parameters.empty())
        line << " " << parameters;
    return line.str();
}

std::string level_net(Level level) { return level == Level::high ? "vdd" : "0"; }

double level_volts(Level level, double vdd) { return level == Level::high ? vdd : 0.0; }

Wiring::Wiring(std::string name, std::string cell) : name_(std::move(name)), cell_(std::move(cell)) {}

void Wiring::connect(const std::string& port, const std::string& net, const std::string& role)
{
    auto [found, added] = roles_.emplace(port, role);
    if (!added)
        throw std::invalid_argument("the port " + port + " of " + name_ + " (" + cell_ + ") has two roles, " + found->second + " and " +
                                    role);
    nets_[port] = net;
}

bool Wiring::has(const std::string& port) const { return nets_.count(port) > 0; }

void Wiring::supplies()
{
    connect("VDD", "vdd", "supply");
    connect("VSS", "0", "ground");
}

std::string Wiring::line(const std::string& subcircuit_text, const std::string& cell, const std::string& parameters) const
{
    return instance(name_, subcircuit_text, nets_, cell, parameters);
}

// SOURCES

std::string pwl(const std::vector<double>& time, const std::vector<double>& volts)
{
    std::ostringstream text;
    for (std::size_t k = 0; k < time.size(); ++k)
        text << (k ? " " : "") << spice::number(time[k]) << " " << spice::number(volts[k]);
    return text.str();
}

namespace {

void require_corners(const Wave& wave)
{
    if (wave.time.empty() || wave.time.size() != wave.volts.size())
        throw std::invalid_argument("a source wave gives " + std::to_string(wave.time.size()) + " times and " +
                                    std::to_string(wave.volts.size()) + " levels");
}

}

double level_at(const Wave& wave, double time_s)
{
    require_corners(wave);
    if (time_s <= wave.time.front())
        return wave.volts.front();
    for (std::size_t k = 1; k < wave.time.size(); ++k) {
        if (time_s > wave.time[k])
            continue;
        const double span = wave.time[k] - wave.time[k - 1];
        if (!(span > 0))
            return wave.volts[k];
        return wave.volts[k - 1] + (wave.volts[k] - wave.volts[k - 1]) * (time_s - wave.time[k - 1]) / span;
    }
    return wave.volts.back();
}

Wave pulse_wave(Level idle, const std::vector<Pulse>& pulses, double vdd)
{
    if (pulses.empty())
        throw std::invalid_argument("a pulsed source holds no pulse");
    const double rest = level_volts(idle, vdd);
    const double away = level_volts(other(idle), vdd);
    Wave wave;
    wave.time = {0};
    wave.volts = {pulses.front().start <= 0 ? away : rest};
    for (std::size_t k = 0; k < pulses.size(); ++k) {
        const Pulse& pulse = pulses[k];
        if (k > 0 && !(pulse.start > pulses[k - 1].stop + pulses[k - 1].edge))
            throw std::invalid_argument("a pulse starts before the one before it has ended");
        if (k > 0 || pulse.start > 0) {
            wave.time.insert(wave.time.end(), {pulse.start, pulse.start + pulse.edge});
            wave.volts.insert(wave.volts.end(), {rest, away});
        }
        wave.time.insert(wave.time.end(), {pulse.stop, pulse.stop + pulse.edge});
        wave.volts.insert(wave.volts.end(), {away, rest});
    }
    return wave;
}

std::string source_value(const Wave& wave, double vdd)
{
    require_corners(wave);
    const bool still = std::all_of(wave.volts.begin(), wave.volts.end(), [&](double volts) { return volts == wave.volts.front(); });
    if (!still)
        return "pwl(" + pwl(wave.time, wave.volts) + ")";
    if (wave.volts.front() == vdd)
        return "{vdd}";
    return spice::number(wave.volts.front());
}

Wave Timeline::placed(const Wave& history) const
{
    if (!lead_s)
        return history;
    const double held = level_at(history, event_s);
    Wave wave;
    wave.time = {0};
    wave.volts = {held};
    for (std::size_t k = 0; k < history.time.size(); ++k) {
        if (!(history.time[k] > event_s))
            continue;
        if (wave.time.size() == 1) {
            wave.time.push_back(*lead_s);
            wave.volts.push_back(held);
        }
        wave.time.push_back(history.time[k] - event_s + *lead_s);
        wave.volts.push_back(history.volts[k]);
    }
    return wave;
}

std::string source(const std::string& net, const std::string& value) { return "v" + net + " " + net + " 0 " + value; }

// PULSES BEFORE THE EVENT

Pulse victim_clock_pulse() { return {100e-12, 600e-12, 30e-12}; }

Pulse receiver_clock_pulse(const Config& config)
{
    const double event = config.validation.reference_event_ns * 1e-9;
    return {event - receiver_clock_lead_s, event - receiver_clock_lead_s + receiver_clock_width_s, 30e-12};
}

Pulse receiver_reset_pulse() { return {0, 100e-12, 30e-12}; }

Level receiver_stored(const Config& config, const std::string& pin, Polarity polarity)
{
    const ReceiverState& state = config.receiver_state;
    if (pin == state.data)
        return polarity == Polarity::held_low ? Level::low : Level::high;
    return state.level(state.data);
}

std::string describe_receiver(const Config& config, const std::string& pin)
{
    const ReceiverState& state = config.receiver_state;
    const bool clock_receives = pin == state.clock;
    const std::string pulsed = clock_receives ? state.reset : state.clock;
    const Level data = state.level(state.data);

    std::ostringstream text;
    text << pin << " carries the victim's held level. ";
    if (pin == state.data) {
        const Pulse clock = receiver_clock_pulse(config);
        text << state.clock << " pulses " << name_of(other(state.level(state.clock))) << " from " << clock.start * 1e12 << " to "
             << (clock.stop + clock.edge) * 1e12 << " ps, after the victim has settled, so Q stores the held level.";
    } else if (clock_receives) {
        const Pulse reset = receiver_reset_pulse();
        text << state.data << " is " << name_of(data) << ", and " << state.reset << " is " << name_of(other(state.level(state.reset)))
             << " from the start until " << (reset.stop + reset.edge) * 1e12 << " ps, so Q = " << state.data << " = " << name_of(data)
             << " and a glitch across the threshold of " << pin << " captures the value already stored.";
    } else {
        const Pulse clock = receiver_clock_pulse(config);
        text << state.data << " is " << name_of(data) << ", and " << state.clock << " pulses " << name_of(other(state.level(state.clock)))
             << " from " << clock.start * 1e12 << " to " << (clock.stop + clock.edge) * 1e12 << " ps, after the victim has settled, so Q = "
             << state.data << " = " << name_of(data) << ".";
    }
    for (const auto& [port, level] : state.levels)
        if (port != pin && port != state.data && port != pulsed)
            text << " " << port << " is " << name_of(level) << ".";
    return text.str();
}

// THE NET, ITS DRIVERS AND THE AGGRESSOR'S RECEIVER

NetDeck net_deck(const Config& config, const ReferenceSources& sources, const Point& point, const VictimSequence& victim,
                 const Timeline& timeline)
{
    const double vdd = config.kit.vdd;
    const double trise = point.temperature_c - config.kit.ambient_c;
    const bool held_low = point.polarity == Polarity::held_low;
    const VictimState& victim_state = config.victim_state(point.cell);
    const ReceiverState& receiver_state = config.receiver_state;
    if (victim.levels.empty() || victim.levels.size() != victim.pulses.size())
        throw std::invalid_argument("the victim's sequence gives " + std::to_string(victim.levels.size()) + " levels and " +
                                    std::to_string(victim.pulses.size()) + " pulses");
    const Level held = held_low ? Level::low : Level::high;
    if (victim.levels.back() != held)
        throw std::invalid_argument("the victim's sequence ends " + name_of(victim.levels.back()) + ", not at its held level " + name_of(held));

    NetDeck deck;
    deck.net = point_net(config, point, point.temperature_c);
    const wire::CoupledNet& net = deck.net;

    const std::string victim_text = spice::subcircuit(sources.netlist, point.cell);
    const std::string receiver_text = spice::subcircuit(sources.netlist, config.cells.receiver);
    const std::string aggressor_text = spice::subcircuit(sources.netlist, config.cells.aggressor);

    // victim, its state clocked in through its data pin, each level held from halfway after the pulse before
    std::vector<std::string> victim_sources;
    Wiring driver("xvictim", point.cell);
    driver.connect(victim_state.output, net.victim.driver(), "output");
    driver.connect(victim_state.data, "victim_data", "data");
    Wave data;
    data.time = {0};
    data.volts = {level_volts(victim.levels.front(), vdd)};
    for (std::size_t k = 1; k < victim.levels.size(); ++k) {
        const Pulse& before = victim.pulses[k - 1];
        const double change = (before.stop + before.edge + victim.pulses[k].start) / 2;
        data.time.insert(data.time.end(), {change, change + before.edge});
        data.volts.insert(data.volts.end(), {data.volts.back(), level_volts(victim.levels[k], vdd)});
    }
    victim_sources.push_back(source("victim_data", source_value(timeline.placed(data), vdd)));
    driver.connect(victim_state.clock, "victim_clock", "clock");
    const Wave clock = pulse_wave(victim_state.clock_idle, victim.pulses, vdd);
    victim_sources.push_back(source("victim_clock", source_value(timeline.placed(clock), vdd)));
    for (const auto& [port, level] : victim_state.inputs)
        driver.connect(port, level_net(level), "input held " + name_of(level));
    for (const std::string& port : victim_state.open)
        driver.connect(port, "victim_" + spice::lower(port), "open output");
    driver.supplies();

    // aggressor's receiver, at ambient
    Wiring aggressor_receiver("xreceiver_aggressor", config.cells.receiver);
    aggressor_receiver.connect(config.cells.aggressor_receiver_pin, net.aggressor.receiver(), "receiving pin");
    for (const auto& [port, level] : receiver_state.levels)
        if (!aggressor_receiver.has(port))
            aggressor_receiver.connect(port, level_net(level), "input held " + name_of(level));
    for (const std::string& port : receiver_state.open)
        aggressor_receiver.connect(port, "aggressor_receiver_" + spice::lower(port), "open output");
    aggressor_receiver.supplies();

    Wiring aggressor("xaggressor", config.cells.aggressor);
    aggressor.connect("X", net.aggressor.driver(), "output");
    aggressor.connect("A", "aggressor_input", "input");
    aggressor.supplies();

    // The aggressor edge is written here for each polarity, apart from the solver's own ramp.
    const double edge = point.slew_ps * 1e-12 / 0.6;
    Wave aggressor_input;
    aggressor_input.time = {0, timeline.event_s, timeline.event_s + edge};
    aggressor_input.volts = held_low ? std::vector<double>{0, 0, vdd} : std::vector<double>{vdd, vdd, 0};
    aggressor_input = timeline.placed(aggressor_input);

    std::string joined_sources;
    for (const std::string& line : victim_sources)
        joined_sources += (joined_sources.empty() ? "" : "\n") + line;

    std::map<std::string, std::string>& fields = deck.fields;
    fields["title"] = describe(point);
    fields["header"] = sources.header;
    fields["cells"] = spice::heated_netlist(sources.netlist, {point.cell, config.cells.receiver, config.cells.aggressor});
    fields["victim_sources"] = joined_sources;
    fields["victim"] = driver.line(victim_text, point.cell + "_heated", "trise=" + spice::number(trise));
    fields["aggressor_input"] = pwl(aggressor_input.time, aggressor_input.volts);
    fields["aggressor"] = aggressor.line(aggressor_text, config.cells.aggressor, "");
    fields["aggressor_receiver"] = aggressor_receiver.line(receiver_text, config.cells.receiver, "");
    fields["tnom"] = spice::number(config.metal3.reference_temperature_k - 273.15);
    fields["network"] = wire::spice_elements(net, config.metal3.alpha_per_k, config.kit.ambient_c, "rwire");

    add_state_nodes(deck.state_nodes, driver, victim_text);
    add_state_nodes(deck.state_nodes, aggressor, aggressor_text);
    add_state_nodes(deck.state_nodes, aggressor_receiver, receiver_text);
    return deck;
}

// STORED STATE

bool state_node(const std::string& name)
{
    if (name.find('#') != std::string::npos)
        return false;
    if (name.find('.') != std::string::npos)
        return true;
    for (const char* prefix : {"victim_", "receiver_", "aggressor_receiver_"})
        if (name.rfind(prefix, 0) == 0)
            return true;
    return false;
}

void add_state_nodes(std::vector<std::string>& nodes, const Wiring& wiring, const std::string& subcircuit_text)
{
    for (const std::string& node : spice::internal_nodes(subcircuit_text))
        nodes.push_back(spice::lower(wiring.name() + "." + node));
    for (const auto& [port, net] : wiring.nets())
        if (state_node(net) && std::find(nodes.begin(), nodes.end(), net) == nodes.end())
            nodes.push_back(net);
}

std::string store_group(const Config& config, const Point& point)
{
    return point.cell + " " + point.pin + " " + name_of(point.polarity) + ", aggressor " + config.cells.aggressor;
}

std::string store_name(const Config& config, const Point& point)
{
    return point.cell + "_" + point.pin + "_" + name_of(point.polarity) + "_" + config.cells.aggressor + "_store";
}

std::string nodeset_lines(const StoredState& state, const std::vector<std::string>& nodes)
{
    if (nodes.empty())
        throw std::invalid_argument("a deck from the stored state of " + state.group + " sets no node");
    std::string text;
    for (const std::string& node : nodes) {
        auto found = state.nodes.find(node);
        if (found == state.nodes.end())
            throw std::runtime_error("the store run " + state.folder.string() + " of " + state.group + " holds no voltage of " + node);
        char value[40];
        std::snprintf(value, sizeof value, "%.17g", found->second);
        text += (text.empty() ? "" : "\n") + std::string(".nodeset v(") + node + ")=" + value;
    }
    return text;
}

namespace {

struct ReferenceDeck {
    wire::CoupledNet net;
    std::map<std::string, std::string> fields;
    std::vector<std::string> state_nodes;
};

// Every field of the point's reference deck but its analysis, with each source placed on the timeline
ReferenceDeck reference_deck(const Config& config, const ReferenceSources& sources, const Point& point, const Timeline& timeline)
{
    const double vdd = config.kit.vdd;
    const double trise = point.temperature_c - config.kit.ambient_c;
    const double event = config.validation.reference_event_ns * 1e-9;
    const bool held_low = point.polarity == Polarity::held_low;
    const ReceiverState& receiver_state = config.receiver_state;

    // the victim's pulse and the reset must be over before the receiver's clock pulses
    const Pulse victim_pulse = victim_clock_pulse();
    const Pulse clock_pulse = receiver_clock_pulse(config);
    const Pulse reset_pulse = receiver_reset_pulse();
    const double settling = std::max(victim_pulse.stop + victim_pulse.edge, reset_pulse.stop + reset_pulse.edge);
    if (!(clock_pulse.start > settling)) {
        std::ostringstream text;
        text << "the reference event at " << event * 1e9 << " ns leaves the receiver's clock no time after the victim's pulse, which ends at "
             << settling * 1e9 << " ns";
        throw std::invalid_argument(text.str());
    }

    NetDeck deck = net_deck(config, sources, point, {{held_low ? Level::low : Level::high}, {victim_pulse}}, timeline);
    const wire::CoupledNet& net = deck.net;
    const std::string receiver_text = spice::subcircuit(sources.netlist, config.cells.receiver);

    // victim's receiver, heated with the victim, storing Q equal to its D
    std::vector<std::string> receiver_sources;
    Wiring receiver("xreceiver_victim", config.cells.receiver);
    receiver.connect(point.pin, net.victim.receiver(), "receiving pin");
    if (point.pin == receiver_state.clock) {
        receiver.connect(receiver_state.reset, "receiver_reset", "reset pulsed at the start");
        const Wave reset = pulse_wave(receiver_state.level(receiver_state.reset), {reset_pulse}, vdd);
        receiver_sources.push_back(source("receiver_reset", source_value(timeline.placed(reset), vdd)));
    } else {
        receiver.connect(receiver_state.clock, "receiver_clock", "clock pulsed after the victim settles");
        const Wave clock = pulse_wave(receiver_state.level(receiver_state.clock), {clock_pulse}, vdd);
        receiver_sources.push_back(source("receiver_clock", source_value(timeline.placed(clock), vdd)));
    }
    for (const auto& [port, level] : receiver_state.levels)
        if (!receiver.has(port))
            receiver.connect(port, level_net(level), "input held " + name_of(level));
    for (const std::string& port : receiver_state.open)
        receiver.connect(port, "victim_receiver_" + spice::lower(port), "open output");
    receiver.supplies();
    add_state_nodes(deck.state_nodes, receiver, receiver_text);

    std::string joined_sources;
    for (const std::string& line : receiver_sources)
        joined_sources += (joined_sources.empty() ? "" : "\n") + line;

    ReferenceDeck result;
    result.net = deck.net;
    result.state_nodes = deck.state_nodes;
    std::map<std::string, std::string>& fields = result.fields;
    fields = deck.fields;
    fields["receiver_sources"] = joined_sources;
    fields["receivers"] = receiver.line(receiver_text, config.cells.receiver + "_heated", "trise=" + spice::number(trise)) + "\n" +
                          fields["aggressor_receiver"];
    fields.erase("aggressor_receiver");

    const std::string stored_port = config.receiver_state.output;
    if (std::find(receiver_state.open.begin(), receiver_state.open.end(), stored_port) == receiver_state.open.end())
        throw std::invalid_argument("the receiver's output " + stored_port + " is not among the open outputs of [receiver_state]");
    fields["step"] = spice::number(config.validation.reference_step_ps * 1e-12 / 2);
    fields["max_step"] = spice::number(config.validation.reference_step_ps * 1e-12);
    return result;
}

Point at_ambient(const Config& config, Point point)
{
    point.temperature_c = config.kit.ambient_c;
    return point;
}

}

double reference_lead_s(const Config& config) { return config.validation.reference_lead_ps * 1e-12; }

double reference_stop_s(const Config& config)
{
    return reference_lead_s(config) + (config.validation.reference_stop_ns - config.validation.reference_event_ns) * 1e-9;
}

spice::Run store_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                     const std::filesystem::path& folder)
{
    const double event = config.validation.reference_event_ns * 1e-9;
    const double stop = event - reference_before_ps * 1e-12;
    ReferenceDeck deck = reference_deck(config, sources, at_ambient(config, point), {event, std::nullopt});

    // A tran that keeps only its last time point prints each node as one "name = value" line.
    const double step = config.validation.reference_step_ps * 1e-12 / 2;
    deck.fields["stop"] = spice::number(stop);
    deck.fields["kept_from"] = spice::number(stop - step * 1e-3);
    deck.fields["group"] = store_group(config, point);

    spice::Run run;
    run.folder = folder;
    run.deck = spice::fill(spice::read_template(decks_folder, "coupled_net_store.sp"), deck.fields);
    run.expected = deck.state_nodes;
    return run;
}

StoredState read_state(const Config& config, const std::string& group, const std::vector<std::string>& nodes, const spice::Outcome& outcome)
{
    StoredState state;
    state.group = group;
    state.folder = outcome.folder;
    const double vdd = config.kit.vdd;
    for (const std::string& node : nodes) {
        auto found = outcome.values.find(node);
        if (found == outcome.values.end())
            throw std::runtime_error("the store run " + outcome.folder.string() + " of " + group + " prints no voltage of " + node);
        // a node of a cell at rest lies within its rails, and half a supply beyond them is no state at all
        if (!(std::abs(found->second - vdd / 2) <= vdd))
            throw std::runtime_error("the store run " + outcome.folder.string() + " of " + group + " prints " + node + " at " +
                                     spice::number(found->second) + " V, outside -VDD/2 to 3 VDD/2");
        state.nodes[node] = found->second;
    }
    return state;
}

StoredState stored_state(const Config& config, const ReferenceSources& sources, const Point& point, const spice::Outcome& outcome)
{
    const Timeline history{config.validation.reference_event_ns * 1e-9, std::nullopt};
    const ReferenceDeck deck = reference_deck(config, sources, at_ambient(config, point), history);
    return read_state(config, store_group(config, point), deck.state_nodes, outcome);
}

spice::Run reference_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                         const std::map<std::string, StoredState>& stores, const std::filesystem::path& folder)
{
    const std::string group = store_group(config, point);
    auto store = stores.find(group);
    if (store == stores.end())
        throw std::invalid_argument("no store run holds the state of " + group + " for the deck of " + describe(point));

    const double lead = reference_lead_s(config);
    ReferenceDeck deck = reference_deck(config, sources, point, {config.validation.reference_event_ns * 1e-9, lead});
    std::map<std::string, std::string>& fields = deck.fields;
    fields["nodeset"] = nodeset_lines(store->second, deck.state_nodes);
    fields["stop"] = spice::number(reference_stop_s(config));
    fields["probe"] = deck.net.victim.receiver();
    fields["stored"] = "victim_receiver_" + spice::lower(config.receiver_state.output);
    fields["before"] = spice::number(lead - reference_before_ps * 1e-12);
    fields["from"] = spice::number(lead);

    spice::Run run;
    run.folder = folder;
    run.deck = spice::fill(spice::read_template(decks_folder, "coupled_net.sp"), fields);
    run.expected = {"receiver_before", "receiver_highest", "receiver_lowest", "stored_before", "stored_highest", "stored_lowest"};
    return run;
}

StoredRunOutcomes run_from_stores(const spice::Kit& kit, const StoredRunSteps& steps, const std::filesystem::path& step_folder, int jobs)
{
    if (steps.groups.empty())
        throw std::invalid_argument("a step of runs from stored states holds no run");

    // STORE RUNS
    std::vector<spice::Run> stores;
    std::vector<std::size_t> firsts;
    std::set<std::string> seen;
    for (std::size_t k = 0; k < steps.groups.size(); ++k) {
        if (!seen.insert(steps.groups[k]).second)
            continue;
        firsts.push_back(k);
        stores.push_back(steps.store(k));
    }
    const std::vector<spice::Outcome> stored = spice::execute(kit, step_folder, stores, jobs);
    std::map<std::string, StoredState> states;
    for (std::size_t n = 0; n < firsts.size(); ++n)
        states[steps.groups[firsts[n]]] = steps.state(firsts[n], stored[n]);

    // RUNS FROM THE STORED STATES
    std::vector<spice::Run> runs;
    for (std::size_t k = 0; k < steps.groups.size(); ++k)
        runs.push_back(steps.run(k, states));
    StoredRunOutcomes result;
    result.outcomes = spice::execute(kit, step_folder, runs, jobs);
    result.store_runs = static_cast<int>(stores.size());
    result.runs = static_cast<int>(runs.size());
    return result;
}

StoredRunOutcomes run_references(const ReferenceSources& sources, const std::string& decks_folder, const std::vector<ReferencePoint>& points,
                                 const std::filesystem::path& step_folder, int jobs)
{
    if (points.empty())
        throw std::invalid_argument("a step of reference runs holds no point");
    for (const ReferencePoint& entry : points)
        if (!entry.config)
            throw std::invalid_argument("the reference point " + describe(entry.point) + " has no configuration");

    StoredRunSteps steps;
    for (const ReferencePoint& entry : points)
        steps.groups.push_back(store_group(*entry.config, entry.point));
    steps.store = [&](std::size_t k) {
        const ReferencePoint& entry = points[k];
        return store_run(*entry.config, sources, decks_folder, entry.point, step_folder / store_name(*entry.config, entry.point));
    };
    steps.state = [&](std::size_t k, const spice::Outcome& outcome) { return stored_state(*points[k].config, sources, points[k].point, outcome); };
    steps.run = [&](std::size_t k, const std::map<std::string, StoredState>& states) {
        return reference_run(*points[k].config, sources, decks_folder, points[k].point, states, points[k].folder);
    };
    return run_from_stores(spice::Kit::from_environment(points.front().config->kit.name), steps, step_folder, jobs);
}

Waveform read_waveform(const std::filesystem::path& file)
{
    std::ifstream stream(file);
    if (!stream)
        throw std::runtime_error("no waveform " + file.string());
    Waveform waveform;
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream words(line);
        double time = 0;
        double volts = 0;
        std::string rest;
        if (!(words >> time >> volts) || (words >> rest))
            throw std::runtime_error(file.string() + " line " + std::to_string(number) + " is not a time and a voltage: " + line);
        waveform.time.push_back(time);
        waveform.volts.push_back(volts);
    }
    if (waveform.time.size() < 10)
        throw std::runtime_error(file.string() + " holds fewer than 10 samples");
    return waveform;
}

Glitch reference_glitch(const Config& config, const Point& point, const spice::Outcome& outcome)
{
    const double vdd = config.kit.vdd;
    const bool held_low = point.polarity == Polarity::held_low;
    const std::string where = " (" + describe(point) + ", run " + outcome.folder.string() + ")";
    auto value = [&](const std::string& name) {
        auto found = outcome.values.find(name);
        if (found == outcome.values.end())
            throw std::runtime_error("ngspice printed no " + name + where);
        return found->second;
    };

    const double before = value("receiver_before");
    const double rail = held_low ? 0.0 : vdd;
    if (std::abs(before - rail) > settled_v) {
        std::ostringstream text;
        text << "the victim sits at " << before << " V before the event, not at its held rail " << rail << " V" << where;
        throw std::runtime_error(text.str());
    }

    const Level stored = receiver_stored(config, point.pin, point.polarity);
    const double stored_rail = level_volts(stored, vdd);
    const double stored_before = value("stored_before");
    if (std::abs(stored_before - stored_rail) > settled_v) {
        std::ostringstream text;
        text << "the receiver's Q sits at " << stored_before << " V before the event, not at its stored " << name_of(stored) << " level "
             << stored_rail << " V" << where;
        throw std::runtime_error(text.str());
    }
    const double stored_departure = std::max(std::abs(value("stored_highest") - stored_rail), std::abs(value("stored_lowest") - stored_rail));
    if (stored_departure > upset_share * vdd) {
        std::ostringstream text;
        text << "the receiver's Q leaves its stored " << name_of(stored) << " level by " << stored_departure << " V during the glitch"
             << where;
        throw std::runtime_error(text.str());
    }

    const Waveform waveform = read_waveform(outcome.folder / "glitch.txt");
    Glitch glitch;
    try {
        glitch = measure(waveform.time, waveform.volts, point.polarity, vdd, reference_lead_s(config));
    } catch (const MetricError& error) {
        throw MetricError(error.what() + where);
    }

    const double highest = held_low ? value("receiver_highest") : vdd - value("receiver_lowest");
    const double lowest = held_low ? value("receiver_lowest") : vdd - value("receiver_highest");
    const double measured = std::abs(highest) >= std::abs(lowest) ? highest : lowest;
    if (std::abs(measured - glitch.peak) > waveform_agreement_v) {
        std::ostringstream text;
        text << "ngspice measures a peak of " << measured << " V, the written waveform gives " << glitch.peak << " V" << where;
        throw std::runtime_error(text.str());
    }
    return glitch;
}

}
