#include <algorithm>
#include <iostream>
#include <map>

#include <boost/program_options.hpp>

#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "verdict/verdict.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;

}

int run_verdict(const std::vector<std::string>& arguments)
{
    if (std::find(arguments.begin(), arguments.end(), "--check") != arguments.end())
        return run_verdict_check(arguments);
    options::options_description described("aglitch verdict");
    described.add_options()("help", "this text")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("glitch", options::value<std::string>()->default_value("build/glitch"), "folder of the glitch tables that aglitch predict wrote")
        ("immunity", options::value<std::string>()->default_value("liberty/immunity"), "folder of the noise immunity files")
        ("accuracy", options::value<std::string>()->default_value("reports/accuracy.md"), "accuracy report of the glitch tables")
        ("report", options::value<std::string>()->default_value("reports/verdict.md"), "report to write")
        ("choose-points", "write the check points instead of the report")
        ("points", options::value<std::string>()->default_value("config/verdict_points.toml"), "check points to write with --choose-points")
        ("check", "run the check points in ngspice against their verdict instead (aglitch verdict --check --help)");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    const Config config = load_config(values["config"].as<std::string>());
    verdict::Files files;
    files.glitch_tables = values["glitch"].as<std::string>();
    files.immunity = values["immunity"].as<std::string>();
    files.accuracy = values["accuracy"].as<std::string>();
    const verdict::Inputs inputs = verdict::read_inputs(config, files);
    const std::vector<verdict::Judged> judged = verdict::judge_all(inputs);

    std::string command = "aglitch verdict";
    for (const std::string& argument : arguments)
        command += " " + argument;
    const std::string run = "`" + command + "` " + checkout_commit() + ", from the glitch tables under " + files.glitch_tables.generic_string() +
                            ", the noise immunity files under " + files.immunity.generic_string() + " and " + files.accuracy.generic_string();

    // Every input is read and judged before anything is written
    if (values.count("choose-points")) {
        const std::vector<verdict::ChosenPoint> points = verdict::choose_points(inputs, judged);
        write_atomically(values["points"].as<std::string>(), verdict::points_file(inputs, judged, points, run));
        std::cout << "check_points = " << points.size() << "\n";
        return 0;
    }
    write_atomically(values["report"].as<std::string>(), verdict::report(inputs, judged, run));

    std::map<verdict::Class, int> counts;
    int outside = 0;
    int marginal = 0;
    for (const verdict::Judged& point : judged) {
        ++counts[point.verdict];
        marginal += point.marginal ? 1 : 0;
        outside += point.verdict == verdict::Class::hot_only && !point.marginal ? 1 : 0;
    }
    std::cout << "points = " << judged.size() << "\n";
    for (verdict::Class kind : {verdict::Class::safe, verdict::Class::hot_only, verdict::Class::both, verdict::Class::cold_only,
                                verdict::Class::immune, verdict::Class::not_judged})
        std::cout << verdict::name_of(kind) << " = " << counts[kind] << "\n";
    std::cout << "hot_only_outside_band = " << outside << "\n";
    std::cout << "marginal = " << marginal << "\n";
    return 0;
}

}
