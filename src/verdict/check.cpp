#include "verdict/check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "glitch/metrics.hpp"
#include "immunity/deck.hpp"
#include "spice/batch.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"

namespace aglitch::verdict {

namespace {

// The victim stores one level in each slot, by the pulse of the reference deck shifted by one slot each time. The
// receiver's clock pulses, or its data changes, one action time into a slot, once the victim's net has crossed its
// threshold. The event follows the last pulse as far as in the reference deck, where a held-high net on 1000 um at
// 125 C has settled to within 1 mV.
constexpr double slot_s = 1.2e-9;
constexpr double action_s = 0.9e-9;
constexpr double receiver_pulse_s = 300e-12;
constexpr double source_edge_s = 30e-12;
// The glitch alone runs this long past the aggressor's edge, by which its tail has fallen below half its peak. A run
// where it has not fails in glitch::measure.
constexpr double glitch_tail_s = 0.6e-9;
// the victim must sit this close to its held rail before the event, and the receiver's Q at its stored level
constexpr double settled_v = 1e-3;
// ngspice's peak in the deck and the one measured from the written waveform must agree this closely
constexpr double peak_agreement_v = 1e-4;
// a transient runs this far past the time at which Q is judged, as the immunity decks do
constexpr double judged_margin_s = 10e-12;

Level held_level(glitch::Polarity polarity) { return polarity == glitch::Polarity::held_low ? Level::low : Level::high; }

std::string text_of(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string fixed_text(double value, int decimals)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

// The times at which a run is judged
struct Timing {
    double event_s = 0;
    double ramp_s = 0;
    // a data pin's glitch alone stops here, and the capturing edge follows the glitch's end by alignment_s
    double glitch_stop_s = 0;
    double alignment_s = 0;
    // Q is judged here on the other pins
    double judged_s = 0;
    double stop_s = 0;
};

// The times of a deck whose event, where the aggressor's edge starts, is at event_s
Timing timing(const Config& config, const glitch::Point& point, const ReceiverSetup& setup, double event_s)
{
    const double settle = config.immunity.settle_ns * 1e-9;
    Timing result;
    result.event_s = event_s;
    result.ramp_s = point.slew_ps * 1e-12 / 0.6;
    if (setup.row.kind == immunity::RowKind::data) {
        result.glitch_stop_s = result.event_s + result.ramp_s + glitch_tail_s;
        result.alignment_s = setup.state.alignment_s;
        result.stop_s = result.glitch_stop_s + result.alignment_s + config.immunity.edge_ps * 1e-12 / 2 + settle + judged_margin_s;
    } else {
        result.judged_s = result.event_s + result.ramp_s + settle;
        result.stop_s = result.judged_s + judged_margin_s;
    }
    return result;
}

glitch::Wave wave_of(const Steps& steps, double vdd)
{
    glitch::Wave wave;
    wave.time = {0};
    wave.volts = {glitch::level_volts(steps.start, vdd)};
    for (const auto& [at, level] : steps.steps) {
        if (!(at > wave.time.back()))
            throw std::logic_error("the steps of a receiver source do not rise in time");
        wave.time.insert(wave.time.end(), {at, at + source_edge_s});
        wave.volts.insert(wave.volts.end(), {wave.volts.back(), glitch::level_volts(level, vdd)});
    }
    return wave;
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += (text.empty() ? "" : "\n") + line;
    return text;
}

std::string setup_name(const ReceiverSetup& setup) { return setup.row.name() + " " + setup.state.name; }

}

// STATES OF THE RECEIVER

std::vector<ReceiverSetup> check_states(const Config& config, const immunity::CellPlan& receiver, const Group& group,
                                        const immunity::ImmunityLibrary& curves)
{
    const Level held = held_level(group.polarity);
    const std::string where = describe(group) + " at " + text_of(curves.temperature_c) + " C";
    for (const immunity::ImmunePin& immune : receiver.immune)
        if (immune.pin == group.pin && immune.held == held)
            throw std::invalid_argument(where + " has no check: the receiver's pin is " + immune.reason);

    const immunity::Row* row = nullptr;
    for (const immunity::Row& candidate : receiver.rows)
        if (candidate.pin == group.pin && candidate.held == held)
            row = &candidate;
    if (!row)
        throw std::invalid_argument(where + " has no noise immunity row of " + receiver.cell);
    if (row->kind == immunity::RowKind::clear_active)
        throw std::invalid_argument(where + " is an active clear of an open latch, which the check does not prepare");

    const immunity::WrittenRow* written = nullptr;
    for (const immunity::WrittenRow& candidate : curves.rows)
        if (candidate.pin == group.pin && candidate.held == held)
            written = &candidate;
    if (!written || written->kind != immunity::WrittenRow::Kind::curve)
        throw std::invalid_argument(where + " has no curve in the noise immunity file of " + curves.cell +
                                    (written && !written->note.empty() ? " (" + written->note + ")" : ""));

    const auto listed = config.verdict_check.states.find(row->name());
    if (listed == config.verdict_check.states.end())
        throw std::invalid_argument(where + " has no states in [verdict_check.states] for the row " + row->name());
    const std::vector<immunity::State> states =
        row->kind == immunity::RowKind::data ? immunity::data_states(config, *row, written->setup_window_s) : row->states;
    std::vector<ReceiverSetup> result;
    for (const std::string& name : listed->second) {
        auto found = std::find_if(states.begin(), states.end(), [&](const immunity::State& state) { return state.name == name; });
        if (found == states.end())
            throw std::invalid_argument("[verdict_check.states] names " + name + ", which is no state of the row " + row->name() + " of " +
                                        receiver.cell);
        result.push_back({*row, *found});
    }
    return result;
}

void require_width(const Config& config, const Group& group, double width_s, double temperature_c)
{
    immunity::Row row;
    row.pin = group.pin;
    row.held = held_level(group.polarity);
    const auto found = config.verdict_check.widths_ps.find(row.name());
    if (found == config.verdict_check.widths_ps.end())
        return;
    const double width_ps = width_s * 1e12;
    const auto [narrowest, widest] = found->second;
    if (width_ps < narrowest || width_ps > widest)
        throw std::invalid_argument(describe(group) + " has a predicted glitch of " + fixed_text(width_ps, 1) + " ps at " + text_of(temperature_c) +
                                    " C, outside " + text_of(narrowest) + " to " + text_of(widest) + " ps of [verdict_check.widths_ps] " +
                                    row.name() + ", where its states set the curve");
}

// PREPARATION

Preparation preparation(const Config& config, const ReceiverSetup& setup)
{
    const ReceiverState& receiver = config.receiver_state;
    const glitch::Pulse first = glitch::victim_clock_pulse();
    const glitch::Pulse clear = glitch::receiver_reset_pulse();
    const Level idle = receiver.level(receiver.clock);
    const Level inactive = receiver.level(receiver.reset);
    const Level held = setup.row.held;
    const Level stored = setup.state.stored;
    auto action = [&](std::size_t slot) { return first.start + static_cast<double>(slot) * slot_s + action_s; };

    Preparation result;
    result.clock.start = idle;
    result.data.start = receiver.level(receiver.data);
    result.reset.start = inactive;
    // The receiver's reset stores Q low from the start, where the victim's net is not the reset, which saves the
    // victim a level. Q high is stored by a clock edge.
    const bool cleared = stored == Level::low && setup.row.pin != receiver.reset;
    if (cleared) {
        result.reset.start = other(inactive);
        result.reset.steps = {{clear.stop, inactive}};
    }
    std::ostringstream described;
    switch (setup.row.kind) {
    case immunity::RowKind::data:
        if (!cleared) {
            if (stored != held)
                result.victim.levels.push_back(stored);
            result.clock.steps = {{action(0), other(idle)}, {action(0) + receiver_pulse_s, idle}};
            described << receiver.clock << " pulses while the victim holds " << receiver.data << " " << name_of(stored);
        } else {
            described << receiver.reset << " clears the receiver at the start";
        }
        result.victim.levels.push_back(held);
        described << ", so Q stores " << name_of(stored);
        if (stored != held)
            described << ", and the victim holds " << receiver.data << " " << name_of(held);
        described << ". " << receiver.clock << " rises " << setup.state.alignment_s * 1e12
                  << " ps after the glitch's end at half height, which is to store " << name_of(held) << ".";
        break;
    case immunity::RowKind::clock:
        if (!cleared)
            result.victim.levels = {Level::low, Level::high};
        if (cleared || held == Level::low)
            result.victim.levels.push_back(held);
        result.data.start = stored;
        result.data.steps = {{action(result.victim.levels.size() - 1), other(stored)}};
        if (cleared)
            described << receiver.reset << " clears the receiver at the start while " << receiver.data << " is " << name_of(stored);
        else
            described << "The victim's net rises on " << receiver.clock << " while " << receiver.data << " is " << name_of(stored);
        described << ", so Q stores " << name_of(stored) << ", and " << receiver.data << " then changes to " << name_of(other(stored))
                  << " after the victim's last edge.";
        break;
    case immunity::RowKind::clear_inactive:
        result.victim.levels.push_back(held);
        result.data.start = stored;
        result.clock.steps = {{action(0), other(idle)}};
        if (setup.state.clock == idle)
            result.clock.steps.push_back({action(0) + receiver_pulse_s, idle});
        described << receiver.data << " is " << name_of(stored) << " and " << receiver.clock << " rises after the victim has settled"
                  << (setup.state.clock == idle ? " and falls again" : " and stays high") << ", so Q stores " << name_of(stored) << ".";
        break;
    case immunity::RowKind::clear_active:
        throw std::invalid_argument("the check does not prepare " + setup_name(setup) + ", an active clear of an open latch");
    }
    for (std::size_t k = 0; k < result.victim.levels.size(); ++k) {
        glitch::Pulse pulse = first;
        pulse.start += static_cast<double>(k) * slot_s;
        pulse.stop += static_cast<double>(k) * slot_s;
        result.victim.pulses.push_back(pulse);
    }
    result.event_s = result.victim.pulses.back().start + config.validation.reference_event_ns * 1e-9 - first.start;
    result.described = described.str();
    return result;
}

// DECK

namespace {

struct CheckDeck {
    glitch::NetDeck net;
    std::map<std::string, std::string> fields;
    // the receiver's clock as the deck runs it, which a data pin's capturing edge extends
    glitch::Wave clock;
};

void require_point(const glitch::Point& point, const ReceiverSetup& setup)
{
    if (setup.row.pin != point.pin || setup.row.held != held_level(point.polarity))
        throw std::logic_error("the receiver state " + setup_name(setup) + " belongs to no point of " + point.pin + " " +
                               glitch::name_of(point.polarity));
}

// Every field of the point's deck but its analysis and stored state, with each source placed on the timeline
CheckDeck check_deck(const Config& config, const glitch::ReferenceSources& sources, const glitch::Point& point, const ReceiverSetup& setup,
                     const Preparation& prepared, const glitch::Timeline& timeline)
{
    require_point(point, setup);
    const double vdd = config.kit.vdd;
    const ReceiverState& receiver_state = config.receiver_state;
    CheckDeck result;
    result.net = glitch::net_deck(config, sources, point, prepared.victim, timeline);
    const glitch::NetDeck& deck = result.net;

    // receiver, heated with the victim. A data pin's clock stays a pwl, so that it can gain the capturing edge by alter.
    std::vector<std::string> receiver_sources;
    glitch::Wiring receiver("xreceiver_victim", config.cells.receiver);
    receiver.connect(point.pin, deck.net.victim.receiver(), "receiving pin");
    result.clock = timeline.placed(wave_of(prepared.clock, vdd));
    if (point.pin != receiver_state.clock) {
        receiver.connect(receiver_state.clock, "receiver_clock", "clock");
        const std::string value = setup.row.kind == immunity::RowKind::data ? "pwl(" + glitch::pwl(result.clock.time, result.clock.volts) + ")"
                                                                           : glitch::source_value(result.clock, vdd);
        receiver_sources.push_back(glitch::source("receiver_clock", value));
    }
    if (point.pin != receiver_state.data) {
        receiver.connect(receiver_state.data, "receiver_data", "data");
        receiver_sources.push_back(glitch::source("receiver_data", glitch::source_value(timeline.placed(wave_of(prepared.data, vdd)), vdd)));
    }
    if (point.pin != receiver_state.reset && !prepared.reset.steps.empty()) {
        receiver.connect(receiver_state.reset, "receiver_reset", "reset pulsed at the start");
        receiver_sources.push_back(glitch::source("receiver_reset", glitch::source_value(timeline.placed(wave_of(prepared.reset, vdd)), vdd)));
    }
    for (const auto& [port, level] : receiver_state.levels)
        if (!receiver.has(port))
            receiver.connect(port, glitch::level_net(level), "input held " + name_of(level));
    for (const std::string& port : receiver_state.open)
        receiver.connect(port, "victim_receiver_" + spice::lower(port), "open output");
    receiver.supplies();
    const std::string stored_port = receiver_state.output;
    if (std::find(receiver_state.open.begin(), receiver_state.open.end(), stored_port) == receiver_state.open.end())
        throw std::invalid_argument("the receiver's output " + stored_port + " is not among the open outputs of [receiver_state]");

    const std::string receiver_text = spice::subcircuit(sources.netlist, config.cells.receiver);
    glitch::add_state_nodes(result.net.state_nodes, receiver, receiver_text);
    const double trise = point.temperature_c - config.kit.ambient_c;
    std::map<std::string, std::string>& fields = result.fields;
    fields = deck.fields;
    fields["title"] = glitch::describe(point) + ", " + setup_name(setup);
    fields["described"] = prepared.described;
    fields["receiver_sources"] = joined(receiver_sources);
    fields["receiver"] = receiver.line(receiver_text, config.cells.receiver + "_heated", "trise=" + spice::number(trise));
    fields["stored"] = "victim_receiver_" + spice::lower(stored_port);
    fields["rail"] = spice::number(glitch::level_volts(setup.state.stored, vdd));
    return result;
}

glitch::Point at_ambient(const Config& config, glitch::Point point)
{
    point.temperature_c = config.kit.ambient_c;
    return point;
}

std::string steps_text(const Steps& steps)
{
    std::ostringstream text;
    text << name_of(steps.start);
    for (const auto& [at, level] : steps.steps)
        text << " " << spice::number(at) << " " << name_of(level);
    return text.str();
}

// Everything that sets the state at the event
std::string history_text(const Preparation& prepared)
{
    std::ostringstream text;
    text << "victim";
    for (const Level level : prepared.victim.levels)
        text << " " << name_of(level);
    text << ", clock " << steps_text(prepared.clock) << ", data " << steps_text(prepared.data) << ", reset " << steps_text(prepared.reset)
         << ", event " << spice::number(prepared.event_s);
    return text.str();
}

}

std::string store_group(const Config& config, const glitch::Point& point, const ReceiverSetup& setup)
{
    require_point(point, setup);
    return describe(Group{point.cell, point.pin, point.polarity}) + ", aggressor " + config.cells.aggressor + ", " +
           history_text(preparation(config, setup));
}

std::string store_name(const Config& config, const glitch::Point& point, const ReceiverSetup& setup)
{
    require_point(point, setup);
    return point.cell + "_" + point.pin + "_" + glitch::name_of(point.polarity) + "_" + setup.state.name + "_" + config.cells.aggressor +
           "_store";
}

spice::Run store_run(const Config& config, const glitch::ReferenceSources& sources, const std::string& decks_folder,
                     const glitch::Point& point, const ReceiverSetup& setup, const std::filesystem::path& folder)
{
    const Preparation prepared = preparation(config, setup);
    CheckDeck deck = check_deck(config, sources, at_ambient(config, point), setup, prepared, {prepared.event_s, std::nullopt});
    const double step = config.validation.reference_step_ps * 1e-12 / 2;
    const double stop = prepared.event_s - reference_before_ps * 1e-12;
    std::map<std::string, std::string>& fields = deck.fields;
    fields["title"] = "stored state of " + fields["title"];
    fields["nodeset"] = "* found by this run";
    fields["analysis"] = spice::fill(spice::read_template(decks_folder, "verdict_point_store.sp"),
                                     {{"step", spice::number(step)},
                                      {"max_step", spice::number(config.validation.reference_step_ps * 1e-12)},
                                      {"stop", spice::number(stop)},
                                      {"kept_from", spice::number(stop - step * 1e-3)}});

    spice::Run run;
    run.folder = folder;
    run.deck = spice::fill(spice::read_template(decks_folder, "verdict_point.sp"), fields);
    run.expected = deck.net.state_nodes;
    return run;
}

glitch::StoredState stored_state(const Config& config, const glitch::ReferenceSources& sources, const glitch::Point& point,
                                 const ReceiverSetup& setup, const spice::Outcome& outcome)
{
    const Preparation prepared = preparation(config, setup);
    const CheckDeck deck = check_deck(config, sources, at_ambient(config, point), setup, prepared, {prepared.event_s, std::nullopt});
    return glitch::read_state(config, store_group(config, point, setup), deck.net.state_nodes, outcome);
}

spice::Run check_run(const Config& config, const glitch::ReferenceSources& sources, const std::string& decks_folder,
                     const glitch::Point& point, const ReceiverSetup& setup, const std::map<std::string, glitch::StoredState>& stores,
                     const std::filesystem::path& folder)
{
    const std::string group = store_group(config, point, setup);
    const auto store = stores.find(group);
    if (store == stores.end())
        throw std::invalid_argument("no store run holds the state of " + group + " for the deck of " + glitch::describe(point) + ", " +
                                    setup_name(setup));

    const double vdd = config.kit.vdd;
    const double lead = glitch::reference_lead_s(config);
    const Preparation prepared = preparation(config, setup);
    const Timing times = timing(config, point, setup, lead);
    CheckDeck deck = check_deck(config, sources, point, setup, prepared, {prepared.event_s, lead});
    std::map<std::string, std::string>& fields = deck.fields;
    fields["nodeset"] = glitch::nodeset_lines(store->second, deck.net.state_nodes);

    const std::string probe = deck.net.net.victim.receiver();
    std::map<std::string, std::string> analysis = {{"step", spice::number(config.validation.reference_step_ps * 1e-12 / 2)},
                                                   {"max_step", spice::number(config.validation.reference_step_ps * 1e-12)},
                                                   {"stop", spice::number(times.stop_s)},
                                                   {"probe", probe},
                                                   {"stored", fields["stored"]},
                                                   {"before", spice::number(times.event_s - reference_before_ps * 1e-12)},
                                                   {"from", spice::number(times.event_s)}};

    spice::Run run;
    run.folder = folder;
    run.expected = {"receiver_before", "stored_before", "excursion", "final"};
    if (setup.row.kind != immunity::RowKind::data) {
        analysis["judged"] = spice::number(times.judged_s);
        fields["analysis"] = spice::fill(spice::read_template(decks_folder, "verdict_point_one.sp"), analysis);
    } else {
        // The capturing edge is placed by its half-height crossing, as the immunity decks place it, and stays high
        const glitch::Wave& clock = deck.clock;
        const double half_edge = config.immunity.edge_ps * 1e-12 / 2;
        const Level idle = prepared.clock.steps.empty() ? prepared.clock.start : prepared.clock.steps.back().second;
        std::string points;
        std::size_t index = 0;
        for (std::size_t k = 0; k < clock.time.size(); ++k) {
            points += "let capture_pwl[" + std::to_string(index++) + "] = " + spice::number(clock.time[k]) + "\n";
            points += "let capture_pwl[" + std::to_string(index++) + "] = " + spice::number(clock.volts[k]) + "\n";
        }
        points += "let capture_pwl[" + std::to_string(index++) + "] = capture - " + spice::number(half_edge) + "\n";
        points += "let capture_pwl[" + std::to_string(index++) + "] = " + spice::number(glitch::level_volts(idle, vdd)) + "\n";
        points += "let capture_pwl[" + std::to_string(index++) + "] = capture + " + spice::number(half_edge) + "\n";
        points += "let capture_pwl[" + std::to_string(index++) + "] = " + spice::number(glitch::level_volts(other(idle), vdd)) + "\n";
        const std::string glitch_words = "glitch_alone";
        const std::string capture_words = "capture_after_glitch_end_ps=" + spice::number(times.alignment_s * 1e12);
        analysis["glitch_stop"] = spice::number(times.glitch_stop_s);
        analysis["departure"] = point.polarity == glitch::Polarity::held_low ? "v(" + probe + ")" : spice::number(vdd) + " - v(" + probe + ")";
        analysis["alignment"] = spice::number(times.alignment_s);
        analysis["half_edge"] = spice::number(half_edge);
        analysis["settle"] = spice::number(config.immunity.settle_ns * 1e-9);
        analysis["excursion_to"] = setup.state.stored == setup.row.held ? "judged" : "capture";
        analysis["count"] = std::to_string(index);
        analysis["capture_points"] = points;
        analysis["begin_glitch"] = spice::begin_lines("1");
        analysis["tag_glitch"] = spice::tag_lines("1", glitch_words, true);
        analysis["begin_capture"] = spice::begin_lines("2");
        analysis["tag_capture"] = spice::tag_lines("2", capture_words, true);
        fields["analysis"] = spice::fill(spice::read_template(decks_folder, "verdict_point_capture.sp"), analysis);
        // each iteration stops at the time as the deck writes it
        run.iterations = {{glitch_words, std::stod(analysis["glitch_stop"])}, {capture_words, std::stod(analysis["stop"])}};
        run.expected.insert(run.expected.end(), {"peak", "glitch_end", "capture", "judged"});
    }
    run.deck = spice::fill(spice::read_template(decks_folder, "verdict_point.sp"), fields);
    return run;
}

glitch::StoredRunOutcomes run_checks(const Config& config, const glitch::ReferenceSources& sources, const std::string& decks_folder,
                                     const std::vector<PlannedRun>& runs, const std::filesystem::path& step_folder, int jobs)
{
    if (runs.empty())
        throw std::invalid_argument("the verdict check holds no run");

    glitch::StoredRunSteps steps;
    for (const PlannedRun& planned : runs)
        steps.groups.push_back(store_group(config, planned.point, planned.setup));
    steps.store = [&](std::size_t k) {
        const PlannedRun& planned = runs[k];
        return store_run(config, sources, decks_folder, planned.point, planned.setup, step_folder / store_name(config, planned.point, planned.setup));
    };
    steps.state = [&](std::size_t k, const spice::Outcome& outcome) { return stored_state(config, sources, runs[k].point, runs[k].setup, outcome); };
    steps.run = [&](std::size_t k, const std::map<std::string, glitch::StoredState>& states) {
        return check_run(config, sources, decks_folder, runs[k].point, runs[k].setup, states, runs[k].folder);
    };
    return glitch::run_from_stores(spice::Kit::from_environment(config.kit.name), steps, step_folder, jobs);
}

// RESULT OF A RUN

StateResult check_result(const Config& config, const glitch::Point& point, const ReceiverSetup& setup, const spice::Outcome& outcome)
{
    const double vdd = config.kit.vdd;
    const std::string where = " (" + glitch::describe(point) + ", " + setup_name(setup) + ", run " + outcome.folder.string() + ")";
    auto value = [&](const std::string& name) {
        auto found = outcome.values.find(name);
        if (found == outcome.values.end())
            throw spice::SpiceError("ngspice printed no " + name + where);
        return found->second;
    };
    const Timing times = timing(config, point, setup, glitch::reference_lead_s(config));

    // PREPARED STATE
    const double held_rail = glitch::level_volts(setup.row.held, vdd);
    const double before = value("receiver_before");
    if (std::abs(before - held_rail) > settled_v)
        throw spice::SpiceError("the victim sits at " + text_of(before) + " V before the event, not at its held rail " + text_of(held_rail) +
                                " V" + where);
    const double stored_rail = glitch::level_volts(setup.state.stored, vdd);
    const double stored_before = value("stored_before");
    if (std::abs(stored_before - stored_rail) > settled_v)
        throw spice::SpiceError("the receiver's Q sits at " + text_of(stored_before) + " V before the event, not at its stored " +
                                name_of(setup.state.stored) + " level " + text_of(stored_rail) + " V" + where);

    // GLITCH
    StateResult result;
    result.state = setup.state.name;
    const glitch::Waveform waveform = glitch::read_waveform(outcome.folder / "glitch.txt");
    try {
        result.glitch = glitch::measure(waveform.time, waveform.volts, point.polarity, vdd, times.event_s);
    } catch (const glitch::MetricError& error) {
        throw glitch::MetricError(error.what() + where);
    }

    // UPSET, BY THE RULE OF THE CURVES
    immunity::Stimulus stimulus;
    stimulus.rail = setup.state.stored;
    stimulus.expected = setup.state.stored;
    if (setup.row.kind == immunity::RowKind::data) {
        if (std::abs(value("peak") - result.glitch.peak) > peak_agreement_v)
            throw spice::SpiceError("ngspice places the capturing edge after a peak of " + text_of(value("peak")) +
                                    " V, the written waveform gives " + text_of(result.glitch.peak) + " V" + where);
        const double end = value("glitch_end");
        if (!(end > result.glitch.peak_time && end < times.glitch_stop_s))
            throw spice::SpiceError("ngspice finds the glitch's end at " + text_of(end * 1e12) + " ps, outside its peak at " +
                                    text_of(result.glitch.peak_time * 1e12) + " ps and the stop of the glitch alone" + where);
        if (value("judged") + judged_margin_s > times.stop_s * (1 + 1e-9))
            throw spice::SpiceError("Q is judged at " + text_of(value("judged") * 1e12) + " ps, after the run's stop" + where);
        stimulus.expected = setup.row.held;
    }
    result.excursion_v = value("excursion");
    result.final_v = value("final");
    result.upset = immunity::upset(config, stimulus, result.excursion_v, result.final_v);
    return result;
}

// POINTS

bool TemperatureResult::upset() const
{
    if (states.empty())
        throw std::logic_error("a check at " + text_of(temperature_c) + " C holds no state");
    return std::any_of(states.begin(), states.end(), [](const StateResult& state) { return state.upset; });
}

double TemperatureResult::peak_v() const
{
    if (states.empty())
        throw std::logic_error("a check at " + text_of(temperature_c) + " C holds no state");
    double peak = states.front().glitch.peak;
    for (const StateResult& state : states)
        peak = std::max(peak, state.glitch.peak);
    return peak;
}

bool CheckedPoint::disagrees() const { return cold.upset() != judged.above_cold || hot.upset() != judged.above_hot; }

int disagreements(const std::vector<CheckedPoint>& points)
{
    return static_cast<int>(std::count_if(points.begin(), points.end(), [](const CheckedPoint& point) { return point.disagrees(); }));
}

namespace {

std::string upset_word(bool upset) { return upset ? "upset" : "held"; }

std::string above_word(bool above) { return above ? "above" : "below"; }

std::string states_upset(const TemperatureResult& result)
{
    std::string text;
    for (const StateResult& state : result.states)
        if (state.upset)
            text += (text.empty() ? "" : ", ") + state.state;
    return text.empty() ? "none" : text;
}

}

std::string point_line(const CheckedPoint& point, std::size_t number)
{
    const Judged& judged = point.judged;
    std::ostringstream text;
    text << "verdict point " << number << ": " << describe(judged.group) << " slew " << judged.slew_ps << " ps, L " << judged.length_um
         << " um, Lc " << judged.coupled_length_um << " um, " << name_of(judged.verdict) << (judged.marginal ? ", marginal" : "")
         << ". At 25 C predicted " << fixed_text(judged.cold.peak * 1e3, 1) << " mV " << above_word(judged.above_cold) << " the curve, ngspice "
         << fixed_text(point.cold.peak_v() * 1e3, 1) << " mV " << upset_word(point.cold.upset()) << ". At 125 C predicted "
         << fixed_text(judged.hot.peak * 1e3, 1) << " mV " << above_word(judged.above_hot) << " the curve, ngspice "
         << fixed_text(point.hot.peak_v() * 1e3, 1) << " mV " << upset_word(point.hot.upset()) << ". "
         << (point.disagrees() ? "DISAGREES" : "agrees");
    return text.str();
}

// REPORT

std::string check_report(const Config& config, const std::vector<CheckedPoint>& points, const std::string& run, int store_runs,
                         int check_runs, double seconds)
{
    const int missed = disagreements(points);
    std::ostringstream text;
    text << "# Verdict against ngspice\n\n"
         << "Each point of config/verdict_points.toml is judged afresh from the glitch tables and the noise immunity curves of "
         << config.cells.receiver << ", and then run in ngspice at 25 C and at 125 C. The deck holds the victim cell, the coupled Metal3 "
            "net, the aggressor's " << config.cells.aggressor << " and the receiver " << config.cells.receiver
         << ", as the glitch reference deck does. At 125 C the victim and the receiver are heated by trise = 100 and the victim's wire "
            "by the resistors' dtemp, and the aggressor side stays at 25 C.\n\n"
         << "The receiver runs in the states of its noise immunity row that set the lowest height of the curve, as "
            "[verdict_check.states] lists them, each prepared before the event by the victim's own levels and the receiver's clock, data "
            "or reset. A store run of each such history runs it at "
         << text_of(config.kit.ambient_c)
         << " C to just before the event and prints every node voltage. Each point's deck then starts from the operating point at "
            "that state, with every source held at its level at the event, and the aggressor's edge starts "
         << text_of(config.validation.reference_lead_ps)
         << " ps after time 0. A data pin's capturing edge follows the end of the glitch at half height by the alignment of its "
            "state, as the immunity decks place it. A point upsets at a temperature where any of its states upsets, by the rule of "
            "the curves: Q leaves its rail by more than "
         << fixed_text(config.immunity.upset_share * 100, 0) << " % of VDD in the window, or lies on the far side of VDD/2 "
         << text_of(config.immunity.settle_ns) << " ns after the glitch or the capturing edge. A point disagrees where ngspice's upset at "
            "either temperature differs from the verdict's place above or below the curve.\n\n";

    int above_cold = 0, above_hot = 0, upset_cold = 0, upset_hot = 0;
    for (const CheckedPoint& point : points) {
        above_cold += point.judged.above_cold ? 1 : 0;
        above_hot += point.judged.above_hot ? 1 : 0;
        upset_cold += point.cold.upset() ? 1 : 0;
        upset_hot += point.hot.upset() ? 1 : 0;
    }
    text << "## Result\n\n| points | above the curve at 25 C | upset at 25 C | above the curve at 125 C | upset at 125 C | disagreements |\n"
         << "|---|---|---|---|---|---|\n| " << points.size() << " | " << above_cold << " | " << upset_cold << " | " << above_hot << " | "
         << upset_hot << " | " << missed << " |\n\n";
    if (above_cold + above_hot == 0)
        text << "No point of the list lies above a curve, so this run shows that the receiver holds where the verdict calls a point "
                "safe, and cannot show that it upsets where the verdict puts a glitch above the curve.\n\n";

    text << "## Points\n\n"
         << "Peaks are in mV at the receiving pin, the predicted one from the glitch tables and ngspice's the largest over the states. "
            "Curve heights are at the predicted width.\n\n"
         << "| # | group | slew (ps) | L (um) | Lc (um) | class | marginal | predicted 25 C | curve 25 C | ngspice 25 C | upset 25 C | "
            "predicted 125 C | curve 125 C | ngspice 125 C | upset 125 C | agreement |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (std::size_t k = 0; k < points.size(); ++k) {
        const CheckedPoint& point = points[k];
        const Judged& judged = point.judged;
        text << "| " << k + 1 << " | " << describe(judged.group) << " | " << text_of(judged.slew_ps) << " | " << text_of(judged.length_um)
             << " | " << text_of(judged.coupled_length_um) << " | " << name_of(judged.verdict);
        if (judged.verdict != point.chosen.verdict)
            text << " (" << name_of(point.chosen.verdict) << " when chosen)";
        text << " | " << (judged.marginal ? "yes" : "no") << " | " << fixed_text(judged.cold.peak * 1e3, 1) << " | "
             << fixed_text(judged.curve_cold_v * 1e3, 1) << " | " << fixed_text(point.cold.peak_v() * 1e3, 1) << " | "
             << upset_word(point.cold.upset()) << " | " << fixed_text(judged.hot.peak * 1e3, 1) << " | "
             << fixed_text(judged.curve_hot_v * 1e3, 1) << " | " << fixed_text(point.hot.peak_v() * 1e3, 1) << " | "
             << upset_word(point.hot.upset()) << " | " << (point.disagrees() ? "**disagrees**" : "agrees") << " |\n";
    }

    text << "\n## States\n\nThe states of the receiver that upset at each temperature, and ngspice's width at half height in ps.\n\n"
         << "| # | states run | upset at 25 C | width 25 C | upset at 125 C | width 125 C |\n|---|---|---|---|---|---|\n";
    for (std::size_t k = 0; k < points.size(); ++k) {
        const CheckedPoint& point = points[k];
        std::string names;
        for (const StateResult& state : point.cold.states)
            names += (names.empty() ? "" : ", ") + state.state;
        text << "| " << k + 1 << " | " << names << " | " << states_upset(point.cold) << " | "
             << fixed_text(point.cold.states.front().glitch.width * 1e12, 1) << " | " << states_upset(point.hot) << " | "
             << fixed_text(point.hot.states.front().glitch.width * 1e12, 1) << " |\n";
    }

    text << "\n## Disagreements\n\n";
    if (missed == 0) {
        text << "None.\n";
    } else {
        text << "Each stays in the list.\n\n";
        for (std::size_t k = 0; k < points.size(); ++k)
            if (points[k].disagrees())
                text << "- " << point_line(points[k], k + 1) << "\n";
    }

    text << "\n## Run\n\nGenerated by " << run << ". " << store_runs << (store_runs == 1 ? " store run" : " store runs") << " and "
         << check_runs << " check runs of ngspice took " << fixed_text(seconds, 1) << " s.\n";
    return text.str();
}

}
