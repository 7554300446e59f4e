#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

#include "config/config.hpp"
#include "glitch/reference.hpp"
#include "liberty/header.hpp"
#include "liberty/sta_report.hpp"
#include "spice/run.hpp"
#include "wire/network.hpp"

namespace aglitch::liberty {

class TimedPathError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The coupled net of one path, both lines at the slice's temperature
wire::CoupledNet timed_path_net(const Config& config, const TimedPathNet& path);

// "1000_600" for L = 1000 um and Lc = 600 um, as the figures name a path
std::string path_name(const TimedPathNet& path);

// The header must set the slice's corner: the configured MOS corner of [liberty], its .temp and its vdd
void check_corner_header(const std::string& header, const Config& config);

// CLOCK AND DATA
// The clock crosses the library's input threshold on its rising edges at (k + 1/2) periods for k = 0, 1, 2. The
// first edge stores Q low, the second launches a rising Q and the third a falling Q. D crosses its threshold half a
// period after the first and the second edge.
struct TimedPathTimes {
    double period_s = 0;
    double launch_rise_s = 0;
    double launch_fall_s = 0;
    double data_delay_s = 0;
    double clock_ramp_rise_s = 0;
    double clock_ramp_fall_s = 0;
    double data_ramp_rise_s = 0;
    double data_ramp_fall_s = 0;
};

TimedPathTimes timed_path_times(const Config& config, const Header& slice);

// One ngspice run of the path at transistor level: both flops, the aggressor buffer and its receiver, and the
// coupled net with each resistor at its 125 C value
spice::Run timed_path_run(const Config& config, const Header& slice, const glitch::ReferenceSources& sources,
                          const std::filesystem::path& decks_folder, const TimedPathNet& path, const std::filesystem::path& folder);

// The data arrival at capture:D from the launching clock edge, for each edge. The receiving pin must sit at its rail
// before each launch and be low again at the end.
struct NgspiceArrivals {
    double rise_s = 0;
    double fall_s = 0;
    // The aggressor line's largest departure from its low rail, which is coupled from the victim
    double aggressor_departure_v = 0;
};

NgspiceArrivals ngspice_arrivals(const Config& config, const spice::Outcome& outcome);

// ERROR FIGURE
// 100 |STA - ngspice| / ngspice. A missing or non-finite ngspice arrival, or one at or before the clock edge, fails.
double arrival_error_pct(double sta_s, double ngspice_s);

struct EdgeArrivals {
    double rise_s = 0;
    double fall_s = 0;
};

struct PathError {
    double rise_pct = 0;
    double fall_pct = 0;
    double worst_pct = 0;
};

// Each edge of STA against the same edge of ngspice, and the larger of the two errors
PathError path_error(const EdgeArrivals& sta, const EdgeArrivals& ngspice);

}
