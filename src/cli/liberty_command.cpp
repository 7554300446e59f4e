#include <chrono>
#include <cstdlib>
#include <map>
#include <iostream>
#include <mutex>
#include <sstream>

#include <boost/program_options.hpp>

#include "characterise/characterise.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "glitch/parallel.hpp"
#include "liberty/characterise.hpp"
#include "liberty/header.hpp"
#include "liberty/points.hpp"
#include "liberty/reader.hpp"
#include "liberty/timed_path.hpp"
#include "liberty/writer.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;

// POINTS AGAINST THE SLICE
// Each point runs at point_step_ps and at half of it, and the finer run is judged
int check_points(const Config& config, const liberty::SliceRequest& request, const liberty::Grids& grids, const fs::path& library_file,
                 const fs::path& report, const std::string& command)
{
    const LibertySettings& settings = config.liberty;
    if (settings.points.empty())
        throw ConfigError("the configuration has no [liberty.point]");
    const liberty::Library library = liberty::read_library_file(library_file);
    const double step_s = settings.point_step_ps * 1e-12;
    const auto started = std::chrono::steady_clock::now();

    // NGSPICE
    std::map<std::string, std::vector<std::string>> names_of_cell;
    for (const auto& [name, point] : settings.points)
        names_of_cell[point.cell].push_back(name);
    std::map<std::string, std::pair<liberty::PointSample, liberty::PointSample>> samples;
    std::map<std::string, liberty::ArcPoint> arc_points;
    for (const auto& [cell, names] : names_of_cell) {
        const auto grid = grids.find(cell);
        if (grid == grids.end())
            throw ConfigError("the grid file " + settings.grid + " has no " + cell);
        std::vector<liberty::ArcPoint> points;
        for (const std::string& name : names) {
            const LibertyPoint& point = settings.points.at(name);
            liberty::ArcPoint arc{point.related_pin, point.pin, point.rises, point.when, point.slew_ps * 1e-12, point.load_ff * 1e-15, step_s};
            arc_points[name] = arc;
            points.push_back(arc);
            arc.max_step_s = step_s / 2;
            points.push_back(arc);
        }
        liberty::SliceRequest cell_request = request;
        cell_request.grid = &grid->second;
        const std::vector<liberty::PointSample> found = liberty::run_points(cell_request, cell, points);
        for (std::size_t k = 0; k < names.size(); ++k)
            samples[names[k]] = {found[2 * k], found[2 * k + 1]};
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // JUDGED AGAINST THE TABLES
    std::ostringstream table;
    std::ostringstream figures;
    for (const auto& [name, pair] : samples) {
        const LibertyPoint& point = settings.points.at(name);
        const liberty::ArcPoint& arc = arc_points.at(name);
        const auto& [coarse, fine] = pair;
        for (bool slew : {false, true}) {
            const std::string what = slew ? "slew" : "delay";
            const double coarse_s = slew ? coarse.slew_s : coarse.delay_s;
            const double fine_s = slew ? fine.slew_s : fine.delay_s;
            liberty::check_converged("the " + what + " of the point " + name, coarse_s, fine_s, settings.point_converged_ps * 1e-12);
            const double table_s = liberty::table_value(library, point.cell, arc, slew);
            const double ratio = liberty::error_to_bound(table_s, fine_s, settings.refinement_share, settings.refinement_floor_ps * 1e-12);
            const double bound_s = liberty::refining_bound(fine_s, settings.refinement_share, settings.refinement_floor_ps * 1e-12);
            table << "| " << point.cell << " | " << point.related_pin << " to " << point.pin << (point.rises ? " rise" : " fall")
                  << (point.when.empty() ? "" : " when " + point.when) << " | " << what << " | " << spice::number(point.slew_ps) << " | "
                  << spice::number(point.load_ff) << " | " << fixed(coarse_s * 1e12, 3) << " | " << fixed(fine_s * 1e12, 3) << " | "
                  << fixed(table_s * 1e12, 3) << " | " << fixed((table_s - fine_s) * 1e12, 3) << " | " << fixed(bound_s * 1e12, 3) << " | "
                  << fixed(ratio, 3) << " |\n";
            figures << what << "_error_to_bound_" << name << " = " << fixed(ratio, 4) << "\n"
                    << "ngspice_" << what << "_ps_" << name << " = " << fixed(fine_s * 1e12, 4) << "\n"
                    << "table_" << what << "_ps_" << name << " = " << fixed(table_s * 1e12, 4) << "\n"
                    << "step_change_" << what << "_ps_" << name << " = " << fixed(std::abs(coarse_s - fine_s) * 1e12, 4) << "\n";
        }
    }

    // REPORT
    std::ostringstream text;
    text << "# Slice arcs between grid points\n\n"
         << "ngspice runs each arc of [liberty.point] with the stimulus, load and measures of the slice's own arc decks, at a largest "
            "time step of " << spice::number(settings.point_step_ps) << " ps and of " << spice::number(settings.point_step_ps / 2)
         << " ps. The run stops where halving the step moves a delay or slew by " << spice::number(settings.point_converged_ps)
         << " ps or more. The slice's value is its table read bilinearly between grid points, and the error is judged against the "
            "larger of " << spice::number(100 * settings.refinement_share) << " % of the finer ngspice value and "
         << spice::number(settings.refinement_floor_ps) << " ps.\n\n"
         << "| cell | arc | figure | slew (ps) | load (fF) | ngspice at " << spice::number(settings.point_step_ps) << " ps (ps) | ngspice at "
         << spice::number(settings.point_step_ps / 2) << " ps (ps) | slice (ps) | slice less ngspice (ps) | bound (ps) | error over bound |\n"
         << "|---|---|---|---|---|---|---|---|---|---|---|\n"
         << table.str()
         << "\nGenerated by `" << command << "` " << checkout_commit() << " against " << library_file.string() << ".";
    if (const char* corner = std::getenv("SIGNOFF_CORNER"); corner && *corner)
        text << " It ran as a signoff bench at the corner " << corner << ".";
    text << " The " << samples.size() << " points at both steps took " << fixed(seconds, 1) << " s in ngspice.\n";
    fs::create_directories(report.parent_path().empty() ? fs::path(".") : report.parent_path());
    write_atomically(report, text.str());
    std::cout << figures.str();
    std::cerr << "aglitch liberty: wrote " << report.string() << "\n";
    return 0;
}

}

int run_liberty(const std::vector<std::string>& arguments)
{
    options::options_description described("aglitch liberty");
    described.add_options()("help", "this text")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("decks", options::value<std::string>()->default_value("decks"), "deck templates")
        ("runs", options::value<std::string>()->default_value("build/runs/liberty"), "run folders")
        ("cells", options::value<std::string>(), "cells, comma-separated (default: [liberty] cells)")
        ("header", options::value<std::string>(), "models header of the slow corner (default: the kit's, built here)")
        ("netlist", options::value<std::string>(), "SPICE netlist of the cells (default: the kit's)")
        ("kit-liberty", options::value<std::string>(), "the kit's Liberty whose header we take (default: [liberty] kit_liberty)")
        ("out", options::value<std::string>(), "Liberty file to write, or to read with --rewrite and --points (default: [liberty] output)")
        ("summary", options::value<std::string>()->default_value("build/liberty/summary.md"), "run summary to write")
        ("rewrite", "rewrite --out from its own tables, running nothing")
        ("refine", "choose side states and refine the grid afresh, and write them to [liberty] grid")
        ("points", "run each arc of [liberty.point] in ngspice and judge the slice --out against it, running nothing else")
        ("report", options::value<std::string>()->default_value("reports/liberty_points.md"), "report of --points")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    const Config config = load_config(values["config"].as<std::string>());
    const LibertySettings& settings = config.liberty;

    // REWRITE FROM THE FILE
    if (values.count("rewrite")) {
        const fs::path file = values.count("out") ? fs::path(values["out"].as<std::string>()) : fs::path(settings.output);
        liberty::Library library = liberty::read_library_file(file);
        for (const std::string& key : liberty::leave_out(library, settings.left_out, true))
            std::cout << "left out: " << key << " (" << settings.left_out.at(key) << ")\n";
        write_atomically(file, liberty::write_library(library));
        std::cout << "rewrote " << file.string() << "\n";
        return 0;
    }

    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);

    liberty::SliceRequest request{config, {}, "", "", "", values["decks"].as<std::string>(), values["runs"].as<std::string>(),
                                  values["jobs"].as<int>(), {}};
    request.cells = values.count("cells") ? split_list(values["cells"].as<std::string>()) : settings.cells;
    for (const std::string& cell : request.cells)
        if (!settings.cell_settings.count(cell))
            throw ConfigError("the cell " + cell + " has no [liberty.cell." + cell + "]");
    request.header = values.count("header") ? characterise::source_text(values["header"].as<std::string>(), "models header")
                                            : spice::header(kit, config.kit.corner_library, settings.corner, settings.temperature_c,
                                                            settings.vdd);
    request.netlist = values.count("netlist") ? characterise::source_text(values["netlist"].as<std::string>(), "cell netlist")
                                              : spice::read_text(kit.cell_netlist, "cell netlist");
    request.lef = spice::read_text(kit.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef", "the kit's cell LEF");
    const fs::path kit_liberty =
        values.count("kit-liberty") ? fs::path(values["kit-liberty"].as<std::string>()) : kit.liberty_folder / settings.kit_liberty;
    request.kit_header = liberty::read_header_file(kit_liberty);
    if (std::abs(request.kit_header.nom_voltage - settings.vdd) > 1e-9 ||
        std::abs(request.kit_header.nom_temperature - settings.temperature_c) > 1e-9)
        throw ConfigError(kit_liberty.string() + " is at " + spice::number(request.kit_header.nom_voltage) + " V and " +
                          spice::number(request.kit_header.nom_temperature) + " C, not the [liberty] corner");

    // GRID
    const bool refine = values.count("refine") > 0;
    liberty::Grids grids;
    if (fs::is_regular_file(settings.grid))
        grids = liberty::read_grids(spice::read_text(settings.grid, "grid file"), settings.grid);
    else if (!refine)
        throw ConfigError("there is no grid file " + settings.grid + "; `aglitch liberty --refine` writes it");
    if (!refine)
        for (const std::string& cell : request.cells)
            if (!grids.count(cell))
                throw ConfigError("the grid file " + settings.grid + " has no " + cell + "; `aglitch liberty --refine --cells " + cell +
                                  "` adds it");

    // The file names the options that shape its tables, and not where it or its runs were written, so that the CI
    // sample and the committed sample read alike
    std::string command = refine ? "aglitch liberty --refine" : "aglitch liberty";
    for (const char* option : {"config", "cells", "header", "netlist", "kit-liberty"})
        if (values.count(option) && !values[option].defaulted())
            command += std::string(" --") + option + " " + values[option].as<std::string>();
    const fs::path out = values.count("out") ? fs::path(values["out"].as<std::string>()) : fs::path(settings.output);
    if (values.count("points")) {
        if (refine)
            throw std::invalid_argument("--points judges the written slice and refines nothing");
        if (values.count("cells"))
            throw std::invalid_argument("--cells has no use with --points, whose points name their cells");
        if (values.count("header"))
            liberty::check_corner_header(request.header, config);
        return check_points(config, request, grids, out, values["report"].as<std::string>(), command + " --points");
    }
    if (!values["report"].defaulted())
        throw std::invalid_argument("--report goes with --points");

    // CELLS
    const auto started = std::chrono::steady_clock::now();
    std::vector<liberty::CellResult> results(request.cells.size());
    std::vector<std::string> failures(request.cells.size());
    // Cells run side by side, each with every worker, and no more than --jobs ngspice runs at once over all of them,
    // since a constraint step of one cell may hold a single deck
    spice::share_runs_at_once(request.jobs);
    liberty::SliceRequest per_cell = request;
    std::mutex printing;
    glitch::in_parallel(request.cells.size(), static_cast<int>(request.cells.size()), [&](std::size_t k) {
        try {
            const auto cell_started = std::chrono::steady_clock::now();
            liberty::SliceRequest cell_request = per_cell;
            cell_request.grid = refine ? nullptr : &grids.at(request.cells[k]);
            results[k] = liberty::characterise_cell(cell_request, request.cells[k]);
            const double cell_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - cell_started).count();
            std::lock_guard<std::mutex> lock(printing);
            std::cout << request.cells[k] << ": " << results[k].runs << " runs, " << results[k].probes << " probes, "
                      << results[k].refinement_points << " grid points added, " << fixed(cell_seconds, 0) << " s\n";
        } catch (const std::exception& error) {
            failures[k] = request.cells[k] + ": " + error.what();
        }
    });
    for (const std::string& failure : failures)
        if (!failure.empty())
            throw std::runtime_error(failure);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // LIBRARY
    liberty::Library library;
    library.name = settings.library;
    library.generated_by = command;
    library.header = request.kit_header;
    int runs = 0;
    int probes = 0;
    std::ostringstream summary;
    summary << "# Liberty run\n\nThe command `" << command << "` with " << request.jobs << " jobs.\n\n";
    summary << "| cell | runs | probes | grid points added | left out |\n|---|---|---|---|---|\n";
    std::vector<liberty::Miss> misses;
    for (const liberty::CellResult& result : results) {
        library.cells.push_back(result.cell);
        runs += result.runs;
        probes += result.probes;
        summary << "| " << result.cell.name << " | " << result.runs << " | " << result.probes << " | " << result.refinement_points
                << " | " << result.misses.size() << " |\n";
        misses.insert(misses.end(), result.misses.begin(), result.misses.end());
    }
    summary << "\nThe slice took " << runs << " ngspice runs of " << probes << " probes in " << fixed(seconds, 0) << " s.\n";
    if (!misses.empty()) {
        summary << "\n| cell | arc left out | error ps | error % | where |\n|---|---|---|---|---|\n";
        for (const liberty::Miss& miss : misses)
            summary << "| " << miss.cell << " | " << miss.arc << " | " << fixed(miss.error_ps, 2) << " | "
                    << fixed(100 * miss.error_share, 1) << " | " << miss.where << " |\n";
    }

    const std::vector<std::string> applied = liberty::leave_out(library, settings.left_out);
    if (!applied.empty()) {
        summary << "\n| table left out by [liberty.left_out] | reason |\n|---|---|\n";
        for (const std::string& key : applied)
            summary << "| " << key << " | " << settings.left_out.at(key) << " |\n";
    }
    summary << "\nEach input has an internal power group for each state in which it toggles alone. At the fastest slew:\n\n"
            << "| cell | input | when | rise energy (fJ) | fall energy (fJ) |\n|---|---|---|---|---|\n";
    for (const liberty::CellResult& result : results)
        for (const liberty::QuietEnergy& energy : result.quiet_energies)
            summary << "| " << result.cell.name << " | " << energy.pin << " | " << energy.when << " | " << fixed(energy.rise_j * 1e15, 3)
                    << " | " << fixed(energy.fall_j * 1e15, 3) << " |\n";

    fs::create_directories(out.parent_path().empty() ? fs::path(".") : out.parent_path());
    write_atomically(out, liberty::write_library(library));
    if (refine) {
        for (const liberty::CellResult& result : results)
            grids[result.cell.name] = result.grid;
        write_atomically(settings.grid, liberty::write_grids(grids, "aglitch liberty --refine"));
        std::cout << "wrote " << settings.grid << "\n";
    }
    const fs::path summary_file = values["summary"].as<std::string>();
    fs::create_directories(summary_file.parent_path().empty() ? fs::path(".") : summary_file.parent_path());
    write_atomically(summary_file, summary.str());
    std::cout << "wrote " << out.string() << " and " << summary_file.string() << "\n";
    std::cout << "runs = " << runs << "\nprobes = " << probes << "\nleft_out = " << misses.size() << "\n";
    for (const liberty::Miss& miss : misses)
        std::cout << "left out: " << miss.cell << " " << miss.arc << " (" << fixed(miss.error_ps, 2) << " ps, " << miss.where << ")\n";
    for (const std::string& key : applied)
        std::cout << "left out: " << key << " (" << settings.left_out.at(key) << ")\n";
    return 0;
}

}
