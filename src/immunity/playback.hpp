#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "immunity/deck.hpp"
#include "immunity/liberty.hpp"
#include "immunity/plan.hpp"

namespace aglitch::immunity {

// The widths a curve is played back at: every grid width and the middle of each interval
std::vector<double> playback_widths(const std::vector<double>& grid_widths_s);

// One played width of a row. Below, no state may upset; above, at least one must. An immune row is played at full
// rail and its widest width, below only.
struct Played {
    std::string cell;
    std::string row;
    double temperature_c = 0;
    double width_s = 0;
    double height_v = 0;
    bool grid = true;
    bool immune = false;
    std::vector<std::string> upset_below;
    bool upset_above = false;

    bool misses_below() const { return !upset_below.empty(); }
    bool misses_above() const { return !immune && !upset_above; }
};

struct LeftOut {
    std::string cell;
    std::string row;
    double temperature_c = 0;
    std::string note;
};

struct PlaybackResult {
    std::vector<Played> played;
    std::vector<LeftOut> left_out;
    int runs = 0;
    int glitches = 0;
};

struct PlaybackRequest {
    Config config;
    Sources sources;
    std::string decks;
    std::filesystem::path liberty;
    std::filesystem::path runs;
    int jobs = 1;
    std::vector<std::string> cells;
    std::vector<double> temperatures_c;
};

// Every row of every cell and temperature must have a curve, be immune, or be left out by name in its file
PlaybackResult play_back_files(const PlaybackRequest& request);

}
