#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace aglitch::spice {

// The kit's files that name its standard cells, relative to the kit folder
extern const std::string cell_list_file;
extern const std::string netlist_file;
extern const std::vector<std::string> liberty_corners;

std::string liberty_file(const std::string& corner);

// The cell list, the SPICE netlist and the Liberty file of every corner
std::vector<std::string> cell_files();

struct NamedCell {
    std::string name;
    std::string role;
};

// Throws naming every missing file, or else every cell missing from a file
void check_cells(const std::filesystem::path& kit, const std::vector<NamedCell>& cells);

// The names of the kit's cell list
std::vector<std::string> cell_list(const std::filesystem::path& kit);

}
