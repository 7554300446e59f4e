#include <algorithm>
#include <fstream>

#include <gtest/gtest.h>

#include "environment.hpp"
#include "failure.hpp"
#include "scratch.hpp"

#include "config/config.hpp"
#include "immunity/deck.hpp"
#include "immunity/liberty.hpp"
#include "immunity/playback.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::immunity {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("immunity_playback_test");

std::string failure_of_playback(const fs::path& liberty)
{
    PlaybackRequest request;
    request.config = load_config("config/aglitch.toml");
    const spice::Kit kit = spice::Kit::from_environment(request.config.kit.name);
    request.sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    request.decks = "decks";
    request.liberty = liberty;
    request.runs = scratch("runs");
    request.cells = {"sg13g2_dfrbp_1"};
    request.temperatures_c.assign(1, 125.0);
    try {
        play_back_files(request);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// The committed file of sg13g2_dfrbp_1 at 125 C with one line changed
fs::path changed_file(const std::string& name, const std::string& line, const std::string& replacement)
{
    std::ifstream stream("liberty/immunity/sg13g2_dfrbp_1_tt_1p20V_125C.lib");
    std::string text((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
    const std::size_t at = text.find(line);
    EXPECT_NE(at, std::string::npos) << "the committed file has no line " << line;
    if (at != std::string::npos)
        text.replace(at, line.size(), replacement);
    const fs::path folder = scratch(name);
    std::ofstream(folder / "sg13g2_dfrbp_1_tt_1p20V_125C.lib") << text;
    return folder;
}

}

TEST(ImmunityPlaybackFiles, MissingFileFailsBeforeAnyRun)
{
    const std::string message = failure_of_playback(scratch("empty"));
    EXPECT_NE(message.find("there is no noise immunity file"), std::string::npos) << message;
    EXPECT_TRUE(fs::is_empty(scratch("runs")));
}

TEST(ImmunityPlaybackFiles, RowWithNoCurveFailsBeforeAnyRun)
{
    const fs::path folder = changed_file("no_reset_curve", "noise_immunity_high (noise_width_8)", "noise_immunity_other (noise_width_8)");
    const std::string message = failure_of_playback(folder);
    EXPECT_NE(message.find("has no curve for sg13g2_dfrbp_1"), std::string::npos) << message;
}

TEST(ImmunityPlaybackFiles, ImmunePinNotStatedFailsBeforeAnyRun)
{
    const fs::path folder = changed_file("no_immune_reset", "/* noise_immunity_low immune:", "/* noise_immunity_low:");
    const std::string message = failure_of_playback(folder);
    EXPECT_NE(message.find("does not state RESET_B held low as immune"), std::string::npos) << message;
}

// One played width of the clock held low at 125 C, 5 % below and above its committed height, in a batch and in the
// single deck of each glitch. The batch's operating point starts from a first pass, so the two runs differ by the
// convergence of the operating point and the 7 digits that the single deck's .meas prints. Over the 9006 measures of
// every played width of the five cells the largest difference of a judged excursion was 5.8 uV, so 10 uV is the bound.
TEST(ImmunityBatch, OnePlayedWidthAgreesWithItsSingleDecks)
{
    constexpr double bound_v = 10e-6;
    const Config config = load_config("config/aglitch.toml");
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const std::string file = "liberty/immunity/sg13g2_dfrbp_1_tt_1p20V_125C.lib";
    const ImmunityLibrary library = read_library(spice::read_text(file, "noise immunity file"), file);
    const WrittenRow* clock = nullptr;
    for (const WrittenRow& row : library.rows)
        if (row.pin == "CLK" && row.held == Level::low && row.kind == WrittenRow::Kind::curve)
            clock = &row;
    ASSERT_NE(clock, nullptr) << file << " has no curve for CLK held low";
    ASSERT_EQ(clock->widths_s.size(), 8u);

    Sources sources;
    sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    sources.header = spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd);
    const CellPlan plan = plan_cell(config, "sg13g2_dfrbp_1", spice::subcircuit(sources.netlist, "sg13g2_dfrbp_1"));
    const Row* row = nullptr;
    for (const Row& planned : plan.rows)
        if (planned.name() == "CLK_held_low")
            row = &planned;
    ASSERT_NE(row, nullptr);

    const double width = clock->widths_s[5];
    const double margin = config.immunity.margin_share;
    const std::vector<Glitch> glitches = {{width, clock->heights_v[5] * (1 - margin)}, {width, clock->heights_v[5] * (1 + margin)}};
    const Batch batch{*row, 125, row->states, glitches};
    const fs::path runs = scratch("one_width");
    const StoredState stored =
        stored_state(config, plan, batch, batch, spice::execute(kit, runs / "store", {store_run(config, plan, sources, "decks", batch, runs / "store" / "run")}, 1).front());
    const spice::Outcome batched =
        spice::execute(kit, runs / "glitches", {batch_run(config, plan, sources, "decks", batch, stored.lines, runs / "glitches" / "run")}, 1).front();
    const std::vector<std::vector<Measured>> measured = batch_measures(config, plan, batch, batched, stored.output_v);

    std::vector<Probe> probes;
    std::vector<spice::Run> single_runs;
    for (std::size_t g = 0; g < glitches.size(); ++g) {
        probes.push_back({*row, 125, glitches[g].width_s, glitches[g].height_v, row->states});
        single_runs.push_back(probe_run(config, plan, sources, "decks", probes.back(), runs / "single" / (g == 0 ? "below" : "above")));
    }
    const std::vector<spice::Outcome> single = spice::execute(kit, runs / "single", single_runs, 2);

    bool upset_above = false;
    for (std::size_t g = 0; g < glitches.size(); ++g) {
        const std::vector<bool> verdicts = upsets(config, plan, probes[g], single[g]);
        for (std::size_t n = 0; n < row->states.size(); ++n) {
            const std::string state = row->states[n].name;
            SCOPED_TRACE((g == 0 ? "below, " : "above, ") + state);
            EXPECT_EQ(measured[g][n].upset, verdicts[n]);
            EXPECT_NEAR(measured[g][n].excursion_v, single[g].values.at("excursion_" + state), bound_v);
            EXPECT_NEAR(measured[g][n].final_v, single[g].values.at("final_" + state), bound_v);
            if (g == 0)
                EXPECT_FALSE(measured[g][n].upset);
            else
                upset_above = upset_above || measured[g][n].upset;
        }
    }
    EXPECT_TRUE(upset_above) << "no state upsets 5 % above the curve";
}

// The batch deck of two glitches on the clock held low: the clock altered in each glitch, D, which changes before the
// stored state, and the constant reset never, and each glitch's tag and stop time listed for the reader
TEST(ImmunityBatch, DeckAltersEveryMovingSourceAndListsEachGlitch)
{
    const Config config = load_config("config/aglitch.toml");
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    Sources sources;
    sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    sources.header = "* header\n";
    const CellPlan plan = plan_cell(config, "sg13g2_dfrbp_1", spice::subcircuit(sources.netlist, "sg13g2_dfrbp_1"));
    const Row& row = *std::find_if(plan.rows.begin(), plan.rows.end(), [](const Row& planned) { return planned.name() == "CLK_held_low"; });
    const Batch batch{row, 25, row.states, {{100e-12, 0.5}, {250e-12, 0.75}}};
    const spice::Run run = batch_run(config, plan, sources, "decks", batch, "* stored state\n", scratch("deck") / "run");

    auto count = [&](const std::string& part) {
        std::size_t found = 0;
        for (std::size_t at = run.deck.find(part); at != std::string::npos; at = run.deck.find(part, at + 1))
            ++found;
        return found;
    };
    EXPECT_EQ(count("alter @vclk_q_low[pwl]"), 2u);
    EXPECT_EQ(count("alter @vd_q_high"), 0u);
    EXPECT_EQ(count("\nvd_q_high d_q_high 0 dc 0\n"), 1u);
    EXPECT_EQ(count("alter @vreset_b"), 0u);
    EXPECT_EQ(count("\ntran 1p "), 2u);
    EXPECT_EQ(count("destroy all"), 2u);
    EXPECT_EQ(count("\nquit\n"), 1u);
    ASSERT_EQ(run.iterations.size(), 2u);
    EXPECT_EQ(run.iterations[0].stimulus, "width_ps=100 height_mv=500");
    EXPECT_EQ(run.iterations[1].stimulus, "width_ps=250 height_mv=750");
    EXPECT_NE(run.deck.find("tran 1p " + spice::number(run.iterations[1].stop_s) + " 0 5e-11"), std::string::npos) << run.deck;
    EXPECT_LT(run.iterations[0].stop_s, run.iterations[1].stop_s);
    for (const char* value : {"supply_2", "start_q_low_2", "excursion_q_low_2", "final_q_high_2"})
        EXPECT_NE(std::find(run.expected.begin(), run.expected.end(), value), run.expected.end()) << value;
}

TEST(ImmunityBatch, EmptyBatchAndOperatingPointWithoutNodesFail)
{
    const Config config = load_config("config/aglitch.toml");
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    Sources sources;
    sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    const CellPlan plan = plan_cell(config, "sg13g2_dfrbp_1", spice::subcircuit(sources.netlist, "sg13g2_dfrbp_1"));
    const Row& row = plan.rows.front();
    EXPECT_THROW(batch_run(config, plan, sources, "decks", Batch{row, 25, row.states, {}}, "", scratch("empty") / "run"), std::invalid_argument);
    EXPECT_THROW(batch_run(config, plan, sources, "decks", Batch{row, 25, {}, {{100e-12, 0.5}}}, "", scratch("empty") / "run"), std::invalid_argument);

    spice::Outcome outcome;
    outcome.folder = "store";
    outcome.values = {{"vsupply#branch", -1e-9}, {"time", 1e-9}};
    EXPECT_THROW(initial_condition_lines(outcome), spice::SpiceError);
    outcome.values["q_q_low"] = 0.1;
    EXPECT_EQ(initial_condition_lines(outcome), ".ic v(q_q_low)=0.10000000000000001\n");
}

// The alignment groups of a data row have the same sources up to the glitch, so the first group's stored state serves
// the others with each state's nodes renamed, and a group whose states start elsewhere is refused
TEST(ImmunityBatch, DataGroupsShareTheFirstGroupsOperatingPoint)
{
    const Config config = load_config("config/aglitch.toml");
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const std::string netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    const CellPlan plan = plan_cell(config, "sg13g2_dfrbp_1", spice::subcircuit(netlist, "sg13g2_dfrbp_1"));
    Row row = *std::find_if(plan.rows.begin(), plan.rows.end(), [](const Row& planned) { return planned.name() == "D_held_low"; });
    row.states = data_states(config, row, 80e-12);
    const std::vector<State> first = {row.states[0], row.states[5]};
    const std::vector<State> fourth = {row.states[3], row.states[8]};
    ASSERT_EQ(first[1].name, "q_high_end_0");
    ASSERT_EQ(fourth[1].name, "q_high_end_3");
    const Batch found{row, 25, first, {{100e-12, 0.5}}};

    spice::Outcome outcome;
    outcome.folder = "store";
    outcome.values = {{"q_q_low_end_0", 0.0025}, {"q_q_high_end_0", 1.1975}, {"xcell_q_high_end_0.net3", 1.125}, {"vdd", 1.2}, {"vsupply#branch", -1e-9}};
    const StoredState renamed = stored_state(config, plan, found, Batch{row, 25, fourth, {{200e-12, 0.5}}}, outcome);
    EXPECT_EQ(renamed.lines, ".ic v(q_q_high_end_3)=1.1975\n.ic v(q_q_low_end_3)=0.0025000000000000001\n.ic v(vdd)=1.2\n.ic v(xcell_q_high_end_3.net3)=1.125\n");
    EXPECT_EQ(renamed.output_v, (std::map<std::string, double>{{"q_high_end_3", 1.1975}, {"q_low_end_3", 0.0025}}));
    EXPECT_EQ(stored_state(config, plan, found, found, outcome).lines, initial_condition_lines(outcome));

    const std::vector<State> swapped = {fourth[1], fourth[0]};
    const std::string message = failure_of([&] { stored_state(config, plan, found, Batch{row, 25, swapped, {{100e-12, 0.5}}}, outcome); });
    EXPECT_NE(message.find("the state q_high_end_3 starts D elsewhere"), std::string::npos) << message;
    EXPECT_NE(failure_of([&] { stored_state(config, plan, found, Batch{row, 125, fourth, {{100e-12, 0.5}}}, outcome); }), "no failure");
}

// STORED STATE

namespace {

struct ClockHeldLow {
    Config config = load_config("config/aglitch.toml");
    Sources sources;
    CellPlan plan;
    Row row;

    ClockHeldLow()
    {
        const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
        sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
        sources.header = "* header\n";
        plan = plan_cell(config, "sg13g2_dfrbp_1", spice::subcircuit(sources.netlist, "sg13g2_dfrbp_1"));
        row = *std::find_if(plan.rows.begin(), plan.rows.end(), [](const Row& planned) { return planned.name() == "CLK_held_low"; });
    }
};

// The values that a batch of two glitches on both states prints, Q of each state starting at its rail
spice::Outcome printed(const Batch& batch)
{
    spice::Outcome outcome;
    outcome.folder = "glitches";
    for (std::size_t g = 1; g <= batch.glitches.size(); ++g) {
        const std::string number = std::to_string(g);
        outcome.values["supply_" + number] = 1.2;
        outcome.values["start_q_low_" + number] = 0;
        outcome.values["start_q_high_" + number] = 1.2;
        for (const char* state : {"q_low", "q_high"}) {
            outcome.values["excursion_" + std::string(state) + "_" + number] = 0.01;
            outcome.values["final_" + std::string(state) + "_" + number] = std::string(state) == "q_low" ? 0.0 : 1.2;
        }
    }
    return outcome;
}

}

TEST(ImmunityStore, SourcesHoldTheirLevelAtTheStartAndLaterPointsMoveByTheLead)
{
    Stimulus drive;
    drive.sources["CLK"] = {{0, 0},    {195e-12, 0},  {205e-12, 1.2},  {495e-12, 1.2}, {505e-12, 0},
                            {1e-9, 0}, {1.01e-9, 0.9}, {1.06e-9, 0.9}, {1.07e-9, 0}};
    drive.sources["D"] = {{0, 0}, {595e-12, 0}, {605e-12, 1.2}};
    drive.sources["RESET_B"] = {{0, 1.2}};
    drive.glitch_start_s = 1e-9;
    drive.excursion_from_s = 1e-9;
    drive.excursion_to_s = 2.5e-9;
    drive.judged_s = 3.08e-9;

    const Stimulus moved = from_stored_state(drive, 100e-12);
    const double shift = 900e-12;
    const Points clock = {{0, 0}, {100e-12, 0}, {110e-12, 0.9}, {160e-12, 0.9}, {170e-12, 0}};
    ASSERT_EQ(moved.sources.at("CLK").size(), clock.size());
    for (std::size_t k = 0; k < clock.size(); ++k) {
        EXPECT_NEAR(moved.sources.at("CLK")[k].first, clock[k].first, 1e-21) << k;
        EXPECT_EQ(moved.sources.at("CLK")[k].second, clock[k].second) << k;
    }
    EXPECT_EQ(moved.sources.at("D"), (Points{{0, 1.2}}));
    EXPECT_EQ(moved.sources.at("RESET_B"), (Points{{0, 1.2}}));
    EXPECT_NEAR(moved.glitch_start_s, 100e-12, 1e-21);
    EXPECT_NEAR(moved.excursion_from_s, 1e-9 - shift, 1e-21);
    EXPECT_NEAR(moved.excursion_to_s, 2.5e-9 - shift, 1e-21);
    EXPECT_NEAR(moved.judged_s, 3.08e-9 - shift, 1e-21);

    // an edge that spans the start holds its level there until the lead, and the rest of the edge follows
    Stimulus spanning = drive;
    spanning.sources["D"] = {{0, 0}, {0.95e-9, 0}, {1.05e-9, 1.2}};
    const Points data = from_stored_state(spanning, 100e-12).sources.at("D");
    ASSERT_EQ(data.size(), 3u);
    EXPECT_NEAR(data[0].second, 0.6, 1e-12);
    EXPECT_NEAR(data[1].first, 100e-12, 1e-21);
    EXPECT_NEAR(data[1].second, 0.6, 1e-12);
    EXPECT_NEAR(data[2].first, 150e-12, 1e-21);
    EXPECT_EQ(data[2].second, 1.2);
}

TEST(ImmunityStore, BatchStopsMoveWithTheGlitch)
{
    const ClockHeldLow clock;
    const Batch batch{clock.row, 25, clock.row.states, {{100e-12, 0.5}, {250e-12, 0.75}}};
    const spice::Run run = batch_run(clock.config, clock.plan, clock.sources, "decks", batch, "* stored state\n", scratch("stops") / "run");
    const double shift = clock.config.immunity.glitch_start_ns * 1e-9 - clock.config.immunity.playback_lead_ps * 1e-12;
    ASSERT_EQ(run.iterations.size(), 2u);
    for (std::size_t g = 0; g < 2; ++g) {
        double judged = 0;
        const Glitch& glitch = batch.glitches[g];
        for (const State& state : batch.states)
            judged = std::max(judged, stimulus(clock.config, clock.plan, clock.row, state, glitch.width_s, glitch.height_v).judged_s);
        EXPECT_NEAR(run.iterations[g].stop_s, judged + 10e-12 - shift, 1e-18) << g;
    }
    const Stimulus first = stimulus(clock.config, clock.plan, clock.row, batch.states[0], 100e-12, 0.5);
    EXPECT_NE(run.deck.find("(time ge " + spice::number(first.excursion_from_s - shift) + ") and (time le " +
                            spice::number(first.excursion_to_s - shift) + ")"),
              std::string::npos);
}

// D changes at data_change_ns with 10 ps edges, so its edge ends 301 ps and 299 ps before the glitch at 1 ns
TEST(ImmunityStore, SourceMovingWithinTheQuietSpanFails)
{
    ClockHeldLow clock;
    ASSERT_EQ(clock.config.immunity.playback_quiet_ps, 300.0);
    ASSERT_EQ(clock.config.immunity.glitch_start_ns, 1.0);
    const Batch batch{clock.row, 25, clock.row.states, {{100e-12, 0.5}}};
    const fs::path folder = scratch("quiet") / "run";

    clock.config.immunity.data_change_ns = 0.694;
    EXPECT_EQ(failure_of([&] { store_run(clock.config, clock.plan, clock.sources, "decks", batch, folder); }), "no failure");
    EXPECT_EQ(failure_of([&] { batch_run(clock.config, clock.plan, clock.sources, "decks", batch, "", folder); }), "no failure");

    clock.config.immunity.data_change_ns = 0.696;
    const std::string message = failure_of([&] { store_run(clock.config, clock.plan, clock.sources, "decks", batch, folder); });
    EXPECT_NE(message.find("sg13g2_dfrbp_1 CLK_held_low, state q_low, moves D within 300 ps before the glitch"), std::string::npos) << message;
    EXPECT_THROW(batch_run(clock.config, clock.plan, clock.sources, "decks", batch, "", folder), std::logic_error);
    const Batch high{clock.row, 25, {clock.row.states[1]}, {{100e-12, 0.5}}};
    EXPECT_NE(failure_of([&] { store_run(clock.config, clock.plan, clock.sources, "decks", high, folder); }).find("state q_high, moves D"),
              std::string::npos);
}

// Both states of a reset row start with the clock idle, but one pulses it and the other leaves it high before the glitch
TEST(ImmunityStore, StoreOfOtherSourcesBeforeTheGlitchIsRefused)
{
    const ClockHeldLow clock;
    const auto named = [](const Row& planned) { return planned.name() == "RESET_B_held_high"; };
    const Row reset = *std::find_if(clock.plan.rows.begin(), clock.plan.rows.end(), named);
    ASSERT_EQ(reset.states.size(), 2u);
    const Batch low{reset, 25, {reset.states[0]}, {{100e-12, 0.5}}};
    const Batch high{reset, 25, {reset.states[1]}, {{100e-12, 0.5}}};
    spice::Outcome outcome;
    outcome.folder = "store";
    outcome.values = {{"q_clock_low", 1.2}, {"vdd", 1.2}};
    EXPECT_EQ(stored_state(clock.config, clock.plan, low, low, outcome).lines, ".ic v(q_clock_low)=1.2\n.ic v(vdd)=1.2\n");
    const std::string message = failure_of([&] { stored_state(clock.config, clock.plan, low, high, outcome); });
    EXPECT_NE(message.find("the state clock_high drives CLK otherwise before the glitch"), std::string::npos) << message;
}

TEST(ImmunityStore, QStartingOffItsStoredLevelFails)
{
    const ClockHeldLow clock;
    const Batch batch{clock.row, 25, clock.row.states, {{100e-12, 0.5}, {250e-12, 0.75}}};
    const std::map<std::string, double> stored = {{"q_low", 0.0}, {"q_high", 1.2}};
    spice::Outcome outcome = printed(batch);
    EXPECT_EQ(batch_measures(clock.config, clock.plan, batch, outcome, stored).size(), 2u);

    outcome.values["start_q_low_2"] = 0.9e-6;
    outcome.values["start_q_high_2"] = 1.2 - 0.9e-6;
    EXPECT_EQ(failure_of([&] { batch_measures(clock.config, clock.plan, batch, outcome, stored); }), "no failure");

    outcome.values["start_q_low_2"] = 1.1e-6;
    std::string message = failure_of([&] { batch_measures(clock.config, clock.plan, batch, outcome, stored); });
    EXPECT_NE(message.find("the run glitches failed: iteration 2 of 2 (width_ps=250 height_mv=750) starts Q of the state q_low at 1.1e-06 V, not at the stored 0 V"),
              std::string::npos)
        << message;

    outcome.values["start_q_low_2"] = 0;
    outcome.values["start_q_high_2"] = 1.2 - 1.1e-6;
    message = failure_of([&] { batch_measures(clock.config, clock.plan, batch, outcome, stored); });
    EXPECT_NE(message.find("iteration 2 of 2 (width_ps=250 height_mv=750) starts Q of the state q_high at 1.1999989 V, not at the stored 1.2 V"),
              std::string::npos)
        << message;

    outcome.values["start_q_high_2"] = 1.2;
    EXPECT_THROW(batch_measures(clock.config, clock.plan, batch, outcome, {{"q_low", 0.0}}), std::logic_error);
}

// The store must leave Q of each state inside the upset share of VDD from the rail that the state holds
TEST(ImmunityStore, StoredQJustPastTheUpsetShareFails)
{
    const ClockHeldLow clock;
    ASSERT_DOUBLE_EQ(clock.config.immunity.upset_share * clock.config.kit.vdd, 0.12);
    const Batch batch{clock.row, 25, clock.row.states, {{100e-12, 0.5}}};
    spice::Outcome outcome;
    outcome.folder = "store";
    outcome.values = {{"q_q_low", 0.119}, {"q_q_high", 1.2 - 0.119}, {"vdd", 1.2}};
    EXPECT_EQ(stored_state(clock.config, clock.plan, batch, batch, outcome).output_v.size(), 2u);

    outcome.values["q_q_low"] = 0.121;
    std::string message = failure_of([&] { stored_state(clock.config, clock.plan, batch, batch, outcome); });
    EXPECT_NE(message.find("the store run store leaves Q of the state q_low at 0.121 V, more than 0.12 V from the rail 0 V"), std::string::npos)
        << message;

    outcome.values["q_q_low"] = 0.119;
    outcome.values["q_q_high"] = 1.2 - 0.121;
    message = failure_of([&] { stored_state(clock.config, clock.plan, batch, batch, outcome); });
    EXPECT_NE(message.find("leaves Q of the state q_high at 1.079 V, more than 0.12 V from the rail 1.2 V"), std::string::npos) << message;

    outcome.values.erase("q_q_high");
    message = failure_of([&] { stored_state(clock.config, clock.plan, batch, batch, outcome); });
    EXPECT_NE(message.find("prints no Q of the state q_high"), std::string::npos) << message;
}

TEST(ImmunityStore, StoreOutputWithoutANodeOrGarbledFails)
{
    const ClockHeldLow clock;
    const Batch batch{clock.row, 25, clock.row.states, {{100e-12, 0.5}}};
    const Variable ngspice("AGLITCH_NGSPICE", "tests/cases/ngspice_store.sh");
    const spice::Kit kit = spice::Kit::from_environment(clock.config.kit.name);
    auto store = [&](const std::string& name, const char* fault) {
        const Variable planted("AGLITCH_STORE_FAULT", fault);
        const fs::path step = scratch(name);
        return spice::execute(kit, step, {store_run(clock.config, clock.plan, clock.sources, "decks", batch, step / "run")}, 1).front();
    };

    const std::string lines = initial_condition_lines(store("store_whole", nullptr));
    EXPECT_NE(lines.find(".ic v(q_q_high)=1.1999979986247431\n"), std::string::npos) << lines;
    EXPECT_EQ(lines.find("time"), std::string::npos) << lines;

    std::string message = failure_of([&] { store("store_missing", "missing"); });
    EXPECT_NE(message.find("prints no value q_q_high"), std::string::npos) << message;
    message = failure_of([&] { store("store_garbled", "garbled"); });
    EXPECT_NE(message.find("is garbled"), std::string::npos) << message;
}

}
