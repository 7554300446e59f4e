#include <cmath>
#include <fstream>
#include <limits>
#include <numeric>
#include <regex>
#include <sstream>
#include <string>

#include <gtest/gtest.h>
#include <sys/stat.h>

#include "environment.hpp"
#include "scratch.hpp"

#include "config/config.hpp"
#include "liberty/header.hpp"
#include "liberty/sta_report.hpp"
#include "liberty/timed_path.hpp"
#include "spice/deck.hpp"
#include "wire/network.hpp"

namespace aglitch::liberty {

namespace {

const ScratchFolders scratch("timed_path_test");

// OpenSTA's log of sta/timed_path.tcl for the committed slice and SPEF sample
const std::string rise_line =
    "timed_path rise from launch/Q clock clk to capture/D arrival_ns 0.632389 required_ns 2.679862 slack_ns 2.047474";
const std::string fall_line =
    "timed_path fall from launch/Q clock clk to capture/D arrival_ns 0.556460 required_ns 2.708185 slack_ns 2.151725";
const std::string good_log = rise_line + "\n" + fall_line + "\n";

std::string failure(const std::string& log)
{
    try {
        read_sta_report(log, StaPathNames(), "sta.log");
    } catch (const StaReportError& error) {
        return error.what();
    }
    return "";
}

// The ports of the two cells as the kit's netlist orders them, with no devices, since a deck's text needs no more
const std::string netlist = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n"
                            ".subckt sg13g2_buf_8 X A VDD VSS\n.ends\n";

// signoff's header of the slow_hot corner
const std::string slow_hot_header = "* slow_hot\n"
                                    ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n"
                                    ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n"
                                    ".option seed=1 \n.temp 125\n.param vdd=1.08\n";

const Config& config()
{
    static const Config loaded = load_config("config/aglitch.toml");
    return loaded;
}

const Header& slice()
{
    static const Header header = read_header_file(config().liberty.output);
    return header;
}

std::string deck(const TimedPathNet& path, const Header& header = slice(), const std::string& corner = slow_hot_header)
{
    const glitch::ReferenceSources sources{corner, netlist, "test"};
    return timed_path_run(config(), header, sources, "decks", path, scratch("deck") / "run").deck;
}

// Sum of the resistors between two nodes of one line, read from the deck's own element lines
double line_ohm(const std::string& text, char line)
{
    const std::regex element("^R\\S+ ([av])\\d+ ([av])\\d+ r=(\\S+)$", std::regex::icase);
    double sum = 0;
    std::istringstream lines(text);
    for (std::string row; std::getline(lines, row);) {
        std::smatch match;
        if (std::regex_match(row, match, element) && match[1].str()[0] == line && match[2].str()[0] == line)
            sum += std::stod(match[3].str());
    }
    return sum;
}

std::string header_failure(const std::string& header)
{
    try {
        check_corner_header(header, config());
    } catch (const TimedPathError& error) {
        return error.what();
    }
    return "";
}

spice::Outcome outcome_of(std::map<std::string, double> values)
{
    spice::Outcome outcome;
    outcome.folder = "run";
    outcome.values = std::move(values);
    return outcome;
}

std::map<std::string, double> settled_values()
{
    return {{"arrival_rise", 0.617e-9},         {"arrival_fall", 0.541e-9},     {"receiver_before_rise", 0.0},
            {"receiver_before_fall", 1.08},     {"receiver_at_stop", 0.002},    {"aggressor_highest", 0.046},
            {"aggressor_lowest", -0.053}};
}

}

// OPENSTA'S LOG

TEST(StaReport, GoodLogPasses)
{
    const StaReport report = read_sta_report(good_log, StaPathNames(), "sta.log");
    EXPECT_EQ(report.rise.from, "launch/Q");
    EXPECT_EQ(report.rise.to, "capture/D");
    EXPECT_DOUBLE_EQ(report.rise.arrival_ns, 0.632389);
    EXPECT_DOUBLE_EQ(report.fall.arrival_ns, 0.556460);
    EXPECT_DOUBLE_EQ(report.fall.slack_ns, 2.151725);
}

TEST(StaReport, EdgesInEitherOrderAndBlankLinesPass)
{
    const StaReport report = read_sta_report("\n" + fall_line + "\n\n" + rise_line + "\n", StaPathNames(), "sta.log");
    EXPECT_DOUBLE_EQ(report.rise.arrival_ns, 0.632389);
    EXPECT_DOUBLE_EQ(report.fall.arrival_ns, 0.556460);
}

TEST(StaReport, WarningLineFails)
{
    const std::string message = failure("Warning 1554: coupled_net.spef line 31, pin launch:Q not found.\n" + good_log);
    EXPECT_NE(message.find("warning"), std::string::npos) << message;
    EXPECT_NE(message.find("sta.log line 1"), std::string::npos) << message;
}

TEST(StaReport, ErrorLineFails)
{
    const std::string message = failure(good_log + "Error: timed_path.v line 4, syntax error\n");
    EXPECT_NE(message.find("sta.log line 3"), std::string::npos) << message;
}

TEST(StaReport, MissingEdgeFails)
{
    EXPECT_NE(failure(rise_line + "\n").find("no report line of the fall edge"), std::string::npos);
    EXPECT_NE(failure(fall_line + "\n").find("no report line of the rise edge"), std::string::npos);
    EXPECT_NE(failure("").find("no report line"), std::string::npos);
}

TEST(StaReport, RepeatedEdgeFails)
{
    EXPECT_NE(failure(good_log + rise_line + "\n").find("reported twice"), std::string::npos);
}

TEST(StaReport, UnparsedLinesFail)
{
    // a stray report line, a garbled number, a missing field, an unknown edge and a field out of place
    for (const std::string& line : {std::string("Startpoint: launch (rising edge-triggered flip-flop clocked by clk)"),
                                    std::regex_replace(rise_line, std::regex("0\\.632389"), "0.63x389"),
                                    std::regex_replace(rise_line, std::regex(" slack_ns 2\\.047474"), ""),
                                    std::regex_replace(rise_line, std::regex("timed_path rise"), "timed_path both"),
                                    std::regex_replace(rise_line, std::regex("arrival_ns"), "arrival_ps")}) {
        const std::string message = failure(line + "\n" + fall_line + "\n");
        EXPECT_NE(message.find("cannot read sta.log line 1"), std::string::npos) << line << ": " << message;
    }
}

TEST(StaReport, AnotherPathFails)
{
    const std::string message = failure(std::regex_replace(rise_line, std::regex("from launch/Q"), "from d") + "\n" + fall_line + "\n");
    EXPECT_NE(message.find("is not launch/Q"), std::string::npos) << message;
}

TEST(StaReport, SlackJustPastRequiredLessArrivalFails)
{
    auto with_slack = [](const std::string& slack) {
        return "timed_path rise from launch/Q clock clk to capture/D arrival_ns 0.300000 required_ns 1.000000 slack_ns " + slack + "\n" +
               fall_line + "\n";
    };
    EXPECT_EQ(failure(with_slack("0.699998")), "");
    EXPECT_EQ(failure(with_slack("0.700002")), "");
    EXPECT_NE(failure(with_slack("0.699997")).find("not its required time less its arrival"), std::string::npos);
    EXPECT_NE(failure(with_slack("0.700003")).find("not its required time less its arrival"), std::string::npos);
}

TEST(StaReport, ArrivalAtOrBeforeTheClockEdgeFails)
{
    const std::string line = "timed_path rise from launch/Q clock clk to capture/D arrival_ns 0.000000 required_ns 1.000000 slack_ns 1.000000";
    EXPECT_NE(failure(line + "\n" + fall_line + "\n").find("not after the launching clock edge"), std::string::npos);
}

TEST(StaReport, ScriptSetsEveryInput)
{
    StaInputs inputs;
    inputs.script = "sta/timed_path.tcl";
    inputs.liberty = "liberty/slice.lib";
    inputs.verilog = "tests/cases/timed_path.v";
    inputs.spef = "net.spef";
    inputs.period_ns = 3;
    inputs.clock_slew_ns = 0.05;
    inputs.data_delay_ns = 1.5;
    inputs.data_slew_ns = 0.1;
    const std::string text = sta_script(inputs);
    for (const char* line : {"set timed_path_period_ns 3\n", "set timed_path_clock_slew_ns 0.05\n", "set timed_path_data_delay_ns 1.5\n",
                                    "set timed_path_data_slew_ns 0.1\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;
    EXPECT_EQ(text.find("timed_path_report"), std::string::npos);
    EXPECT_NE(text.find("source {" + std::filesystem::absolute("sta/timed_path.tcl").string() + "}"), std::string::npos) << text;
    inputs.period_ns = std::nan("");
    EXPECT_THROW(sta_script(inputs), StaReportError);
}

// OPENSTA ITSELF, BY STAND-INS

namespace {

std::filesystem::path stand_in(const std::string& name, const std::string& body)
{
    const std::filesystem::path file = scratch(name) / "sta";
    std::ofstream(file) << "#!/bin/sh\n" << body;
    chmod(file.c_str(), 0755);
    return file;
}

std::string run_failure(const std::filesystem::path& program)
{
    const Variable sta("AGLITCH_STA", program.c_str());
    const std::filesystem::path folder = scratch("run");
    try {
        run_sta(folder / "sta.tcl", folder / "sta.log", StaPathNames());
    } catch (const StaReportError& error) {
        return error.what();
    }
    return "";
}

}

TEST(StaRun, GoodLogAndStatusPass)
{
    EXPECT_EQ(run_failure(stand_in("good", "printf '%s\\n' '" + rise_line + "' '" + fall_line + "'\n")), "");
}

TEST(StaRun, NonZeroStatusFails)
{
    const std::string message = run_failure(stand_in("status", "printf '%s\\n' '" + rise_line + "' '" + fall_line + "'\nexit 1\n"));
    EXPECT_NE(message.find("exited with status 1"), std::string::npos) << message;
}

TEST(StaRun, WarningOnStandardErrorFails)
{
    const std::string message =
        run_failure(stand_in("stderr", "printf '%s\\n' '" + rise_line + "' '" + fall_line + "'\necho 'Warning: no clock' >&2\n"));
    EXPECT_NE(message.find("warning"), std::string::npos) << message;
}

TEST(StaRun, MissingProgramFails)
{
    const std::string message = run_failure(scratch("missing") / "no_sta");
    EXPECT_NE(message.find("could not start"), std::string::npos) << message;
}

// ERROR FIGURE

TEST(ArrivalError, IsTheShareOfTheNgspiceArrival)
{
    EXPECT_NEAR(arrival_error_pct(0.55e-9, 0.5e-9), 10.0, 1e-9);
    EXPECT_NEAR(arrival_error_pct(0.45e-9, 0.5e-9), 10.0, 1e-9);
    EXPECT_EQ(arrival_error_pct(0.5e-9, 0.5e-9), 0.0);
}

TEST(ArrivalError, WorstEdgeInBothOrders)
{
    const PathError rise_worse = path_error({0.52e-9, 0.505e-9}, {0.5e-9, 0.5e-9});
    EXPECT_NEAR(rise_worse.rise_pct, 4.0, 1e-9);
    EXPECT_NEAR(rise_worse.fall_pct, 1.0, 1e-9);
    EXPECT_NEAR(rise_worse.worst_pct, 4.0, 1e-9);
    const PathError fall_worse = path_error({0.505e-9, 0.52e-9}, {0.5e-9, 0.5e-9});
    EXPECT_NEAR(fall_worse.worst_pct, 4.0, 1e-9);
    EXPECT_NEAR(fall_worse.rise_pct, 1.0, 1e-9);
}

TEST(ArrivalError, MissingOrNonFiniteNgspiceArrivalFails)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinite = std::numeric_limits<double>::infinity();
    for (double ngspice : {nan, infinite, -infinite, 0.0, -0.5e-9})
        EXPECT_THROW(path_error({0.5e-9, 0.5e-9}, {0.5e-9, ngspice}), TimedPathError) << ngspice;
    EXPECT_THROW(path_error({0.5e-9, 0.5e-9}, {nan, 0.5e-9}), TimedPathError);
    EXPECT_THROW(path_error({0.5e-9, nan}, {0.5e-9, 0.5e-9}), TimedPathError);
    EXPECT_THROW(ngspice_arrivals(config(), outcome_of({})), TimedPathError);
}

// The arrivals of both paths in the committed run of the bench, reports/timed_path.md. OpenSTA's rise judged against
// ngspice's fall, and its fall against ngspice's rise, must be flagged past the 10 % bound.
TEST(ArrivalError, SwappedEdgesAreFlagged)
{
    struct Committed {
        EdgeArrivals sta;
        EdgeArrivals ngspice;
    };
    const Committed paths[] = {{{0.632389e-9, 0.556460e-9}, {0.616915e-9, 0.541165e-9}},
                               {{0.491099e-9, 0.436423e-9}, {0.483766e-9, 0.429411e-9}}};
    for (const Committed& path : paths) {
        EXPECT_LE(path_error(path.sta, path.ngspice).worst_pct, 10.0);
        const EdgeArrivals swapped = {path.ngspice.fall_s, path.ngspice.rise_s};
        EXPECT_GT(path_error(path.sta, swapped).worst_pct, 10.0);
    }
}

// NGSPICE MEASUREMENTS

TEST(NgspiceArrivals, SettledRunPasses)
{
    const NgspiceArrivals arrivals = ngspice_arrivals(config(), outcome_of(settled_values()));
    EXPECT_DOUBLE_EQ(arrivals.rise_s, 0.617e-9);
    EXPECT_DOUBLE_EQ(arrivals.fall_s, 0.541e-9);
    EXPECT_NEAR(arrivals.aggressor_departure_v, 0.053, 1e-12);
}

TEST(NgspiceArrivals, MissingMeasureFails)
{
    for (const char* name : {"arrival_rise", "arrival_fall", "receiver_before_fall"}) {
        std::map<std::string, double> values = settled_values();
        values.erase(name);
        EXPECT_THROW(ngspice_arrivals(config(), outcome_of(values)), TimedPathError) << name;
        values[name] = std::nan("");
        EXPECT_THROW(ngspice_arrivals(config(), outcome_of(values)), TimedPathError) << name;
    }
}

TEST(NgspiceArrivals, ReceiverJustOffItsRailFails)
{
    // 1 % of 1.08 V is 10.8 mV
    std::map<std::string, double> values = settled_values();
    values["receiver_before_fall"] = 1.08 - 0.0107;
    EXPECT_NO_THROW(ngspice_arrivals(config(), outcome_of(values)));
    values["receiver_before_fall"] = 1.08 - 0.0109;
    EXPECT_THROW(ngspice_arrivals(config(), outcome_of(values)), TimedPathError);
    values = settled_values();
    values["receiver_before_rise"] = 0.0109;
    EXPECT_THROW(ngspice_arrivals(config(), outcome_of(values)), TimedPathError);
}

TEST(NgspiceArrivals, ArrivalOutsideThePeriodFails)
{
    std::map<std::string, double> values = settled_values();
    values["arrival_fall"] = -1e-12;
    EXPECT_THROW(ngspice_arrivals(config(), outcome_of(values)), TimedPathError);
    values["arrival_fall"] = config().timed_path.period_ns * 1e-9 + 1e-12;
    EXPECT_THROW(ngspice_arrivals(config(), outcome_of(values)), TimedPathError);
}

// THE DECK

TEST(TimedPathDeck, ThousandMicronsOfMetal3ReadFiveHundredNinetyOneOhms)
{
    const std::string text = deck({1000, 600});
    EXPECT_NEAR(line_ohm(text, 'v'), 591.2, 0.05);
    EXPECT_NEAR(line_ohm(text, 'a'), 591.2, 0.05);
    EXPECT_NEAR(line_ohm(deck({700, 300}), 'v'), 0.7 * 591.2, 0.05);
    const std::string lowered = spice::lower(text);
    EXPECT_EQ(lowered.find("tc1"), std::string::npos);
    EXPECT_EQ(lowered.find("dtemp"), std::string::npos);
    EXPECT_EQ(lowered.find("trise"), std::string::npos);
}

TEST(TimedPathDeck, PlainElementsCarryTheLinesOwnValues)
{
    wire::NetRequest request;
    request.length_um = 1000;
    request.coupled_length_um = 600;
    request.victim_temperature_c = 125;
    request.aggressor_temperature_c = 25;
    const wire::CoupledNet net = wire::coupled_net(config().metal3, request);
    const std::string text = wire::plain_spice_elements(net);
    EXPECT_NEAR(line_ohm(text, 'v'), 591.2, 0.05);
    EXPECT_NEAR(line_ohm(text, 'a'), 437.2, 0.05);
    EXPECT_EQ(text.find("tc1"), std::string::npos);
}

TEST(TimedPathDeck, InstancesOfTheNetlist)
{
    const std::string text = deck({1000, 600});
    EXPECT_NE(text.find("xlaunch v0 launch_q_n clk d reset_b vdd 0 sg13g2_dfrbp_1\n"), std::string::npos) << text;
    EXPECT_NE(text.find("xcapture q capture_q_n clk v12 reset_b vdd 0 sg13g2_dfrbp_1\n"), std::string::npos);
    EXPECT_NE(text.find("xaggressor_driver a0 aggressor_in vdd 0 sg13g2_buf_8\n"), std::string::npos);
    EXPECT_NE(text.find("xaggressor_receiver aggressor_receiver_q aggressor_receiver_q_n clk a12 reset_b vdd 0 sg13g2_dfrbp_1\n"),
              std::string::npos);
    EXPECT_NE(text.find("vaggressor aggressor_in 0 0\n"), std::string::npos);
}

TEST(TimedPathDeck, ThresholdsComeFromTheSlicesHeader)
{
    const std::string text = deck({1000, 600});
    EXPECT_NE(text.find("trig v(clk) val=0.54 rise=1"), std::string::npos) << text;
    EXPECT_NE(text.find("targ v(v12) val=0.54 rise=1"), std::string::npos);

    Header other = slice();
    other.input_threshold_pct_rise = 40;
    other.output_threshold_pct_fall = 30;
    const std::string moved = deck({1000, 600}, other);
    EXPECT_NE(moved.find("trig v(clk) val=0.432 rise=1"), std::string::npos) << moved;
    EXPECT_NE(moved.find("targ v(v12) val=0.324 fall=1"), std::string::npos);
}

TEST(TimedPathDeck, ClockRampIsTheLibrarysSlew)
{
    // 50 ps between 20 and 80 % is a full ramp of 83.3 ps, centred by the 50 % threshold on 1.5 ns
    const std::string text = deck({1000, 600});
    EXPECT_NE(text.find("pwl(0 0 1.45833333333e-09 0 1.54166666667e-09 1.08 "), std::string::npos) << text;
}

TEST(TimedPathDeck, HeaderOfAnotherCornerFails)
{
    EXPECT_EQ(header_failure(slow_hot_header), "");
    const std::string typ = ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n";
    EXPECT_NE(header_failure(typ).find(".temp"), std::string::npos);
    EXPECT_NE(header_failure(std::regex_replace(slow_hot_header, std::regex("vdd=1.08"), "vdd=1.2")).find("vdd"), std::string::npos);
    EXPECT_NE(header_failure(std::regex_replace(slow_hot_header, std::regex("mos_ss"), "mos_tt")).find("mos_ss"), std::string::npos);
    EXPECT_NE(header_failure(slow_hot_header + ".temp 25\n").find("sets 2"), std::string::npos);
    EXPECT_NE(header_failure(std::regex_replace(slow_hot_header, std::regex("\\.temp 125\n"), "")).find("none"), std::string::npos);
    EXPECT_NE(header_failure(std::regex_replace(slow_hot_header, std::regex("\\.temp 125"), ".temp hot")).find("cannot read"),
              std::string::npos);
    EXPECT_THROW(deck({1000, 600}, slice(), typ), TimedPathError);
}

TEST(TimedPathDeck, SliceAtAnotherCornerFails)
{
    Header other = slice();
    other.nom_temperature = 25;
    EXPECT_THROW(deck({1000, 600}, other), TimedPathError);
}

}
