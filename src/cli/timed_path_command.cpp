#include <chrono>
#include <cstdlib>
#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>
#include <tuple>

#include <boost/program_options.hpp>

#include "characterise/characterise.hpp"
#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "liberty/header.hpp"
#include "liberty/sta_report.hpp"
#include "liberty/timed_path.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"
#include "wire/network.hpp"
#include "wire/spef.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;

const fs::path sta_script_file = "sta/timed_path.tcl";
const fs::path verilog_file = "tests/cases/timed_path.v";

std::string full(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

struct PathResult {
    TimedPathNet path;
    liberty::StaReport sta;
    liberty::NgspiceArrivals ngspice;
    liberty::PathError error;
};

liberty::StaInputs sta_inputs(const Config& config, const fs::path& spef, const fs::path& report)
{
    liberty::StaInputs inputs;
    inputs.script = sta_script_file;
    inputs.liberty = config.liberty.output;
    inputs.verilog = verilog_file;
    inputs.spef = spef;
    inputs.period_ns = config.timed_path.period_ns;
    inputs.clock_slew_ns = config.timed_path.clock_slew_ps * 1e-3;
    inputs.data_delay_ns = config.timed_path.period_ns / 2;
    inputs.data_slew_ns = config.timed_path.data_slew_ps * 1e-3;
    inputs.report = report;
    return inputs;
}

// Writes the wrapper beside the log and runs OpenSTA, checking its log
liberty::StaReport time_in_sta(const Config& config, const fs::path& folder, const fs::path& spef, const fs::path& report)
{
    fs::create_directories(folder);
    const fs::path script = folder / "sta.tcl";
    const fs::path log = folder / "sta.log";
    fs::remove(log);
    if (!report.empty())
        fs::remove(report);
    write_atomically(script, liberty::sta_script(sta_inputs(config, spef, report)));
    liberty::StaReport result = liberty::run_sta(script, log, liberty::StaPathNames());
    if (!report.empty() && !fs::is_regular_file(report))
        throw liberty::StaReportError("OpenSTA wrote no report " + report.string());
    return result;
}

std::string edge_row(const std::string& path, const std::string& edge, const liberty::StaEdge& sta, double ngspice_s, double error_pct)
{
    const double ngspice_ns = ngspice_s * 1e9;
    std::ostringstream text;
    text << "| " << path << " | " << edge << " | " << fixed(sta.arrival_ns, 4) << " | " << fixed(ngspice_ns, 4) << " | "
         << fixed(error_pct, 2) << " | " << fixed(sta.required_ns, 4) << " | " << fixed(sta.slack_ns, 4) << " | "
         << fixed(sta.required_ns - ngspice_ns, 4) << " |\n";
    return text.str();
}

std::string report_text(const Config& config, const liberty::Header& slice, const std::vector<PathResult>& results,
                        const std::string& command, const std::string& sources, double seconds)
{
    const TimedPathSettings& settings = config.timed_path;
    std::ostringstream text;
    text << "# Timed path against ngspice\n\n"
         << "OpenSTA times a path from a launching sg13g2_dfrbp_1 through the coupled Metal3 net to D of a capturing sg13g2_dfrbp_1, "
            "with the hot-corner Liberty slice " << config.liberty.output << ", the netlist " << verilog_file.string()
         << " and the SPEF of the net. ngspice runs the same path at transistor level, both flops, the aggressor's sg13g2_buf_8 and "
            "its receiving flop on the same RC network, at the slice's corner "
         << config.liberty.corner << ", " << full(config.liberty.vdd) << " V and " << full(config.liberty.temperature_c)
         << " C. Every resistor carries its value at " << full(config.liberty.temperature_c)
         << " C with no temperature coefficient, and no device is heated on top of the corner's temperature.\n\n"
         << "The aggressor's input is held low, so its net is quiet at its rail. OpenSTA takes each coupling capacitor to that net as a "
            "capacitor to ground at its full value, and so does the quiet net in ngspice.\n\n"
         << "The arrival runs from the launching clock edge at " << full(slice.input_threshold_pct_rise)
         << " % of VDD to capture:D at the library's output threshold, " << full(slice.output_threshold_pct_rise) << " % rising and "
         << full(slice.output_threshold_pct_fall) << " % falling. The error is 100 |OpenSTA - ngspice| / ngspice of the arrival, and "
            "signoff's rows hold each edge to 10 %. Slack is reported and not judged, because its error scales with the clock period. ngspice's "
            "slack is OpenSTA's required time less the ngspice arrival, so both slacks share the library's setup time.\n\n";

    text << "## Clock and data\n\n"
         << "| setting | value |\n|---|---|\n"
         << "| clock period | " << full(settings.period_ns) << " ns |\n"
         << "| clock slew, " << full(slice.slew_lower_threshold_pct_rise) << " to " << full(slice.slew_upper_threshold_pct_rise)
         << " % | " << full(settings.clock_slew_ps) << " ps |\n"
         << "| data input slew | " << full(settings.data_slew_ps) << " ps |\n"
         << "| data input delay | " << full(settings.period_ns / 2) << " ns |\n"
         << "| ngspice step | " << full(settings.step_ps) << " ps |\n"
         << "| ngspice stop | " << full(settings.stop_ns) << " ns |\n\n"
         << "One ideal clock drives all three flops. Its first edge stores Q low, its second launches a rising Q and its third a falling "
            "Q, so one ngspice run gives both edges of a path.\n\n";

    text << "## Arrival and slack\n\n"
         << "| L (um) | Lc (um) | edge | OpenSTA arrival (ns) | ngspice arrival (ns) | error (%) | required (ns) | OpenSTA slack (ns) | "
            "ngspice slack (ns) |\n|---|---|---|---|---|---|---|---|---|\n";
    for (const PathResult& result : results) {
        const std::string net = full(result.path.length_um) + " | " + full(result.path.coupled_length_um);
        text << edge_row(net, "rise", result.sta.rise, result.ngspice.rise_s, result.error.rise_pct)
             << edge_row(net, "fall", result.sta.fall, result.ngspice.fall_s, result.error.fall_pct);
    }
    text << "\nA path's worst error is the larger of its two edges. The aggressor net is quiet at its driver, and the victim's edges "
            "still move its far end a little through the coupling capacitance, which the table gives as the largest excursion from "
            "ground at the aggressor's receiving pin over the whole run.\n\n"
         << "| L (um) | Lc (um) | worst error (%) | largest excursion of the quiet aggressor net (mV) |\n|---|---|---|---|\n";
    for (const PathResult& result : results)
        text << "| " << full(result.path.length_um) << " | " << full(result.path.coupled_length_um) << " | "
             << fixed(result.error.worst_pct, 2) << " | " << fixed(result.ngspice.aggressor_departure_v * 1e3, 1) << " |\n";

    text << "\n## Run\n\nGenerated by `" << command << "` " << checkout_commit() << ", with " << sources << ".";
    if (const char* corner = std::getenv("SIGNOFF_CORNER"); corner && *corner)
        text << " It ran as a signoff bench at the corner " << corner << ".";
    text << " OpenSTA and " << results.size() << " ngspice runs took " << fixed(seconds, 1) << " s.\n";
    return text.str();
}

}

int run_spef_timed_path(const std::vector<std::string>& arguments)
{
    options::options_description described("usage: aglitch spef --timed-path [options]");
    described.add_options()("help", "this text")
        ("timed-path", "time each path of [timed_path] in OpenSTA and in ngspice")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("decks", options::value<std::string>()->default_value("decks"), "deck templates")
        ("runs", options::value<std::string>()->default_value("build/runs/timed_path"), "run folders")
        ("header", options::value<std::string>(), "models header of the slice's corner, as signoff writes it (default: the kit's, built here)")
        ("netlist", options::value<std::string>(), "SPICE netlist of the cells (default: the kit's)")
        ("report", options::value<std::string>()->default_value("reports/timed_path.md"), "report to write")
        ("sta-spef", options::value<std::string>(), "time this SPEF in OpenSTA alone, running no ngspice and writing no report")
        ("path-report", options::value<std::string>(), "OpenSTA's full report of the path timed with --sta-spef")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    const Config config = load_config(values["config"].as<std::string>());
    const liberty::Header slice = liberty::read_header_file(config.liberty.output);
    liberty::timed_path_times(config, slice);
    const fs::path runs = values["runs"].as<std::string>();

    // OPENSTA ALONE
    if (values.count("sta-spef")) {
        for (const char* option : {"header", "netlist"})
            if (values.count(option))
                throw std::invalid_argument(std::string("--") + option + " has no use with --sta-spef, which runs no ngspice");
        const fs::path spef = values["sta-spef"].as<std::string>();
        if (!fs::is_regular_file(spef))
            throw std::invalid_argument("there is no SPEF " + spef.string());
        const fs::path folder = runs / "sta";
        const liberty::StaReport sta = time_in_sta(config, folder, spef, folder / "sta_report.txt");
        if (values.count("path-report")) {
            // The note names the command by its inputs and not by where it wrote, so that a copy written elsewhere reads alike
            std::string command = "aglitch spef --timed-path --sta-spef " + spef.string();
            if (!values["config"].defaulted())
                command += " --config " + values["config"].as<std::string>();
            write_atomically(values["path-report"].as<std::string>(),
                             "OpenSTA's report of the timed path, generated by `" + command + "` with " + config.liberty.output + " and " +
                                 verilog_file.string() + ".\n\n" + spice::read_text(folder / "sta_report.txt", "OpenSTA report"));
        }
        for (const auto& [edge, result] : {std::pair<std::string, const liberty::StaEdge&>{"rise", sta.rise}, {"fall", sta.fall}}) {
            std::cout << "sta_arrival_ns_" << edge << " = " << full(result.arrival_ns) << "\n";
            std::cout << "sta_slack_ns_" << edge << " = " << full(result.slack_ns) << "\n";
        }
        return 0;
    }
    if (values.count("path-report"))
        throw std::invalid_argument("--path-report goes with --sta-spef");

    // SOURCES AT THE SLICE'S CORNER
    const glitch::ReferenceSources sources = corner_sources(config, values, config.liberty.corner, config.liberty.temperature_c, config.liberty.vdd);
    liberty::check_corner_header(sources.header, config);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);

    std::string command = "aglitch spef";
    for (const std::string& argument : arguments)
        command += " " + argument;
    const auto started = std::chrono::steady_clock::now();

    // SPEF AND OPENSTA OF EACH PATH
    std::vector<PathResult> results;
    std::vector<spice::Run> decks;
    for (const TimedPathNet& path : config.timed_path.nets) {
        const std::string name = liberty::path_name(path);
        const fs::path folder = runs / name;
        fs::create_directories(folder);
        const wire::CoupledNet net = liberty::timed_path_net(config, path);
        // Named as `aglitch spef` names its own file, so that the SPEF of the first path equals the committed sample
        const std::string spef_command = "aglitch spef --length-um " + full(path.length_um) + " --coupled-um " + full(path.coupled_length_um) +
                                         " --temperature-c " + full(config.liberty.temperature_c);
        const fs::path spef = folder / ("coupled_net_" + name + ".spef");
        const std::string spef_text = wire::spef_text(net, wire::SpefNames(), spef_command);
        wire::read_spef(spef_text, spef.string());
        write_atomically(spef, spef_text);

        PathResult result;
        result.path = path;
        result.sta = time_in_sta(config, folder, spef, folder / "sta_report.txt");
        results.push_back(result);
        decks.push_back(liberty::timed_path_run(config, slice, sources, values["decks"].as<std::string>(), path, folder));
    }

    // NGSPICE
    const std::vector<spice::Outcome> outcomes = spice::execute(kit, runs, decks, values["jobs"].as<int>());
    for (std::size_t k = 0; k < results.size(); ++k) {
        PathResult& result = results[k];
        result.ngspice = liberty::ngspice_arrivals(config, outcomes[k]);
        result.error = liberty::path_error({result.sta.rise.arrival_ns * 1e-9, result.sta.fall.arrival_ns * 1e-9},
                                           {result.ngspice.rise_s, result.ngspice.fall_s});
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // REPORT AND FIGURES
    write_atomically(values["report"].as<std::string>(), report_text(config, slice, results, command, sources.described, seconds));
    for (const PathResult& result : results) {
        const std::string name = liberty::path_name(result.path);
        const std::vector<std::tuple<std::string, const liberty::StaEdge*, double, double>> edges = {
            {"rise", &result.sta.rise, result.ngspice.rise_s, result.error.rise_pct},
            {"fall", &result.sta.fall, result.ngspice.fall_s, result.error.fall_pct}};
        for (const auto& [edge, sta, ngspice_s, error_pct] : edges) {
            const std::string suffix = "_" + name + "_" + edge;
            std::cout << "arrival_error_pct" << suffix << " = " << fixed(error_pct, 4) << "\n"
                      << "sta_arrival_ns" << suffix << " = " << full(sta->arrival_ns) << "\n"
                      << "ngspice_arrival_ns" << suffix << " = " << fixed(ngspice_s * 1e9, 6) << "\n"
                      << "sta_slack_ns" << suffix << " = " << full(sta->slack_ns) << "\n"
                      << "ngspice_slack_ns" << suffix << " = " << fixed(sta->required_ns - ngspice_s * 1e9, 6) << "\n";
        }
        std::cout << "arrival_error_pct_" << name << "_worst = " << fixed(result.error.worst_pct, 4) << "\n";
    }
    std::cerr << "aglitch spef: wrote " << values["report"].as<std::string>() << "\n";
    return 0;
}

}
