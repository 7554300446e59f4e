#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "environment.hpp"
#include "failure.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

#include "config/config.hpp"
#include "immunity/bisection.hpp"
#include "immunity/deck.hpp"
#include "immunity/liberty.hpp"
#include "immunity/plan.hpp"
#include "immunity/playback.hpp"
#include "immunity/search.hpp"
#include "spice/kit.hpp"

namespace aglitch::immunity {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("immunity_test");

const std::string threshold_script = "tests/cases/ngspice_immunity_threshold.py";

Config project_config() { return load_config("config/aglitch.toml"); }

std::string kit_netlist()
{
    const spice::Kit kit = spice::Kit::from_environment("ihp-sg13g2");
    return spice::read_text(kit.cell_netlist, "cell netlist");
}

CellPlan plan_of(const Config& config, const std::string& cell) { return plan_cell(config, cell, spice::subcircuit(kit_netlist(), cell)); }

const Row& row_named(const CellPlan& plan, const std::string& name)
{
    for (const Row& row : plan.rows)
        if (row.name() == name)
            return row;
    throw std::runtime_error(plan.cell + " has no row " + name);
}

// A bisection run to its end against a known threshold, and its bracket before the last step
struct Search {
    Bisection bisection;
    double previous_safe = 0;
    double previous_unsafe = 0;
};

Search search_to(Bisection bisection, double threshold, bool upset_above)
{
    Search search{bisection, bisection.safe(), bisection.unsafe()};
    while (!search.bisection.done()) {
        search.previous_safe = search.bisection.safe();
        search.previous_unsafe = search.bisection.unsafe();
        const double probe = search.bisection.next();
        search.bisection.record(probe, upset_above ? probe >= threshold : probe <= threshold);
    }
    return search;
}

struct Crossing {
    double time_s;
    bool rising;
};

// Where a piecewise-linear source passes a level
std::vector<Crossing> crossings(const Points& points, double level, double from_s = 0)
{
    std::vector<Crossing> found;
    for (std::size_t k = 1; k < points.size(); ++k) {
        const auto [t0, v0] = points[k - 1];
        const auto [t1, v1] = points[k];
        if (!((v0 - level) * (v1 - level) < 0))
            continue;
        const double time = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        if (time >= from_s)
            found.push_back({time, v1 > v0});
    }
    return found;
}

// The stand-in ngspice's threshold of one state, with b in V ps
double threshold(double a, double b, double width_s) { return a + b / (width_s * 1e12); }

SearchRequest clock_row_request(const std::string& folder)
{
    SearchRequest request;
    request.config = project_config();
    request.sources.header = "* models, which the stand-in ngspice ignores\n";
    request.sources.netlist = kit_netlist();
    request.sources.described = "the kit's netlist of the cells";
    request.decks = "decks";
    request.runs = scratch(folder);
    request.jobs = 2;
    request.cells = {"sg13g2_dfrbp_1"};
    request.temperatures_c.push_back(125);
    request.rows = {"CLK_held_low"};
    return request;
}

Curve fake_curve(const SearchRequest& request, const std::string& thresholds)
{
    const Variable ngspice("AGLITCH_NGSPICE", threshold_script.c_str());
    const Variable spec("AGLITCH_IMMUNITY_THRESHOLDS", thresholds.c_str());
    const std::vector<Curve> curves = characterise_curves(request);
    if (curves.size() != 1)
        throw std::runtime_error("the search gave " + std::to_string(curves.size()) + " curves, not 1");
    return curves.front();
}

// The lower of states A (a 0.5, b 66) and B (a 0.7, b 20) crosses from B to A at 230 ps
void expect_lower_of_two(const std::string& a_state, const std::string& b_state)
{
    const SearchRequest request = clock_row_request("crossing_" + a_state);
    const Curve curve = fake_curve(request, a_state + " 0.5 66; " + b_state + " 0.7 20");
    const Config& config = request.config;
    const double limit = config.immunity.height_bracket_share * config.kit.vdd;
    const auto a = [](double width) { return threshold(0.5, 66, width); };
    const auto b = [](double width) { return threshold(0.7, 20, width); };

    ASSERT_FALSE(curve.immune);
    EXPECT_LT(curve.w0_safe_s, 40e-12);
    EXPECT_GE(curve.w0_s, 40e-12);
    EXPECT_LT(curve.w0_s - curve.w0_safe_s, config.immunity.width_bracket_share * curve.w0_s);
    ASSERT_GE(curve.points.size(), config.immunity.width_factors.size());
    EXPECT_LT(curve.points.front().width_s, 230e-12);
    EXPECT_GT(curve.points.back().width_s, 230e-12);
    for (const CurvePoint& point : curve.points) {
        SCOPED_TRACE("width " + std::to_string(point.width_s * 1e12) + " ps");
        const double lower = std::min(a(point.width_s), b(point.width_s));
        EXPECT_LT(point.safe_v, lower);
        EXPECT_GE(point.unsafe_v, lower);
        EXPECT_LT(point.unsafe_v - point.safe_v, limit);

        std::vector<std::string> worst;
        for (const std::string state : {"q_low", "q_high"}) {
            const double own = state == a_state ? a(point.width_s) : b(point.width_s);
            if (own <= point.unsafe_v)
                worst.push_back(state);
        }
        EXPECT_EQ(point.worst, worst);
    }

    // Written heights, floored to 0.1 mV
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    const std::string text = write_library(config, plan, library_of(config, plan, {curve}, 125));
    const ImmunityLibrary written = read_library(text, "written.lib");
    const auto row = std::find_if(written.rows.begin(), written.rows.end(),
                                  [](const WrittenRow& candidate) { return candidate.pin == "CLK" && candidate.held == Level::low; });
    ASSERT_NE(row, written.rows.end());
    ASSERT_EQ(row->kind, WrittenRow::Kind::curve) << row->note;
    ASSERT_EQ(row->widths_s.size(), curve.points.size());
    for (std::size_t k = 0; k < row->widths_s.size(); ++k) {
        const double lower = std::min(a(row->widths_s[k]), b(row->widths_s[k]));
        EXPECT_LT(row->heights_v[k], lower) << k;
        EXPECT_GT(row->heights_v[k], lower - limit - 1e-4) << k;
    }
}

struct Command {
    int status = -1;
    std::string errors;
};

Command immunity_command(const std::string& ngspice, const fs::path& folder)
{
    const fs::path errors = folder / "stderr.txt";
    const std::string command = "env AGLITCH_NGSPICE=" + ngspice + " " + AGLITCH_BINARY +
                                " immunity --cells sg13g2_dfrbp_1 --rows CLK_held_low --temperatures 125 --jobs 2 --out " + folder.string() +
                                " --report " + (folder / "r.md").string() + " --runs " + (folder / "runs").string() + " > " +
                                (folder / "stdout.txt").string() + " 2> " + errors.string();
    const int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text_of(errors)};
}

void expect_command_fails(const std::string& script)
{
    const fs::path folder = scratch("command_" + script);
    const Command command = immunity_command("tests/cases/" + script, folder);
    EXPECT_NE(command.status, 0);
    const std::string run_folder = (folder / "runs" / "sg13g2_dfrbp_1" / "125C" / "CLK_held_low").string();
    EXPECT_NE(command.errors.find("the run " + run_folder), std::string::npos) << command.errors;
    for (const fs::directory_entry& entry : fs::recursive_directory_iterator(folder))
        EXPECT_NE(entry.path().extension(), ".lib") << entry.path();
    EXPECT_FALSE(fs::exists(folder / "r.md"));
}

ImmunityLibrary three_rows()
{
    ImmunityLibrary library;
    library.cell = "sg13g2_dfrbp_1";
    library.temperature_c = 125;
    library.vdd = 1.2;
    library.rows.push_back({"D", Level::low, WrittenRow::Kind::curve, "", {40.1234e-12, 44.5e-12, 61.75e-12},
                            {0.81237, 0.70001, 0.65678}, 52.3e-12});
    library.rows.push_back({"CLK", Level::low, WrittenRow::Kind::immune, "no full-rail glitch up to 2000 ps upsets it", {}, {}, 0});
    library.rows.push_back({"CLK", Level::high, WrittenRow::Kind::left_out, "its curve misses playback between grid widths", {}, {}, 0});
    return library;
}

int line_of(const std::string& text, const std::string& part)
{
    const std::size_t at = text.find(part);
    return at == std::string::npos ? 0 : 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

}

// BISECTION

TEST(ImmunityBisection, ArithmeticBracketIsDoneOnlyBelowItsLimit)
{
    EXPECT_FALSE(Bisection(0.5, 0.5 + 0.0061, 0.006, Bisection::Mean::arithmetic, 30).done());
    EXPECT_TRUE(Bisection(0.5, 0.5 + 0.0059, 0.006, Bisection::Mean::arithmetic, 30).done());
    EXPECT_FALSE(Bisection(0.5 + 0.0061, 0.5, 0.006, Bisection::Mean::arithmetic, 30).done());
    EXPECT_TRUE(Bisection(0.5 + 0.0059, 0.5, 0.006, Bisection::Mean::arithmetic, 30).done());
}

TEST(ImmunityBisection, GeometricLimitIsAShareOfTheUnsafeEnd)
{
    // Either way round the limit is 10 ps, a tenth of the 100 ps unsafe end. A tenth of the safe end would give the
    // second and third brackets the other verdict.
    EXPECT_FALSE(Bisection(89.9e-12, 100e-12, 0.1, Bisection::Mean::geometric, 30).done());
    EXPECT_TRUE(Bisection(90.1e-12, 100e-12, 0.1, Bisection::Mean::geometric, 30).done());
    EXPECT_FALSE(Bisection(110.1e-12, 100e-12, 0.1, Bisection::Mean::geometric, 30).done());
    EXPECT_TRUE(Bisection(109.9e-12, 100e-12, 0.1, Bisection::Mean::geometric, 30).done());
}

TEST(ImmunityBisection, ArithmeticSearchStopsJustPastItsLimit)
{
    const Search search = search_to(Bisection(0, 1.2, 0.006, Bisection::Mean::arithmetic, 30), 0.5371, true);
    EXPECT_LT(search.bisection.safe(), 0.5371);
    EXPECT_GE(search.bisection.unsafe(), 0.5371);
    EXPECT_LT(search.bisection.unsafe() - search.bisection.safe(), 0.006);
    EXPECT_GE(search.previous_unsafe - search.previous_safe, 0.006);
}

TEST(ImmunityBisection, SearchFromAHighSafeEndStopsJustPastItsLimit)
{
    const Search search = search_to(Bisection(400e-12, 0, 1e-12, Bisection::Mean::arithmetic, 30), 52.37e-12, false);
    EXPECT_GT(search.bisection.safe(), 52.37e-12);
    EXPECT_LE(search.bisection.unsafe(), 52.37e-12);
    EXPECT_LT(search.bisection.safe() - search.bisection.unsafe(), 1e-12);
    EXPECT_GE(search.previous_safe - search.previous_unsafe, 1e-12);
}

TEST(ImmunityBisection, GeometricSearchStopsJustPastItsLimit)
{
    const Search search = search_to(Bisection(10e-12, 2000e-12, 0.005, Bisection::Mean::geometric, 30), 137.3e-12, true);
    EXPECT_LT(search.bisection.safe(), 137.3e-12);
    EXPECT_GE(search.bisection.unsafe(), 137.3e-12);
    EXPECT_LT(search.bisection.unsafe() - search.bisection.safe(), 0.005 * search.bisection.unsafe());
    EXPECT_GE(search.previous_unsafe - search.previous_safe, 0.005 * search.previous_unsafe);
}

TEST(ImmunityBisection, SearchNeedingMoreStepsThanAllowedFails)
{
    EXPECT_THROW(search_to(Bisection(0, 1.2, 0.006, Bisection::Mean::arithmetic, 7), 0.5371, true), std::runtime_error);
    EXPECT_NO_THROW(search_to(Bisection(0, 1.2, 0.006, Bisection::Mean::arithmetic, 8), 0.5371, true));
}

TEST(ImmunityBisection, ProbeOutsideTheBracketFails)
{
    Bisection search(0, 1.2, 0.006, Bisection::Mean::arithmetic, 30);
    EXPECT_THROW(search.record(1.21, true), std::logic_error);
    EXPECT_THROW(search.record(-0.01, false), std::logic_error);
    EXPECT_THROW(search.record(1.2, true), std::logic_error);
    EXPECT_EQ(search.steps(), 0);
}

// HEIGHT BETWEEN POINTS

TEST(ImmunityHeight, LinearBetweenPointsOfDifferentHeights)
{
    const std::vector<CurvePoint> points = {{10e-12, 0.9, 0.904, true, {}}, {20e-12, 0.6, 0.604, true, {}}, {40e-12, 0.7, 0.704, true, {}}};
    EXPECT_NEAR(height_at(points, 15e-12), 0.75, 1e-12);
    EXPECT_NEAR(height_at(points, 12.5e-12), 0.825, 1e-12);
    EXPECT_NEAR(height_at(points, 30e-12), 0.65, 1e-12);
    EXPECT_NEAR(height_at(points, 35e-12), 0.675, 1e-12);
    EXPECT_DOUBLE_EQ(height_at(points, 10e-12), 0.9);
    EXPECT_DOUBLE_EQ(height_at(points, 20e-12), 0.6);
    EXPECT_DOUBLE_EQ(height_at(points, 40e-12), 0.7);
}

TEST(ImmunityHeight, WidthOutsideThePointsFails)
{
    const std::vector<CurvePoint> points = {{10e-12, 0.9, 0.904, true, {}}, {20e-12, 0.6, 0.604, true, {}}, {40e-12, 0.7, 0.704, true, {}}};
    EXPECT_THROW(height_at(points, 9.999e-12), std::invalid_argument);
    EXPECT_THROW(height_at(points, 40.001e-12), std::invalid_argument);
    EXPECT_THROW(height_at({}, 20e-12), std::invalid_argument);
}

// PLAYBACK WIDTHS

TEST(ImmunityPlayback, GridWidthsAndEveryMiddleInOrder)
{
    const std::vector<double> widths = playback_widths({10e-12, 20e-12, 40e-12, 100e-12});
    const std::vector<double> expected = {10e-12, 15e-12, 20e-12, 30e-12, 40e-12, 70e-12, 100e-12};
    ASSERT_EQ(widths.size(), expected.size());
    for (std::size_t k = 0; k < widths.size(); ++k)
        EXPECT_NEAR(widths[k], expected[k], 1e-24) << k;
}

// UPSET

TEST(ImmunityUpset, ExcursionJustPastItsShareOfVddUpsets)
{
    const Config config = project_config();
    const double limit = config.immunity.upset_share * config.kit.vdd;
    Stimulus low;
    low.expected = Level::low;
    EXPECT_TRUE(upset(config, low, limit + 1e-6, 0));
    EXPECT_FALSE(upset(config, low, limit - 1e-6, 0));
    Stimulus high;
    high.expected = Level::high;
    EXPECT_TRUE(upset(config, high, limit + 1e-6, config.kit.vdd));
    EXPECT_FALSE(upset(config, high, limit - 1e-6, config.kit.vdd));
}

TEST(ImmunityUpset, FinalLevelJustPastHalfVddFromTheExpectedRailUpsets)
{
    const Config config = project_config();
    const double half = config.kit.vdd / 2;
    Stimulus low;
    low.expected = Level::low;
    EXPECT_TRUE(upset(config, low, 0, half + 1e-6));
    EXPECT_FALSE(upset(config, low, 0, half - 1e-6));
    Stimulus high;
    high.expected = Level::high;
    EXPECT_TRUE(upset(config, high, 0, half - 1e-6));
    EXPECT_FALSE(upset(config, high, 0, half + 1e-6));
}

TEST(ImmunityUpset, LargeExcursionAloneDoesNotUpsetWithExcursionOff)
{
    const Config config = project_config();
    Stimulus latch;
    latch.expected = Level::high;
    latch.excursion = false;
    EXPECT_FALSE(upset(config, latch, config.kit.vdd, config.kit.vdd));
    EXPECT_TRUE(upset(config, latch, config.kit.vdd, 0));
}

// STIMULUS

TEST(ImmunityStimulus, ClockGlitchFromLowIsItsWidthWideAtHalfHeight)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    const Row& row = row_named(plan, "CLK_held_low");
    const double start = config.immunity.glitch_start_ns * 1e-9;
    const double edge = config.immunity.edge_ps * 1e-12;
    for (const State& state : row.states) {
        SCOPED_TRACE(state.name);
        const Stimulus drive = stimulus(config, plan, row, state, 73e-12, 0.4);
        const std::vector<Crossing> found = crossings(drive.sources.at("CLK"), 0.2, start);
        ASSERT_EQ(found.size(), 2u);
        EXPECT_TRUE(found[0].rising);
        EXPECT_FALSE(found[1].rising);
        EXPECT_NEAR(found[0].time_s, start + edge / 2, 1e-18);
        EXPECT_NEAR(found[1].time_s - found[0].time_s, 73e-12, 1e-18);
        EXPECT_NEAR(found[1].time_s, glitch_end_s(config, 73e-12), 1e-18);
    }
}

TEST(ImmunityStimulus, GlitchOfAPinHeldHighGoesDown)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    const Row& row = row_named(plan, "CLK_held_high");
    const double start = config.immunity.glitch_start_ns * 1e-9;
    const double edge = config.immunity.edge_ps * 1e-12;
    const double vdd = config.kit.vdd;
    const Stimulus drive = stimulus(config, plan, row, row.states.front(), 73e-12, 0.4);
    const Points& clock = drive.sources.at("CLK");
    double lowest = vdd;
    for (const auto& [time, volts] : clock)
        if (time >= start)
            lowest = std::min(lowest, volts);
    EXPECT_NEAR(lowest, vdd - 0.4, 1e-12);
    const std::vector<Crossing> found = crossings(clock, vdd - 0.2, start);
    ASSERT_EQ(found.size(), 2u);
    EXPECT_FALSE(found[0].rising);
    EXPECT_TRUE(found[1].rising);
    EXPECT_NEAR(found[0].time_s, start + edge / 2, 1e-18);
    EXPECT_NEAR(found[1].time_s - found[0].time_s, 73e-12, 1e-18);
}

TEST(ImmunityStimulus, FlopCapturesAtTheGlitchEndPlusItsAlignment)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    const Row& row = row_named(plan, "D_held_low");
    const std::vector<State> states = data_states(config, row, 52e-12);
    ASSERT_EQ(states.size(), 2u * static_cast<std::size_t>(config.immunity.alignments));
    for (const State& state : states) {
        SCOPED_TRACE(state.name);
        const Stimulus drive = stimulus(config, plan, row, state, 81e-12, 0.5);
        const std::vector<Crossing> found = crossings(drive.sources.at("CLK"), config.kit.vdd / 2);
        ASSERT_FALSE(found.empty());
        EXPECT_TRUE(found.back().rising);
        EXPECT_NEAR(found.back().time_s, glitch_end_s(config, 81e-12) + state.alignment_s, 1e-18);
    }
}

TEST(ImmunityStimulus, LatchGateClosesAtTheGlitchEndPlusItsAlignment)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dlhq_1");
    const Row& row = row_named(plan, "D_held_high");
    const std::vector<State> states = data_states(config, row, 52e-12);
    ASSERT_EQ(states.size(), static_cast<std::size_t>(config.immunity.alignments));
    for (const State& state : states) {
        SCOPED_TRACE(state.name);
        const Stimulus drive = stimulus(config, plan, row, state, 81e-12, 0.5);
        const std::vector<Crossing> found = crossings(drive.sources.at("GATE"), config.kit.vdd / 2);
        ASSERT_EQ(found.size(), 2u);
        EXPECT_FALSE(found.back().rising);
        EXPECT_NEAR(found.back().time_s, glitch_end_s(config, 81e-12) + state.alignment_s, 1e-18);
    }
}

// PLAN

TEST(ImmunityPlan, RowsAndImmunePinsOfEachCell)
{
    const Config config = project_config();
    struct Expected {
        std::string cell;
        std::vector<std::string> rows;
        std::vector<std::string> immune;
    };
    const std::vector<Expected> table = {
        {"sg13g2_dfrbp_1", {"D_held_low", "D_held_high", "CLK_held_low", "CLK_held_high", "RESET_B_held_high"}, {"RESET_B_held_low"}},
        {"sg13g2_dfrbp_2", {"D_held_low", "D_held_high", "CLK_held_low", "CLK_held_high", "RESET_B_held_high"}, {"RESET_B_held_low"}},
        {"sg13g2_sdfbbp_1",
         {"D_held_low", "D_held_high", "CLK_held_low", "CLK_held_high", "RESET_B_held_high", "SET_B_held_high"},
         {"RESET_B_held_low", "SET_B_held_low"}},
        {"sg13g2_dlhq_1", {"D_held_low", "D_held_high", "GATE_held_low"}, {"GATE_held_high"}},
        {"sg13g2_dllrq_1", {"D_held_low", "D_held_high", "GATE_N_held_high", "RESET_B_held_high", "RESET_B_held_low"}, {"GATE_N_held_low"}},
    };
    for (const Expected& expected : table) {
        SCOPED_TRACE(expected.cell);
        const CellPlan plan = plan_of(config, expected.cell);
        std::vector<std::string> rows;
        for (const Row& row : plan.rows)
            rows.push_back(row.name());
        std::vector<std::string> immune;
        for (const ImmunePin& pin : plan.immune) {
            immune.push_back(pin.pin + "_held_" + name_of(pin.held));
            EXPECT_FALSE(pin.reason.empty());
        }
        EXPECT_EQ(rows, expected.rows);
        EXPECT_EQ(immune, expected.immune);
    }
}

TEST(ImmunityPlan, ScanPinsHaveNoCurveWithAReason)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_sdfbbp_1");
    const std::map<std::string, std::string>& reasons = config.immunity.cell("sg13g2_sdfbbp_1").no_curve;
    ASSERT_EQ(plan.without_curve.size(), 2u);
    for (const PinWithoutCurve& pin : plan.without_curve) {
        EXPECT_TRUE(pin.pin == "SCD" || pin.pin == "SCE") << pin.pin;
        EXPECT_FALSE(pin.reason.empty());
        EXPECT_EQ(pin.reason, reasons.at(pin.pin));
    }
    EXPECT_NE(plan.without_curve[0].pin, plan.without_curve[1].pin);
}

TEST(ImmunityPlan, InputWithoutAReasonFails)
{
    Config config = project_config();
    config.immunity.cells.at("sg13g2_sdfbbp_1").no_curve.erase("SCE");
    const std::string message = failure_of([&] { plan_of(config, "sg13g2_sdfbbp_1"); });
    EXPECT_NE(message.find("the input SCE of sg13g2_sdfbbp_1"), std::string::npos) << message;
}

// SEARCH WITH A STAND-IN NGSPICE

TEST(ImmunitySearch, HeightsFollowTheLowerStateWithQHighLowerAtNarrowWidths)
{
    expect_lower_of_two("q_low", "q_high");
}

TEST(ImmunitySearch, HeightsFollowTheLowerStateWithQLowLowerAtNarrowWidths)
{
    expect_lower_of_two("q_high", "q_low");
}

TEST(ImmunitySearch, PinThatNeverUpsetsIsImmune)
{
    const SearchRequest request = clock_row_request("immune");
    const Curve curve = fake_curve(request, "q_low 1.25 10; q_high 1.3 0");
    EXPECT_TRUE(curve.immune);
    EXPECT_TRUE(curve.points.empty());
    EXPECT_FALSE(curve.missed());

    const Config& config = request.config;
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    const std::string text = write_library(config, plan, library_of(config, plan, {curve}, 125));
    const std::size_t pin = text.find("pin (CLK)");
    const std::size_t note = text.find("/* noise_immunity_low immune: no full-rail glitch up to 2000 ps upsets it */");
    ASSERT_NE(pin, std::string::npos);
    ASSERT_NE(note, std::string::npos) << text;
    EXPECT_GT(note, pin);
    EXPECT_LT(note, text.find("pin (", pin + 1));
}

TEST(ImmunitySearch, MidWidthThatMissesIsSplit)
{
    // Both states follow 0.6 + 20 / w, so w0 is near 33.3 ps and the interval from 3 w0 to 5 w0 has its middle near
    // 133.4 ps. There the threshold of q_high dips by 6 %, deep enough to miss the check 5 % below and shallow enough
    // for the halves of the split interval to pass theirs.
    const SearchRequest request = clock_row_request("notch");
    const Curve curve = fake_curve(request, "q_low 0.6 20; q_high 0.6 20 132 135.5 0.06");
    const std::vector<double>& factors = request.config.immunity.width_factors;
    ASSERT_FALSE(curve.immune);
    ASSERT_EQ(factors.at(5), 3.0);
    ASSERT_EQ(factors.at(6), 5.0);
    const double middle = (curve.w0_s * factors[5] + curve.w0_s * factors[6]) / 2;
    ASSERT_GT(middle, 132e-12);
    ASSERT_LT(middle, 135.5e-12);

    ASSERT_EQ(curve.points.size(), factors.size() + 1);
    const CurvePoint& split = curve.points.at(6);
    EXPECT_EQ(split.width_s, middle);
    EXPECT_LT(split.safe_v, threshold(0.6, 20, middle) * 0.94);
    EXPECT_GE(split.unsafe_v, threshold(0.6, 20, middle) * 0.94);
    EXPECT_EQ(split.worst, std::vector<std::string>{"q_high"});

    ASSERT_EQ(curve.mid_checks.size(), curve.points.size() - 1);
    for (const MidCheck& check : curve.mid_checks)
        EXPECT_FALSE(check.missed()) << check.width_s * 1e12 << " ps";
    EXPECT_FALSE(curve.missed());
}

// FAILURES THROUGH THE COMMAND

TEST(ImmunityCommand, NgspiceExitingWith1FailsNamingItsRun)
{
    expect_command_fails("ngspice_exits_with_1.sh");
}

TEST(ImmunityCommand, NgspicePrintingNothingFailsNamingItsRun)
{
    expect_command_fails("ngspice_prints_nothing.sh");
}

TEST(ImmunityCommand, NgspicePrintingGarbledValuesFailsNamingItsRun)
{
    expect_command_fails("ngspice_prints_garbled.sh");
}

// LIBERTY

TEST(ImmunityLiberty, CurveImmuneAndLeftOutRowsReadBack)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    const ImmunityLibrary library = three_rows();
    const ImmunityLibrary read = read_library(write_library(config, plan, library), "three_rows.lib");
    EXPECT_EQ(read.cell, "sg13g2_dfrbp_1");
    EXPECT_EQ(read.temperature_c, 125);
    EXPECT_EQ(read.vdd, 1.2);
    ASSERT_EQ(read.rows.size(), 3u);

    const std::vector<double> floored = {0.8123, 0.7000, 0.6567};
    for (const WrittenRow& original : library.rows) {
        SCOPED_TRACE(original.pin + " " + name_of(original.held));
        const auto row = std::find_if(read.rows.begin(), read.rows.end(), [&](const WrittenRow& candidate) {
            return candidate.pin == original.pin && candidate.held == original.held;
        });
        ASSERT_NE(row, read.rows.end());
        EXPECT_EQ(row->kind, original.kind);
        EXPECT_EQ(row->note, original.kind == WrittenRow::Kind::curve ? "" : original.note);
        ASSERT_EQ(row->widths_s.size(), original.widths_s.size());
        ASSERT_EQ(row->heights_v.size(), original.heights_v.size());
        for (std::size_t k = 0; k < row->widths_s.size(); ++k) {
            EXPECT_NEAR(row->widths_s[k], original.widths_s[k], 1e-22);
            EXPECT_NEAR(row->heights_v[k], floored[k], 1e-12);
        }
        EXPECT_NEAR(row->setup_window_s, original.setup_window_s, 1e-22);
    }
}

TEST(ImmunityLiberty, MissingClosingBraceFailsNamingTheLine)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    std::string text = write_library(config, plan, three_rows());
    const std::size_t values = text.find("values (");
    const std::size_t brace = text.find("      }\n", values);
    ASSERT_NE(brace, std::string::npos);
    text.erase(brace, std::string("      }\n").size());
    const std::string message = failure_of([&] { read_library(text, "unclosed.lib"); });
    EXPECT_NE(message.find("unclosed.lib line "), std::string::npos) << message;
    EXPECT_NE(message.find("is not closed"), std::string::npos) << message;
}

TEST(ImmunityLiberty, ValueThatIsNoNumberFailsNamingItsLine)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    std::string text = write_library(config, plan, three_rows());
    const std::size_t value = text.find("\"0.8123,");
    ASSERT_NE(value, std::string::npos);
    text.replace(value + 1, 6, "0.8l23");
    const std::string message = failure_of([&] { read_library(text, "garbled.lib"); });
    EXPECT_NE(message.find("garbled.lib line " + std::to_string(line_of(text, "0.8l23")) + ": 0.8l23 is not a number"), std::string::npos)
        << message;
}

TEST(ImmunityLiberty, TableWithFewerHeightsThanWidthsFailsNamingItsLine)
{
    const Config config = project_config();
    const CellPlan plan = plan_of(config, "sg13g2_dfrbp_1");
    std::string text = write_library(config, plan, three_rows());
    const std::size_t last = text.find(", 0.6567\"");
    ASSERT_NE(last, std::string::npos);
    text.erase(last, std::string(", 0.6567").size());
    const std::string message = failure_of([&] { read_library(text, "short.lib"); });
    EXPECT_NE(message.find("short.lib line " + std::to_string(line_of(text, "values (\"0.8123")) + ": "), std::string::npos) << message;
    EXPECT_NE(message.find("3 widths and 2 heights"), std::string::npos) << message;
}

}
