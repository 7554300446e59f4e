#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include <gtest/gtest.h>

#include "environment.hpp"
#include "failure.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

#include "config/config.hpp"
#include "immunity/liberty.hpp"
#include "immunity/plan.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "verdict/check.hpp"

namespace aglitch::verdict {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("verdict_check_test");

const std::string stand_in = "tests/cases/ngspice_verdict_point.py";

Config project_config() { return load_config("config/aglitch.toml"); }

glitch::ReferenceSources kit_sources(const Config& config)
{
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    glitch::ReferenceSources sources;
    sources.header = spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd);
    sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    return sources;
}

immunity::CellPlan receiver_plan(const Config& config, const glitch::ReferenceSources& sources)
{
    return immunity::plan_cell(config, config.cells.receiver, spice::subcircuit(sources.netlist, config.cells.receiver));
}

immunity::ImmunityLibrary committed_curves(const Config& config, double temperature_c)
{
    const fs::path file =
        fs::path("liberty/immunity") / (immunity::library_name(config.cells.receiver, config.kit.vdd, temperature_c) + ".lib");
    return immunity::read_library(spice::read_text(file, "noise immunity file"), file.string());
}

std::string line_of(const std::string& deck, const std::string& start)
{
    const std::size_t at = deck.find("\n" + start);
    if (at == std::string::npos)
        return "";
    return deck.substr(at + 1, deck.find('\n', at + 1) - at - 1);
}

std::vector<std::string> lines_starting(const std::string& deck, const std::string& start)
{
    std::vector<std::string> found;
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(start, 0) == 0)
            found.push_back(line);
    return found;
}

// LOGIC OF THE DECK'S SOURCES

// A source of the deck as a function of time: a constant, or a piecewise-linear list of points
class Wave {
public:
    Wave() = default;
    explicit Wave(double volts) : time_{0}, volts_{volts} {}
    Wave(std::vector<double> time, std::vector<double> volts) : time_(std::move(time)), volts_(std::move(volts)) {}

    double at(double time) const
    {
        if (time <= time_.front())
            return volts_.front();
        for (std::size_t k = 1; k < time_.size(); ++k)
            if (time <= time_[k])
                return volts_[k - 1] + (time - time_[k - 1]) * (volts_[k] - volts_[k - 1]) / (time_[k] - time_[k - 1]);
        return volts_.back();
    }

private:
    std::vector<double> time_{0};
    std::vector<double> volts_{0};
};

// The value of "vNAME NET 0 VALUE"
Wave source_wave(const std::string& deck, const std::string& net, double vdd)
{
    const std::string line = line_of(deck, "v" + net + " " + net + " 0 ");
    if (line.empty())
        throw std::runtime_error("the deck has no source of " + net);
    const std::string value = line.substr(("v" + net + " " + net + " 0 ").size());
    if (value == "0")
        return Wave(0.0);
    if (value == "{vdd}")
        return Wave(vdd);
    if (value.rfind("pwl(", 0) != 0 || value.back() != ')')
        throw std::runtime_error("the source of " + net + " is neither a level nor a pwl: " + value);
    std::istringstream words(value.substr(4, value.size() - 5));
    std::vector<double> time;
    std::vector<double> volts;
    double t = 0;
    double v = 0;
    while (words >> t >> v) {
        time.push_back(t);
        volts.push_back(v);
    }
    return Wave(time, volts);
}

// The receiver's Q, D, CLK and receiving net at the event, from the deck's sources and a logic model of both cells:
// a flop stores its data at the clock's edge away from its idle level, a latch follows it while its clock is away
// from idle, and the victim's net follows its output after net_delay_s
struct Logic {
    int q = -1;
    int d = -1;
    int clock = -1;
    int net = -1;
};

Logic logic_at_event(const Config& config, const std::string& deck, const std::string& victim_cell, const std::string& pin,
                     double event_s, double net_delay_s)
{
    const double vdd = config.kit.vdd;
    const VictimState& victim = config.victim_state(victim_cell);
    const bool victim_flop = config.immunity.cell(victim_cell).flop();
    const Wave victim_clock = source_wave(deck, "victim_clock", vdd);
    const Wave victim_data = source_wave(deck, "victim_data", vdd);
    const ReceiverState& receiver = config.receiver_state;
    auto receiver_wave = [&](const std::string& port, const std::string& net) {
        const std::string line = line_of(deck, "xreceiver_victim ");
        if (line.find(" " + net + " ") != std::string::npos)
            return source_wave(deck, net, vdd);
        return Wave(receiver.level(port) == Level::high ? vdd : 0.0);
    };
    const Wave clock = receiver_wave(receiver.clock, "receiver_clock");
    const Wave data = receiver_wave(receiver.data, "receiver_data");
    const Wave reset = receiver_wave(receiver.reset, "receiver_reset");
    const int victim_idle = victim.clock_idle == Level::high ? 1 : 0;

    // the victim's output level at each picosecond, unknown until it first stores
    const double step = 1e-12;
    const int steps = static_cast<int>(event_s / step);
    std::vector<int> output(steps + 1, -1);
    int held = -1;
    int previous_clock = victim_clock.at(0) > vdd / 2;
    for (int k = 0; k <= steps; ++k) {
        const double time = k * step;
        const int level = victim_clock.at(time) > vdd / 2;
        const int value = victim_data.at(time) > vdd / 2;
        if (victim_flop && previous_clock == victim_idle && level != victim_idle)
            held = value;
        if (!victim_flop && level != victim_idle)
            held = value;
        output[k] = held;
        previous_clock = level;
    }
    const int delay = static_cast<int>(net_delay_s / step);
    auto net_at = [&](int k) { return k - delay < 0 ? -1 : output[k - delay]; };

    // the receiver, a rising-edge flop with an active-low clear
    Logic logic;
    int previous = -1;
    for (int k = 0; k <= steps; ++k) {
        const double time = k * step;
        const int net = net_at(k);
        const int clock_level = pin == receiver.clock ? net : clock.at(time) > vdd / 2;
        const int data_level = pin == receiver.data ? net : data.at(time) > vdd / 2;
        const int reset_level = pin == receiver.reset ? net : reset.at(time) > vdd / 2;
        if (reset_level == 0)
            logic.q = 0;
        else if (previous == 0 && clock_level == 1)
            logic.q = data_level;
        previous = clock_level;
        logic.d = data_level;
        logic.clock = clock_level;
        logic.net = net;
    }
    return logic;
}

int bit(Level level) { return level == Level::high ? 1 : 0; }

double event_of(const std::string& deck)
{
    // the aggressor's input leaves its rail at the event
    const std::string line = line_of(deck, "vaggressor ");
    std::istringstream words(line.substr(line.find("pwl(") + 4));
    double t0 = 0, v0 = 0, event = 0;
    words >> t0 >> v0 >> event;
    return event;
}

// A stored state as the store run of the point's history would leave it, every state node at a value of its own
std::map<std::string, glitch::StoredState> stores_of(const Config& config, const glitch::ReferenceSources& sources, const glitch::Point& point,
                                                     const ReceiverSetup& setup)
{
    const spice::Run store = store_run(config, sources, "decks", point, setup, "unused_store");
    glitch::StoredState state;
    state.group = store_group(config, point, setup);
    state.folder = "unused_store";
    double volts = 0;
    for (const std::string& node : store.expected)
        state.nodes[node] = volts += 1e-3;
    return {{state.group, state}};
}

// Every state of every row of the receiver, not only those of [verdict_check.states]
Config every_state(Config config, const immunity::CellPlan& plan, const immunity::ImmunityLibrary& curves)
{
    config.verdict_check.states.clear();
    for (const immunity::Row& row : plan.rows) {
        std::vector<immunity::State> states = row.states;
        if (row.kind == immunity::RowKind::data)
            for (const immunity::WrittenRow& written : curves.rows)
                if (written.pin == row.pin && written.held == row.held)
                    states = immunity::data_states(config, row, written.setup_window_s);
        for (const immunity::State& state : states)
            config.verdict_check.states[row.name()].push_back(state.name);
    }
    return config;
}

}

// THE DECK

// The store run's history leaves the receiver in the state that the row asks for at the event, for every pin, polarity
// and stored value, through a flop and a latch as the victim, and whatever the net's delay between 100 and 400 ps. The
// point's deck holds every source at its level at the event.
TEST(VerdictCheck, DeckHoldsTheReceiverInItsStateForEachPinAndPolarity)
{
    const Config base = project_config();
    const glitch::ReferenceSources sources = kit_sources(base);
    const immunity::CellPlan plan = receiver_plan(base, sources);
    const immunity::ImmunityLibrary curves = committed_curves(base, 125.0);
    const Config config = every_state(base, plan, curves);
    int decks = 0;
    for (const std::string victim : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"}) {
        for (const std::string& pin : config.cells.receiver_pins) {
            for (const std::string& polarity : config.cells.polarities) {
                const Group group{victim, pin, glitch::polarity_from(polarity)};
                if (pin == "RESET_B" && polarity == "held_low") {
                    EXPECT_NE(failure_of([&] { check_states(config, plan, group, curves); }).find("immune"), std::string::npos);
                    continue;
                }
                const glitch::Point point{victim, pin, group.polarity, 100.0, 900.0, 600.0, 125.0};
                for (const ReceiverSetup& setup : check_states(config, plan, group, curves)) {
                    const std::string store = store_run(config, sources, "decks", point, setup, "unused").deck;
                    const std::string deck =
                        check_run(config, sources, "decks", point, setup, stores_of(config, sources, point, setup), "unused").deck;
                    const std::string where = victim + " " + setup.row.name() + " " + setup.state.name;
                    ++decks;
                    EXPECT_EQ(store.find("{{"), std::string::npos) << where;
                    EXPECT_EQ(deck.find("{{"), std::string::npos) << where;
                    const double event = event_of(store);
                    EXPECT_DOUBLE_EQ(event_of(deck), 200e-12) << where;
                    for (const std::string net : {"victim_clock", "victim_data", "receiver_clock", "receiver_data", "receiver_reset"}) {
                        if (line_of(store, "v" + net + " ").empty()) {
                            EXPECT_EQ(line_of(deck, "v" + net + " "), "") << where << " " << net;
                            continue;
                        }
                        const double level = source_wave(store, net, config.kit.vdd).at(event);
                        const Wave held = source_wave(deck, net, config.kit.vdd);
                        for (const double time : {0.0, 100e-12, 199e-12, 1e-9})
                            EXPECT_DOUBLE_EQ(held.at(time), level) << where << " " << net << " at " << time;
                    }
                    EXPECT_NE(deck.find("\n.nodeset v(xreceiver_victim.net3)="), std::string::npos) << where;
                    EXPECT_EQ(deck.find(".nodeset v(v6)="), std::string::npos) << where;
                    EXPECT_NE(store.find("\nprint all\n"), std::string::npos) << where;
                    const Level held = group.polarity == glitch::Polarity::held_low ? Level::low : Level::high;
                    for (const double delay : {100e-12, 400e-12}) {
                        const Logic logic = logic_at_event(config, store, victim, pin, event, delay);
                        EXPECT_EQ(logic.net, bit(held)) << where << ", net delay " << delay;
                        EXPECT_EQ(logic.q, bit(setup.state.stored)) << where << ", net delay " << delay;
                        if (pin == "CLK") {
                            // the glitch is a clock edge, so D holds the opposite of Q
                            EXPECT_EQ(logic.d, 1 - logic.q) << where;
                        } else if (pin == "RESET_B") {
                            // a negative glitch clears, so Q stores 1, and the clock sits at the state's level
                            EXPECT_EQ(logic.q, 1) << where;
                            EXPECT_EQ(logic.d, 1) << where;
                            EXPECT_EQ(logic.clock, bit(setup.state.clock)) << where;
                        } else {
                            // the clock is low until the capturing edge that the run adds after the glitch's end
                            EXPECT_EQ(logic.clock, 0) << where;
                        }
                    }
                    if (pin == "D") {
                        EXPECT_NE(deck.find("alter @vreceiver_clock[pwl] = capture_pwl"), std::string::npos) << where;
                        EXPECT_NE(deck.find("let capture = glitch_end + " + spice::number(setup.state.alignment_s)), std::string::npos)
                            << where;
                        // the clock held low from 0, and then the capturing edge
                        const std::vector<std::string> points = lines_starting(deck, "let capture_pwl[");
                        ASSERT_EQ(points.size(), 6u) << where;
                        EXPECT_EQ(points[0], "let capture_pwl[0] = 0") << where;
                        EXPECT_EQ(points[1], "let capture_pwl[1] = 0") << where;
                        EXPECT_EQ(line_of(deck, "vreceiver_clock "), "vreceiver_clock receiver_clock 0 pwl(0 0)") << where;
                        EXPECT_NE(points[points.size() - 4].find("= capture - 5e-12"), std::string::npos) << where;
                        EXPECT_NE(points[points.size() - 3].find("= 0"), std::string::npos) << where;
                        EXPECT_NE(points[points.size() - 2].find("= capture + 5e-12"), std::string::npos) << where;
                        EXPECT_NE(points[points.size() - 1].find("= 1.2"), std::string::npos) << where;
                    } else {
                        EXPECT_EQ(deck.find("alter"), std::string::npos) << where;
                    }
                }
            }
        }
    }
    // ten data states on each polarity of D, two on each clock row and on RESET_B held high
    EXPECT_EQ(decks, 3 * 26);
}

// At 125 C the victim and its receiver are heated by trise and the victim's wire by dtemp, and the aggressor, its
// wire and its receiver are not; at 25 C nothing is
TEST(VerdictCheck, DeckHeatsTheVictimSideOnly)
{
    const Config config = project_config();
    const glitch::ReferenceSources sources = kit_sources(config);
    const immunity::CellPlan plan = receiver_plan(config, sources);
    for (const double temperature : {25.0, 125.0}) {
        const immunity::ImmunityLibrary curves = committed_curves(config, temperature);
        for (const std::string pin : {"D", "CLK", "RESET_B"}) {
            const Group group{"sg13g2_dfrbp_2", pin, glitch::Polarity::held_high};
            const glitch::Point point{group.cell, pin, group.polarity, 50.0, 800.0, 500.0, temperature};
            const ReceiverSetup setup = check_states(config, plan, group, curves).front();
            const std::string deck = check_run(config, sources, "decks", point, setup, stores_of(config, sources, point, setup), "unused").deck;
            const std::string where = std::string(pin) + " at " + std::to_string(temperature);
            const std::string trise = temperature == 125.0 ? "trise=100" : "trise=0";
            const std::string dtemp = temperature == 125.0 ? "dtemp=100" : "dtemp=0";
            EXPECT_NE(line_of(deck, "xvictim ").find("sg13g2_dfrbp_2_heated " + trise), std::string::npos) << where;
            EXPECT_NE(line_of(deck, "xreceiver_victim ").find("sg13g2_dfrbp_1_heated " + trise), std::string::npos) << where;
            const std::string aggressor = line_of(deck, "xaggressor ");
            EXPECT_TRUE(aggressor.size() > 13 && aggressor.substr(aggressor.size() - 13) == " sg13g2_buf_8") << aggressor;
            const std::string aggressor_receiver = line_of(deck, "xreceiver_aggressor ");
            EXPECT_TRUE(aggressor_receiver.size() > 15 && aggressor_receiver.substr(aggressor_receiver.size() - 15) == " sg13g2_dfrbp_1")
                << aggressor_receiver;
            const std::vector<std::string> victim_wire = lines_starting(deck, "Rv");
            const std::vector<std::string> aggressor_wire = lines_starting(deck, "Ra");
            ASSERT_FALSE(victim_wire.empty());
            ASSERT_FALSE(aggressor_wire.empty());
            for (const std::string& line : victim_wire)
                EXPECT_NE(line.find(dtemp), std::string::npos) << line;
            for (const std::string& line : aggressor_wire)
                EXPECT_NE(line.find("dtemp=0"), std::string::npos) << line;
            EXPECT_NE(deck.find(".temp 25"), std::string::npos) << where;
        }
    }
}

// STORED STATE

// Points share a store run where their history before the event is the same, whatever the temperature, the wire or the
// capturing edge's alignment after the event
TEST(VerdictCheck, StoreRunsFollowTheHistory)
{
    const Config base = project_config();
    const glitch::ReferenceSources sources = kit_sources(base);
    const immunity::CellPlan plan = receiver_plan(base, sources);
    const immunity::ImmunityLibrary cold_curves = committed_curves(base, 25.0);
    const immunity::ImmunityLibrary hot_curves = committed_curves(base, 125.0);
    const Config config = every_state(base, plan, hot_curves);
    const Group data{"sg13g2_dfrbp_1", "D", glitch::Polarity::held_low};
    const glitch::Point hot{data.cell, data.pin, data.polarity, 50.0, 800.0, 500.0, 125.0};
    const glitch::Point cold{data.cell, data.pin, data.polarity, 200.0, 1000.0, 300.0, 25.0};
    const std::vector<ReceiverSetup> setups = check_states(config, plan, data, hot_curves);
    auto setup_named = [&](const std::vector<ReceiverSetup>& list, const std::string& name) {
        for (const ReceiverSetup& setup : list)
            if (setup.state.name == name)
                return setup;
        throw std::runtime_error("no state " + name);
    };
    const ReceiverSetup low_0 = setup_named(setups, "q_low_end_0");
    const ReceiverSetup low_4 = setup_named(setups, "q_low_end_4");
    const ReceiverSetup high_0 = setup_named(setups, "q_high_end_0");
    EXPECT_NE(low_0.state.alignment_s, low_4.state.alignment_s);
    EXPECT_EQ(store_group(config, hot, low_0), store_group(config, hot, low_4));
    const ReceiverSetup cold_low_0 = setup_named(check_states(config, plan, data, cold_curves), "q_low_end_0");
    EXPECT_EQ(store_group(config, hot, low_0), store_group(config, cold, cold_low_0));
    EXPECT_NE(store_group(config, hot, low_0), store_group(config, hot, high_0));
    const glitch::Point latch{"sg13g2_dlhq_1", data.pin, data.polarity, 50.0, 800.0, 500.0, 125.0};
    EXPECT_NE(store_group(config, hot, low_0), store_group(config, latch, low_0));
    Config other = config;
    other.cells.aggressor = "sg13g2_buf_4";
    EXPECT_NE(store_group(config, hot, low_0), store_group(other, hot, low_0));

    // the store runs at ambient to just before the event, and the point's deck from the lead
    const std::string store = store_run(config, sources, "decks", hot, low_0, "unused").deck;
    EXPECT_NE(line_of(store, "xvictim ").find("trise=0"), std::string::npos);
    EXPECT_NE(store.find("\n.control\nset numdgt=17\nset wr_singlescale\n"), std::string::npos);
    EXPECT_NE(store.find("\n* found by this run\n"), std::string::npos);
    EXPECT_EQ(store.find(".nodeset"), std::string::npos);
    const std::string deck = check_run(config, sources, "decks", hot, low_4, stores_of(config, sources, hot, low_0), "unused").deck;
    EXPECT_NE(line_of(deck, "xvictim ").find("trise=100"), std::string::npos);
    EXPECT_NE(deck.find("find v(victim_receiver_q) at=1.9e-10\n"), std::string::npos);
    EXPECT_NE(deck.find("let after = time ge 2e-10\n"), std::string::npos);

    // the setup of another point is an error
    const glitch::Point clock{data.cell, "CLK", data.polarity, 50.0, 800.0, 500.0, 125.0};
    EXPECT_NE(failure_of([&] { store_run(config, sources, "decks", clock, low_0, "unused"); }).find("belongs to no point of CLK"),
              std::string::npos);
}

TEST(VerdictCheck, CheckRunWithoutTheStoreOfItsHistoryFails)
{
    const Config config = project_config();
    const glitch::ReferenceSources sources = kit_sources(config);
    const immunity::CellPlan plan = receiver_plan(config, sources);
    const immunity::ImmunityLibrary curves = committed_curves(config, 125.0);
    const Group data{"sg13g2_dfrbp_1", "D", glitch::Polarity::held_high};
    const glitch::Point point{data.cell, data.pin, data.polarity, 50.0, 800.0, 500.0, 125.0};
    const std::vector<ReceiverSetup> setups = check_states(config, plan, data, curves);
    ASSERT_EQ(setups.size(), 2u);
    EXPECT_NE(failure_of([&] { check_run(config, sources, "decks", point, setups[0], {}, "unused"); }).find("no store run holds the state of"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { check_run(config, sources, "decks", point, setups[0], stores_of(config, sources, point, setups[1]), "unused"); })
                  .find("no store run holds the state of"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { check_run(config, sources, "decks", point, setups[1], stores_of(config, sources, point, setups[0]), "unused"); })
                  .find("no store run holds the state of"),
              std::string::npos);

    // a store that lacks a node of the deck
    const spice::Run store = store_run(config, sources, "decks", point, setups[0], "unused");
    spice::Outcome outcome;
    outcome.folder = "runs/store";
    for (const std::string& node : store.expected)
        outcome.values[node] = 0.6;
    EXPECT_EQ(stored_state(config, sources, point, setups[0], outcome).nodes.size(), store.expected.size());
    outcome.values.erase("xreceiver_victim.net3");
    EXPECT_NE(failure_of([&] { stored_state(config, sources, point, setups[0], outcome); }).find("prints no voltage of xreceiver_victim.net3"),
              std::string::npos);
}

// STATES

TEST(VerdictCheck, StatesComeFromTheConfigurationAndAnUnknownOneFails)
{
    const Config base = project_config();
    const glitch::ReferenceSources sources = kit_sources(base);
    const immunity::CellPlan plan = receiver_plan(base, sources);
    const immunity::ImmunityLibrary curves = committed_curves(base, 25.0);
    const Group clock{"sg13g2_dfrbp_1", "CLK", glitch::Polarity::held_high};

    Config config = base;
    config.verdict_check.states["CLK_held_high"] = {"q_high", "q_low"};
    std::vector<ReceiverSetup> setups = check_states(config, plan, clock, curves);
    ASSERT_EQ(setups.size(), 2u);
    EXPECT_EQ(setups[0].state.name, "q_high");
    EXPECT_EQ(setups[1].state.name, "q_low");

    // a data state takes its alignment in the setup window of the curve file
    config.verdict_check.states["D_held_low"] = {"q_low_end_4"};
    const Group data{"sg13g2_dfrbp_1", "D", glitch::Polarity::held_low};
    setups = check_states(config, plan, data, curves);
    ASSERT_EQ(setups.size(), 1u);
    double window = 0;
    for (const immunity::WrittenRow& row : curves.rows)
        if (row.pin == "D" && row.held == Level::low)
            window = row.setup_window_s;
    EXPECT_GT(window, 0);
    EXPECT_DOUBLE_EQ(setups[0].state.alignment_s, window);

    config.verdict_check.states["CLK_held_high"] = {"q_middle"};
    EXPECT_NE(failure_of([&] { check_states(config, plan, clock, curves); }).find("q_middle, which is no state of the row CLK_held_high"),
              std::string::npos);
    config.verdict_check.states.erase("CLK_held_high");
    EXPECT_NE(failure_of([&] { check_states(config, plan, clock, curves); }).find("no states in [verdict_check.states] for the row CLK_held_high"),
              std::string::npos);

    // a curve file without the row's curve
    immunity::ImmunityLibrary without = curves;
    without.rows.erase(std::remove_if(without.rows.begin(), without.rows.end(),
                                      [](const immunity::WrittenRow& row) { return row.pin == "D" && row.held == Level::low; }),
                       without.rows.end());
    EXPECT_NE(failure_of([&] { check_states(base, plan, data, without); }).find("has no curve"), std::string::npos);
}

TEST(VerdictCheck, GarbledStatesInTheConfigurationFail)
{
    const fs::path folder = scratch("garbled_states");
    std::string text = spice::read_text("config/aglitch.toml", "configuration");
    const std::string row = "CLK_held_low = [\"q_high\"]";
    ASSERT_NE(text.find(row), std::string::npos);
    for (const auto& [name, replacement] : std::vector<std::pair<std::string, std::string>>{
             {"twice", "CLK_held_low = [\"q_high\", \"q_high\"]"}, {"number", "CLK_held_low = [3]"}, {"empty", "CLK_held_low = []"}}) {
        std::string garbled = text;
        garbled.replace(garbled.find(row), row.size(), replacement);
        const fs::path file = folder / (name + ".toml");
        std::ofstream(file) << garbled;
        EXPECT_NE(failure_of([&] { load_config(file); }).find("[verdict_check.states]"), std::string::npos) << name;
    }
}

// A predicted width just inside each bound of [verdict_check.widths_ps] passes and one just outside fails, at either
// temperature, and a row without bounds takes any width
TEST(VerdictCheck, WidthsOutsideTheRowsBoundsFail)
{
    Config config = project_config();
    config.verdict_check.widths_ps["CLK_held_high"] = {0.0, 323.0};
    config.verdict_check.widths_ps["RESET_B_held_high"] = {103.0, 2000.0};
    const Group clock{"sg13g2_dllrq_1", "CLK", glitch::Polarity::held_high};
    const Group reset{"sg13g2_dllrq_1", "RESET_B", glitch::Polarity::held_high};
    for (const double temperature : {25.0, 125.0}) {
        EXPECT_EQ(failure_of([&] { require_width(config, clock, 322.9e-12, temperature); }), "no failure");
        EXPECT_NE(failure_of([&] { require_width(config, clock, 323.1e-12, temperature); }).find("323.1 ps at " + spice::number(temperature) +
                                                                                                 " C, outside 0 to 323 ps"),
                  std::string::npos);
        EXPECT_EQ(failure_of([&] { require_width(config, reset, 103.1e-12, temperature); }), "no failure");
        EXPECT_NE(failure_of([&] { require_width(config, reset, 102.9e-12, temperature); }).find("RESET_B_held_high"), std::string::npos);
    }
    const Group low{"sg13g2_dllrq_1", "CLK", glitch::Polarity::held_low};
    EXPECT_EQ(failure_of([&] { require_width(config, low, 5000e-12, 125.0); }), "no failure");
}

TEST(VerdictCheck, GarbledWidthsInTheConfigurationFail)
{
    const fs::path folder = scratch("garbled_widths");
    std::string text = spice::read_text("config/aglitch.toml", "configuration");
    const std::string row = "CLK_held_high = [0.0, 323.0]";
    ASSERT_NE(text.find(row), std::string::npos);
    for (const auto& [name, replacement] : std::vector<std::pair<std::string, std::string>>{
             {"one", "CLK_held_high = [323.0]"}, {"reversed", "CLK_held_high = [323.0, 0.0]"}, {"negative", "CLK_held_high = [-1.0, 323.0]"},
             {"no_states", row + "\nD_held_middle = [0.0, 100.0]"}, {"text", "CLK_held_high = \"wide\""}}) {
        std::string garbled = text;
        garbled.replace(garbled.find(row), row.size(), replacement);
        const fs::path file = folder / (name + ".toml");
        std::ofstream(file) << garbled;
        EXPECT_NE(failure_of([&] { load_config(file); }).find("[verdict_check.widths_ps]"), std::string::npos) << name;
    }
}

// THE UPSET AND THE COUNT

namespace {

StateResult state_result(const std::string& name, bool upset, double peak_v)
{
    StateResult result;
    result.state = name;
    result.upset = upset;
    result.glitch.peak = peak_v;
    result.glitch.width = 150e-12;
    return result;
}

CheckedPoint checked(bool above_cold, bool above_hot, bool upset_cold, bool upset_hot)
{
    CheckedPoint point;
    point.judged.group = {"sg13g2_dfrbp_1", "CLK", glitch::Polarity::held_low};
    point.judged.slew_ps = 50;
    point.judged.length_um = 900;
    point.judged.coupled_length_um = 700;
    point.judged.cold.peak = 0.701;
    point.judged.hot.peak = 0.732;
    point.judged.above_cold = above_cold;
    point.judged.above_hot = above_hot;
    point.judged.verdict = above_cold ? (above_hot ? Class::both : Class::cold_only) : (above_hot ? Class::hot_only : Class::safe);
    point.chosen.verdict = point.judged.verdict;
    point.cold.temperature_c = 25;
    point.cold.states = {state_result("q_low", false, 0.695), state_result("q_high", upset_cold, 0.699)};
    point.hot.temperature_c = 125;
    point.hot.states = {state_result("q_low", false, 0.721), state_result("q_high", upset_hot, 0.725)};
    return point;
}

}

TEST(VerdictCheck, APointUpsetsWhereAnyOfItsStatesUpsets)
{
    TemperatureResult result;
    result.states = {state_result("q_low", false, 0.5), state_result("q_high", false, 0.52)};
    EXPECT_FALSE(result.upset());
    EXPECT_DOUBLE_EQ(result.peak_v(), 0.52);
    result.states[1].upset = true;
    EXPECT_TRUE(result.upset());
    result.states = {state_result("q_low", true, 0.53), state_result("q_high", false, 0.52)};
    EXPECT_TRUE(result.upset());
    EXPECT_DOUBLE_EQ(result.peak_v(), 0.53);
    result.states.clear();
    EXPECT_NE(failure_of([&] { result.upset(); }).find("holds no state"), std::string::npos);
}

// A point disagrees where ngspice upsets at one temperature and the verdict puts it above the curve only at the other,
// in both orders, and where either temperature alone differs
TEST(VerdictCheck, DisagreementsCountedInBothOrders)
{
    // upset at 25 C and not at 125 C, against a hot-only verdict, and the reverse against a cold-only one
    EXPECT_TRUE(checked(false, true, true, false).disagrees());
    EXPECT_TRUE(checked(true, false, false, true).disagrees());
    // one temperature differs
    EXPECT_TRUE(checked(false, true, false, false).disagrees());
    EXPECT_TRUE(checked(false, false, false, true).disagrees());
    EXPECT_TRUE(checked(true, true, false, true).disagrees());
    EXPECT_TRUE(checked(false, false, true, false).disagrees());
    // agreements
    EXPECT_FALSE(checked(false, false, false, false).disagrees());
    EXPECT_FALSE(checked(false, true, false, true).disagrees());
    EXPECT_FALSE(checked(true, true, true, true).disagrees());
    EXPECT_FALSE(checked(true, false, true, false).disagrees());

    const std::vector<CheckedPoint> points = {checked(false, true, true, false), checked(false, true, false, true),
                                              checked(true, false, false, true), checked(false, false, false, false)};
    EXPECT_EQ(disagreements(points), 2);
    std::vector<CheckedPoint> reversed(points.rbegin(), points.rend());
    EXPECT_EQ(disagreements(reversed), 2);
    EXPECT_EQ(disagreements({}), 0);
}

// A point that disagrees is printed with its predicted and ngspice peaks at both temperatures, and stays in the report
TEST(VerdictCheck, DisagreementPrintedWithBothPeaks)
{
    const CheckedPoint point = checked(false, true, false, false);
    const std::string line = point_line(point, 3);
    EXPECT_EQ(line.rfind("verdict point 3: sg13g2_dfrbp_1 CLK held_low slew 50 ps, L 900 um, Lc 700 um, hot_only", 0), 0u) << line;
    for (const std::string peak : {"701.0", "732.0", "699.0", "725.0"})
        EXPECT_NE(line.find(peak + " mV"), std::string::npos) << peak << " in " << line;
    EXPECT_NE(line.find("DISAGREES"), std::string::npos) << line;
    EXPECT_NE(point_line(checked(true, true, true, true), 1).find("agrees"), std::string::npos);

    const std::string report = check_report(project_config(), {checked(false, false, false, false), point}, "a test", 3, 8, 1.0);
    EXPECT_NE(report.find("| 2 | 0 | 0 | 1 | 0 | 1 |"), std::string::npos) << report;
    EXPECT_EQ(report.find("No point of the list lies above a curve"), std::string::npos) << report;
    const std::string safe = check_report(project_config(), {checked(false, false, false, false)}, "a test", 1, 2, 1.0);
    EXPECT_NE(safe.find("No point of the list lies above a curve"), std::string::npos) << safe;
    EXPECT_NE(report.find("- " + point_line(point, 2)), std::string::npos) << report;
    EXPECT_NE(report.find("3 store runs and 8 check runs of ngspice took 1.0 s"), std::string::npos) << report;
    EXPECT_NE(safe.find("1 store run and 2 check runs"), std::string::npos) << safe;
}

// RUNS

namespace {

struct StandInRun {
    spice::Run run;
    ReceiverSetup setup;
    glitch::Point point;
};

StandInRun stand_in_run(const Config& config, const std::string& pin, const fs::path& step)
{
    const glitch::ReferenceSources sources = kit_sources(config);
    const immunity::CellPlan plan = receiver_plan(config, sources);
    // RESET_B held low is immune by function
    const Group group{"sg13g2_dfrbp_1", pin, pin == "RESET_B" ? glitch::Polarity::held_high : glitch::Polarity::held_low};
    StandInRun result;
    // a slew of 20 ps gives stop times of many digits, which the batch must read back as the deck writes them
    result.point = {group.cell, pin, group.polarity, 20.0, 900.0, 600.0, 125.0};
    result.setup = check_states(config, plan, group, committed_curves(config, 125.0)).front();
    result.run = check_run(config, sources, "decks", result.point, result.setup, stores_of(config, sources, result.point, result.setup),
                           step / ("point_" + pin));
    return result;
}

StateResult run_stand_in(const Config& config, const StandInRun& run, const fs::path& step)
{
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const std::vector<spice::Outcome> outcomes = spice::execute(kit, step, {run.run}, 1);
    return check_result(config, run.point, run.setup, outcomes.front());
}

}

TEST(VerdictCheck, StandInRunsAreJudgedByTheUpsetRule)
{
    const Config config = project_config();
    const Variable ngspice("AGLITCH_NGSPICE", stand_in.c_str());
    for (const std::string pin : {"D", "CLK"}) {
        {
            const Variable upset("AGLITCH_VERDICT_UPSET", nullptr);
            const fs::path step = scratch("held_" + pin);
            const StateResult result = run_stand_in(config, stand_in_run(config, pin, step), step);
            EXPECT_FALSE(result.upset) << pin;
            EXPECT_NEAR(result.glitch.peak, 0.3, 1e-4) << pin;
        }
        const Variable upset("AGLITCH_VERDICT_UPSET", "1");
        const fs::path step = scratch("upset_" + pin);
        EXPECT_TRUE(run_stand_in(config, stand_in_run(config, pin, step), step).upset) << pin;
    }
}

// A failed run, a missing measure, a batch that stops short or a receiver not in its state fails, naming the folder
TEST(VerdictCheck, FailedRunOrMissingMeasureNamesItsFolder)
{
    const Config config = project_config();
    const Variable ngspice("AGLITCH_NGSPICE", stand_in.c_str());
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"exit", "ngspice exited with status 1"}, {"missing final", "prints no value final"},
        {"missing excursion", "prints no value excursion"}, {"missing stored_before", "prints no value stored_before"},
        {"unsettled", "the receiver's Q sits at 0.6 V before the event"}};
    int index = 0;
    for (const auto& [fault, message] : cases) {
        for (const std::string pin : {"D", "RESET_B"}) {
            const Variable faulty("AGLITCH_VERDICT_FAULT", fault.c_str());
            const fs::path step = scratch("fault_" + std::to_string(index++));
            const StandInRun run = stand_in_run(config, pin, step);
            const std::string failure = failure_of([&] { run_stand_in(config, run, step); });
            EXPECT_NE(failure.find(message), std::string::npos) << fault << " " << pin << ": " << failure;
            EXPECT_NE(failure.find(run.run.folder.string()), std::string::npos) << fault << " " << pin << ": " << failure;
        }
    }
    for (const auto& [fault, message] : std::vector<std::pair<std::string, std::string>>{
             {"short", "short of its stop time"}, {"missing peak", "prints no value peak"}, {"missing glitch_end", "prints no value glitch_end"}}) {
        const Variable faulty("AGLITCH_VERDICT_FAULT", fault.c_str());
        const fs::path step = scratch("fault_" + std::to_string(index++));
        const StandInRun run = stand_in_run(config, "D", step);
        const std::string failure = failure_of([&] { run_stand_in(config, run, step); });
        EXPECT_NE(failure.find(message), std::string::npos) << fault << ": " << failure;
        EXPECT_NE(failure.find(run.run.folder.string()), std::string::npos) << fault << ": " << failure;
    }
}

// THE BENCH COMMAND

namespace {

struct Command {
    int status = -1;
    std::string output;
    std::string errors;
};

// aglitch verdict --check with a stand-in ngspice that leaves a mark if it is ever started
Command check_command(const fs::path& folder, const std::string& arguments)
{
    const std::string command = "env PDK=ihp-sg13g2 AGLITCH_NGSPICE=tests/cases/ngspice_must_not_run.sh AGLITCH_NGSPICE_MARK=" +
                                (folder / "ngspice_ran").string() + " " + AGLITCH_BINARY + " verdict --check --runs " +
                                (folder / "runs").string() + " --report " + (folder / "report.md").string() + " " + arguments + " > " +
                                (folder / "stdout.txt").string() + " 2> " + (folder / "stderr.txt").string();
    const int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text_of(folder / "stdout.txt"), text_of(folder / "stderr.txt")};
}

}

// A missing or garbled file of check points fails with its name, before any run and before any report
TEST(VerdictCheck, MissingOrGarbledPointsFileFailsWithItsName)
{
    const std::string point = "[[point]]\ncell = \"sg13g2_dfrbp_1\"\npin = \"CLK\"\npolarity = \"held_low\"\nslew_ps = 20.0\n"
                              "length_um = 800.0\ncoupled_length_um = 800.0\nclass = \"safe\"\nmarginal = false\n";
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"missing", ""},
        {"syntax", "[[point]\ncell = \"sg13g2_dfrbp_1\"\n"},
        {"no_point", "# no points\n"},
        {"no_slew", "[[point]]\ncell = \"sg13g2_dfrbp_1\"\npin = \"CLK\"\npolarity = \"held_low\"\nlength_um = 800.0\n"
                    "coupled_length_um = 800.0\nclass = \"safe\"\nmarginal = false\n"},
        {"unknown_key", point + "colour = \"red\"\n"},
        {"unknown_class", std::string(point).replace(point.find("\"safe\""), 6, "\"lukewarm\"")}};
    for (const auto& [name, text] : cases) {
        const fs::path folder = scratch("points_" + name);
        const fs::path file = folder / "verdict_points.toml";
        if (name != "missing")
            std::ofstream(file) << text;
        const Command command = check_command(folder, "--points " + file.string());
        EXPECT_EQ(command.status, 1) << name << ": " << command.errors;
        EXPECT_NE(command.errors.find(file.string()), std::string::npos) << name << ": " << command.errors;
        EXPECT_FALSE(fs::exists(folder / "ngspice_ran")) << name;
        EXPECT_FALSE(fs::exists(folder / "report.md")) << name;
        EXPECT_EQ(command.output.find("verdict_disagreements"), std::string::npos) << name;
    }
}

}
