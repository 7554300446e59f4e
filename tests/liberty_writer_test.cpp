#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "failure.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

#include "liberty/writer.hpp"
#include "liberty_sample.hpp"

namespace aglitch::liberty {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("liberty_writer_test");

// SAMPLE LIBRARY

Table constraint_table(double base, double step_1, double step_2)
{
    Table table{{18.6e-12, 1.263e-9}, {18.6e-12, 1.263e-9}, {}};
    table.values = {{base, base + step_2}, {base + step_1, base + step_1 + step_2 + 1e-12}};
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

Cell buffer()
{
    Cell cell;
    cell.name = "sg13g2_buf_8";
    cell.area_um2 = 19.9584;
    cell.pins = {input("A", 2.1e-15, 2.3e-15), output("X", "A")};

    TimingArc arc;
    arc.pin = "X";
    arc.related_pin = "A";
    arc.timing_sense = "positive_unate";
    arc.timing_type = "combinational";
    arc.cell_rise = delay_table(60e-12, 1.2e-9, 90e-12);
    arc.cell_rise->values[1][0] = 2.50001234e-9;
    arc.rise_transition = delay_table(20e-12, 0.9e-9, 110e-12);
    arc.cell_fall = delay_table(55e-12, 1.1e-9, 70e-12);
    arc.fall_transition = delay_table(18e-12, 0.8e-9, 95e-12);
    cell.timing.push_back(arc);

    PowerArc power;
    power.pin = "X";
    power.related_pin = "A";
    power.rise_power = delay_table(1.5e-15, 0.25e-15, 0.5e-15);
    power.rise_power->values[0][0] = 2.5e-15;
    power.fall_power = delay_table(1.7e-15, 0.3e-15, 0.4e-15);
    cell.power.push_back(power);

    PowerArc passive;
    passive.pin = "A";
    passive.rise_power = single_table(transitions_s, {0.11e-15, 0.13e-15, 0.19e-15});
    passive.fall_power = single_table(transitions_s, {-0.02e-15, 0.01e-15, 0.07e-15});
    cell.power.push_back(passive);

    cell.leakage = {{"!A", 1000.5e-12}, {"A", 1501.25e-12}};
    return cell;
}

Cell flop()
{
    Cell cell;
    cell.name = "sg13g2_dfrbp_1";
    cell.area_um2 = 52.6176;
    cell.storage.kind = "ff";
    cell.storage.next_state = "D";
    cell.storage.clocked_on = "CLK";
    cell.storage.clear = "!RESET_B";

    Pin clock = input("CLK", 2.8e-15, 2.4e-15);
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
    clear.cell_fall = delay_table(379.116e-12, 0.6e-9, 0.8e-9);
    clear.fall_transition = delay_table(25.043e-12, 0.07e-9, 1.45e-9);
    cell.timing.push_back(clear);

    TimingArc clock_to_qn = clock_to_q;
    clock_to_qn.pin = "Q_N";
    clock_to_qn.cell_rise = delay_table(310e-12, 0.41e-9, 0.92e-9);
    clock_to_qn.cell_fall = delay_table(285e-12, 0.37e-9, 0.77e-9);
    cell.timing.push_back(clock_to_qn);

    TimingArc setup;
    setup.pin = "D";
    setup.related_pin = "CLK";
    setup.timing_type = "setup_rising";
    setup.rise_constraint = constraint_table(95e-12, 210e-12, -30e-12);
    setup.fall_constraint = constraint_table(140e-12, 260e-12, -45e-12);
    cell.timing.push_back(setup);

    TimingArc hold = setup;
    hold.timing_type = "hold_rising";
    hold.rise_constraint = constraint_table(-40e-12, -150e-12, 35e-12);
    hold.fall_constraint = constraint_table(-60e-12, -190e-12, 50e-12);
    cell.timing.push_back(hold);

    TimingArc recovery;
    recovery.pin = "RESET_B";
    recovery.related_pin = "CLK";
    recovery.timing_type = "recovery_rising";
    recovery.rise_constraint = constraint_table(120e-12, 230e-12, -20e-12);
    cell.timing.push_back(recovery);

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
    clock_passive.fall_power = single_table(transitions_s, {0.9e-15, 1.0e-15, 1.3e-15});
    cell.power.push_back(clock_passive);

    cell.leakage = {{"!CLK&!D&RESET_B&!Q&Q_N", 2300.37e-12}, {"CLK&D&RESET_B&Q&!Q_N", 3038.2e-12}};
    return cell;
}

Library sample()
{
    Library library;
    library.name = "sg13g2_aglitch_slow_1p08V_125C";
    library.generated_by = "aglitch liberty";
    library.header = slow_header("sg13g2_stdcell_slow_1p08V_125C");
    library.cells = {buffer(), flop()};
    return library;
}

// TEXT OF THE WRITTEN FILE

// The text of a group that opens at or after from, up to its closing brace
std::string group_text(const std::string& text, std::size_t from)
{
    const std::size_t open = text.find('{', from);
    if (from == std::string::npos || open == std::string::npos)
        return "";
    int depth = 0;
    for (std::size_t at = open; at < text.size(); ++at) {
        if (text[at] == '{')
            ++depth;
        if (text[at] == '}' && --depth == 0)
            return text.substr(from, at + 1 - from);
    }
    return "";
}

std::string pin_text(const std::string& text, const std::string& cell, const std::string& pin)
{
    const std::string cell_group = group_text(text, text.find("cell (" + cell + ")"));
    return group_text(cell_group, cell_group.find("pin (" + pin + ")"));
}

std::string timing_text(const std::string& pin_group, const std::string& related_pin, const std::string& timing_type)
{
    for (std::size_t at = pin_group.find("timing ()"); at != std::string::npos; at = pin_group.find("timing ()", at + 1)) {
        const std::string group = group_text(pin_group, at);
        if (group.find("related_pin : \"" + related_pin + "\";") != std::string::npos
            && group.find("timing_type : " + timing_type + ";") != std::string::npos)
            return group;
    }
    return "";
}

// The quoted rows of one table, joined by a bar
std::string table_values(const std::string& group, const std::string& table)
{
    const std::string body = group_text(group, group.find(table + " ("));
    const std::size_t values = body.find("values (");
    if (values == std::string::npos)
        return "";
    const std::string rest = body.substr(values, body.find(");", values) - values);
    std::string rows;
    for (std::size_t open = rest.find('"'); open != std::string::npos; open = rest.find('"', rest.find('"', open + 1) + 1)) {
        const std::size_t close = rest.find('"', open + 1);
        rows += (rows.empty() ? "" : "|") + rest.substr(open + 1, close - open - 1);
    }
    return rows;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}

// WRITTEN TEXT

TEST(LibertyWriter, BeginsWithTheGeneratorAndTheLibraryGroup)
{
    const std::string text = write_library(sample());
    EXPECT_EQ(text.rfind("/* Generated by aglitch liberty. Do not edit", 0), 0u) << text.substr(0, 200);
    EXPECT_TRUE(contains(text, " */\nlibrary (sg13g2_aglitch_slow_1p08V_125C) {\n  delay_model : table_lookup;\n"));
    EXPECT_TRUE(contains(text, "  time_unit : \"1ns\";\n"));
    EXPECT_TRUE(contains(text, "  nom_voltage : 1.08;\n"));
    EXPECT_TRUE(contains(text, "  default_operating_conditions : sg13g2_aglitch_slow_1p08V_125C;\n"));
}

TEST(LibertyWriter, DelayInNanosecondsKeepsHundredthsOfPicoseconds)
{
    const std::string arc = timing_text(pin_text(write_library(sample()), "sg13g2_buf_8", "X"), "A", "combinational");
    const std::string rows = table_values(arc, "cell_rise");
    ASSERT_FALSE(rows.empty()) << arc;
    EXPECT_EQ(rows.substr(rows.find('|') + 1, rows.find(',', rows.find('|')) - rows.find('|') - 1), "2.500012") << rows;
    EXPECT_TRUE(contains(arc, "index_1 (\"0.0186, 0.5, 2.5074\");")) << arc;
    EXPECT_TRUE(contains(arc, "index_2 (\"0.001, 0.03, 0.3\");")) << arc;
}

TEST(LibertyWriter, CapacitanceInPicofaradsIsTheMeanOfRiseAndFall)
{
    const std::string pin = pin_text(write_library(sample()), "sg13g2_buf_8", "A");
    EXPECT_TRUE(contains(pin, "      capacitance : 0.0022;\n")) << pin;
    EXPECT_TRUE(contains(pin, "      rise_capacitance : 0.0021;\n")) << pin;
    EXPECT_TRUE(contains(pin, "      fall_capacitance : 0.0023;\n")) << pin;
    EXPECT_TRUE(contains(pin, "      max_transition : 2.5074;\n")) << pin;
}

TEST(LibertyWriter, ClockToOutputRiseAndFallKeepTheirOwnTables)
{
    const std::string arc = timing_text(pin_text(write_library(sample()), "sg13g2_dfrbp_1", "Q"), "CLK", "rising_edge");
    ASSERT_FALSE(arc.empty());
    EXPECT_EQ(table_values(arc, "cell_rise"), "0.293439, 1.193439, 2.093439|0.693439, 1.593539, 2.493639|1.093439, 1.993639, 2.893839");
    EXPECT_EQ(table_values(arc, "cell_fall"), "0.269918, 1.019918, 1.769918|0.619918, 1.370018, 2.120118|0.969918, 1.720118, 2.470318");
    EXPECT_LT(arc.find("cell_rise ("), arc.find("cell_fall (")) << arc;
}

TEST(LibertyWriter, EnergyInPicojoules)
{
    const std::string text = write_library(sample());
    const std::string output = pin_text(text, "sg13g2_buf_8", "X");
    const std::string rows = table_values(group_text(output, output.find("internal_power ()")), "rise_power");
    // 2.5e-15 J is 0.0025 pF times (1 V) squared.
    EXPECT_EQ(rows.substr(0, rows.find(',')), "0.0025") << rows;

    const std::string passive = pin_text(text, "sg13g2_buf_8", "A");
    EXPECT_EQ(table_values(passive, "fall_power"), "-0.00002, 0.00001, 0.00007") << passive;
}

TEST(LibertyWriter, CellLeakageIsTheMeanOfItsStates)
{
    const std::string text = write_library(sample());
    const std::string cell = group_text(text, text.find("cell (sg13g2_buf_8)"));
    EXPECT_TRUE(contains(cell, "    cell_leakage_power : 1250.875;\n")) << cell.substr(0, 400);
    EXPECT_TRUE(contains(cell, "    leakage_power () {\n      when : \"!A\";\n      value : 1000.5;\n    }\n"));
    EXPECT_TRUE(contains(cell, "    leakage_power () {\n      when : \"A\";\n      value : 1501.25;\n    }\n"));
}

TEST(LibertyWriter, TemplatesAreSharedByEqualIndexes)
{
    const std::string text = write_library(sample());
    EXPECT_TRUE(contains(text, "  lu_table_template (delay_template_1) {\n    variable_1 : input_net_transition;\n"
                               "    variable_2 : total_output_net_capacitance;\n"));
    EXPECT_FALSE(contains(text, "delay_template_2"));
    EXPECT_TRUE(contains(text, "  lu_table_template (constraint_template_1) {\n    variable_1 : constrained_pin_transition;\n"
                               "    variable_2 : related_pin_transition;\n"));
    EXPECT_TRUE(contains(text, "  lu_table_template (pulse_template_1) {\n    variable_1 : related_pin_transition;\n"
                               "    index_1 (\"0.0186, 1.263\");\n  }\n"));
    EXPECT_TRUE(contains(text, "  power_lut_template (power_template_1) {\n    variable_1 : input_transition_time;\n"
                               "    index_1 (\"0.0186, 0.5, 2.5074\");\n  }\n"));
    EXPECT_TRUE(contains(text, "  power_lut_template (power_template_2) {\n    variable_1 : input_transition_time;\n"
                               "    variable_2 : total_output_net_capacitance;\n"));
    EXPECT_FALSE(contains(text, "power_template_3"));
}

TEST(LibertyWriter, StorageAndPinAttributes)
{
    const std::string text = write_library(sample());
    EXPECT_TRUE(contains(text, "    ff (IQ, IQN) {\n      next_state : \"D\";\n      clocked_on : \"CLK\";\n"
                               "      clear : \"!RESET_B\";\n    }\n"));
    const std::string clock = pin_text(text, "sg13g2_dfrbp_1", "CLK");
    EXPECT_TRUE(contains(clock, "      direction : input;\n      clock : true;\n")) << clock;
    EXPECT_TRUE(contains(pin_text(text, "sg13g2_dfrbp_1", "D"), "      nextstate_type : data;\n"));
    const std::string q = pin_text(text, "sg13g2_dfrbp_1", "Q");
    EXPECT_TRUE(contains(q, "      direction : output;\n      function : \"IQ\";\n      min_capacitance : 0.001;\n"
                            "      max_capacitance : 0.3;\n"))
        << q;
    EXPECT_EQ(table_values(timing_text(pin_text(text, "sg13g2_dfrbp_1", "D"), "CLK", "hold_rising"), "rise_constraint"),
        "-0.04, -0.005|-0.19, -0.154");
}

TEST(LibertyWriter, NumbersKeepSixSignificantDigits)
{
    EXPECT_EQ(number_text(2.5000123), "2.500012");
    EXPECT_EQ(number_text(0.00250012345), "0.00250012");
    EXPECT_EQ(number_text(1234.5678912), "1234.567891");
    EXPECT_EQ(number_text(-0.0000001), "-0.0000001");
    EXPECT_EQ(number_text(-1e-30), "0");
    EXPECT_EQ(number_text(0), "0");
    EXPECT_NE(failure_of([] { number_text(std::nan("")); }), "no failure");
}

// FAILURES

TEST(LibertyWriter, FailsOnRowsThatDoNotMatchTheIndex)
{
    Library library = sample();
    library.cells[1].timing[0].cell_fall->values[2].pop_back();
    const std::string message = failure_of([&] { write_library(library); });
    EXPECT_TRUE(contains(message, "cell sg13g2_dfrbp_1 pin Q")) << message;
    EXPECT_TRUE(contains(message, "cell_fall")) << message;
    EXPECT_TRUE(contains(message, "row 3 holds 2 values for 3 index_2 values")) << message;

    library = sample();
    library.cells[1].timing[0].cell_rise->values.pop_back();
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "2 rows of values for 3 index_1 values"));

    library = sample();
    library.cells[0].power[1].fall_power->values[0].push_back(1e-15);
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "cell sg13g2_buf_8 pin A internal_power fall_power"));
}

TEST(LibertyWriter, FailsOnNotANumber)
{
    Library library = sample();
    library.cells[0].timing[0].fall_transition->values[1][2] = std::numeric_limits<double>::quiet_NaN();
    const std::string message = failure_of([&] { write_library(library); });
    EXPECT_TRUE(contains(message, "cell sg13g2_buf_8 pin X")) << message;
    EXPECT_TRUE(contains(message, "fall_transition: a value is not a finite number")) << message;

    library = sample();
    library.cells[1].timing[3].rise_constraint->values[0][0] = std::numeric_limits<double>::infinity();
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "cell sg13g2_dfrbp_1 pin D"));

    library = sample();
    library.cells[1].leakage[0].power_w = std::nan("");
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "cell sg13g2_dfrbp_1: leakage"));
}

TEST(LibertyWriter, FailsOnAnArcOfAMissingPin)
{
    Library library = sample();
    library.cells[1].timing[1].pin = "QQ";
    const std::string message = failure_of([&] { write_library(library); });
    EXPECT_TRUE(contains(message, "cell sg13g2_dfrbp_1 pin QQ")) << message;
    EXPECT_TRUE(contains(message, "a pin the cell does not have")) << message;

    library = sample();
    library.cells[0].power[0].related_pin = "B";
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "cell sg13g2_buf_8 pin X: internal_power related to B"));
}

TEST(LibertyWriter, FailsOnANegativeDelayButNotOnANegativeHold)
{
    Library library = sample();
    library.cells[0].timing[0].cell_rise->values[0][0] = -1e-15;
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "cell sg13g2_buf_8 pin X timing related to A cell_rise: a negative value"));

    library = sample();
    library.cells[0].timing[0].rise_transition->values[0][0] = -1e-15;
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "rise_transition: a negative value"));

    library = sample();
    library.cells[0].timing[0].cell_rise->values[0][0] = 0;
    EXPECT_EQ(failure_of([&] { write_library(library); }), "no failure");
}

TEST(LibertyWriter, FailsOnACellWithoutPins)
{
    Library library = sample();
    library.cells[0].pins.clear();
    library.cells[0].timing.clear();
    library.cells[0].power.clear();
    EXPECT_EQ(failure_of([&] { write_library(library); }), "cell sg13g2_buf_8 has no pins");
}

TEST(LibertyWriter, FailsOnAnIndexThatDoesNotRise)
{
    Library library = sample();
    library.cells[1].timing[6].fall_constraint->index_1 = {1.263e-9, 18.6e-12};
    EXPECT_TRUE(contains(failure_of([&] { write_library(library); }), "cell sg13g2_dfrbp_1 pin CLK timing related to CLK fall_constraint: "
                                                                       "index_1 does not rise strictly"));
}

// OPENSTA

TEST(LibertyWriter, OpenStaReadsTheSampleWithoutWarnings)
{
    const fs::path folder = scratch("opensta");
    const fs::path liberty = folder / "sample.lib";
    const fs::path script = folder / "read.tcl";
    const fs::path log = folder / "sta.log";
    std::ofstream(liberty) << write_library(sample());
    std::ofstream(script) << "read_liberty " << liberty.string() << "\n"
                          << "report_lib_cell sg13g2_aglitch_slow_1p08V_125C/sg13g2_dfrbp_1\n"
                          << "exit 0\n";

    const std::string command = "/usr/local/bin/sta -no_init -no_splash -exit " + script.string() + " > " + log.string() + " 2>&1";
    const int status = std::system(command.c_str());
    const std::string output = text_of(log);
    ASSERT_TRUE(WIFEXITED(status)) << output;
    EXPECT_EQ(WEXITSTATUS(status), 0) << output;
    EXPECT_FALSE(contains(output, "Warning")) << output;
    EXPECT_FALSE(contains(output, "Error")) << output;
    EXPECT_TRUE(contains(output, "Cell sg13g2_dfrbp_1")) << output;
}

}
