#pragma once

#include <string>
#include <vector>

#include "config/config.hpp"
#include "immunity/plan.hpp"
#include "immunity/search.hpp"

namespace aglitch::immunity {

// One noise immunity group of a pin, or the reason it has none
struct WrittenRow {
    enum class Kind { curve, immune, left_out };

    std::string pin;
    Level held = Level::low;
    Kind kind = Kind::curve;
    std::string note;
    std::vector<double> widths_s;
    std::vector<double> heights_v;
    double setup_window_s = 0;
};

struct ImmunityLibrary {
    std::string cell;
    double temperature_c = 0;
    double vdd = 0;
    std::vector<WrittenRow> rows;
};

// liberty/immunity/CELL_tt_1p20V_125C.lib
std::string library_name(const std::string& cell, double vdd, double temperature_c);

// The rows of one cell at one temperature from its curves. A curve that misses playback is left out with its miss.
ImmunityLibrary library_of(const Config& config, const CellPlan& plan, const std::vector<Curve>& curves, double temperature_c);

// Header, ff or latch group, pins and noise_immunity_low and _high groups. Immune and left-out rows are written as
// comments of the form "noise_immunity_low immune: reason" inside their pin, and a data row's setup window as
// "noise_immunity_low setup window: 52.3 ps", since Liberty has no attribute for either.
std::string write_library(const Config& config, const CellPlan& plan, const ImmunityLibrary& library);

// Reads a file that write_library wrote. A line that does not parse, or a table whose widths and heights differ in
// count or do not rise in width, is an error naming the file and line.
ImmunityLibrary read_library(const std::string& text, const std::string& file);

}
