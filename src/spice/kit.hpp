#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglitch::spice {

class SpiceError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Kit {
    std::string name;
    std::filesystem::path root;
    std::filesystem::path spiceinit;
    std::filesystem::path models;
    std::filesystem::path cell_netlist;
    std::filesystem::path cell_list;
    std::filesystem::path liberty_folder;

    // PDK_ROOT and PDK from the environment; PDK must name the configured kit
    static Kit from_environment(const std::string& configured_name);
};

// Models, ambient temperature and vdd, in the layout of signoff's header
std::string header(const Kit& kit, const std::string& corner_library, const std::string& corner, double ambient_c, double vdd);

// The subcircuit text of one cell, from .subckt to .ends
std::string subcircuit(const std::string& netlist, const std::string& cell);

// The named cells as they stand, and a copy of each named <cell>_heated whose devices all take trise={trise}
std::string heated_netlist(const std::string& netlist, const std::vector<std::string>& cells);

std::vector<std::string> internal_nodes(const std::string& subcircuit_text);

// One instance line of a subcircuit, continuation lines joined
struct Device {
    std::string line;
    std::string name;
    std::vector<std::string> nodes;
    std::string model;
};

std::vector<std::string> ports(const std::string& subcircuit_text);
std::vector<Device> devices(const std::string& subcircuit_text);

// The text of a file, or an error that names it
std::string read_text(const std::filesystem::path& file, const std::string& what);

}
