#include <algorithm>
#include <cmath>
#include <string>

#include <gtest/gtest.h>

#include "failure.hpp"

#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "liberty_sample.hpp"

namespace aglitch::liberty {

namespace {

// SAMPLE LIBRARY

Table constraint_table(double base, double step_1, double step_2)
{
    Table table{{18.6e-12, 1.263e-9}, {18.6e-12, 0.75e-9, 2.5074e-9}, {}};
    table.values = {{base, base + step_2, base + 2.5 * step_2}, {base + step_1, base + step_1 + step_2 + 1e-12, base - step_1}};
    return table;
}

Table single_table(const std::vector<double>& index, const std::vector<double>& values) { return {index, {}, {values}}; }

Pin input(const std::string& name, double rise_f, double fall_f)
{
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.rise_capacitance_f = rise_f;
    pin.fall_capacitance_f = fall_f;
    pin.max_transition_s = 2.5074e-9;
    return pin;
}

Pin output(const std::string& name, const std::string& function)
{
    Pin pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    pin.min_capacitance_f = 1e-15;
    pin.max_capacitance_f = 300e-15;
    return pin;
}

Cell flop()
{
    Cell cell;
    cell.name = "sg13g2_dfrbp_1";
    cell.area_um2 = 52.6176;
    cell.storage = {"ff", "D", "CLK", "", "", "!RESET_B", "", "L", "H"};

    // The mean of the rounded capacitances of CLK rounds below the written mean
    Pin clock = input("CLK", 1.0000046e-15, 1.0000055e-15);
    clock.clock = true;
    Pin data = input("D", 1.9e-15, 1.7e-15);
    data.nextstate_type = "data";
    cell.pins = {clock, data, input("RESET_B", 3.1e-15, 2.9e-15), output("Q", "IQ"), output("Q_N", "IQN")};

    TimingArc clock_to_q;
    clock_to_q.pin = "Q";
    clock_to_q.related_pin = "CLK";
    clock_to_q.timing_sense = "non_unate";
    clock_to_q.timing_type = "rising_edge";
    clock_to_q.cell_rise = delay_table(293.439e-12, 0.4e-9, 0.9e-9);
    clock_to_q.rise_transition = delay_table(30.852e-12, 0.1e-9, 1.7e-9);
    clock_to_q.cell_fall = delay_table(269.918e-12, 0.35e-9, 0.75e-9);
    clock_to_q.fall_transition = delay_table(25.357e-12, 0.08e-9, 1.4e-9);
    cell.timing.push_back(clock_to_q);

    TimingArc clear;
    clear.pin = "Q";
    clear.related_pin = "RESET_B";
    clear.timing_sense = "positive_unate";
    clear.timing_type = "clear";
    clear.when = "!CLK&D";
    clear.sdf_cond = "CLK == 1'b0 && D == 1'b1";
    clear.cell_fall = delay_table(379.116e-12, 0.6e-9, 0.8e-9);
    clear.fall_transition = delay_table(25.043e-12, 0.07e-9, 1.45e-9);
    cell.timing.push_back(clear);

    TimingArc setup;
    setup.pin = "D";
    setup.related_pin = "CLK";
    setup.timing_type = "setup_rising";
    setup.rise_constraint = constraint_table(95e-12, 210e-12, -30e-12);
    setup.fall_constraint = constraint_table(140e-12, 260e-12, -45e-12);
    cell.timing.push_back(setup);

    TimingArc pulse;
    pulse.pin = "CLK";
    pulse.related_pin = "CLK";
    pulse.timing_type = "min_pulse_width";
    pulse.rise_constraint = single_table({18.6e-12, 1.263e-9}, {160e-12, 410e-12});
    pulse.fall_constraint = single_table({18.6e-12, 1.263e-9}, {175e-12, 455e-12});
    cell.timing.push_back(pulse);

    PowerArc clock_power;
    clock_power.pin = "Q";
    clock_power.related_pin = "CLK";
    clock_power.rise_power = delay_table(4.1e-15, 0.3e-15, 0.2e-15);
    clock_power.fall_power = delay_table(3.7e-15, 0.25e-15, 0.15e-15);
    cell.power.push_back(clock_power);

    PowerArc clock_passive;
    clock_passive.pin = "CLK";
    clock_passive.when = "!D";
    clock_passive.rise_power = single_table(transitions_s, {1.1e-15, 1.2e-15, 1.6e-15});
    clock_passive.fall_power = single_table(transitions_s, {-0.09e-15, 1.0e-15, 1.3e-15});
    cell.power.push_back(clock_passive);

    // The mean of the rounded states rounds below the written mean
    cell.leakage = {{"!CLK&!D&RESET_B&!Q&Q_N", 1000.0000004e-12}, {"CLK&D&RESET_B&Q&!Q_N", 1000.0000004e-12},
        {"!RESET_B&!Q&Q_N", 1000.0000009e-12}};
    return cell;
}

Cell latch()
{
    Cell cell;
    cell.name = "sg13g2_dlhq_1";
    cell.area_um2 = 23.5872;
    cell.storage.kind = "latch";
    cell.storage.data_in = "D";
    cell.storage.enable = "GATE";
    cell.pins = {input("D", 1.5e-15, 1.4e-15), input("GATE", 1.8e-15, 1.6e-15), output("Q", "IQ")};

    TimingArc gate_to_q;
    gate_to_q.pin = "Q";
    gate_to_q.related_pin = "GATE";
    gate_to_q.timing_sense = "non_unate";
    gate_to_q.timing_type = "rising_edge";
    gate_to_q.cell_rise = delay_table(201.5e-12, 0.3e-9, 0.8e-9);
    gate_to_q.cell_fall = delay_table(188.25e-12, 0.31e-9, 0.7e-9);
    cell.timing.push_back(gate_to_q);

    cell.leakage = {{"", 812.125e-12}};
    return cell;
}

Library sample(const Header& header = slow_header("sg13g2_aglitch_slow_1p08V_125C"))
{
    Library library;
    library.name = header.library;
    library.generated_by = "aglitch liberty --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --out \"a b.lib\"";
    library.header = header;
    library.cells = {flop(), latch()};
    return library;
}

// TEXT CHANGES

int line_of(const std::string& text, const std::string& part)
{
    const std::size_t at = text.find(part);
    EXPECT_NE(at, std::string::npos) << part;
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(std::min(at, text.size())), '\n'));
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    return text;
}

std::string failure_of_text(const std::string& text)
{
    return failure_of([&] { read_library(text, "text"); });
}

const PowerArc& power_of(const Cell& cell, const std::string& pin)
{
    const auto found = std::find_if(cell.power.begin(), cell.power.end(), [&](const PowerArc& arc) { return arc.pin == pin; });
    EXPECT_NE(found, cell.power.end());
    return *found;
}

const TimingArc& arc_of(const Cell& cell, const std::string& pin, const std::string& related_pin, const std::string& timing_type)
{
    const auto found = std::find_if(cell.timing.begin(), cell.timing.end(), [&](const TimingArc& arc) {
        return arc.pin == pin && arc.related_pin == related_pin && arc.timing_type == timing_type;
    });
    EXPECT_NE(found, cell.timing.end());
    return *found;
}

void expect_near_table(const Table& read, const Table& written)
{
    ASSERT_EQ(read.index_1.size(), written.index_1.size());
    ASSERT_EQ(read.index_2.size(), written.index_2.size());
    ASSERT_EQ(read.values.size(), written.values.size());
    for (std::size_t k = 0; k < read.index_1.size(); ++k)
        EXPECT_NEAR(read.index_1[k], written.index_1[k], 1e-6 * std::fabs(written.index_1[k]));
    for (std::size_t k = 0; k < read.index_2.size(); ++k)
        EXPECT_NEAR(read.index_2[k], written.index_2[k], 1e-6 * std::fabs(written.index_2[k]));
    for (std::size_t row = 0; row < read.values.size(); ++row) {
        ASSERT_EQ(read.values[row].size(), written.values[row].size());
        for (std::size_t column = 0; column < read.values[row].size(); ++column)
            EXPECT_NEAR(read.values[row][column], written.values[row][column], 1e-6 * std::fabs(written.values[row][column]))
                << "row " << row << " column " << column;
    }
}

}

// ROUND TRIP
TEST(LibertyReader, HandBuiltLibraryRewritesToTheSameText)
{
    const std::string text = write_library(sample());
    const Library read = read_library(text, "text");

    EXPECT_EQ(read.generated_by, sample().generated_by);
    EXPECT_EQ(read.name, "sg13g2_aglitch_slow_1p08V_125C");
    ASSERT_EQ(read.cells.size(), 2u);
    EXPECT_EQ(write_library(read), text);
}

TEST(LibertyReader, ValuesComeBackInSiUnits)
{
    const Cell written = flop();
    const Cell read = read_library(write_library(sample()), "text").cells.at(0);

    const TimingArc& clock_to_q = arc_of(read, "Q", "CLK", "rising_edge");
    expect_near_table(*clock_to_q.cell_rise, *written.timing[0].cell_rise);
    expect_near_table(*clock_to_q.cell_fall, *written.timing[0].cell_fall);
    EXPECT_NE(clock_to_q.cell_rise->values[0][1], clock_to_q.cell_rise->values[1][0]);
    expect_near_table(*arc_of(read, "D", "CLK", "setup_rising").fall_constraint, *written.timing[2].fall_constraint);
    expect_near_table(*arc_of(read, "CLK", "CLK", "min_pulse_width").rise_constraint, *written.timing[3].rise_constraint);
    expect_near_table(*power_of(read, "Q").rise_power, *written.power[0].rise_power);
    expect_near_table(*power_of(read, "CLK").fall_power, *written.power[1].fall_power);

    EXPECT_NEAR(read.pins.at(1).rise_capacitance_f, 1.9e-15, 1e-24);
    EXPECT_NEAR(read.pins.at(1).fall_capacitance_f, 1.7e-15, 1e-24);
    EXPECT_NEAR(read.pins.at(3).max_capacitance_f, 300e-15, 1e-24);
    EXPECT_NEAR(read.pins.at(0).max_transition_s, 2.5074e-9, 1e-18);
    EXPECT_TRUE(read.pins.at(0).clock);
    EXPECT_EQ(read.pins.at(1).nextstate_type, "data");
    EXPECT_EQ(read.storage.clear, "!RESET_B");
    EXPECT_EQ(read.storage.clear_preset_var2, "H");
    EXPECT_EQ(read.leakage.at(2).when, "!RESET_B&!Q&Q_N");
}

TEST(LibertyReader, OtherUnitsGiveTheSameSiValues)
{
    Header picoseconds = slow_header("sg13g2_aglitch_slow_1p08V_125C");
    picoseconds.time_unit = "1ps";
    picoseconds.capacitive_load_scale = "ff";
    picoseconds.leakage_power_unit = "1nW";
    const std::string text = write_library(sample(picoseconds));
    EXPECT_NE(text.find("index_1 (\"18.6, 500, 2507.4\");"), std::string::npos);

    const Library read = read_library(text, "text");
    EXPECT_EQ(write_library(read), text);
    const Cell& cell = read.cells.at(0);
    expect_near_table(*arc_of(cell, "Q", "CLK", "rising_edge").rise_transition, *flop().timing[0].rise_transition);
    expect_near_table(*power_of(cell, "Q").fall_power, *flop().power[0].fall_power);
    EXPECT_NEAR(cell.leakage.at(0).power_w, 1000e-12, 1e-18);
}

TEST(LibertyReader, MeansAreThoseOfTheWrittenValues)
{
    const std::string text = write_library(sample());
    const std::size_t at = text.find("      capacitance : ");
    ASSERT_NE(at, std::string::npos);
    const double mean = std::stod(text.substr(at + 20));
    const std::size_t rise_at = text.find("rise_capacitance : ", at);
    const std::size_t fall_at = text.find("fall_capacitance : ", at);
    const double rise = std::stod(text.substr(rise_at + 19));
    const double fall = std::stod(text.substr(fall_at + 19));
    EXPECT_EQ(number_text(mean), number_text((rise + fall) / 2));

    const Cell read = read_library(text, "text").cells.at(0);
    EXPECT_EQ(number_text(read.pins[0].rise_capacitance_f / 1e-12), number_text(rise));
    EXPECT_EQ(write_library(read_library(text, "text")), text);
}

// FAILURES
TEST(LibertyReader, GarbledLineFailsNamingIt)
{
    const std::string text = write_library(sample());

    const std::string direction = replaced(text, "      direction : output;", "      direction output;");
    EXPECT_EQ(failure_of_text(direction),
        "text:" + std::to_string(line_of(direction, "direction output;")) + ": cannot read \"direction output;\"");

    const std::string row = "\"0.293439, 1.193439, 2.093439\"";
    const std::string number = replaced(text, row, "\"0.293439, 1.19x3439, 2.093439\"");
    EXPECT_EQ(failure_of_text(number), "text:" + std::to_string(line_of(text, row))
            + ": cell_rise values holds \"1.19x3439\", which is not a number");

    EXPECT_EQ(failure_of_text(replaced(text, "area : 52.6176;", "area : \"52.6176\";")),
        "text:" + std::to_string(line_of(text, "area : 52.6176;")) + ": area is not a number: 52.6176");
    const std::string unclosed = replaced(text, "      }\n    }\n    pin (D) {", "      }\n    pin (D) {");
    EXPECT_EQ(failure_of_text(unclosed), "text:" + std::to_string(line_of(text, "cell (sg13g2_dfrbp_1) {"))
            + ": the cell group is not closed before the cell group of line " + std::to_string(line_of(unclosed, "cell (sg13g2_dlhq_1)")));
}

TEST(LibertyReader, GarbledWhenFailsNamingItsLine)
{
    const std::string text = write_library(sample());
    const std::string when = "        when : \"!CLK&D\";";
    ASSERT_NE(text.find(when), std::string::npos);
    const std::string line = std::to_string(line_of(text, when));

    EXPECT_EQ(failure_of_text(replaced(text, when, "        when : \"!CLK&&D\";")).rfind("text:" + line + ": the when \"!CLK&&D\" does not parse", 0), 0u);
    EXPECT_EQ(failure_of_text(replaced(text, when, "        when : \"!CLK&DATA\";")),
              "text:" + line + ": the when \"!CLK&DATA\" names DATA, which is no pin of the cell");
    const std::string sdf = "        sdf_cond : \"CLK == 1'b0 && D == 1'b1\";";
    EXPECT_EQ(failure_of_text(replaced(text, sdf, "        sdf_cond : \"CLK == 1'b1 && D == 1'b1\";")),
              "text:" + std::to_string(line_of(text, sdf)) +
                  ": sdf_cond \"CLK == 1'b1 && D == 1'b1\" does not name the levels of the when \"!CLK&D\"");
    EXPECT_EQ(failure_of_text(replaced(text, when + "\n", "")),
              "text:" + std::to_string(line_of(text, sdf) - 1) + ": sdf_cond without a when");
}

TEST(LibertyReader, UnknownAttributeOrGroupFailsNamingIt)
{
    const std::string text = write_library(sample());
    const std::string in_pin = "      max_capacitance : 0.3;\n";
    const std::string slew = replaced(text, in_pin, in_pin + "      max_fanout : 4;\n");
    EXPECT_EQ(failure_of_text(slew), "text:" + std::to_string(line_of(slew, "max_fanout")) + ": unknown attribute max_fanout in the pin group");

    const std::string in_timing = "        timing_type : setup_rising;\n";
    const std::string group = replaced(text, in_timing, in_timing + "        rise_slew_limit (x) {\n        }\n");
    EXPECT_EQ(failure_of_text(group),
        "text:" + std::to_string(line_of(group, "rise_slew_limit")) + ": unknown group rise_slew_limit in the timing group");

    const std::string in_cell = "    area : 52.6176;\n";
    const std::string cell = replaced(text, in_cell, in_cell + "    dont_use : true;\n");
    EXPECT_EQ(failure_of_text(cell), "text:" + std::to_string(line_of(cell, "dont_use")) + ": unknown attribute dont_use in the cell group");

    const std::string power = replaced(text, "        related_pin : \"CLK\";\n        rise_power", "        related_pin : \"CLK\";\n        power_level : \"VDD\";\n        rise_power");
    EXPECT_EQ(failure_of_text(power),
        "text:" + std::to_string(line_of(power, "power_level")) + ": unknown attribute power_level in the internal_power group");

    // A real attribute in a pin of the other direction is not written back either
    const std::string on_input = replaced(text, "      nextstate_type : data;\n", "      nextstate_type : data;\n      max_capacitance : 1;\n");
    EXPECT_EQ(failure_of_text(on_input),
        "text:" + std::to_string(line_of(on_input, "max_capacitance : 1;")) + ": unknown attribute max_capacitance in the pin group");
}

TEST(LibertyReader, TableOfTheWrongSizeFails)
{
    const std::string text = write_library(sample());
    const std::string row = "\"0.293439, 1.193439, 2.093439\"";

    EXPECT_EQ(failure_of_text(replaced(text, row, "\"0.293439, 1.193439\"")),
        "text:" + std::to_string(line_of(text, row)) + ": cell_rise row 1 holds 2 values for 3 index_2 values");
    EXPECT_EQ(failure_of_text(replaced(text, row + ", \\\n", "")),
        "text:" + std::to_string(line_of(text, row) - 1) + ": cell_rise has 2 rows of values for 3 index_1 values");

    const std::string pulse = "values (\"0.16, 0.41\");";
    EXPECT_EQ(failure_of_text(replaced(text, pulse, "values (\"0.16, 0.41, 0.5\");")),
        "text:" + std::to_string(line_of(text, pulse)) + ": rise_constraint row 1 holds 3 values for 2 index_1 values");

    const std::string index = "          index_1 (\"0.0186, 0.5, 2.5074\");";
    EXPECT_EQ(failure_of_text(replaced(text, index, "          index_1 (\"0.0186, 2.5074, 0.5\");")),
        "text:" + std::to_string(line_of(text, index)) + ": rise_power index_1 does not rise strictly");
}

TEST(LibertyReader, MeanThatDoesNotMatchFails)
{
    const std::string text = write_library(sample());
    const std::size_t at = text.find("      capacitance : ");
    const std::string line = text.substr(at, text.find('\n', at) - at);
    EXPECT_EQ(failure_of_text(replaced(text, line, "      capacitance : 1;")),
        "text:" + std::to_string(line_of(text, line)) + ": capacitance is not the mean of rise_capacitance and fall_capacitance");
    const std::size_t leak_at = text.find("    cell_leakage_power : ");
    const std::string leak_line = text.substr(leak_at, text.find('\n', leak_at) - leak_at);
    EXPECT_EQ(failure_of_text(replaced(text, leak_line, "    cell_leakage_power : 1;")),
        "text:" + std::to_string(line_of(text, leak_line)) + ": cell_leakage_power is not the mean of the leakage_power values");
}

TEST(LibertyReader, MissingHeaderAttributeOrCommentFails)
{
    const std::string text = write_library(sample());
    EXPECT_EQ(failure_of_text(replaced(text, "  nom_voltage : 1.08;\n", "")), "text:2: the library group has no nom_voltage");
    EXPECT_EQ(failure_of_text(text.substr(text.find('\n') + 1)),
        "text:1: the file does not begin with the comment naming the command that generated it");
    EXPECT_EQ(failure_of_text(replaced(text, "  cell (sg13g2_dfrbp_1) {\n    area : 52.6176;\n", "  cell (sg13g2_dfrbp_1) {\n")),
        "text:" + std::to_string(line_of(text, "cell (sg13g2_dfrbp_1)")) + ": the cell group has no area");
}

TEST(LibertyReader, MissingFileFailsNamingIt)
{
    EXPECT_EQ(failure_of([] { read_library_file("tests/cases/nokit_slow_1p08V_125C.lib"); }),
        "cannot open the Liberty file tests/cases/nokit_slow_1p08V_125C.lib");
}

}
