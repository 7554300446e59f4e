#include <chrono>
#include <iostream>

#include <boost/program_options.hpp>

#include "characterise/characterise.hpp"
#include "cli/commands.hpp"
#include "cli/config.hpp"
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
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs at once");
    options::variables_map values;
    options::store(options::command_line_parser(arguments).options(described).run(), values);
    options::notify(values);
    if (values.count("help")) {
        std::cout << described;
        return 0;
    }

    // KIT AND TOOLS, BEFORE ANYTHING IS WRITTEN
    const Config config = load_config(values["config"].as<std::string>());
    const int jobs = values["jobs"].as<int>();
    if (jobs < 1)
        throw std::invalid_argument("--jobs takes 1 or more, not " + std::to_string(jobs));
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    spice::ngspice_binary();

    // RUNS, CHECKS, THEN TABLES
    const auto start = std::chrono::steady_clock::now();
    const characterise::Work work = characterise::configured_work(config);
    const characterise::Tables tables =
        characterise::characterise(config, kit, values["decks"].as<std::string>(), fs::path(values["runs"].as<std::string>()) / "characterise",
                                   work, jobs);
    const std::vector<fs::path> files = characterise::write_tables(values["out"].as<std::string>(), tables);
    const std::chrono::duration<double> took = std::chrono::steady_clock::now() - start;

    for (const fs::path& file : files)
        std::cout << file.generic_string() << "\n";
    std::cerr << "characterise: " << files.size() << " tables in " << static_cast<long>(took.count() + 0.5) << " s\n";
    return 0;
}

}
