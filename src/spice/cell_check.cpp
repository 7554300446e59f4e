#include "spice/cell_check.hpp"

#include <cctype>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/deck.hpp"
#include "spice/kit.hpp"

namespace aglitch::spice {

namespace fs = std::filesystem;

namespace {

const std::string cell_library = "libs.ref/sg13g2_stdcell";

// CELL NAMES IN THE KIT FILES
std::set<std::string> cell_list_names(const std::string& text)
{
    std::set<std::string> names;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (const std::string name = trimmed(line); !name.empty())
            names.insert(name);
    return names;
}

std::set<std::string> subcircuit_names(const std::string& text)
{
    std::set<std::string> names;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword;
        std::string name;
        words >> keyword >> name;
        for (char& letter : keyword)
            letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
        if (keyword == ".subckt" && !name.empty())
            names.insert(name);
    }
    return names;
}

// Lines of the form cell (NAME) or cell ("NAME")
std::set<std::string> liberty_cell_names(const std::string& text)
{
    std::set<std::string> names;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        const std::string statement = trimmed(line);
        if (statement.compare(0, 4, "cell") != 0)
            continue;
        const auto open = statement.find_first_not_of(" \t", 4);
        if (open == std::string::npos || statement[open] != '(')
            continue;
        const auto close = statement.find(')', open);
        if (close == std::string::npos)
            continue;
        std::string name = trimmed(statement.substr(open + 1, close - open - 1));
        if (name.size() >= 2 && name.front() == '"' && name.back() == '"')
            name = name.substr(1, name.size() - 2);
        names.insert(name);
    }
    return names;
}

}

const std::string cell_list_file = cell_library + "/doc/sg13g2_stdcell.celllist";
const std::string netlist_file = cell_library + "/spice/sg13g2_stdcell.spice";
const std::vector<std::string> liberty_corners = {"typ_1p20V_25C",  "typ_1p50V_25C",  "slow_1p08V_125C",
                                                  "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C"};

std::string liberty_file(const std::string& corner)
{
    return cell_library + "/lib/sg13g2_stdcell_" + corner + ".lib";
}

std::vector<std::string> cell_files()
{
    std::vector<std::string> files = {cell_list_file, netlist_file};
    for (const std::string& corner : liberty_corners)
        files.push_back(liberty_file(corner));
    return files;
}

void check_cells(const fs::path& kit, const std::vector<NamedCell>& cells)
{
    const std::vector<std::string> files = cell_files();
    std::string missing_files;
    for (const std::string& file : files)
        if (!fs::is_regular_file(kit / file))
            missing_files += "\n  " + (kit / file).string();
    if (!missing_files.empty())
        throw std::runtime_error("kit files missing:" + missing_files);

    std::string missing_cells;
    for (const std::string& file : files) {
        const std::string text = read_text(kit / file, "kit file");
        std::set<std::string> names;
        if (file == cell_list_file)
            names = cell_list_names(text);
        else if (file == netlist_file)
            names = subcircuit_names(text);
        else
            names = liberty_cell_names(text);
        for (const NamedCell& cell : cells)
            if (!names.count(cell.name))
                missing_cells += "\n  " + cell.name + " is not in " + (kit / file).string();
    }
    if (!missing_cells.empty())
        throw std::runtime_error("cells missing from the kit, and no substitute is used:" + missing_cells);
}

std::vector<std::string> cell_list(const fs::path& kit)
{
    const fs::path file = kit / cell_list_file;
    if (!fs::is_regular_file(file))
        throw std::runtime_error("kit file missing: " + file.string());
    const std::set<std::string> names = cell_list_names(read_text(file, "kit file"));
    return {names.begin(), names.end()};
}

}
