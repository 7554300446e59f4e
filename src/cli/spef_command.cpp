#include "cli/commands.hpp"
#include "cli/options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <stdexcept>

#include <boost/program_options.hpp>

#include "config/config.hpp"
#include "wire/network.hpp"
#include "wire/spef.hpp"

namespace aglitch {

namespace {

std::string full(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

}

int run_spef(const std::vector<std::string>& arguments)
{
    namespace po = boost::program_options;
    if (std::find(arguments.begin(), arguments.end(), "--timed-path") != arguments.end())
        return run_spef_timed_path(arguments);

    // OPTIONS
    double length_um = 0;
    double coupled_um = 0;
    double temperature_c = 0;
    std::string output;
    std::string config_file;
    po::options_description options("usage: aglitch spef --length-um L --coupled-um LC [--temperature-c T] --output FILE");
    options.add_options()
        ("length-um", po::value(&length_um), "length L of both lines in um")
        ("coupled-um", po::value(&coupled_um), "coupled length LC at the receivers in um, at most L")
        ("temperature-c", po::value(&temperature_c)->default_value(125.0), "temperature of both lines in C, the slice's corner by default")
        ("output", po::value(&output), "SPEF file to write")
        ("config", po::value(&config_file)->default_value("config/aglitch.toml"), "configuration file")
        ("timed-path", "time each path of [timed_path] in OpenSTA and ngspice instead (aglitch spef --timed-path --help)")
        ("help", "show this help");
    po::variables_map values;
    if (!parse_options(arguments, options, values))
        return 0;

    // CHECKS BEFORE ANY OUTPUT
    // The options are checked here and not marked required, which would refuse --help alone
    for (const char* option : {"length-um", "coupled-um", "output"})
        if (!values.count(option))
            throw std::invalid_argument(std::string("--") + option + " is required");
    if (!std::isfinite(temperature_c) || temperature_c < -273.15)
        throw std::invalid_argument("--temperature-c takes a temperature in C, not " + full(temperature_c));
    const Config config = load_config(config_file);
    wire::NetRequest request;
    request.length_um = length_um;
    request.coupled_length_um = coupled_um;
    request.victim_temperature_c = temperature_c;
    request.aggressor_temperature_c = temperature_c;
    request.sections = config.solver.sections;
    const wire::CoupledNet net = wire::coupled_net(config.metal3, request);

    // The file names the options that shape it and not where it was written, so that a copy written elsewhere reads alike
    std::string command = "aglitch spef --length-um " + full(length_um) + " --coupled-um " + full(coupled_um) + " --temperature-c "
                          + full(temperature_c);
    if (!values["config"].defaulted())
        command += " --config " + config_file;
    const std::string text = wire::spef_text(net, wire::SpefNames(), command);
    wire::read_spef(text, output);

    // FILE
    write_atomically(output, text);
    std::cerr << "aglitch spef: wrote " << output << "\n";
    return 0;
}

}
