#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/reference.hpp"
#include "immunity/liberty.hpp"
#include "immunity/plan.hpp"
#include "spice/run.hpp"
#include "verdict/verdict.hpp"

namespace aglitch::verdict {

// One state of the receiver's noise immunity row for the point's pin and held level
struct ReceiverSetup {
    immunity::Row row;
    immunity::State state;
};

// The states of [verdict_check.states] for the group's row at one temperature. A data state takes its alignment in
// the setup window of that temperature's curve file. A group that is immune or has no curve there is an error.
std::vector<ReceiverSetup> check_states(const Config& config, const immunity::CellPlan& receiver, const Group& group,
                                        const immunity::ImmunityLibrary& curves);

// A predicted glitch outside the widths of its row in [verdict_check.widths_ps], at either temperature, is an error,
// since another state could set the curve there
void require_width(const Config& config, const Group& group, double width_s, double temperature_c);

// A source that starts at one level and then steps to each next level at its time, each edge taking 30 ps
struct Steps {
    Level start = Level::low;
    std::vector<std::pair<double, Level>> steps;
};

// The victim's levels and the receiver's sources before the event, for one state. The receiving pin is the victim's
// net, and the receiver's clock, data and reset pins other than it are sources.
struct Preparation {
    glitch::VictimSequence victim;
    double event_s = 0;
    Steps clock;
    Steps data;
    Steps reset;
    std::string described;
};

Preparation preparation(const Config& config, const ReceiverSetup& setup);

// STORED STATE

// The points whose decks share one history before the event, and so one store run: the same victim cell, pin,
// polarity, aggressor and receiver history
std::string store_group(const Config& config, const glitch::Point& point, const ReceiverSetup& setup);
std::string store_name(const Config& config, const glitch::Point& point, const ReceiverSetup& setup);

// One run of decks/verdict_point.sp that plays the point's history at ambient to just before the event and prints
// every node voltage
spice::Run store_run(const Config& config, const glitch::ReferenceSources& sources, const std::string& decks_folder,
                     const glitch::Point& point, const ReceiverSetup& setup, const std::filesystem::path& folder);

// The stored state of a finished store run, with every state node of the point's deck
glitch::StoredState stored_state(const Config& config, const glitch::ReferenceSources& sources, const glitch::Point& point,
                                 const ReceiverSetup& setup, const spice::Outcome& outcome);

// One ngspice run of decks/verdict_point.sp: the point at its temperature with the receiver in one state, from the
// stored state of its history, which the stores must hold. A data pin runs twice in the process, the glitch alone and
// then with the capturing edge placed after its end.
spice::Run check_run(const Config& config, const glitch::ReferenceSources& sources, const std::string& decks_folder,
                     const glitch::Point& point, const ReceiverSetup& setup, const std::map<std::string, glitch::StoredState>& stores,
                     const std::filesystem::path& folder);

// A check run of one point at one temperature in one receiver state, and its folder
struct PlannedRun {
    glitch::Point point;
    ReceiverSetup setup;
    std::filesystem::path folder;
};

glitch::StoredRunOutcomes run_checks(const Config& config, const glitch::ReferenceSources& sources, const std::string& decks_folder,
                         const std::vector<PlannedRun>& runs, const std::filesystem::path& step_folder, int jobs);

struct StateResult {
    std::string state;
    glitch::Glitch glitch;
    double excursion_v = 0;
    double final_v = 0;
    bool upset = false;
};

// The glitch and the upset of a finished run, judged by the rule of the noise immunity curves. The victim must sit at
// its held rail and the receiver's Q at its stored level before the event, and every measure must be printed, or the
// error names the folder.
StateResult check_result(const Config& config, const glitch::Point& point, const ReceiverSetup& setup, const spice::Outcome& outcome);

// A point at one temperature upsets where any of its states upsets, since the curve is the lowest height over them
struct TemperatureResult {
    double temperature_c = 0;
    std::vector<StateResult> states;

    bool upset() const;
    // The largest peak over the states
    double peak_v() const;
};

struct CheckedPoint {
    ChosenPoint chosen;
    Judged judged;
    TemperatureResult cold;
    TemperatureResult hot;

    bool disagrees() const;
};

int disagreements(const std::vector<CheckedPoint>& points);

// "verdict point N: ..." as the bench prints it
std::string point_line(const CheckedPoint& point, std::size_t number);

// reports/verdict_check.md; run names the command, the commit and the sources
std::string check_report(const Config& config, const std::vector<CheckedPoint>& points, const std::string& run, int store_runs,
                         int check_runs, double seconds);

}
