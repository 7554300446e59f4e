#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/model.hpp"

namespace aglitch::glitch {

struct TableEntry {
    Point point;
    Glitch glitch;
    double vticn = 0;
};

struct GlitchTable {
    std::string cell;
    std::string pin;
    Polarity polarity = Polarity::held_low;
    std::vector<TableEntry> entries;
};

// Every grid point with Lc <= L, at every characterised temperature, run on `jobs` threads
std::vector<GlitchTable> glitch_tables(const Config& config, const CellLibrary& library, int jobs);

void write_table(const std::filesystem::path& file, const GlitchTable& table);

// Reads a table that write_table wrote. A missing file, a header or line that does not parse, a width that is not above
// 0 or a point given twice is an error naming the file, and the line where there is one.
GlitchTable read_table(const std::filesystem::path& file);

}
