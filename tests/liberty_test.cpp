#include <cstdlib>
#include <limits>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "failure.hpp"

#include "config/config.hpp"
#include "liberty/cell.hpp"
#include "liberty/characterise.hpp"
#include "liberty/function.hpp"
#include "liberty/probe.hpp"
#include "liberty/writer.hpp"
#include "spice/kit.hpp"

namespace aglitch::liberty {

namespace {

namespace fs = std::filesystem;

const Config& project_config()
{
    static const Config config = load_config("config/aglitch.toml");
    return config;
}

// The kit's cell netlist under PDK_ROOT
const std::string& kit_netlist()
{
    static const std::string text = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root || !*root)
            throw std::runtime_error("PDK_ROOT is not set; export PDK_ROOT=/opt/pdk");
        const fs::path file = fs::path(root) / project_config().kit.name / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
        return spice::read_text(file, "cell netlist");
    }();
    return text;
}

std::vector<std::string> ports_of(const std::string& cell) { return spice::ports(spice::subcircuit(kit_netlist(), cell)); }

CellFunction function_of(const std::string& cell)
{
    return project_config().liberty.cell_settings.at(cell);
}

CellModel model_of(const std::string& cell) { return CellModel(cell, ports_of(cell), function_of(cell)); }

std::string cause_name(Cause cause)
{
    switch (cause) {
    case Cause::none:
        return "none";
    case Cause::logic:
        return "logic";
    case Cause::edge:
        return "edge";
    case Cause::enable:
        return "enable";
    case Cause::data:
        return "data";
    case Cause::clear:
        return "clear";
    case Cause::preset:
        return "preset";
    }
    return "unknown";
}

// Each distinct arc as "CLK+ Q- edge", whatever side it was found from
std::set<std::string> arcs_of(const CellModel& model)
{
    std::set<std::string> arcs;
    for (const Transition& transition : model.transitions())
        arcs.insert(transition.related_pin + (transition.related_rises ? "+ " : "- ") + transition.output +
                    (transition.output_rises ? "+ " : "- ") + cause_name(transition.cause));
    return arcs;
}

// Every vector of the pins
std::vector<Vector> vectors_of(const std::vector<std::string>& pins)
{
    std::vector<Vector> vectors(1);
    for (const std::string& pin : pins) {
        std::vector<Vector> longer;
        for (const Vector& vector : vectors)
            for (bool level : {false, true}) {
                Vector next = vector;
                next[pin] = level;
                longer.push_back(next);
            }
        vectors = longer;
    }
    return vectors;
}

// A table that is bilinear everywhere: a + b s + c l + d s l
double smooth(double slew_s, double load_f) { return 100e-12 + 0.5 * slew_s + 2e3 * load_f + 1e13 * slew_s * load_f; }

const std::vector<double> grid_slews = {10e-12, 100e-12, 1000e-12};
const std::vector<double> grid_loads = {1e-15, 10e-15, 100e-15};

// Samples of a delay at the grid and every check point
std::map<std::pair<double, double>, double> sampled(double (*delay)(double, double))
{
    std::map<std::pair<double, double>, double> samples;
    for (double slew : grid_slews)
        for (double load : grid_loads)
            samples[{slew, load}] = delay(slew, load);
    for (const auto& point : check_points(grid_slews, grid_loads))
        samples[point] = delay(point.first, point.second);
    return samples;
}

// The same of the smooth table, with one sample moved so that the table misses it by error_share of the sample
std::map<std::pair<double, double>, double> samples_with(const std::pair<double, double>& moved, double error_share)
{
    std::map<std::pair<double, double>, double> samples = sampled(smooth);
    EXPECT_TRUE(samples.count(moved)) << "the moved point is no check point";
    samples[moved] = smooth(moved.first, moved.second) / (1 - error_share);
    return samples;
}

Refinement refine_with(const std::map<std::pair<double, double>, double>& samples)
{
    return refinement(grid_slews, grid_loads, samples, 0.05, 2e-12, "sg13g2_buf_8", "delay of A to X rising");
}

}

// FUNCTION

TEST(LibertyFunction, ScanMuxMatchesItsTruthTable)
{
    const Function function("(D&!SCE)|(SCD&SCE)");
    EXPECT_EQ(function.variables(), (std::set<std::string>{"D", "SCD", "SCE"}));

    // D, SCD, SCE and the value
    const std::vector<std::vector<bool>> table = {
        {false, false, false, false}, {true, false, false, true}, {false, true, false, false}, {true, true, false, true},
        {false, false, true, false},  {true, false, true, false}, {false, true, true, true},   {true, true, true, true},
    };
    for (const std::vector<bool>& row : table)
        EXPECT_EQ(function({{"D", row[0]}, {"SCD", row[1]}, {"SCE", row[2]}}), row[3]) << row[0] << row[1] << row[2];
}

TEST(LibertyFunction, EveryOperatorSpelling)
{
    const Function inverted("!RESET_B");
    EXPECT_EQ(inverted.variables(), (std::set<std::string>{"RESET_B"}));
    EXPECT_TRUE(inverted({{"RESET_B", false}}));
    EXPECT_FALSE(inverted({{"RESET_B", true}}));

    const Function primed("A'");
    EXPECT_TRUE(primed({{"A", false}}));
    EXPECT_FALSE(primed({{"A", true}}));

    const Function spaced("A B");
    const Function plus("A+B");
    const Function exclusive("A^B");
    for (bool a : {false, true})
        for (bool b : {false, true}) {
            const std::map<std::string, bool> values = {{"A", a}, {"B", b}};
            EXPECT_EQ(spaced(values), a && b) << a << b;
            EXPECT_EQ(plus(values), a || b) << a << b;
            EXPECT_EQ(exclusive(values), a != b) << a << b;
        }
    EXPECT_EQ(spaced.variables(), (std::set<std::string>{"A", "B"}));
}

TEST(LibertyFunction, MalformedTextFails)
{
    for (const std::string text : {"", "(A", "A &", "A$B"})
        EXPECT_THROW(Function{text}, std::invalid_argument) << '"' << text << '"';
    EXPECT_NE(failure_of([] { Function("(A"); }).find("no closing parenthesis"), std::string::npos);
    EXPECT_NE(failure_of([] { Function("A$B"); }).find("'$'"), std::string::npos);
}

TEST(LibertyFunction, MissingVariableFails)
{
    const Function function("(D&!SCE)|(SCD&SCE)");
    EXPECT_THROW(function({{"D", true}, {"SCE", true}}), std::invalid_argument);
    EXPECT_NE(failure_of([&] { function({{"D", true}, {"SCE", true}}); }).find("SCD"), std::string::npos);
    EXPECT_THROW(Function()({{"A", true}}), std::invalid_argument);
}

// CELL MODEL

TEST(LibertyCellModel, FlopWithClearArcs)
{
    const CellModel model = model_of("sg13g2_dfrbp_1");
    EXPECT_EQ(model.inputs(), (std::vector<std::string>{"CLK", "D", "RESET_B"}));
    EXPECT_EQ(model.outputs(), (std::vector<std::string>{"Q", "Q_N"}));
    EXPECT_EQ(arcs_of(model), (std::set<std::string>{"CLK+ Q+ edge", "CLK+ Q- edge", "CLK+ Q_N+ edge", "CLK+ Q_N- edge",
                                                     "RESET_B- Q- clear", "RESET_B- Q_N+ clear"}));
}

TEST(LibertyCellModel, HighLatchArcs)
{
    EXPECT_EQ(arcs_of(model_of("sg13g2_dlhq_1")),
              (std::set<std::string>{"D+ Q+ data", "D- Q- data", "GATE+ Q+ enable", "GATE+ Q- enable"}));
}

TEST(LibertyCellModel, LowLatchResetReleaseLoadsData)
{
    const CellModel model = model_of("sg13g2_dllrq_1");
    std::vector<Transition> releases;
    for (const Transition& transition : model.transitions())
        if (transition.related_pin == "RESET_B" && transition.related_rises)
            releases.push_back(transition);
    ASSERT_EQ(releases.size(), 1u);
    const Transition& release = releases.front();
    EXPECT_EQ(release.output, "Q");
    EXPECT_TRUE(release.output_rises);
    EXPECT_EQ(release.side, "D&!GATE_N&!RESET_B&!Q");

    const std::vector<CellState> states = model.play(release.sequence);
    ASSERT_EQ(states.size(), release.sequence.steps.size() + 1);
    EXPECT_EQ(states.back().inputs, (Vector{{"D", true}, {"GATE_N", false}, {"RESET_B", true}}));
    EXPECT_FALSE(model.outputs_of(states[release.sequence.launch]).at("Q"));
    EXPECT_TRUE(model.outputs_of(states.back()).at("Q"));
}

TEST(LibertyCellModel, ClearAndPresetTogetherGiveTheConfiguredLevels)
{
    const CellModel model = model_of("sg13g2_sdfbbp_1");
    const Vector both = {{"CLK", false}, {"D", false}, {"RESET_B", false}, {"SCD", false}, {"SCE", false}, {"SET_B", false}};
    const Vector expected = {{"Q", true}, {"Q_N", false}};
    EXPECT_EQ(model.outputs_of(model.start(both)), expected);

    // Reached from clear alone and from preset alone
    Vector clear_only = both;
    clear_only["SET_B"] = true;
    const CellState cleared = model.start(clear_only);
    EXPECT_EQ(model.outputs_of(cleared), (Vector{{"Q", false}, {"Q_N", true}}));
    EXPECT_EQ(model.outputs_of(model.apply(cleared, "SET_B", false)), expected);

    Vector preset_only = both;
    preset_only["RESET_B"] = true;
    const CellState preset = model.start(preset_only);
    EXPECT_EQ(model.outputs_of(preset), (Vector{{"Q", true}, {"Q_N", false}}));
    EXPECT_EQ(model.outputs_of(model.apply(preset, "RESET_B", false)), expected);
}

TEST(LibertyCellModel, BufferArcs)
{
    EXPECT_EQ(arcs_of(model_of("sg13g2_buf_8")), (std::set<std::string>{"A+ X+ logic", "A- X- logic"}));
}

TEST(LibertyCellModel, PreparedSequenceEndsOnTheTargetWithTheValue)
{
    const CellModel model = model_of("sg13g2_dfrbp_1");
    for (Vector target : vectors_of({"CLK", "D"})) {
        target["RESET_B"] = true;
        for (bool value : {false, true}) {
            const std::string described = model.when(target, {}) + " storing " + std::to_string(value);
            const Sequence sequence = model.prepare(value, target);
            const std::vector<CellState> states = model.play(sequence);
            ASSERT_EQ(states.size(), sequence.steps.size() + 1) << described;
            for (std::size_t k = 0; k < sequence.steps.size(); ++k)
                EXPECT_NE(states[k].inputs.at(sequence.steps[k].pin), sequence.steps[k].level) << described << " step " << k;
            EXPECT_EQ(states.back().inputs, target) << described;
            EXPECT_EQ(states.back().iq, value) << described;
            EXPECT_EQ(states.back().iqn, !value) << described;
            EXPECT_EQ(model.outputs_of(states.back()), (Vector{{"Q", value}, {"Q_N", !value}})) << described;
        }
    }
}

TEST(LibertyCellModel, WhenText)
{
    const CellModel model = model_of("sg13g2_dfrbp_1");
    EXPECT_EQ(model.when({{"CLK", false}, {"D", true}, {"RESET_B", true}}, {{"Q", false}, {"Q_N", true}}),
              "!CLK&D&RESET_B&!Q&Q_N");
    EXPECT_EQ(model.when({{"CLK", true}, {"D", false}, {"RESET_B", false}}, {}), "CLK&!D&!RESET_B");
}

TEST(LibertyCellModel, ClockOfTwoPinsFails)
{
    CellFunction function = function_of("sg13g2_dfrbp_1");
    function.clocked_on = "CLK&D";
    const std::string message = failure_of([&] { CellModel("sg13g2_dfrbp_1", ports_of("sg13g2_dfrbp_1"), function); });
    EXPECT_NE(message.find("clocked_on \"CLK&D\" must name one pin"), std::string::npos) << message;
}

TEST(LibertyCellModel, OutputThatIsNoPortFails)
{
    CellFunction function = function_of("sg13g2_dfrbp_1");
    function.outputs["QB"] = "IQN";
    const std::string message = failure_of([&] { CellModel("sg13g2_dfrbp_1", ports_of("sg13g2_dfrbp_1"), function); });
    EXPECT_NE(message.find("not all ports"), std::string::npos) << message;
}

// NUMBERS

TEST(LibertyBilinear, PointInTheLastIntervalOfBothAxes)
{
    const std::vector<double> xs = {1, 2, 4};
    const std::vector<double> ys = {10, 20, 50};
    const std::vector<std::vector<double>> values = {{1, 2, 4}, {3, 7, 5}, {6, 11, 13}};

    // u = 0.25 between 2 and 4, v = 1/3 between 20 and 50: 7/2 + 11/6 + 5/4 + 13/12
    EXPECT_NEAR(bilinear(xs, ys, values, 2.5, 30), 23.0 / 3, 1e-12);

    // First intervals and the far corner
    EXPECT_NEAR(bilinear(xs, ys, values, 1.5, 15), (1 + 2 + 3 + 7) / 4.0, 1e-12);
    EXPECT_NEAR(bilinear(xs, ys, values, 4, 50), 13, 1e-12);
    EXPECT_NEAR(bilinear(xs, ys, values, 4, 10), 6, 1e-12);
}

TEST(LibertyBilinear, PointOutsideFails)
{
    const std::vector<double> xs = {1, 2, 4};
    const std::vector<double> ys = {10, 20, 50};
    const std::vector<std::vector<double>> values = {{1, 2, 4}, {3, 7, 5}, {6, 11, 13}};
    EXPECT_THROW(bilinear(xs, ys, values, 4.01, 30), std::out_of_range);
    EXPECT_THROW(bilinear(xs, ys, values, 0.99, 30), std::out_of_range);
    EXPECT_THROW(bilinear(xs, ys, values, 2.5, 50.1), std::out_of_range);
    EXPECT_THROW(bilinear(xs, ys, values, 2.5, 9.9), std::out_of_range);
}

TEST(LibertyMissesBound, ShareRulesAtALargeSample)
{
    EXPECT_TRUE(misses_bound(105.01e-12, 100e-12, 0.05, 2e-12));
    EXPECT_FALSE(misses_bound(104.99e-12, 100e-12, 0.05, 2e-12));
    EXPECT_TRUE(misses_bound(94.99e-12, 100e-12, 0.05, 2e-12));
    EXPECT_FALSE(misses_bound(95.01e-12, 100e-12, 0.05, 2e-12));

    // A negative sample, as of a hold time
    EXPECT_TRUE(misses_bound(-105.01e-12, -100e-12, 0.05, 2e-12));
    EXPECT_FALSE(misses_bound(-104.99e-12, -100e-12, 0.05, 2e-12));
    EXPECT_TRUE(misses_bound(-94.99e-12, -100e-12, 0.05, 2e-12));
    EXPECT_FALSE(misses_bound(-95.01e-12, -100e-12, 0.05, 2e-12));
}

TEST(LibertyMissesBound, FloorRulesAtASmallSample)
{
    EXPECT_TRUE(misses_bound(12.01e-12, 10e-12, 0.05, 2e-12));
    EXPECT_FALSE(misses_bound(11.99e-12, 10e-12, 0.05, 2e-12));
    EXPECT_TRUE(misses_bound(7.99e-12, 10e-12, 0.05, 2e-12));
    EXPECT_FALSE(misses_bound(8.01e-12, 10e-12, 0.05, 2e-12));
}

TEST(LibertyRamp, FullSwingOfAThresholdSlew)
{
    EXPECT_NEAR(ramp_of(60e-12, 20, 80, 1), 100e-12, 1e-24);
    EXPECT_THROW(ramp_of(60e-12, 80, 20, 1), std::invalid_argument);
    EXPECT_THROW(ramp_of(60e-12, 50, 50, 1), std::invalid_argument);
}

// REFINEMENT

TEST(LibertyRefinement, MissInOneSlewIntervalAddsItsMiddle)
{
    const double middle = (grid_slews[0] + grid_slews[1]) / 2;
    const Refinement found = refine_with(samples_with({middle, grid_loads[1]}, 0.051));
    EXPECT_EQ(found.slews, std::vector<double>{middle});
    EXPECT_TRUE(found.loads.empty());
    ASSERT_EQ(found.misses.size(), 1u);
    EXPECT_EQ(found.misses[0].cell, "sg13g2_buf_8");
    EXPECT_EQ(found.misses[0].arc, "delay of A to X rising");
    EXPECT_EQ(found.misses[0].where, "slew 55 ps, load 10 fF");
    EXPECT_NEAR(found.misses[0].error_share, 0.051, 1e-9);
    const double sample = smooth(middle, grid_loads[1]) / (1 - 0.051);
    EXPECT_NEAR(found.misses[0].error_ps, 0.051 * sample * 1e12, 1e-6);
}

TEST(LibertyRefinement, NearMissInOneSlewIntervalAddsNothing)
{
    const double middle = (grid_slews[0] + grid_slews[1]) / 2;
    const Refinement found = refine_with(samples_with({middle, grid_loads[1]}, 0.049));
    EXPECT_TRUE(found.slews.empty());
    EXPECT_TRUE(found.loads.empty());
    EXPECT_TRUE(found.misses.empty());
}

TEST(LibertyRefinement, MissInOneLoadIntervalAddsItsMiddle)
{
    const double middle = (grid_loads[1] + grid_loads[2]) / 2;
    const Refinement found = refine_with(samples_with({grid_slews[1], middle}, 0.051));
    EXPECT_TRUE(found.slews.empty());
    EXPECT_EQ(found.loads, std::vector<double>{middle});
    ASSERT_EQ(found.misses.size(), 1u);
    EXPECT_EQ(found.misses[0].where, "slew 100 ps, load 55 fF");
    EXPECT_NEAR(found.misses[0].error_share, 0.051, 1e-9);
}

TEST(LibertyRefinement, NearMissInOneLoadIntervalAddsNothing)
{
    const double middle = (grid_loads[1] + grid_loads[2]) / 2;
    const Refinement found = refine_with(samples_with({grid_slews[1], middle}, 0.049));
    EXPECT_TRUE(found.slews.empty());
    EXPECT_TRUE(found.loads.empty());
    EXPECT_TRUE(found.misses.empty());
}

TEST(LibertyRefinement, FirstLoadIntervalIsCheckedAtEverySlew)
{
    // Six slews, as the slice's first grid has, so that the second and fifth are neither first, middle nor last
    const std::vector<double> slews = {18.6e-12, 80e-12, 250e-12, 600e-12, 1300e-12, 2507.4e-12};
    const std::vector<double> loads = {1e-15, 15.95e-15, 45.85e-15, 105.65e-15, 195.35e-15, 300e-15};
    const std::set<std::pair<double, double>> points = check_points(slews, loads);
    const double first_middle = (loads[0] + loads[1]) / 2;
    for (double slew : slews)
        EXPECT_TRUE(points.count({slew, first_middle})) << "slew " << slew * 1e12 << " ps";
    const double second_middle = (loads[1] + loads[2]) / 2;
    EXPECT_FALSE(points.count({slews[1], second_middle}));
    EXPECT_FALSE(points.count({slews[4], second_middle}));

    // A light-load slew, linear in both, that ngspice gives 2.01 ps below the table at the 80 ps slew in the first
    // load interval, adds that load's middle
    auto light = [](double slew_s, double load_f) { return 15e-12 + 0.02 * slew_s + 1.5e3 * load_f; };
    std::map<std::pair<double, double>, double> samples;
    for (double slew : slews)
        for (double load : loads)
            samples[{slew, load}] = light(slew, load);
    for (const auto& point : points)
        samples[point] = light(point.first, point.second);
    const double sample = samples.at({slews[1], first_middle});
    ASSERT_LT(sample, 40e-12);
    samples[{slews[1], first_middle}] = sample - 2.01e-12;
    const Refinement found = refinement(slews, loads, samples, 0.05, 2e-12, "sg13g2_dlhq_1", "slew of D to Q rising");
    EXPECT_TRUE(found.slews.empty());
    EXPECT_EQ(found.loads, std::vector<double>{first_middle});
    ASSERT_EQ(found.misses.size(), 1u);
    EXPECT_EQ(found.misses[0].where, "slew 80 ps, load 8.475 fF");

    samples[{slews[1], first_middle}] = sample - 1.99e-12;
    EXPECT_TRUE(refinement(slews, loads, samples, 0.05, 2e-12, "sg13g2_dlhq_1", "slew of D to Q rising").misses.empty());
}

TEST(LibertyRefinement, MissingSampleFails)
{
    const double middle = (grid_slews[0] + grid_slews[1]) / 2;
    std::map<std::pair<double, double>, double> samples = samples_with({middle, grid_loads[1]}, 0);
    ASSERT_TRUE(refine_with(samples).misses.empty());

    std::map<std::pair<double, double>, double> no_grid_point = samples;
    ASSERT_EQ(no_grid_point.erase({grid_slews[2], grid_loads[0]}), 1u);
    EXPECT_NE(failure_of([&] { refine_with(no_grid_point); }).find("no sample at a grid point"), std::string::npos);

    std::map<std::pair<double, double>, double> no_check_point = samples;
    ASSERT_EQ(no_check_point.erase({middle, grid_loads[1]}), 1u);
    EXPECT_NE(failure_of([&] { refine_with(no_check_point); }).find("no sample between grid points"), std::string::npos);
}

// STIMULUS

TEST(LibertyTimed, LaunchIsTheLastStep)
{
    Sequence sequence;
    sequence.start = {{"CLK", false}, {"D", false}, {"RESET_B", false}};
    sequence.steps = {{"RESET_B", true}, {"D", true}, {"CLK", true}};
    sequence.launch = 2;
    const double preparation = 100e-12;
    const double spacing = 1e-9;
    const double ramp = 300e-12;
    double launch = -1;
    const Stimulus stimulus = timed(sequence, preparation, spacing, ramp, &launch);

    EXPECT_EQ(stimulus.start, sequence.start);
    ASSERT_EQ(stimulus.edges.size(), 3u);
    double ready = 0;
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_EQ(stimulus.edges[k].pin, sequence.steps[k].pin) << k;
        EXPECT_EQ(stimulus.edges[k].level, sequence.steps[k].level) << k;
        EXPECT_NEAR(stimulus.edges[k].start_s, ready + spacing, 1e-15) << k;
        EXPECT_NEAR(stimulus.edges[k].ramp_s, k == 2 ? ramp : preparation, 1e-18) << k;
        ready = stimulus.edges[k].start_s + stimulus.edges[k].ramp_s;
    }
    EXPECT_NEAR(launch, stimulus.edges[2].start_s, 1e-18);
    EXPECT_GE(stimulus.end_s, launch + ramp + spacing);
}

}

namespace aglitch::liberty {

namespace {

Library library_with_a_pulse()
{
    Library library;
    Cell cell;
    cell.name = "sg13g2_dfrbp_1";
    TimingArc pulse;
    pulse.pin = "CLK";
    pulse.related_pin = "CLK";
    pulse.timing_type = "min_pulse_width";
    pulse.rise_constraint = Table{{18.6e-12, 2.5e-9}, {}, {{100e-12, 4e-9}}};
    pulse.fall_constraint = Table{{18.6e-12, 2.5e-9}, {}, {{90e-12, 4e-9}}};
    cell.timing.push_back(pulse);
    PowerArc power;
    power.pin = "D";
    power.rise_power = Table{{18.6e-12}, {}, {{1e-15}}};
    cell.power.push_back(power);
    library.cells.push_back(cell);
    return library;
}

}

// LEFT OUT TABLES

TEST(LibertyLeftOut, TakesOutTheNamedTableAndKeepsTheOther)
{
    Library library = library_with_a_pulse();
    const std::vector<std::string> applied =
        leave_out(library, {{"sg13g2_dfrbp_1/CLK/min_pulse_width/rise", "short"}, {"sg13g2_buf_8/A/internal_power", "not here"}});
    EXPECT_EQ(applied, std::vector<std::string>{"sg13g2_dfrbp_1/CLK/min_pulse_width/rise"});
    ASSERT_EQ(library.cells[0].timing.size(), 1u);
    EXPECT_FALSE(library.cells[0].timing[0].rise_constraint);
    EXPECT_TRUE(library.cells[0].timing[0].fall_constraint);

    leave_out(library, {{"sg13g2_dfrbp_1/CLK/min_pulse_width/fall", "short"}, {"sg13g2_dfrbp_1/D/internal_power", "high"}});
    EXPECT_TRUE(library.cells[0].timing.empty());
    EXPECT_TRUE(library.cells[0].power.empty());
}

TEST(LibertyLeftOut, KeyThatNamesNoTableFailsUnlessTheFileIsWrittenWithout)
{
    Library library = library_with_a_pulse();
    EXPECT_THROW(leave_out(library, {{"sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall", "short"}}), std::invalid_argument);
    EXPECT_TRUE(leave_out(library, {{"sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall", "short"}}, true).empty());
    EXPECT_THROW(leave_out(library, {{"sg13g2_dfrbp_1/CLK/min_pulse_width", "no edge"}}), std::invalid_argument);
    EXPECT_THROW(leave_out(library, {{"sg13g2_dfrbp_1/CLK/min_pulse_width/high", "no edge"}}), std::invalid_argument);
}


// SIDE STATES

namespace {

// Two side states of one arc, each bilinear on its own, whose slowest changes inside the first slew interval: the
// first is slower at small slews and the second at large ones
double first_state(double slew_s, double load_f) { return 20e-12 + 0.1 * slew_s + 2e3 * load_f; }
double second_state(double slew_s, double load_f) { return 10e-12 + 0.3 * slew_s + 2e3 * load_f; }

// The single table keeps the slower state at every point, and so does the stand-in value between points
std::map<std::pair<double, double>, double> slowest_of(const std::map<std::pair<double, double>, double>& a,
                                                        const std::map<std::pair<double, double>, double>& b)
{
    std::map<std::pair<double, double>, double> samples;
    for (const auto& [point, value] : a)
        samples[point] = std::max(value, b.at(point));
    return samples;
}

// Delays at the five choice points: the four corners of the grid and its middle
std::vector<double> at_choice_points(double (*state)(double, double))
{
    return {state(grid_slews.front(), grid_loads.front()), state(grid_slews.front(), grid_loads.back()),
            state(grid_slews.back(), grid_loads.front()), state(grid_slews.back(), grid_loads.back()), state(grid_slews[1], grid_loads[1])};
}

}

TEST(LibertySideStates, SlowestChangingBetweenPointsKeepsBothAndEachTableHolds)
{
    for (const bool swapped : {false, true}) {
        auto* a = swapped ? &second_state : &first_state;
        auto* b = swapped ? &first_state : &second_state;
        const std::vector<std::size_t> kept = slowest_states({at_choice_points(a), at_choice_points(b)});
        EXPECT_EQ(kept, (std::vector<std::size_t>{0, 1})) << (swapped ? "swapped" : "in order");

        // Each state's own table meets the bound between points, and the table of the slowest state at each point misses
        EXPECT_TRUE(refine_with(sampled(a)).misses.empty());
        EXPECT_TRUE(refine_with(sampled(b)).misses.empty());
        const Refinement single = refine_with(slowest_of(sampled(a), sampled(b)));
        ASSERT_FALSE(single.misses.empty());
        EXPECT_GT(single.misses.front().error_ps, 2.0);
    }
}

TEST(LibertySideStates, OneStateSlowestEverywhereIsKeptAlone)
{
    auto slower = [](double slew_s, double load_f) { return first_state(slew_s, load_f) + 50e-12; };
    static double (*shifted)(double, double) = +slower;
    EXPECT_EQ(slowest_states({at_choice_points(first_state), at_choice_points(shifted)}), (std::vector<std::size_t>{1}));
    EXPECT_EQ(slowest_states({at_choice_points(shifted), at_choice_points(first_state)}), (std::vector<std::size_t>{0}));
}

TEST(LibertySideStates, MissingDelayFails)
{
    std::vector<double> short_row = at_choice_points(first_state);
    short_row.pop_back();
    EXPECT_THROW(slowest_states({at_choice_points(first_state), short_row}), std::invalid_argument);
    std::vector<double> garbled = at_choice_points(first_state);
    garbled[2] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(slowest_states({garbled, at_choice_points(second_state)}), std::invalid_argument);
    EXPECT_THROW(slowest_states({}), std::invalid_argument);
}

TEST(LibertySideStates, WhenOfAClearArcNamesTheOtherInputs)
{
    const CellModel model = model_of("sg13g2_dfrbp_1");
    std::set<std::string> whens;
    for (const Transition& transition : model.transitions())
        if (transition.related_pin == "RESET_B" && transition.output == "Q")
            whens.insert(side_when(model, transition, false));
    EXPECT_EQ(whens, (std::set<std::string>{"!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"}));
    EXPECT_EQ(sdf_condition("!CLK&D"), "CLK == 1'b0 && D == 1'b1");
    EXPECT_THROW(sdf_condition("!CLK&&D"), std::invalid_argument);
}

// GRID FILE

TEST(LibertyGrid, WrittenGridReadsBack)
{
    Grids grids;
    CellGrid& grid = grids["sg13g2_dfrbp_1"];
    grid.slews_s = {18.6e-12, 80e-12, 2507.4e-12};
    grid.loads_f = {1e-15, 15.95e-15, 300e-15};
    grid.side_states["Q/RESET_B/clear/fall"] = {"!CLK&D&RESET_B&Q&!Q_N", "CLK&!D&RESET_B&Q&!Q_N"};
    grid.constraints_s["setup_rising/D/1.86e-11/1.86e-11/!CLK&!D&RESET_B/rise"] = 123.456789012e-12;
    grids["sg13g2_buf_8"].slews_s = {18.6e-12, 2507.4e-12};
    grids["sg13g2_buf_8"].loads_f = {1e-15, 2.4e-12};

    const Grids read = read_grids(write_grids(grids, "aglitch liberty --refine"), "grid.toml");
    ASSERT_EQ(read.size(), 2u);
    const CellGrid& back = read.at("sg13g2_dfrbp_1");
    ASSERT_EQ(back.slews_s.size(), 3u);
    EXPECT_NEAR(back.slews_s[1], 80e-12, 1e-24);
    EXPECT_NEAR(back.loads_f[1], 15.95e-15, 1e-27);
    EXPECT_EQ(back.side_states, grid.side_states);
    EXPECT_NEAR(back.constraints_s.at("setup_rising/D/1.86e-11/1.86e-11/!CLK&!D&RESET_B/rise"), 123.456789012e-12, 1e-24);
    EXPECT_TRUE(read.at("sg13g2_buf_8").side_states.empty());
}

TEST(LibertyGrid, GarbledOrIncompleteFileFails)
{
    const std::string good = "[sg13g2_buf_8]\nslews_ns = [0.0186, 2.5074]\nloads_pf = [0.001, 2.4]\n[sg13g2_buf_8.side_states]\n"
                             "[sg13g2_buf_8.constraints_ns]\n";
    EXPECT_NO_THROW(read_grids(good, "grid.toml"));
    const std::string garbled = failure_of([&] { read_grids("[sg13g2_buf_8]\nslews_ns = [0.0186, \n", "grid.toml"); });
    EXPECT_NE(garbled.find("grid.toml: line"), std::string::npos) << garbled;
    EXPECT_NE(failure_of([&] { read_grids("[sg13g2_buf_8]\nloads_pf = [0.001, 2.4]\n[sg13g2_buf_8.side_states]\n"
                                          "[sg13g2_buf_8.constraints_ns]\n", "grid.toml"); })
                  .find("no list slews_ns"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { read_grids("[sg13g2_buf_8]\nslews_ns = [0.0186, 0.01]\nloads_pf = [0.001, 2.4]\n"
                                          "[sg13g2_buf_8.side_states]\n[sg13g2_buf_8.constraints_ns]\n", "grid.toml"); })
                  .find("does not rise"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { read_grids(good + "\"setup\" = \"soon\"\n", "grid.toml"); }).find("is no number"), std::string::npos);
    EXPECT_NE(failure_of([&] { read_grids("[sg13g2_buf_8]\nslews_ns = [0.0186, 2.5074]\nloads_pf = [0.001, 2.4]\n"
                                          "[sg13g2_buf_8.constraints_ns]\n", "grid.toml"); })
                  .find("no table side_states"),
              std::string::npos);
}

}
