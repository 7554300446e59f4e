#include "cli/commands.hpp"
#include "cli/options.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <set>
#include <sstream>
#include <stdexcept>

#include <boost/program_options.hpp>

#include "config/config.hpp"
#include "spice/cell_check.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "wire/geometry.hpp"

namespace aglitch {

namespace {

namespace fs = std::filesystem;

using spice::cell_list_file;
using spice::liberty_corners;
using spice::liberty_file;
using spice::NamedCell;
using spice::netlist_file;

// Table 2 of the reference paper as printed, with its units nF/m, nF/m and kOhm/m
struct PrintedValue {
    double value;
    int decimals;
};
const PrintedValue printed_ground = {18.34, 2};
const PrintedValue printed_coupling = {52.37, 2};
const PrintedValue printed_resistance = {16.4, 1};

constexpr double probe_length_um = 1000.0;
constexpr double cool_c = 25.0;
constexpr double hot_c = 125.0;

std::string full(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string count_word(std::size_t count)
{
    const char* words[] = {"no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"};
    return count < std::size(words) ? words[count] : std::to_string(count);
}

// FIGURES
struct Figures {
    wire::PerLength table2_global;
    wire::PerLength table2_local;
    wire::PerLength metal3;
    double resistivity_ohm_m = 0;
    double cool_ohm = 0;
    double hot_ohm = 0;
};

Figures compute(const Config& config)
{
    Figures figures;
    figures.table2_global = wire::per_unit_length(wire::paper_geometry(config.paper_global));
    figures.table2_local = wire::per_unit_length(wire::paper_geometry(config.paper_local));
    const wire::Geometry metal = wire::metal_geometry(config.metal3);
    figures.metal3 = wire::per_unit_length(metal);
    figures.resistivity_ohm_m = metal.resistivity_ohm_m;

    const double reference_ohm = figures.metal3.resistance_ohm_per_m * probe_length_um * 1e-6;
    figures.cool_ohm = wire::resistance_at(reference_ohm, wire::kelvin(cool_c), config.metal3.alpha_per_k,
                                           config.metal3.reference_temperature_k);
    figures.hot_ohm = wire::resistance_at(reference_ohm, wire::kelvin(hot_c), config.metal3.alpha_per_k,
                                          config.metal3.reference_temperature_k);
    return figures;
}

bool digits_agree(double value, const PrintedValue& printed)
{
    return std::abs(value - printed.value) <= 0.5 * std::pow(10.0, -printed.decimals) + 1e-12;
}

// REPORT
std::string report_text(const Config& config, const Figures& figures, const std::vector<NamedCell>& cells,
                        const std::string& command_line)
{
    const Metal& metal = config.metal3;
    const auto source = [&](const std::string& key) { return metal.sources.at(key); };
    std::ostringstream text;

    text << "# Metal3 wire model\n\n"
         << "We draw the victim and aggressor lines on Metal3 of the " << config.kit.name
         << " kit at its minimum width and spacing, over Metal2 taken as the ground plane. "
         << "Ground capacitance, coupling capacitance and resistance per unit length come from equations 3, 4 and 5 "
         << "of the reference paper, \"Reducing thermally induced interconnect coupling noise in nanometer CMOS "
         << "technologies\", with a permittivity of K times that of vacuum. "
         << "The resistance of every segment follows equation 2 of the paper, R(T) = R0[1 + αR(T − T0)], "
         << "with T and T0 in kelvin. Capacitance does not change with temperature.\n\n";

    text << "## Inputs\n\n"
         << "| quantity | value | source |\n|---|---|---|\n"
         << "| width w | " << fixed(metal.width_um, 2) << " µm | " << source("width_um") << " |\n"
         << "| spacing s | " << fixed(metal.spacing_um, 2) << " µm | " << source("spacing_um") << " |\n"
         << "| thickness t | " << fixed(metal.thickness_um, 2) << " µm | " << source("thickness_um") << " |\n"
         << "| height h | " << fixed(metal.height_um, 2) << " µm | " << source("height_um") << " |\n"
         << "| dielectric constant K | " << full(metal.dielectric_constant) << " | " << source("dielectric_constant")
         << " |\n"
         << "| sheet resistance | " << full(metal.sheet_resistance_ohm * 1e3) << " mΩ/sq | "
         << source("sheet_resistance_ohm") << " |\n"
         << "| resistivity ρ | " << fixed(figures.resistivity_ohm_m * 1e9, 2) << " Ω·nm | sheet resistance times t |\n"
         << "| αR | " << full(metal.alpha_per_k * 1e6) << " ppm/K | " << source("alpha_per_k") << " |\n"
         << "| T0 | " << full(metal.reference_temperature_k) << " K ("
         << fixed(metal.reference_temperature_k - wire::kelvin(0.0), 2) << " °C) | " << source("reference_temperature_k")
         << " |\n\n";

    text << "## Per-unit-length values\n\n"
         << "| quantity | value |\n|---|---|\n"
         << "| ground capacitance Cg | " << fixed(figures.metal3.ground_f_per_m * 1e12, 2) << " aF/µm |\n"
         << "| coupling capacitance Cc | " << fixed(figures.metal3.coupling_f_per_m * 1e12, 2) << " aF/µm |\n"
         << "| resistance R at T0 | " << fixed(figures.metal3.resistance_ohm_per_m * 1e-6, 3) << " Ω/µm |\n\n";

    text << "## Resistance against temperature\n\n"
         << "| line | " << full(cool_c) << " °C | " << full(hot_c) << " °C |\n|---|---|---|\n"
         << "| " << full(probe_length_um) << " µm of Metal3 | " << fixed(figures.cool_ohm, 1) << " Ω | "
         << fixed(figures.hot_ohm, 1) << " Ω |\n\n";

    const wire::PerLength& global = figures.table2_global;
    const wire::PerLength& local = figures.table2_local;
    text << "## Table 2 of the reference paper\n\n"
         << "We recompute Table 2 of the paper from its Table 1 with equations 3 to 5. "
         << "The paper prints the global column only.\n\n"
         << "| quantity | global | local | printed in the paper |\n|---|---|---|---|\n"
         << "| Cg | " << fixed(global.ground_f_per_m * 1e12, 2) << " pF/m | " << fixed(local.ground_f_per_m * 1e12, 2)
         << " pF/m | " << fixed(printed_ground.value, printed_ground.decimals) << " nF/m |\n"
         << "| Cc | " << fixed(global.coupling_f_per_m * 1e12, 2) << " pF/m | "
         << fixed(local.coupling_f_per_m * 1e12, 2) << " pF/m | "
         << fixed(printed_coupling.value, printed_coupling.decimals) << " nF/m |\n"
         << "| R | " << fixed(global.resistance_ohm_per_m * 1e-6, 2) << " kΩ/mm | "
         << fixed(local.resistance_ohm_per_m * 1e-6, 2) << " kΩ/mm | "
         << fixed(printed_resistance.value, printed_resistance.decimals) << " kΩ/m |\n\n";
    const bool agree = digits_agree(global.ground_f_per_m * 1e12, printed_ground)
                       && digits_agree(global.coupling_f_per_m * 1e12, printed_coupling)
                       && digits_agree(global.resistance_ohm_per_m * 1e-6, printed_resistance);
    text << "The paper prints nF/m for both capacitances and kΩ/m for the resistance, where the recomputed values "
         << "are pF/m and kΩ/mm. ";
    if (agree)
        text << "Each printed unit is therefore off by a factor of 1000, while the digits agree.\n\n";
    else
        text << "Each printed unit is off by a factor of 1000, and with the Table 1 inputs of this run the digits "
                "do not agree either.\n\n";

    text << "## Cell check\n\n"
         << "At every run the command looks up the victim and aggressor cells in the kit's cell list, as a .subckt "
         << "in its SPICE netlist and as a cell in each of its " << count_word(liberty_corners.size())
         << " Liberty files. It writes this note only when every cell is found in every file.\n\n"
         << "| cell | role |\n|---|---|\n";
    for (const NamedCell& cell : cells)
        text << "| " << cell.name << " | " << cell.role << " |\n";
    text << "\nThe files, in the kit folder " << config.kit.name << ", are these.\n\n"
         << "- " << cell_list_file << "\n"
         << "- " << netlist_file << "\n";
    for (const std::string& corner : liberty_corners)
        text << "- " << liberty_file(corner) << "\n";
    text << "\nAll " << count_word(cells.size()) << " cells were found in all of them, so no substitute is used.\n\n";

    text << "Generated by `aglitch wire` in the run `" << command_line << "`.\n";
    return text.str();
}

}

int run_wire(const std::vector<std::string>& arguments)
{
    namespace po = boost::program_options;

    // OPTIONS
    std::string config_file;
    std::string report_file;
    po::options_description options("usage: aglitch wire [options]");
    options.add_options()
        ("config", po::value(&config_file)->default_value("config/aglitch.toml"), "configuration file")
        ("report", po::value(&report_file)->default_value("reports/wire.md"), "report to write")
        ("help", "show this help");
    po::variables_map values;
    if (!parse_options(arguments, options, values))
        return 0;

    // CHECKS BEFORE ANY OUTPUT
    const Config config = load_config(config_file);
    std::vector<NamedCell> cells;
    for (const std::string& victim : config.cells.victims)
        cells.push_back({victim, "victim"});
    cells.push_back({config.cells.aggressor, "aggressor"});
    spice::check_cells(spice::Kit::from_environment(config.kit.name).root, cells);
    const Figures figures = compute(config);

    // REPORT
    const std::string command_line = "aglitch wire --config " + config_file + " --report " + report_file;
    const std::string text = report_text(config, figures, cells, command_line);
    const fs::path report(report_file);
    if (report.has_parent_path())
        fs::create_directories(report.parent_path());
    std::ofstream stream(report, std::ios::binary);
    stream << text;
    stream.close();
    if (!stream)
        throw std::runtime_error("cannot write report " + report_file);

    // FIGURES
    const std::vector<std::pair<std::string, double>> lines = {
        {"table2_ground_pf_per_m", figures.table2_global.ground_f_per_m * 1e12},
        {"table2_coupling_pf_per_m", figures.table2_global.coupling_f_per_m * 1e12},
        {"table2_resistance_kohm_per_mm", figures.table2_global.resistance_ohm_per_m * 1e-6},
        {"metal3_ground_af_per_um", figures.metal3.ground_f_per_m * 1e12},
        {"metal3_coupling_af_per_um", figures.metal3.coupling_f_per_m * 1e12},
        {"metal3_resistance_ohm_per_um", figures.metal3.resistance_ohm_per_m * 1e-6},
        {"r_1000um_25c_ohm", figures.cool_ohm},
        {"r_1000um_125c_ohm", figures.hot_ohm},
    };
    for (const auto& [name, value] : lines)
        std::cout << name << " = " << full(value) << "\n";
    std::cerr << "aglitch wire: wrote " << report_file << "\n";
    return 0;
}

}
