#include <chrono>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include <boost/program_options.hpp>

#include "characterise/characterise.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "immunity/liberty.hpp"
#include "immunity/report.hpp"
#include "immunity/search.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;

}

int run_immunity(const std::vector<std::string>& arguments)
{
    options::options_description described("aglitch immunity");
    described.add_options()("help", "this text")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("decks", options::value<std::string>()->default_value("decks"), "deck templates")
        ("runs", options::value<std::string>()->default_value("build/runs/immunity"), "run folders")
        ("cells", options::value<std::string>(), "cells, comma-separated (default: every victim)")
        ("rows", options::value<std::string>(), "rows such as CLK_held_low, comma-separated (default: every row)")
        ("temperatures", options::value<std::string>(), "temperatures in C, comma-separated (default: [immunity] temperatures_c)")
        ("header", options::value<std::string>(), "models header of the corner (default: the kit's, built here)")
        ("netlist", options::value<std::string>(), "SPICE netlist of the cells (default: the kit's)")
        ("out", options::value<std::string>()->default_value("liberty/immunity"), "folder of the Liberty files")
        ("report", options::value<std::string>()->default_value("reports/immunity.md"), "report to write")
        ("rewrite", "rewrite the files in --out from their own curves, running nothing")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    immunity::SearchRequest request;
    request.config = load_config(values["config"].as<std::string>());
    request.sources = corner_sources(request.config, values);
    request.decks = values["decks"].as<std::string>();
    request.runs = values["runs"].as<std::string>();
    request.jobs = values["jobs"].as<int>();
    request.cells = values.count("cells") ? split_list(values["cells"].as<std::string>()) : request.config.cells.victims;
    request.rows = values.count("rows") ? split_list(values["rows"].as<std::string>()) : std::vector<std::string>{};
    request.temperatures_c = request.config.immunity.temperatures_c;
    if (values.count("temperatures")) {
        request.temperatures_c.clear();
        for (const std::string& item : split_list(values["temperatures"].as<std::string>()))
            request.temperatures_c.push_back(std::stod(item));
    }

    std::string command = "aglitch immunity";
    for (const std::string& argument : arguments)
        command += " " + argument;
    const fs::path out = values["out"].as<std::string>();

    // REWRITE FROM THE FILES
    if (values.count("rewrite")) {
        for (const std::string& cell : request.cells) {
            const immunity::CellPlan plan =
                immunity::plan_cell(request.config, cell, spice::subcircuit(request.sources.netlist, cell));
            for (double temperature : request.temperatures_c) {
                const fs::path file = out / (immunity::library_name(cell, request.config.kit.vdd, temperature) + ".lib");
                const immunity::ImmunityLibrary library =
                    immunity::read_library(spice::read_text(file, "noise immunity file"), file.string());
                write_atomically(file, immunity::write_library(request.config, plan, library));
                std::cout << "rewrote " << file.string() << "\n";
            }
        }
        return 0;
    }

    // CURVES
    const auto started = std::chrono::steady_clock::now();
    const std::vector<immunity::Curve> curves = immunity::characterise_curves(request);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // LIBERTY FILES AND REPORT
    fs::create_directories(out);
    std::vector<immunity::CellPlan> plans;
    for (const std::string& cell : request.cells) {
        plans.push_back(immunity::plan_cell(request.config, cell, spice::subcircuit(request.sources.netlist, cell)));
        const immunity::CellPlan& plan = plans.back();
        for (double temperature : request.temperatures_c) {
            const immunity::ImmunityLibrary library = immunity::library_of(request.config, plan, curves, temperature);
            const fs::path file = out / (immunity::library_name(cell, request.config.kit.vdd, temperature) + ".lib");
            write_atomically(file, immunity::write_library(request.config, plan, library));
            std::cout << "wrote " << file.string() << "\n";
        }
    }
    const fs::path report = values["report"].as<std::string>();
    write_atomically(report, immunity::report_text(request.config, plans, curves, command, request.sources.described,
                                                   seconds, request.jobs));
    std::cout << "wrote " << report.string() << "\n";
    for (const immunity::Curve& curve : curves)
        if (curve.missed())
            std::cout << "left out: " << curve.row.cell << " " << curve.row.name() << " at " << curve.temperature_c
                      << " C, its curve misses playback between grid widths\n";
    return 0;
}

}
