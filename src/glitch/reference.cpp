#include "glitch/reference.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "wire/network.hpp"

namespace aglitch::glitch {

namespace {

// ngspice's own extremes and the ones read from the written waveform must agree this closely
constexpr double waveform_agreement_v = 1e-4;
// the victim must sit this close to its held rail before the aggressor moves
constexpr double settled_v = 1e-3;

std::vector<std::string> ports_of(const std::string& subcircuit_text)
{
    std::istringstream lines(subcircuit_text);
    std::string first;
    std::getline(lines, first);
    std::istringstream words(first);
    std::string word;
    std::vector<std::string> ports;
    words >> word >> word;
    while (words >> word) {
        if (word.find('=') != std::string::npos)
            break;
        ports.push_back(word);
    }
    return ports;
}

std::string pwl(const std::vector<double>& time, const std::vector<double>& volts)
{
    std::ostringstream text;
    for (std::size_t k = 0; k < time.size(); ++k)
        text << (k ? " " : "") << spice::number(time[k]) << " " << spice::number(volts[k]);
    return text.str();
}

}

std::string instance(const std::string& name, const std::string& subcircuit_text, const std::map<std::string, std::string>& nets,
                     const std::string& cell, const std::string& parameters)
{
    std::ostringstream line;
    line << name;
    for (const std::string& port : ports_of(subcircuit_text)) {
        auto found = nets.find(port);
        if (found == nets.end())
            throw std::invalid_argument("instance " + name + " of " + cell + " has no net for its port " + port);
        line << " " << found->second;
    }
    line << " " << cell;
    if (!parameters.empty())
        line << " " << parameters;
    return line.str();
}

spice::Run reference_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                         const std::filesystem::path& folder)
{
    const double vdd = config.kit.vdd;
    const double trise = point.temperature_c - config.kit.ambient_c;
    const double event = config.validation.reference_event_ns * 1e-9;
    const double stop = config.validation.reference_stop_ns * 1e-9;

    const wire::CoupledNet net = point_net(config, point, point.temperature_c);

    const std::string victim_text = spice::subcircuit(sources.netlist, point.cell);
    const std::string receiver_text = spice::subcircuit(sources.netlist, config.cells.receiver);
    const std::string aggressor_text = spice::subcircuit(sources.netlist, config.cells.aggressor);
    const std::string trise_text = "trise=" + spice::number(trise);

    // The aggressor edge is written here for each polarity, apart from the solver's own ramp.
    const bool held_low = point.polarity == Polarity::held_low;
    const double edge = point.slew_ps * 1e-12 / 0.6;
    const std::vector<double> aggressor_time = {0, event, event + edge};
    const std::vector<double> aggressor_volts = held_low ? std::vector<double>{0, 0, vdd} : std::vector<double>{vdd, vdd, 0};
    const std::vector<double> clock_time = {0, 100e-12, 130e-12, 600e-12, 630e-12};
    const std::vector<double> clock_volts = {0, 0, vdd, vdd, 0};

    std::map<std::string, std::string> victim_nets = {{"Q", net.victim.driver()}, {"Q_N", "victim_q_n"}, {"CLK", "victim_clock"},
                                                      {"D", "victim_data"},      {"RESET_B", "vdd"},     {"VDD", "vdd"},
                                                      {"VSS", "0"}};
    std::map<std::string, std::string> victim_receiver_nets = {{"Q", "victim_receiver_q"}, {"Q_N", "victim_receiver_q_n"}, {"CLK", "low"},
                                                               {point.pin, net.victim.receiver()}, {"RESET_B", "vdd"}, {"VDD", "vdd"},
                                                               {"VSS", "0"}};
    std::map<std::string, std::string> aggressor_receiver_nets = {{"Q", "aggressor_receiver_q"}, {"Q_N", "aggressor_receiver_q_n"},
                                                                  {"CLK", "low"}, {config.cells.aggressor_receiver_pin, net.aggressor.receiver()},
                                                                  {"RESET_B", "vdd"}, {"VDD", "vdd"}, {"VSS", "0"}};
    std::map<std::string, std::string> aggressor_nets = {{"X", net.aggressor.driver()}, {"A", "aggressor_input"}, {"VDD", "vdd"}, {"VSS", "0"}};

    std::map<std::string, std::string> fields;
    fields["title"] = describe(point);
    fields["header"] = sources.header;
    fields["cells"] = spice::heated_netlist(sources.netlist, {point.cell, config.cells.receiver, config.cells.aggressor});
    fields["victim_data"] = held_low ? "0" : "{vdd}";
    fields["clock"] = pwl(clock_time, clock_volts);
    fields["victim"] = instance("xvictim", victim_text, victim_nets, point.cell + "_heated", trise_text);
    fields["aggressor_input"] = pwl(aggressor_time, aggressor_volts);
    fields["aggressor"] = instance("xaggressor", aggressor_text, aggressor_nets, config.cells.aggressor, "");
    fields["receivers"] = instance("xreceiver_victim", receiver_text, victim_receiver_nets, config.cells.receiver + "_heated", trise_text) +
                          "\n" + instance("xreceiver_aggressor", receiver_text, aggressor_receiver_nets, config.cells.receiver, "");
    fields["tnom"] = spice::number(config.metal3.reference_temperature_k - 273.15);
    fields["network"] = wire::spice_elements(net, config.metal3.alpha_per_k, config.kit.ambient_c, "rwire");
    fields["step"] = spice::number(config.validation.reference_step_ps * 1e-12 / 2);
    fields["max_step"] = spice::number(config.validation.reference_step_ps * 1e-12);
    fields["stop"] = spice::number(stop);
    fields["probe"] = net.victim.receiver();
    fields["before"] = spice::number(event - 10e-12);
    fields["from"] = spice::number(event);

    spice::Run run;
    run.folder = folder;
    run.deck = spice::fill(spice::read_template(decks_folder, "coupled_net.sp"), fields);
    run.expected = {"receiver_before", "receiver_highest", "receiver_lowest"};
    return run;
}

Waveform read_waveform(const std::filesystem::path& file)
{
    std::ifstream stream(file);
    if (!stream)
        throw std::runtime_error("no waveform " + file.string());
    Waveform waveform;
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream words(line);
        double time = 0;
        double volts = 0;
        std::string rest;
        if (!(words >> time >> volts) || (words >> rest))
            throw std::runtime_error(file.string() + " line " + std::to_string(number) + " is not a time and a voltage: " + line);
        waveform.time.push_back(time);
        waveform.volts.push_back(volts);
    }
    if (waveform.time.size() < 10)
        throw std::runtime_error(file.string() + " holds fewer than 10 samples");
    return waveform;
}

Glitch reference_glitch(const Config& config, const Point& point, const spice::Outcome& outcome)
{
    const double vdd = config.kit.vdd;
    const bool held_low = point.polarity == Polarity::held_low;
    const std::string where = " (" + describe(point) + ", run " + outcome.folder.string() + ")";

    const double before = outcome.values.at("receiver_before");
    const double rail = held_low ? 0.0 : vdd;
    if (std::abs(before - rail) > settled_v) {
        std::ostringstream text;
        text << "the victim sits at " << before << " V before the event, not at its held rail " << rail << " V" << where;
        throw std::runtime_error(text.str());
    }

    const Waveform waveform = read_waveform(outcome.folder / "glitch.txt");
    Glitch glitch;
    try {
        glitch = measure(waveform.time, waveform.volts, point.polarity, vdd, config.validation.reference_event_ns * 1e-9);
    } catch (const MetricError& error) {
        throw MetricError(error.what() + where);
    }

    const double highest = held_low ? outcome.values.at("receiver_highest") : vdd - outcome.values.at("receiver_lowest");
    const double lowest = held_low ? outcome.values.at("receiver_lowest") : vdd - outcome.values.at("receiver_highest");
    const double measured = std::abs(highest) >= std::abs(lowest) ? highest : lowest;
    if (std::abs(measured - glitch.peak) > waveform_agreement_v) {
        std::ostringstream text;
        text << "ngspice measures a peak of " << measured << " V, the written waveform gives " << glitch.peak << " V" << where;
        throw std::runtime_error(text.str());
    }
    return glitch;
}

}
