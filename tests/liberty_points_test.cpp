#include <cmath>
#include <fstream>
#include <string>

#include <gtest/gtest.h>

#include "failure.hpp"
#include "scratch.hpp"

#include "liberty/points.hpp"
#include "liberty/reader.hpp"

namespace aglitch::liberty {

namespace {

const ScratchFolders scratch("liberty_points_test");

// Slews 20, 80 and 240 ps by loads 1, 16 and 300 fF, every entry distinct
Table table(double base_s)
{
    Table made;
    made.index_1 = {20e-12, 80e-12, 240e-12};
    made.index_2 = {1e-15, 16e-15, 300e-15};
    made.values = {{base_s, base_s + 7e-12, base_s + 113e-12},
                   {base_s + 3e-12, base_s + 11e-12, base_s + 131e-12},
                   {base_s + 19e-12, base_s + 29e-12, base_s + 157e-12}};
    return made;
}

TimingArc arc(const std::string& when, double base_s)
{
    TimingArc made;
    made.pin = "Q";
    made.related_pin = "D";
    made.timing_type = "combinational";
    made.when = when;
    made.cell_rise = table(base_s);
    made.cell_fall = table(base_s + 1e-9);
    made.rise_transition = table(base_s + 2e-9);
    made.fall_transition = table(base_s + 3e-9);
    return made;
}

Library library_of(const std::vector<TimingArc>& arcs)
{
    Library library;
    library.name = "points";
    Cell cell;
    cell.name = "sg13g2_dlhq_1";
    cell.timing = arcs;
    library.cells.push_back(cell);
    return library;
}

ArcPoint point(double slew_s, double load_f, bool rises, const std::string& when = "")
{
    return {"D", "Q", rises, when, slew_s, load_f, 1e-12};
}

// The bilinear value of table(base_s) between its last slews and its last loads
double expected_last_cell(double base_s, double slew_s, double load_f)
{
    const double u = (slew_s - 80e-12) / 160e-12;
    const double v = (load_f - 16e-15) / 284e-15;
    return (1 - u) * (1 - v) * (base_s + 11e-12) + u * (1 - v) * (base_s + 29e-12) + (1 - u) * v * (base_s + 131e-12) +
           u * v * (base_s + 157e-12);
}

}

// TABLE VALUE

TEST(LibertyPoints, TableValueOffTheGridInTheLastIntervalOfBothAxes)
{
    const Library library = library_of({arc("", 100e-12)});
    const double slew_s = 200e-12;
    const double load_f = 100e-15;
    EXPECT_NEAR(table_value(library, "sg13g2_dlhq_1", point(slew_s, load_f, true), false), expected_last_cell(100e-12, slew_s, load_f),
                1e-18);
    EXPECT_NEAR(table_value(library, "sg13g2_dlhq_1", point(slew_s, load_f, false), false),
                expected_last_cell(1100e-12, slew_s, load_f), 1e-18);
    EXPECT_NEAR(table_value(library, "sg13g2_dlhq_1", point(slew_s, load_f, true), true), expected_last_cell(2100e-12, slew_s, load_f),
                1e-18);
    EXPECT_NEAR(table_value(library, "sg13g2_dlhq_1", point(slew_s, load_f, false), true),
                expected_last_cell(3100e-12, slew_s, load_f), 1e-18);
}

TEST(LibertyPoints, TableValueInTheFirstLoadInterval)
{
    // A quarter into 1 to 16 fF at 80 ps reads a quarter of the way from 103 to 111 ps
    const Library library = library_of({arc("", 100e-12)});
    EXPECT_NEAR(table_value(library, "sg13g2_dlhq_1", point(80e-12, 4.75e-15, true), false), 105e-12, 1e-18);
}

TEST(LibertyPoints, WhenChoosesTheTimingGroup)
{
    const Library library = library_of({arc("GATE", 100e-12), arc("!GATE", 500e-12)});
    EXPECT_NEAR(table_value(library, "sg13g2_dlhq_1", point(20e-12, 1e-15, true, "!GATE"), false), 500e-12, 1e-18);
    EXPECT_NEAR(table_value(library, "sg13g2_dlhq_1", point(20e-12, 1e-15, true, "GATE"), false), 100e-12, 1e-18);
    EXPECT_NE(failure_of([&] { table_value(library, "sg13g2_dlhq_1", point(20e-12, 1e-15, true), false); }).find("has no delay table"),
              std::string::npos);
}

TEST(LibertyPoints, TwoGroupsWithTheSameWhenFail)
{
    const Library library = library_of({arc("", 100e-12), arc("", 500e-12)});
    EXPECT_NE(failure_of([&] { table_value(library, "sg13g2_dlhq_1", point(20e-12, 1e-15, true), true); }).find("two timing groups"),
              std::string::npos);
}

TEST(LibertyPoints, PointJustOutsideTheTableFails)
{
    const Library library = library_of({arc("", 100e-12)});
    for (const ArcPoint& outside : {point(19.99e-12, 4e-15, true), point(240.01e-12, 4e-15, true), point(80e-12, 0.99e-15, true),
                                    point(80e-12, 300.01e-15, true)})
        EXPECT_NE(failure_of([&] { table_value(library, "sg13g2_dlhq_1", outside, false); }).find("lie outside its table"),
                  std::string::npos);
    EXPECT_NO_THROW(table_value(library, "sg13g2_dlhq_1", point(240e-12, 300e-15, true), false));
}

TEST(LibertyPoints, MissingCellOrArcFails)
{
    const Library library = library_of({arc("", 100e-12)});
    EXPECT_NE(failure_of([&] { table_value(library, "sg13g2_buf_8", point(80e-12, 4e-15, true), false); }).find("has no cell sg13g2_buf_8"),
              std::string::npos);
    ArcPoint other = point(80e-12, 4e-15, true);
    other.related_pin = "GATE";
    EXPECT_NE(failure_of([&] { table_value(library, "sg13g2_dlhq_1", other, false); }).find("GATE to Q rising has no delay table"),
              std::string::npos);
}

TEST(LibertyPoints, GarbledOrMissingLibraryFails)
{
    const std::filesystem::path garbled = scratch("garbled") / "slice.lib";
    std::ofstream(garbled) << "library (points) {\n  cell (sg13g2_dlhq_1) {\n    area : ;\n";
    EXPECT_ANY_THROW(read_library_file(garbled));
    EXPECT_ANY_THROW(read_library_file(scratch("missing") / "slice.lib"));
}

// SLOWEST SIDE STATE

TEST(LibertyPoints, SlowestSideStateInEitherOrderKeepsItsOwnSlew)
{
    const PointSample faster{100e-12, 30e-12};
    const PointSample slower{120e-12, 20e-12};
    for (const std::vector<PointSample>& samples : {std::vector<PointSample>{faster, slower}, std::vector<PointSample>{slower, faster}}) {
        const PointSample chosen = slowest_sample(samples);
        EXPECT_DOUBLE_EQ(chosen.delay_s, 120e-12);
        EXPECT_DOUBLE_EQ(chosen.slew_s, 20e-12);
    }
    EXPECT_NE(failure_of([] { slowest_sample({}); }).find("no side state"), std::string::npos);
}

// ERROR OVER THE BOUND

TEST(LibertyPoints, FivePercentBoundAboveTheFloor)
{
    EXPECT_GT(error_to_bound(105.01e-12, 100e-12, 0.05, 2e-12), 1);
    EXPECT_LT(error_to_bound(104.99e-12, 100e-12, 0.05, 2e-12), 1);
    EXPECT_GT(error_to_bound(94.99e-12, 100e-12, 0.05, 2e-12), 1);
    EXPECT_LT(error_to_bound(95.01e-12, 100e-12, 0.05, 2e-12), 1);
    EXPECT_NEAR(error_to_bound(110e-12, 100e-12, 0.05, 2e-12), 2, 1e-9);
}

TEST(LibertyPoints, FloorBoundBelowFortyPicoseconds)
{
    EXPECT_GT(error_to_bound(22.01e-12, 20e-12, 0.05, 2e-12), 1);
    EXPECT_LT(error_to_bound(21.99e-12, 20e-12, 0.05, 2e-12), 1);
    EXPECT_GT(error_to_bound(17.99e-12, 20e-12, 0.05, 2e-12), 1);
    EXPECT_LT(error_to_bound(18.01e-12, 20e-12, 0.05, 2e-12), 1);
}

TEST(LibertyPoints, NgspiceValueThatIsNoTimeFails)
{
    for (double ngspice_s : {0.0, -1e-12, std::nan("")})
        EXPECT_NE(failure_of([&] { error_to_bound(20e-12, ngspice_s, 0.05, 2e-12); }).find("has no error to judge"), std::string::npos);
    EXPECT_NE(failure_of([&] { error_to_bound(std::nan(""), 20e-12, 0.05, 2e-12); }).find("has no error to judge"), std::string::npos);
}

// CONVERGED STEP

TEST(LibertyPoints, HalvedStepJustPastTheLimitFailsInEitherOrder)
{
    EXPECT_NE(failure_of([] { check_converged("the slew", 45.051e-12, 45e-12, 0.05e-12); }).find("not converged"), std::string::npos);
    EXPECT_NE(failure_of([] { check_converged("the slew", 45e-12, 45.051e-12, 0.05e-12); }).find("not converged"), std::string::npos);
    EXPECT_NO_THROW(check_converged("the slew", 45.049e-12, 45e-12, 0.05e-12));
    EXPECT_NO_THROW(check_converged("the slew", 45e-12, 45.049e-12, 0.05e-12));
    EXPECT_NE(failure_of([] { check_converged("the slew", std::nan(""), 45e-12, 0.05e-12); }).find("not converged"), std::string::npos);
}

}
