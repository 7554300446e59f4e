#include <chrono>
#include <iostream>

#include <boost/program_options.hpp>

#include "characterise/characterise.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch {

int run_characterise(const std::vector<std::string>& arguments)
{
    namespace options = boost::program_options;
    namespace fs = std::filesystem;

    options::options_description described("aglitch characterise");
    described.add_options()("help", "this text")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("out", options::value<std::string>()->default_value("build/characterise"), "folder of the tables")
        ("runs", options::value<std::string>()->default_value("build/runs"), "folder of the ngspice runs")
        ("decks", options::value<std::string>()->default_value("decks"), "deck templates")
        ("header", options::value<std::string>(), "models header of the corner, as signoff writes it (default: the kit's, built here)")
        ("netlist", options::value<std::string>(), "SPICE netlist of the cells (default: the kit's)")
        ("heating-check", "held output at the hottest temperature by trise against a fixed deck at .temp 125, printed as "
                          "held_current_error_pct; writes no tables")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    // KIT AND TOOLS, BEFORE ANYTHING IS WRITTEN
    const Config config = load_config(values["config"].as<std::string>());
    const int jobs = values["jobs"].as<int>();
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    spice::ngspice_binary();
    const bool heating = values.count("heating-check") > 0;
    if (heating && !values["out"].defaulted())
        throw std::invalid_argument("--heating-check writes no tables, so it takes no --out");

    // HEADER AND NETLIST
    characterise::Sources sources = characterise::kit_sources(config, kit);
    if (values.count("header"))
        sources.header = characterise::source_text(values["header"].as<std::string>(), "models header");
    if (values.count("netlist"))
        sources.netlist = characterise::source_text(values["netlist"].as<std::string>(), "cell netlist");

    const fs::path decks = values["decks"].as<std::string>();
    const fs::path runs = values["runs"].as<std::string>();

    // HEATING CHECK
    if (heating) {
        const characterise::HeatingCheck check = characterise::heating_check(config, kit, sources, decks, runs, jobs);
        std::cerr << "heating check of " << check.cell << " at " << check.temperature_c << " C, current into Q\n";
        for (const characterise::HeatingPoint& point : check.points)
            std::cerr << "  " << point.polarity << " at " << point.voltage << " V: " << point.heated_a << " A by trise, " << point.reference_a
                      << " A at .temp 125\n";
        std::cout << "held_current_error_pct = " << check.worst_error_pct << "\n";
        return 0;
    }

    // RUNS, CHECKS, THEN TABLES
    const auto start = std::chrono::steady_clock::now();
    const characterise::Work work = characterise::configured_work(config);
    const characterise::Tables tables = characterise::characterise(config, kit, sources, decks, runs / "characterise", work, jobs);
    const std::vector<fs::path> files = characterise::write_tables(values["out"].as<std::string>(), tables);
    const std::chrono::duration<double> took = std::chrono::steady_clock::now() - start;

    for (const fs::path& file : files)
        std::cout << file.generic_string() << "\n";
    std::cerr << "characterise: " << files.size() << " tables from " << tables.runs << " ngspice runs in "
              << static_cast<long>(took.count() + 0.5) << " s\n";
    return 0;
}

}
