#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "immunity/deck.hpp"
#include "immunity/plan.hpp"

namespace aglitch::immunity {

// The bracket of the upset height at one width, and the states that upset at its unsafe end
struct CurvePoint {
    double width_s = 0;
    double safe_v = 0;
    double unsafe_v = 0;
    bool upsets_at_vdd = true;
    std::vector<std::string> worst;
};

// A glitch at a width between two grid widths, 5 % below and above the interpolated curve
struct MidCheck {
    double width_s = 0;
    double height_v = 0;
    std::vector<std::string> upset_below;
    bool upset_above = false;

    bool missed() const { return !upset_below.empty() || !upset_above; }
};

struct Curve {
    Row row;
    double temperature_c = 0;
    bool immune = false;
    std::string immune_reason;
    double setup_window_s = 0;
    double w0_s = 0;
    double w0_safe_s = 0;
    std::vector<CurvePoint> points;
    std::vector<MidCheck> mid_checks;
    int runs = 0;
    int state_runs = 0;

    bool missed() const;
};

// Linear in width between points; a width outside the points is an error
double height_at(const std::vector<CurvePoint>& points, double width_s);

struct SearchRequest {
    Config config;
    Sources sources;
    std::string decks;
    std::filesystem::path runs;
    int jobs = 1;
    std::vector<std::string> cells;
    std::vector<double> temperatures_c;
    // empty for every row of each cell
    std::vector<std::string> rows;
};

// Every row of the cells at every temperature, the heaviest first
std::vector<Curve> characterise_curves(const SearchRequest& request);

// A glitch 5 % below the height at one width, in every state, and 5 % above it in any state
MidCheck play_back(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks, const Row& row,
                   double temperature_c, double width_s, double height_v, const std::filesystem::path& step_folder,
                   const std::string& name, int& runs);

}
