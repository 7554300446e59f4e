#include <array>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <iostream>

#include <boost/program_options.hpp>

#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "immunity/liberty.hpp"
#include "immunity/plan.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"
#include "verdict/check.hpp"
#include "verdict/verdict.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;

std::string folder_number(std::size_t number)
{
    char text[16];
    std::snprintf(text, sizeof text, "%02zu", number);
    return text;
}

std::string degrees(double temperature_c)
{
    char text[32];
    std::snprintf(text, sizeof text, "%gC", temperature_c);
    return text;
}

// The runs of one point at one temperature, and where their outcomes start
struct Planned {
    std::vector<verdict::ReceiverSetup> setups;
    glitch::Point point;
    std::size_t first = 0;
};

}

int run_verdict_check(const std::vector<std::string>& arguments)
{
    options::options_description described("usage: aglitch verdict --check [options]");
    described.add_options()("help", "this text")
        ("check", "run each point of the check list in ngspice at 25 and 125 C against its verdict")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("points", options::value<std::string>()->default_value("config/verdict_points.toml"), "check points")
        ("glitch", options::value<std::string>()->default_value("build/glitch"), "folder of the glitch tables that aglitch predict wrote")
        ("immunity", options::value<std::string>()->default_value("liberty/immunity"), "folder of the noise immunity files")
        ("accuracy", options::value<std::string>()->default_value("reports/accuracy.md"), "accuracy report of the glitch tables")
        ("decks", options::value<std::string>()->default_value("decks"), "deck templates")
        ("runs", options::value<std::string>()->default_value("build/runs/verdict_check"), "run folders")
        ("header", options::value<std::string>(), "models header of the corner, as signoff writes it (default: the kit's, built here)")
        ("netlist", options::value<std::string>(), "SPICE netlist of the cells (default: the kit's)")
        ("report", options::value<std::string>()->default_value("reports/verdict_check.md"), "report to write")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    // INPUTS, each read and checked before any run
    const Config config = load_config(values["config"].as<std::string>());
    const std::vector<verdict::ChosenPoint> chosen = verdict::read_points(values["points"].as<std::string>());
    verdict::Files files;
    files.glitch_tables = values["glitch"].as<std::string>();
    files.immunity = values["immunity"].as<std::string>();
    files.accuracy = values["accuracy"].as<std::string>();
    const verdict::Inputs inputs = verdict::read_inputs(config, files);
    const glitch::ReferenceSources sources = corner_sources(config, values);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const immunity::CellPlan receiver =
        immunity::plan_cell(config, config.cells.receiver, spice::subcircuit(sources.netlist, config.cells.receiver));
    const fs::path runs = values["runs"].as<std::string>();
    const std::string decks = values["decks"].as<std::string>();

    std::string command = "aglitch verdict";
    for (const std::string& argument : arguments)
        command += " " + argument;
    const auto started = std::chrono::steady_clock::now();

    // VERDICT OF EACH POINT AFRESH, AND ITS RUNS
    std::vector<verdict::CheckedPoint> checked;
    std::vector<std::array<Planned, 2>> planned;
    std::vector<verdict::PlannedRun> runs_to_check;
    for (std::size_t k = 0; k < chosen.size(); ++k) {
        const verdict::ChosenPoint& point = chosen[k];
        verdict::CheckedPoint entry;
        entry.chosen = point;
        entry.judged = verdict::judge(inputs, point.group, point.slew_ps, point.length_um, point.coupled_length_um);
        const std::string where = "check point " + std::to_string(k + 1) + " (" + verdict::describe(point.group) + ", slew " +
                                  fixed(point.slew_ps, 1) + " ps, L " + fixed(point.length_um, 1) + " um, Lc " +
                                  fixed(point.coupled_length_um, 1) + " um)";
        if (entry.judged.verdict == verdict::Class::immune)
            throw std::invalid_argument(where + " is immune by function and has nothing to check");
        if (entry.judged.wider_than_curve || entry.judged.verdict == verdict::Class::not_judged)
            throw std::invalid_argument(where + " is not judged, its glitch being wider than the last width of a curve");

        std::array<Planned, 2> both;
        for (int side = 0; side < 2; ++side) {
            const bool hot = side == 1;
            const double temperature = hot ? inputs.hot_c : inputs.cold_c;
            Planned& plan = both[side];
            plan.point = {point.group.cell, point.group.pin, point.group.polarity, point.slew_ps, point.length_um, point.coupled_length_um,
                          temperature};
            verdict::require_width(config, point.group, hot ? entry.judged.hot.width : entry.judged.cold.width, temperature);
            plan.setups = verdict::check_states(config, receiver, point.group, hot ? inputs.hot_curves : inputs.cold_curves);
            plan.first = runs_to_check.size();
            for (const verdict::ReceiverSetup& setup : plan.setups) {
                const std::string name = folder_number(k + 1) + "_" + point.group.cell + "_" + point.group.pin + "_" +
                                         glitch::name_of(point.group.polarity) + "_" + degrees(temperature) + "_" + setup.state.name;
                runs_to_check.push_back({plan.point, setup, runs / name});
            }
        }
        checked.push_back(entry);
        planned.push_back(both);
    }

    // NGSPICE
    const glitch::StoredRunOutcomes done = verdict::run_checks(config, sources, decks, runs_to_check, runs, values["jobs"].as<int>());
    const std::vector<spice::Outcome>& outcomes = done.outcomes;
    for (std::size_t k = 0; k < checked.size(); ++k) {
        for (int side = 0; side < 2; ++side) {
            const Planned& plan = planned[k][side];
            verdict::TemperatureResult& result = side == 0 ? checked[k].cold : checked[k].hot;
            result.temperature_c = plan.point.temperature_c;
            for (std::size_t n = 0; n < plan.setups.size(); ++n)
                result.states.push_back(verdict::check_result(config, plan.point, plan.setups[n], outcomes[plan.first + n]));
        }
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // REPORT AND FIGURES
    std::string run = "`" + command + "` " + checkout_commit() + ", with " + sources.described;
    if (const char* corner = std::getenv("SIGNOFF_CORNER"); corner && *corner)
        run += ", as a signoff bench at the corner " + std::string(corner);
    write_atomically(values["report"].as<std::string>(),
                     verdict::check_report(config, checked, run, done.store_runs, done.runs, seconds));
    std::cout << "verdict_disagreements = " << verdict::disagreements(checked) << "\n";
    std::cout << "verdict_check_points = " << checked.size() << "\n";
    for (std::size_t k = 0; k < checked.size(); ++k)
        std::cout << verdict::point_line(checked[k], k + 1) << "\n";
    std::cerr << "aglitch verdict --check: " << done.store_runs << " store runs and " << done.runs << " check runs of ngspice in "
              << fixed(seconds, 1) << " s, wrote "
              << values["report"].as<std::string>() << "\n";
    return 0;
}

}
