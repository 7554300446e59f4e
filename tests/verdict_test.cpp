#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

#include <gtest/gtest.h>

#include "failure.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

#include "config/config.hpp"
#include "glitch/glitch_tables.hpp"
#include "verdict/verdict.hpp"

namespace aglitch::verdict {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("verdict_test");

const glitch::Polarity low = glitch::Polarity::held_low;
const glitch::Polarity high = glitch::Polarity::held_high;

// SMALL INPUTS
// The five victim cells drive D, CLK and RESET_B of the receiver on two slews, two L and two Lc. The bracket is 0.5 % of
// 1.2 V, 6 mV. The worst peak error of sg13g2_dfrbp_1 is -4 mV and of the other cells +9 mV, so their bands are 10
// and 15 mV. CLK held low runs from 100 to 200 ps at 25 C and from 110 to 210 ps at 125 C. RESET_B held low is immune by
// function at both temperatures.

const Group flop_clock{"sg13g2_dfrbp_1", "CLK", low};
const Group latch_clock{"sg13g2_dlhq_1", "CLK", low};
const Group flop_clear_low{"sg13g2_dfrbp_1", "RESET_B", low};

Config small_config()
{
    Config config = load_config("config/aglitch.toml");
    config.grid.slew_ps = {100.0, 200.0};
    config.grid.length_um = {700.0, 1000.0};
    config.grid.coupled_length_um = {400.0, 800.0};
    return config;
}

immunity::WrittenRow curve_row(const std::string& pin, Level held, const std::vector<double>& widths_ps, const std::vector<double>& heights_v)
{
    immunity::WrittenRow row;
    row.pin = pin;
    row.held = held;
    for (double width : widths_ps)
        row.widths_s.push_back(width * 1e-12);
    row.heights_v = heights_v;
    return row;
}

immunity::WrittenRow immune_row(const std::string& pin, Level held)
{
    immunity::WrittenRow row;
    row.pin = pin;
    row.held = held;
    row.kind = immunity::WrittenRow::Kind::immune;
    row.note = "immune by function: a flop's clear held active holds Q";
    return row;
}

immunity::ImmunityLibrary small_curves(double temperature_c)
{
    immunity::ImmunityLibrary library;
    library.cell = "sg13g2_dfrbp_1";
    library.temperature_c = temperature_c;
    library.vdd = 1.2;
    if (temperature_c == 25) {
        library.rows = {curve_row("D", Level::low, {100, 120, 150, 200}, {0.92, 0.82, 0.72, 0.62}),
                        curve_row("D", Level::high, {100, 120, 150, 200}, {0.95, 0.85, 0.75, 0.65}),
                        curve_row("CLK", Level::low, {100, 120, 150, 200}, {0.90, 0.80, 0.70, 0.60}),
                        curve_row("CLK", Level::high, {100, 120, 150, 200}, {0.95, 0.85, 0.75, 0.65}),
                        immune_row("RESET_B", Level::low),
                        curve_row("RESET_B", Level::high, {100, 120, 150, 200}, {0.95, 0.85, 0.75, 0.65})};
    } else {
        library.rows = {curve_row("D", Level::low, {110, 130, 160, 210}, {0.80, 0.70, 0.60, 0.50}),
                        curve_row("D", Level::high, {110, 130, 160, 210}, {0.90, 0.80, 0.70, 0.60}),
                        curve_row("CLK", Level::low, {110, 130, 160, 210}, {0.85, 0.75, 0.65, 0.55}),
                        curve_row("CLK", Level::high, {110, 130, 160, 210}, {0.90, 0.80, 0.70, 0.60}),
                        immune_row("RESET_B", Level::low),
                        curve_row("RESET_B", Level::high, {110, 130, 160, 210}, {0.90, 0.80, 0.70, 0.60})};
    }
    return library;
}

glitch::TableEntry table_entry(const Group& group, double slew_ps, double length_um, double coupled_um, double temperature_c, double peak_v,
                               double width_ps)
{
    glitch::TableEntry entry;
    entry.point = {group.cell, group.pin, group.polarity, slew_ps, length_um, coupled_um, temperature_c};
    entry.glitch.peak = peak_v;
    entry.glitch.width = width_ps * 1e-12;
    return entry;
}

// Every point of every table holds the same glitch at 25 C and the same at 125 C
Inputs small_inputs(double cold_peak_v, double cold_width_ps, double hot_peak_v, double hot_width_ps)
{
    Inputs inputs;
    inputs.config = small_config();
    inputs.cold_c = 25;
    inputs.hot_c = 125;
    inputs.bracket_v = inputs.config.immunity.height_bracket_share * inputs.config.kit.vdd;
    inputs.cold_curves = small_curves(25);
    inputs.hot_curves = small_curves(125);
    for (const Group& group : inputs.groups()) {
        glitch::GlitchTable table;
        table.cell = group.cell;
        table.pin = group.pin;
        table.polarity = group.polarity;
        for (double slew : inputs.config.grid.slew_ps)
            for (double length : inputs.config.grid.length_um)
                for (double coupled : inputs.config.grid.coupled_length_um)
                    if (coupled <= length) {
                        table.entries.push_back(table_entry(group, slew, length, coupled, 25, cold_peak_v, cold_width_ps));
                        table.entries.push_back(table_entry(group, slew, length, coupled, 125, hot_peak_v, hot_width_ps));
                    }
        inputs.tables.push_back(table);
        inputs.worst_peak_error_v[describe(group)] = group.cell == "sg13g2_dfrbp_1" ? -4e-3 : 9e-3;
    }
    return inputs;
}

Judged judged_at(const Inputs& inputs, const Group& group = flop_clock) { return judge(inputs, group, 100, 1000, 400); }

}

// CLASSIFICATION AT THE CURVE

TEST(Verdict, BandIsTheBracketPlusTheGroupsWorstPeakError)
{
    const Inputs inputs = small_inputs(0.3, 150, 0.3, 160);
    EXPECT_NEAR(inputs.bracket_v, 6e-3, 1e-15);
    EXPECT_NEAR(inputs.band_v(flop_clock), 10e-3, 1e-15);
    EXPECT_NEAR(inputs.band_v(latch_clock), 15e-3, 1e-15);
}

TEST(Verdict, PeakJustBelowAndJustAboveTheColdCurve)
{
    // 25 C curve at 150 ps: 0.70 V; the 125 C glitch lies far below its curve
    const Judged below = judged_at(small_inputs(0.70 - 1e-4, 150, 0.3, 160));
    EXPECT_NEAR(below.curve_cold_v, 0.70, 1e-12);
    EXPECT_FALSE(below.above_cold);
    EXPECT_EQ(below.verdict, Class::safe);
    EXPECT_TRUE(below.marginal);

    const Judged above = judged_at(small_inputs(0.70 + 1e-4, 150, 0.3, 160));
    EXPECT_TRUE(above.above_cold);
    EXPECT_FALSE(above.above_hot);
    EXPECT_EQ(above.verdict, Class::cold_only);
    EXPECT_TRUE(above.marginal);
}

TEST(Verdict, PeakJustBelowAndJustAboveTheHotCurve)
{
    // 125 C curve at 160 ps: 0.65 V
    const Judged below = judged_at(small_inputs(0.3, 150, 0.65 - 1e-4, 160));
    EXPECT_NEAR(below.curve_hot_v, 0.65, 1e-12);
    EXPECT_FALSE(below.above_hot);
    EXPECT_EQ(below.verdict, Class::safe);

    const Judged above = judged_at(small_inputs(0.3, 150, 0.65 + 1e-4, 160));
    EXPECT_TRUE(above.above_hot);
    EXPECT_EQ(above.verdict, Class::hot_only);
    EXPECT_TRUE(above.marginal);
}

TEST(Verdict, PeakJustInsideAndJustOutsideTheBandAtTwentyFive)
{
    for (double side : {-1.0, 1.0}) {
        EXPECT_TRUE(judged_at(small_inputs(0.70 + side * 9.9e-3, 150, 0.3, 160)).marginal) << side;
        EXPECT_FALSE(judged_at(small_inputs(0.70 + side * 10.1e-3, 150, 0.3, 160)).marginal) << side;
    }
}

TEST(Verdict, PeakJustInsideAndJustOutsideTheBandAtOneHundredTwentyFive)
{
    for (double side : {-1.0, 1.0}) {
        EXPECT_TRUE(judged_at(small_inputs(0.3, 150, 0.65 + side * 9.9e-3, 160)).marginal) << side;
        EXPECT_FALSE(judged_at(small_inputs(0.3, 150, 0.65 + side * 10.1e-3, 160)).marginal) << side;
    }
    const Judged hot_only = judged_at(small_inputs(0.3, 150, 0.65 + 10.1e-3, 160));
    EXPECT_EQ(hot_only.verdict, Class::hot_only);
    EXPECT_FALSE(hot_only.marginal);
}

TEST(Verdict, EveryClass)
{
    EXPECT_EQ(judged_at(small_inputs(0.5, 150, 0.5, 160)).verdict, Class::safe);
    EXPECT_EQ(judged_at(small_inputs(0.68, 150, 0.67, 160)).verdict, Class::hot_only);
    EXPECT_EQ(judged_at(small_inputs(0.75, 150, 0.75, 160)).verdict, Class::both);
    EXPECT_EQ(judged_at(small_inputs(0.75, 150, 0.60, 160)).verdict, Class::cold_only);

    // RESET_B held low is immune at any height and width, even past the other curves' widths
    const Judged immune = judged_at(small_inputs(1.1, 500, 1.1, 500), flop_clear_low);
    EXPECT_EQ(immune.verdict, Class::immune);
    EXPECT_FALSE(immune.above_cold || immune.above_hot || immune.marginal || immune.wider_than_curve);
}

TEST(Verdict, ClassNamesRoundTrip)
{
    for (Class verdict : {Class::safe, Class::hot_only, Class::both, Class::immune, Class::cold_only, Class::not_judged})
        EXPECT_EQ(class_from(name_of(verdict)), verdict);
    EXPECT_NE(failure_of([] { class_from("hot only"); }).find("unknown verdict class hot only"), std::string::npos);
}

// WIDTHS AT THE ENDS OF A CURVE

TEST(Verdict, GlitchNarrowerThanTheFirstWidthIsBelowAtAnyHeight)
{
    // 25 C starts at 100 ps and 125 C at 110 ps
    const Judged cold_narrow = judged_at(small_inputs(1.15, 99.9, 0.3, 160));
    EXPECT_FALSE(cold_narrow.above_cold);
    EXPECT_FALSE(cold_narrow.marginal);
    EXPECT_TRUE(std::isinf(cold_narrow.curve_cold_v));
    EXPECT_EQ(cold_narrow.verdict, Class::safe);

    const Judged hot_narrow = judged_at(small_inputs(0.3, 150, 1.15, 109.9));
    EXPECT_FALSE(hot_narrow.above_hot);
    EXPECT_EQ(hot_narrow.verdict, Class::safe);

    // at the first width the first height holds
    const Judged at_first = judged_at(small_inputs(0.3, 150, 0.85 + 1e-4, 110));
    EXPECT_NEAR(at_first.curve_hot_v, 0.85, 1e-12);
    EXPECT_EQ(at_first.verdict, Class::hot_only);
}

TEST(Verdict, GlitchInTheLastIntervalOffTheGrid)
{
    // 175 ps lies halfway between 150 ps (0.70 V) and 200 ps (0.60 V) at 25 C, and 185 ps halfway between 160 ps
    // (0.65 V) and 210 ps (0.55 V) at 125 C
    const Judged below = judged_at(small_inputs(0.65 - 1e-4, 175, 0.60 - 1e-4, 185));
    EXPECT_NEAR(below.curve_cold_v, 0.65, 1e-12);
    EXPECT_NEAR(below.curve_hot_v, 0.60, 1e-12);
    EXPECT_EQ(below.verdict, Class::safe);
    EXPECT_FALSE(below.wider_than_curve);

    EXPECT_EQ(judged_at(small_inputs(0.65 - 1e-4, 175, 0.60 + 1e-4, 185)).verdict, Class::hot_only);
    EXPECT_EQ(judged_at(small_inputs(0.65 + 1e-4, 175, 0.60 + 1e-4, 185)).verdict, Class::both);
}

TEST(Verdict, GlitchWiderThanTheLastWidthIsNotJudged)
{
    const Judged at_last = judged_at(small_inputs(0.3, 200, 0.3, 210));
    EXPECT_FALSE(at_last.wider_than_curve);
    EXPECT_NEAR(at_last.curve_cold_v, 0.60, 1e-12);
    EXPECT_NEAR(at_last.curve_hot_v, 0.55, 1e-12);

    const Judged cold_wide = judged_at(small_inputs(0.3, 200.1, 0.3, 160));
    EXPECT_TRUE(cold_wide.wider_than_curve);
    EXPECT_EQ(cold_wide.verdict, Class::not_judged);
    EXPECT_TRUE(std::isnan(cold_wide.curve_cold_v));
    EXPECT_FALSE(cold_wide.marginal);

    // a glitch above the 125 C curve is still not judged when the 25 C one is too wide
    const Judged hot_wide = judged_at(small_inputs(0.3, 150, 0.9, 210.1));
    EXPECT_TRUE(hot_wide.wider_than_curve);
    EXPECT_EQ(hot_wide.verdict, Class::not_judged);
    EXPECT_TRUE(std::isnan(hot_wide.curve_hot_v));
}

// UNEQUAL ACCURACY ROWS

TEST(Verdict, EachGroupTakesItsOwnWorstPeakErrorInEitherOrder)
{
    // 12 mV below the 25 C curve lies outside the 10 mV band of sg13g2_dfrbp_1 and inside the 15 mV band of
    // sg13g2_dlhq_1
    Inputs inputs = small_inputs(0.70 - 12e-3, 150, 0.3, 160);
    EXPECT_FALSE(judged_at(inputs, flop_clock).marginal);
    EXPECT_TRUE(judged_at(inputs, latch_clock).marginal);

    inputs.worst_peak_error_v[describe(flop_clock)] = 9e-3;
    inputs.worst_peak_error_v[describe(latch_clock)] = -4e-3;
    EXPECT_TRUE(judged_at(inputs, flop_clock).marginal);
    EXPECT_FALSE(judged_at(inputs, latch_clock).marginal);
    EXPECT_NEAR(judged_at(inputs, latch_clock).band_v, 10e-3, 1e-15);
}

// ONE TEMPERATURE IMMUNE

TEST(Verdict, ARowImmuneAtOneTemperatureIsJudgedAtTheOther)
{
    Inputs inputs = small_inputs(1.1, 150, 0.72, 160);
    inputs.cold_curves.rows.back() = immune_row("RESET_B", Level::high);
    const Judged judged = judged_at(inputs, {"sg13g2_dfrbp_1", "RESET_B", high});
    EXPECT_FALSE(judged.above_cold);
    EXPECT_TRUE(judged.above_hot);
    EXPECT_EQ(judged.verdict, Class::hot_only);
}

// A GLITCH THE WRONG WAY

TEST(Verdict, GlitchAwayFromTheOtherRailFails)
{
    const Inputs inputs = small_inputs(0.3, 150, -0.02, 160);
    const std::string message = failure_of([&] { judged_at(inputs); });
    EXPECT_NE(message.find("sg13g2_dfrbp_1 CLK held_low at slew 100 ps, L 1000 um, Lc 400 um, 125 C runs away from the other rail"),
              std::string::npos)
        << message;
}

TEST(Verdict, PointOffTheTablesFails)
{
    const Inputs inputs = small_inputs(0.3, 150, 0.3, 160);
    const std::string message = failure_of([&] { judge(inputs, flop_clock, 100, 1000, 500); });
    EXPECT_NE(message.find("the glitch table of sg13g2_dfrbp_1 CLK held_low has no point at slew 100 ps, L 1000 um, Lc 500 um"), std::string::npos)
        << message;
}

// LARGEST SAFE COUPLED LENGTH

namespace {

Judged run_point(double coupled_um, Class verdict, bool above_hot)
{
    Judged point;
    point.group = flop_clock;
    point.slew_ps = 100;
    point.length_um = 800;
    point.coupled_length_um = coupled_um;
    point.verdict = verdict;
    point.above_hot = above_hot;
    point.wider_than_curve = verdict == Class::not_judged;
    return point;
}

}

TEST(Verdict, LargestSafeCoupledLengthInEitherOrder)
{
    // 500 um lies above the 125 C curve and 600 um below it again, so the run stops at 400 um
    std::vector<Judged> rising = {run_point(300, Class::safe, false), run_point(400, Class::cold_only, false),
                                  run_point(500, Class::hot_only, true), run_point(600, Class::safe, false)};
    std::vector<Judged> falling(rising.rbegin(), rising.rend());
    EXPECT_EQ(largest_safe_coupled_length(rising, flop_clock, 100, 800), 400);
    EXPECT_EQ(largest_safe_coupled_length(falling, flop_clock, 100, 800), 400);

    rising[2] = run_point(500, Class::not_judged, false);
    EXPECT_EQ(largest_safe_coupled_length(rising, flop_clock, 100, 800), 400);

    rising[0] = run_point(300, Class::both, true);
    EXPECT_EQ(largest_safe_coupled_length(rising, flop_clock, 100, 800), 0);
    EXPECT_NE(failure_of([&] { largest_safe_coupled_length(rising, latch_clock, 100, 800); }).find("no judged point of sg13g2_dlhq_1 CLK held_low"),
              std::string::npos);
}

// CHECK POINTS

namespace {

Judged candidate(const Group& group, double coupled_um, Class verdict, double cold_peak_v, double hot_peak_v)
{
    Judged point;
    point.group = group;
    point.slew_ps = 100;
    point.length_um = 800;
    point.coupled_length_um = coupled_um;
    point.verdict = verdict;
    point.cold.peak = cold_peak_v;
    point.hot.peak = hot_peak_v;
    point.curve_cold_v = 0.70;
    point.curve_hot_v = 0.65;
    point.band_v = 0.01;
    return point;
}

bool holds(const std::vector<ChosenPoint>& points, const Group& group, double coupled_um)
{
    for (const ChosenPoint& point : points)
        if (point.group.cell == group.cell && point.group.pin == group.pin && point.group.polarity == group.polarity &&
            point.coupled_length_um == coupled_um)
            return true;
    return false;
}

}

TEST(Verdict, ChosenPointsTakeTheNearestSafeAndBothInEitherOrder)
{
    Inputs inputs = small_inputs(0.3, 150, 0.3, 160);
    inputs.config.verdict.points_per_list = 3;
    // safe 20 mV and 50 mV below the 125 C curve, both 30 mV and 60 mV above the 25 C curve, hot only 12 mV and
    // 25 mV clear of the band
    std::vector<Judged> judged = {candidate(flop_clock, 300, Class::safe, 0.5, 0.60), candidate(flop_clock, 400, Class::safe, 0.5, 0.63),
                                  candidate(flop_clock, 500, Class::both, 0.76, 0.8), candidate(flop_clock, 600, Class::both, 0.73, 0.8),
                                  candidate(flop_clock, 700, Class::hot_only, 0.678, 0.67), candidate(flop_clock, 800, Class::hot_only, 0.665, 0.69)};
    for (int order = 0; order < 2; ++order) {
        const std::vector<ChosenPoint> points = choose_points(inputs, judged);
        ASSERT_EQ(points.size(), 3u) << order;
        EXPECT_TRUE(holds(points, flop_clock, 800)) << order;
        EXPECT_TRUE(holds(points, flop_clock, 400)) << order;
        EXPECT_TRUE(holds(points, flop_clock, 600)) << order;
        EXPECT_EQ(points.front().verdict, Class::hot_only) << order;
        std::reverse(judged.begin(), judged.end());
    }
}

TEST(Verdict, ChosenPointsTakeHotOnlyPointsFromTheCellsInTurn)
{
    Inputs inputs = small_inputs(0.3, 150, 0.3, 160);
    inputs.config.verdict.points_per_list = 4;
    // sg13g2_dfrbp_1 has the two clearest hot-only points, 30 and 20 mV clear of the band, yet the second place goes to
    // sg13g2_dlhq_1, 10 mV clear
    std::vector<Judged> judged = {candidate(flop_clock, 300, Class::hot_only, 0.67, 0.70), candidate(flop_clock, 400, Class::hot_only, 0.66, 0.71),
                                  candidate(latch_clock, 300, Class::hot_only, 0.68, 0.67), candidate(flop_clock, 500, Class::safe, 0.5, 0.6),
                                  candidate(flop_clock, 600, Class::both, 0.8, 0.8)};
    const std::vector<ChosenPoint> points = choose_points(inputs, judged);
    ASSERT_EQ(points.size(), 4u);
    EXPECT_TRUE(holds(points, flop_clock, 400));
    EXPECT_TRUE(holds(points, latch_clock, 300));
    EXPECT_FALSE(holds(points, flop_clock, 300));
}

TEST(Verdict, ChosenPointsLeaveOutMarginalPointsAndImmuneRows)
{
    Inputs inputs = small_inputs(0.3, 150, 0.3, 160);
    Judged marginal = candidate(flop_clock, 300, Class::hot_only, 0.69, 0.66);
    marginal.marginal = true;
    Judged immune = candidate(flop_clear_low, 300, Class::immune, 0.5, 0.5);
    const std::vector<ChosenPoint> points = choose_points(inputs, {marginal, immune, candidate(flop_clock, 400, Class::safe, 0.5, 0.6)});
    ASSERT_EQ(points.size(), 1u);
    EXPECT_EQ(points.front().verdict, Class::safe);
}

TEST(Verdict, PointsFileReadsBack)
{
    const Inputs inputs = small_inputs(0.3, 150, 0.3, 160);
    const std::vector<ChosenPoint> written = {{flop_clock, 100, 800, 400, Class::hot_only, false}, {latch_clock, 50, 700, 700, Class::both, true}};
    const fs::path file = scratch("points") / "verdict_points.toml";
    std::ofstream(file) << points_file(inputs, judge_all(inputs), written, "`aglitch verdict --choose-points` at commit 0000000");
    const std::vector<ChosenPoint> read = read_points(file);
    ASSERT_EQ(read.size(), 2u);
    EXPECT_EQ(read[1].group.cell, "sg13g2_dlhq_1");
    EXPECT_EQ(read[1].slew_ps, 50);
    EXPECT_EQ(read[1].coupled_length_um, 700);
    EXPECT_EQ(read[1].verdict, Class::both);
    EXPECT_TRUE(read[1].marginal);
    EXPECT_EQ(read[0].verdict, Class::hot_only);
    EXPECT_NE(text_of(file).find("RESET_B held_low is written immune"), std::string::npos);

    std::string text = text_of(file);
    text.replace(text.find("class = \"hot_only\""), 18, "class = \"hot\"");
    std::ofstream(file) << text;
    EXPECT_NE(failure_of([&] { read_points(file); }).find(file.string() + " point 1: unknown verdict class hot"), std::string::npos);
}

TEST(Verdict, CommittedPointsFileReadsWithinItsBudget)
{
    const Config config = load_config("config/aglitch.toml");
    const std::vector<ChosenPoint> points = read_points("config/verdict_points.toml");
    EXPECT_FALSE(points.empty());
    // five receiver pins and polarities have a curve
    EXPECT_LE(points.size(), 5u * static_cast<std::size_t>(config.verdict.points_per_list));
    for (const ChosenPoint& point : points) {
        EXPECT_FALSE(point.marginal) << describe(point.group);
        EXPECT_TRUE(point.verdict == Class::safe || point.verdict == Class::hot_only || point.verdict == Class::both) << describe(point.group);
    }
}

// FILES

namespace {

std::string numbers(const std::vector<double>& values, double scale)
{
    std::ostringstream text;
    for (std::size_t k = 0; k < values.size(); ++k)
        text << (k ? ", " : "") << values[k] * scale;
    return text.str();
}

std::string immunity_text(const immunity::ImmunityLibrary& library)
{
    std::ostringstream text;
    const std::string temperature = library.temperature_c == 25 ? "25" : "125";
    text << "library (sg13g2_dfrbp_1_tt_1p20V_" << temperature << "C) {\n  nom_temperature : " << temperature
         << ";\n  nom_voltage : 1.2;\n  cell (sg13g2_dfrbp_1) {\n";
    for (const std::string pin : {"D", "CLK", "RESET_B"}) {
        text << "    pin (" << pin << ") {\n";
        for (const immunity::WrittenRow& row : library.rows) {
            if (row.pin != pin)
                continue;
            const std::string group = row.held == Level::low ? "noise_immunity_low" : "noise_immunity_high";
            if (row.kind == immunity::WrittenRow::Kind::immune) {
                text << "      /* " << group << " immune: " << row.note << " */\n";
                continue;
            }
            text << "      " << group << " (noise_width_4) {\n        index_1 (\"" << numbers(row.widths_s, 1e9) << "\");\n        values (\""
                 << numbers(row.heights_v, 1) << "\");\n      }\n";
        }
        text << "    }\n";
    }
    text << "  }\n}\n";
    return text.str();
}

std::string accuracy_text(const std::vector<Group>& groups)
{
    std::ostringstream text;
    text << "# Glitch accuracy against ngspice\n\n## Each cell, receiver pin and polarity\n\nSome words.\n\n"
         << "| cell | pin | polarity | points | worst peak error (mV) | worst V_TICN error (mV) |\n|---|---|---|---|---|---|\n";
    for (const Group& group : groups)
        text << "| " << group.cell << " | " << group.pin << " | " << glitch::name_of(group.polarity) << " | 4 | "
             << (group.cell == "sg13g2_dfrbp_1" ? "-4.00" : "9.00") << " | 0.10 |\n";
    text << "\nEvery group lies within every bound.\n\n## Points\n\n| cell | pin |\n|---|---|\n| x | y |\n";
    return text.str();
}

// The small inputs written as files: glitch tables that also hold 75 C, the two noise immunity files and an accuracy
// report
Files small_files(const std::string& name)
{
    const fs::path folder = scratch(name);
    const Inputs inputs = small_inputs(0.3, 150, 0.68, 160);
    Files files{folder / "glitch", folder / "immunity", folder / "accuracy.md"};
    for (const glitch::GlitchTable& table : inputs.tables) {
        glitch::GlitchTable written = table;
        const Group group{table.cell, table.pin, table.polarity};
        written.entries.push_back(table_entry(group, 100, 1000, 400, 75, 0.5, 155));
        glitch::write_table(files.glitch_tables / (table.cell + "_" + table.pin + "_" + glitch::name_of(table.polarity) + ".tsv"), written);
    }
    fs::create_directories(files.immunity);
    std::ofstream(files.immunity / "sg13g2_dfrbp_1_tt_1p20V_25C.lib") << immunity_text(small_curves(25));
    std::ofstream(files.immunity / "sg13g2_dfrbp_1_tt_1p20V_125C.lib") << immunity_text(small_curves(125));
    std::ofstream(files.accuracy) << accuracy_text(inputs.groups());
    return files;
}

void replace_in(const fs::path& file, const std::string& from, const std::string& to)
{
    std::string text = text_of(file);
    const std::size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos) << file << " holds no " << from;
    text.replace(at, from.size(), to);
    std::ofstream(file) << text;
}

std::string read_failure(const Files& files)
{
    return failure_of([&] { read_inputs(small_config(), files); });
}

}

TEST(VerdictFiles, SmallFilesReadAndJudge)
{
    const Files files = small_files("good");
    const Inputs inputs = read_inputs(small_config(), files);
    EXPECT_EQ(inputs.tables.size(), 30u);
    EXPECT_EQ(inputs.tables.front().entries.size(), 12u);
    EXPECT_NEAR(inputs.worst_peak_error_v.at("sg13g2_dlhq_1 RESET_B held_high"), 9e-3, 1e-15);
    const std::vector<Judged> judged = judge_all(inputs);
    ASSERT_EQ(judged.size(), 180u);
    EXPECT_EQ(judged[12].verdict, Class::hot_only);
    // 0.68 V lies 20 mV under the 125 C curve of CLK held high at 160 ps
    EXPECT_EQ(judged[18].verdict, Class::safe);
    EXPECT_FALSE(judged[18].marginal);
    EXPECT_EQ(judged[24].verdict, Class::immune);
    const std::string text = report(inputs, judged, "`aglitch verdict` at commit 0000000");
    EXPECT_NE(text.find("| sg13g2_dfrbp_1 | CLK | held_low | 10.00 | 0 | 6 | 6 | 0 | 0 | 0 | 0 | 0 |"), std::string::npos) << text;
    EXPECT_NE(text.find("RESET_B held low is written immune in both noise immunity files"), std::string::npos) << text;
    EXPECT_NE(text.find("Generated by `aglitch verdict` in the run `aglitch verdict` at commit 0000000."), std::string::npos);
}

TEST(VerdictFiles, MissingImmunityFileFailsWithItsName)
{
    const Files files = small_files("no_immunity");
    fs::remove(files.immunity / "sg13g2_dfrbp_1_tt_1p20V_125C.lib");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find("there is no noise immunity file " + (files.immunity / "sg13g2_dfrbp_1_tt_1p20V_125C.lib").string()), std::string::npos)
        << message;
}

TEST(VerdictFiles, GarbledImmunityFileFailsWithItsName)
{
    const Files files = small_files("garbled_immunity");
    const fs::path file = files.immunity / "sg13g2_dfrbp_1_tt_1p20V_25C.lib";
    replace_in(file, "0.9, 0.8, 0.7, 0.6", "0.9, 0.8, O.7, 0.6");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " line "), std::string::npos) << message;
    EXPECT_NE(message.find("O.7 is not a number"), std::string::npos) << message;
}

TEST(VerdictFiles, ImmunityFileWithoutARowFailsWithItsName)
{
    const Files files = small_files("no_row");
    const fs::path file = files.immunity / "sg13g2_dfrbp_1_tt_1p20V_125C.lib";
    replace_in(file, "/* noise_immunity_low immune: ", "/* noise_immunity_low said: ");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " has no noise immunity row for RESET_B held low"), std::string::npos) << message;
}

TEST(VerdictFiles, LeftOutRowFailsWithItsName)
{
    const Files files = small_files("left_out");
    const fs::path file = files.immunity / "sg13g2_dfrbp_1_tt_1p20V_25C.lib";
    replace_in(file, "/* noise_immunity_low immune: ", "/* noise_immunity_low left out: ");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " leaves out RESET_B held low"), std::string::npos) << message;
}

TEST(VerdictFiles, ImmunityFileOfAnotherTemperatureFails)
{
    const Files files = small_files("other_temperature");
    const fs::path file = files.immunity / "sg13g2_dfrbp_1_tt_1p20V_125C.lib";
    replace_in(file, "nom_temperature : 125;", "nom_temperature : 100;");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " holds sg13g2_dfrbp_1 at 100 C"), std::string::npos) << message;
}

TEST(VerdictFiles, MissingGlitchTableFailsWithItsName)
{
    const Files files = small_files("no_table");
    const fs::path file = files.glitch_tables / "sg13g2_dlhq_1_CLK_held_high.tsv";
    fs::remove(file);
    const std::string message = read_failure(files);
    EXPECT_EQ(message, "there is no glitch table " + file.string());
}

TEST(VerdictFiles, GarbledGlitchTableFailsWithItsNameAndLine)
{
    const Files files = small_files("garbled_table");
    const fs::path file = files.glitch_tables / "sg13g2_dfrbp_1_CLK_held_low.tsv";
    replace_in(file, "\t0.68\t", "\t0.6.8\t");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " line 7: \"0.6.8\" is not a number"), std::string::npos) << message;
}

TEST(VerdictFiles, GlitchTableWithoutAGridPointFailsWithItsName)
{
    const Files files = small_files("short_table");
    const fs::path file = files.glitch_tables / "sg13g2_dfrbp_1_RESET_B_held_high.tsv";
    replace_in(file, "125\t100\t1000\t800\t", "125\t100\t1000\t700\t");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " has no point at slew 100 ps, L 1000 um, Lc 800 um, 125 C"), std::string::npos) << message;
}

TEST(VerdictFiles, GlitchTableOfAnotherGroupFailsWithItsName)
{
    const Files files = small_files("swapped_table");
    const fs::path file = files.glitch_tables / "sg13g2_dfrbp_1_CLK_held_high.tsv";
    replace_in(file, "# polarity = held_high", "# polarity = held_low");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " holds the table of sg13g2_dfrbp_1 CLK held_low, not of sg13g2_dfrbp_1 CLK held_high"),
              std::string::npos)
        << message;
}

TEST(VerdictFiles, GlitchTableOfAnotherGridFailsWithItsName)
{
    const Files files = small_files("other_grid");
    const fs::path file = files.glitch_tables / "sg13g2_dlhq_1_RESET_B_held_low.tsv";
    std::ofstream(file, std::ios::app) << "25\t100\t1000\t600\t0.3\t150\t0\n";
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(file.string() + " holds 1 points at 25 or 125 C that the grid of config/aglitch.toml does not"), std::string::npos)
        << message;
}

TEST(VerdictFiles, MissingAccuracyRowFailsWithItsName)
{
    const Files files = small_files("no_accuracy_row");
    replace_in(files.accuracy, "| sg13g2_dlhq_1 | CLK | held_high | 4 | 9.00 | 0.10 |\n", "");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(files.accuracy.string() + " has no row for sg13g2_dlhq_1 CLK held_high"), std::string::npos) << message;
}

TEST(VerdictFiles, GarbledAccuracyRowFailsWithItsName)
{
    const Files files = small_files("garbled_accuracy_row");
    replace_in(files.accuracy, "| sg13g2_dlhq_1 | CLK | held_low | 4 | 9.00 |", "| sg13g2_dlhq_1 | CLK | held_low | 4 | 9.0O |");
    std::string message = read_failure(files);
    EXPECT_NE(message.find("the row of sg13g2_dlhq_1 CLK held_low gives \"9.0O\" as its worst peak error"), std::string::npos) << message;
    EXPECT_NE(message.find(files.accuracy.string() + " line "), std::string::npos) << message;

    const Files short_row = small_files("short_accuracy_row");
    replace_in(short_row.accuracy, "| sg13g2_dlhq_1 | CLK | held_low | 4 | 9.00 | 0.10 |", "| sg13g2_dlhq_1 | CLK | held_low | 4 | 9.00 |");
    message = read_failure(short_row);
    EXPECT_NE(message.find("the row of sg13g2_dlhq_1 CLK held_low has 5 entries, not 6"), std::string::npos) << message;
}

TEST(VerdictFiles, AccuracyReportWithoutItsSectionFails)
{
    const Files files = small_files("no_accuracy_section");
    replace_in(files.accuracy, "## Each cell, receiver pin and polarity", "## Each group");
    EXPECT_EQ(read_failure(files), files.accuracy.string() + " has no section \"Each cell, receiver pin and polarity\"");

    const Files no_file = small_files("no_accuracy_file");
    fs::remove(no_file.accuracy);
    EXPECT_EQ(read_failure(no_file), "there is no accuracy report " + no_file.accuracy.string());
}

TEST(VerdictFiles, GroupThatMissesABoundHasNoVerdict)
{
    // as aglitch validate writes the list
    const Files files = small_files("missed_bound");
    replace_in(files.accuracy, "Every group lies within every bound.", "These groups miss a bound:\n\n- sg13g2_dlhq_1 RESET_B held_low");
    const std::string message = read_failure(files);
    EXPECT_NE(message.find(files.accuracy.string() + " lists sg13g2_dlhq_1 RESET_B held_low as missing a bound"), std::string::npos) << message;

    const Files silent = small_files("silent_bound");
    replace_in(silent.accuracy, "Every group lies within every bound.", "");
    EXPECT_NE(read_failure(silent).find("does not say which groups lie within the bounds"), std::string::npos) << read_failure(silent);
}

// CONFIGURATION

TEST(VerdictConfig, ListsHoldAtLeastThreePoints)
{
    for (const std::string count : {"2", "3"}) {
        std::string text = text_of("config/aglitch.toml");
        const std::size_t at = text.find("points_per_list = 5\n");
        ASSERT_NE(at, std::string::npos);
        text.replace(at, 19, "points_per_list = " + count);
        const fs::path file = scratch("points_per_list_" + count) / "aglitch.toml";
        std::ofstream(file) << text;
        const std::string message = failure_of([&] { load_config(file); });
        if (count == "2")
            EXPECT_NE(message.find("configuration [verdict] points_per_list must be 3 or more"), std::string::npos) << message;
        else
            EXPECT_EQ(message, "no failure");
    }
}

// HAND READING

// sg13g2_dfrbp_1 driving CLK held high at slew 20 ps, L 800 um and Lc 800 um, the point of the tables nearest any curve
// at 125 C. The glitches are lines 16 and 476 of build/glitch/sg13g2_dfrbp_1_CLK_held_high.tsv, written by `aglitch
// characterise --jobs 2` and `aglitch predict --jobs 2` on this branch, whose slice equals the committed
// reports/glitch_slice.md. The comments below work out each curve height from the two points around the glitch's width
// in the committed liberty/immunity files, and the band takes its error from the committed reports/accuracy.md.
TEST(VerdictHandReading, NearestPointOfTheClockHeldHigh)
{
    Config config = load_config("config/aglitch.toml");
    config.cells.victims = {"sg13g2_dfrbp_1"};
    config.cells.receiver_pins = {"CLK"};
    config.cells.polarities = {"held_high"};
    config.grid = {{20.0}, {800.0}, {800.0}};
    const Group group{"sg13g2_dfrbp_1", "CLK", high};

    const fs::path folder = scratch("hand_reading");
    glitch::GlitchTable table{group.cell, group.pin, group.polarity, {}};
    table.entries.push_back(table_entry(group, 20, 800, 800, 25, 0.68096468, 238.77271));
    table.entries.push_back(table_entry(group, 20, 800, 800, 125, 0.6921683, 250.19903));
    glitch::write_table(folder / "sg13g2_dfrbp_1_CLK_held_high.tsv", table);
    const Inputs inputs = read_inputs(config, {folder, "liberty/immunity", "reports/accuracy.md"});
    const Judged judged = judge(inputs, group, 20, 800, 800);

    // 25 C file, CLK noise_immunity_high: 238.77271 ps lies between 215.562 ps (0.7875 V) and 323.343 ps (0.7031 V), a
    // share of 23.21071 / 107.781 = 0.215351, so 0.7875 - 0.215351 * 0.0844 = 0.769324 V
    EXPECT_NEAR(judged.curve_cold_v, 0.769324, 1e-6);
    // 125 C file: 250.19903 ps lies between 223.5126 ps (0.7500 V) and 335.2689 ps (0.6750 V), a share of
    // 26.68643 / 111.7563 = 0.238791, so 0.75 - 0.238791 * 0.075 = 0.732091 V
    EXPECT_NEAR(judged.curve_hot_v, 0.732091, 1e-6);
    // bracket 6 mV and the row's worst peak error of -9.59 mV
    EXPECT_NEAR(judged.band_v, 15.59e-3, 1e-9);
    // 680.96 mV is 88.4 mV below the 25 C curve and 692.17 mV is 39.9 mV below the 125 C curve, both outside the band
    EXPECT_FALSE(judged.above_cold);
    EXPECT_FALSE(judged.above_hot);
    EXPECT_FALSE(judged.marginal);
    EXPECT_EQ(judged.verdict, Class::safe);
}

// COMMAND

namespace {

// The project configuration cut down to the pins and grid of the small inputs
fs::path small_config_file(const fs::path& folder)
{
    std::string text = text_of("config/aglitch.toml");
    const std::vector<std::pair<std::string, std::string>> lines = {
        {"slew_ps = [20.0, 50.0, 100.0, 200.0, 400.0]", "slew_ps = [100.0, 200.0]"},
        {"length_um = [700.0, 800.0, 900.0, 1000.0]", "length_um = [700.0, 1000.0]"},
        {"coupled_length_um = [300.0, 400.0, 500.0, 600.0, 700.0, 800.0]", "coupled_length_um = [400.0, 800.0]"}};
    for (const auto& [from, to] : lines) {
        const std::size_t at = text.find(from + "\n");
        EXPECT_NE(at, std::string::npos) << "config/aglitch.toml has no line " << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
    }
    const fs::path file = folder / "aglitch.toml";
    std::ofstream(file) << text;
    return file;
}

struct Command {
    int status = -1;
    std::string output;
    std::string errors;
};

Command verdict_command(const fs::path& folder, const Files& files, const std::string& more)
{
    const std::string command = std::string(AGLITCH_BINARY) + " verdict --config " + small_config_file(folder).string() + " --glitch " +
                                files.glitch_tables.string() + " --immunity " + files.immunity.string() + " --accuracy " +
                                files.accuracy.string() + " --report " + (folder / "written/verdict.md").string() + " --points " +
                                (folder / "written/verdict_points.toml").string() + " " + more + " > " + (folder / "stdout.txt").string() +
                                " 2> " + (folder / "stderr.txt").string();
    const int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text_of(folder / "stdout.txt"), text_of(folder / "stderr.txt")};
}

}

TEST(VerdictCommand, WritesTheReportAndThePoints)
{
    const Files files = small_files("command_good");
    const fs::path folder = scratch("command_good_run");
    fs::create_directories(folder / "written");
    const Command report = verdict_command(folder, files, "");
    ASSERT_EQ(report.status, 0) << report.errors;
    EXPECT_NE(report.output.find("hot_only_outside_band = 60\n"), std::string::npos) << report.output;
    const std::string text = text_of(folder / "written/verdict.md");
    EXPECT_NE(text.find("# Hot-corner verdict"), std::string::npos);
    EXPECT_NE(text.find("Generated by `aglitch verdict` in the run `aglitch verdict --config "), std::string::npos) << text;
    EXPECT_FALSE(fs::exists(folder / "written/verdict_points.toml"));

    const Command points = verdict_command(folder, files, "--choose-points");
    ASSERT_EQ(points.status, 0) << points.errors;
    // three hot-only points of D and of CLK held low, which have no safe or both point, and five safe points of each
    // pin held high
    EXPECT_EQ(read_points(folder / "written/verdict_points.toml").size(), 21u);
}

TEST(VerdictCommand, FailsBeforeWritingOnABadInput)
{
    const Files files = small_files("command_bad");
    const fs::path table = files.glitch_tables / "sg13g2_dlhq_1_RESET_B_held_high.tsv";
    replace_in(table, "# pin = RESET_B", "# pin RESET_B");
    for (const std::string more : {"", "--choose-points"}) {
        const fs::path folder = scratch("command_bad_run");
        const Command command = verdict_command(folder, files, more);
        EXPECT_EQ(command.status, 1) << more;
        EXPECT_NE(command.errors.find(table.string() + " line 3"), std::string::npos) << command.errors;
        EXPECT_EQ(command.output, "") << more;
        EXPECT_FALSE(fs::exists(folder / "written")) << more;
    }
}

}
