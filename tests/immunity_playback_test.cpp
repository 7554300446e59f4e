#include <algorithm>
#include <fstream>

#include <gtest/gtest.h>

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
    const std::string nodeset =
        nodeset_lines(spice::execute(kit, runs / "operating_point", {operating_point_run(config, plan, sources, "decks", batch, runs / "operating_point" / "run")}, 1)
                          .front());
    const spice::Outcome batched =
        spice::execute(kit, runs / "glitches", {batch_run(config, plan, sources, "decks", batch, nodeset, runs / "glitches" / "run")}, 1).front();
    const std::vector<std::vector<Measured>> measured = batch_measures(config, plan, batch, batched);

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

// The batch deck of two glitches on the clock held low: every moving source altered in each glitch, the constant
// reset never, and each glitch's tag and stop time listed for the reader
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
    const spice::Run run = batch_run(config, plan, sources, "decks", batch, "* nodeset\n", scratch("deck") / "run");

    auto count = [&](const std::string& part) {
        std::size_t found = 0;
        for (std::size_t at = run.deck.find(part); at != std::string::npos; at = run.deck.find(part, at + 1))
            ++found;
        return found;
    };
    EXPECT_EQ(count("alter @vclk_q_low[pwl]"), 2u);
    EXPECT_EQ(count("alter @vd_q_high[pwl]"), 2u);
    EXPECT_EQ(count("alter @vreset_b"), 0u);
    EXPECT_EQ(count("\ntran 1p "), 2u);
    EXPECT_EQ(count("destroy all"), 2u);
    EXPECT_EQ(count("\nquit\n"), 1u);
    ASSERT_EQ(run.iterations.size(), 2u);
    EXPECT_EQ(run.iterations[0].stimulus, "width_ps=100 height_mv=500");
    EXPECT_EQ(run.iterations[1].stimulus, "width_ps=250 height_mv=750");
    EXPECT_NE(run.deck.find("tran 1p " + spice::number(run.iterations[1].stop_s) + " 0 5e-11"), std::string::npos) << run.deck;
    EXPECT_LT(run.iterations[0].stop_s, run.iterations[1].stop_s);
    for (const char* value : {"supply_2", "excursion_q_low_2", "final_q_high_2"})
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
    outcome.folder = "operating_point";
    outcome.values = {{"vsupply#branch", -1e-9}};
    EXPECT_THROW(nodeset_lines(outcome), spice::SpiceError);
    outcome.values["q_q_low"] = 0.1;
    EXPECT_EQ(nodeset_lines(outcome), ".nodeset v(q_q_low)=0.10000000000000001\n");
}

// The alignment groups of a data row start from the same levels, so the first group's operating point serves the
// others with each state's nodes renamed, and a group whose states start elsewhere is refused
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
    outcome.folder = "operating_point";
    outcome.values = {{"q_q_low_end_0", 0.25}, {"xcell_q_high_end_0.net3", 1.125}, {"vdd", 1.2}, {"vsupply#branch", -1e-9}};
    EXPECT_EQ(shared_nodeset_lines(config, plan, found, Batch{row, 25, fourth, {{200e-12, 0.5}}}, outcome),
              ".nodeset v(q_q_low_end_3)=0.25\n.nodeset v(vdd)=1.2\n.nodeset v(xcell_q_high_end_3.net3)=1.125\n");
    EXPECT_EQ(shared_nodeset_lines(config, plan, found, found, outcome), nodeset_lines(outcome));

    const std::vector<State> swapped = {fourth[1], fourth[0]};
    const std::string message = failure_of([&] { shared_nodeset_lines(config, plan, found, Batch{row, 25, swapped, {{100e-12, 0.5}}}, outcome); });
    EXPECT_NE(message.find("the state q_high_end_3 starts D elsewhere"), std::string::npos) << message;
    EXPECT_NE(failure_of([&] { shared_nodeset_lines(config, plan, found, Batch{row, 125, fourth, {{100e-12, 0.5}}}, outcome); }), "no failure");
}

}
