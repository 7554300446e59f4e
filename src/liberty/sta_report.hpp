#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

namespace aglitch::liberty {

class StaReportError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One data edge at the path's end, times in ns from the launching clock edge
struct StaEdge {
    std::string from;
    std::string clock;
    std::string to;
    double arrival_ns = 0;
    double required_ns = 0;
    double slack_ns = 0;
};

struct StaReport {
    StaEdge rise;
    StaEdge fall;
};

// The path that the report must name
struct StaPathNames {
    std::string from = "launch/Q";
    std::string clock = "clk";
    std::string to = "capture/D";
};

// Reads the log of sta/timed_path.tcl. Each edge has one line
//   timed_path EDGE from PIN clock CLOCK to PIN arrival_ns A required_ns R slack_ns S
// and every other line but a blank one fails: a warning or an error of OpenSTA, or a line that does not parse. A
// missing or repeated edge, another path, or a slack that is not required less arrival fails too.
StaReport read_sta_report(const std::string& log, const StaPathNames& names, const std::string& source);

// The Tcl that sets the inputs of sta/timed_path.tcl and sources it
struct StaInputs {
    std::filesystem::path script;
    std::filesystem::path liberty;
    std::filesystem::path verilog;
    std::filesystem::path spef;
    double period_ns = 0;
    double clock_slew_ns = 0;
    double data_delay_ns = 0;
    double data_slew_ns = 0;
    // OpenSTA's full report of both edges, when not empty
    std::filesystem::path report;
};

std::string sta_script(const StaInputs& inputs);

// Runs `sta -no_init -no_splash -exit SCRIPT` with its standard output and error in the log, and reads the log. sta,
// or the program that AGLITCH_STA names in its place, must exit with 0.
StaReport run_sta(const std::filesystem::path& script, const std::filesystem::path& log, const StaPathNames& names);

}
