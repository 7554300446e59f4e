#include "liberty/timed_path.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "liberty/probe.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"

namespace aglitch::liberty {

namespace {

// The cells of tests/cases/timed_path.v
const std::string flop = "sg13g2_dfrbp_1";
const std::string buffer = "sg13g2_buf_8";

// The receiving pin must sit this close to its rail before each launch and at the end
constexpr double settled_share = 0.01;

std::string number_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string pwl(const std::vector<std::pair<double, double>>& points)
{
    std::string text;
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (k > 0 && !(points[k].first > points[k - 1].first))
            throw TimedPathError("the clock or data waveform of the timed path does not move forward in time at " +
                                 number_text(points[k].first * 1e9) + " ns; its ramps are too long for the period");
        text += (k ? " " : "") + spice::number(points[k].first) + " " + spice::number(points[k].second);
    }
    return text;
}

}

wire::CoupledNet timed_path_net(const Config& config, const TimedPathNet& path)
{
    wire::NetRequest request;
    request.length_um = path.length_um;
    request.coupled_length_um = path.coupled_length_um;
    request.victim_temperature_c = config.liberty.temperature_c;
    request.aggressor_temperature_c = config.liberty.temperature_c;
    request.sections = config.solver.sections;
    return wire::coupled_net(config.metal3, request);
}

std::string path_name(const TimedPathNet& path)
{
    return number_text(path.length_um) + "_" + number_text(path.coupled_length_um);
}

void check_corner_header(const std::string& header, const Config& config)
{
    const LibertySettings& slice = config.liberty;
    std::vector<double> temperatures;
    std::vector<double> supplies;
    std::vector<std::string> mos_corners;
    std::istringstream lines(header);
    for (std::string line; std::getline(lines, line);) {
        const std::vector<std::string> tokens = spice::words(line);
        if (tokens.empty())
            continue;
        const std::string keyword = spice::lower(tokens[0]);
        if (keyword == ".temp") {
            double value = 0;
            if (tokens.size() != 2 || !spice::parse_number(tokens[1], value))
                throw TimedPathError("cannot read the header's line '" + line + "'");
            temperatures.push_back(value);
        } else if (keyword == ".param") {
            for (std::size_t k = 1; k < tokens.size(); ++k) {
                if (spice::lower(tokens[k]).rfind("vdd", 0) != 0)
                    continue;
                double value = 0;
                if (spice::lower(tokens[k]).rfind("vdd=", 0) != 0 || !spice::parse_number(tokens[k].substr(4), value))
                    throw TimedPathError("cannot read vdd in the header's line '" + line + "'");
                supplies.push_back(value);
            }
        } else if (keyword == ".lib" && tokens.size() == 3 &&
                   std::filesystem::path(tokens[1]).filename() == config.kit.corner_library) {
            mos_corners.push_back(tokens[2]);
        }
    }

    if (temperatures.size() != 1 || std::abs(temperatures.front() - slice.temperature_c) > 1e-9)
        throw TimedPathError("the header must set one .temp, the slice's " + number_text(slice.temperature_c) + " C, and it sets " +
                             (temperatures.empty() ? std::string("none") : std::to_string(temperatures.size()) + ", the first " +
                                                                               number_text(temperatures.front()) + " C"));
    if (supplies.size() != 1 || std::abs(supplies.front() - slice.vdd) > 1e-9)
        throw TimedPathError("the header must set one vdd, the slice's " + number_text(slice.vdd) + " V, and it sets " +
                             (supplies.empty() ? std::string("none") : std::to_string(supplies.size()) + ", the first " +
                                                                          number_text(supplies.front()) + " V"));
    if (mos_corners.size() != 1 || spice::lower(mos_corners.front()) != spice::lower(slice.corner))
        throw TimedPathError("the header must take the slice's corner " + slice.corner + " of " + config.kit.corner_library + ", and it takes " +
                             (mos_corners.empty() ? std::string("none") : mos_corners.front()));
}

TimedPathTimes timed_path_times(const Config& config, const Header& slice)
{
    if (std::abs(slice.nom_voltage - config.liberty.vdd) > 1e-9 || std::abs(slice.nom_temperature - config.liberty.temperature_c) > 1e-9)
        throw TimedPathError("the slice's header is at " + number_text(slice.nom_voltage) + " V and " + number_text(slice.nom_temperature) +
                             " C, not the [liberty] corner");
    const TimedPathSettings& settings = config.timed_path;
    // sta/timed_path.tcl gives and prints its times in ns, which must be the slice's time unit
    if (std::abs(slice.time_unit_s() - 1e-9) > 1e-21)
        throw TimedPathError("the slice's time unit is " + slice.time_unit + ", and sta/timed_path.tcl works in ns");
    TimedPathTimes times;
    times.period_s = settings.period_ns * 1e-9;
    times.launch_rise_s = 1.5 * times.period_s;
    times.launch_fall_s = 2.5 * times.period_s;
    times.data_delay_s = 0.5 * times.period_s;
    // The slews are written as the library measures them, in its own thresholds and derate
    const double clock_slew_s = settings.clock_slew_ps * 1e-12;
    const double data_slew_s = settings.data_slew_ps * 1e-12;
    times.clock_ramp_rise_s =
        ramp_of(clock_slew_s, slice.slew_lower_threshold_pct_rise, slice.slew_upper_threshold_pct_rise, slice.slew_derate_from_library);
    times.clock_ramp_fall_s =
        ramp_of(clock_slew_s, slice.slew_lower_threshold_pct_fall, slice.slew_upper_threshold_pct_fall, slice.slew_derate_from_library);
    times.data_ramp_rise_s =
        ramp_of(data_slew_s, slice.slew_lower_threshold_pct_rise, slice.slew_upper_threshold_pct_rise, slice.slew_derate_from_library);
    times.data_ramp_fall_s =
        ramp_of(data_slew_s, slice.slew_lower_threshold_pct_fall, slice.slew_upper_threshold_pct_fall, slice.slew_derate_from_library);
    return times;
}

spice::Run timed_path_run(const Config& config, const Header& slice, const glitch::ReferenceSources& sources,
                          const std::filesystem::path& decks_folder, const TimedPathNet& path, const std::filesystem::path& folder)
{
    check_corner_header(sources.header, config);
    const TimedPathTimes times = timed_path_times(config, slice);
    const TimedPathSettings& settings = config.timed_path;
    const double vdd = config.liberty.vdd;
    const double period = times.period_s;
    const double clock_rise_share = slice.input_threshold_pct_rise / 100;
    const double clock_fall_share = slice.input_threshold_pct_fall / 100;
    const wire::CoupledNet net = timed_path_net(config, path);

    // CLOCK AND DATA
    std::vector<std::pair<double, double>> clock = {{0, 0}};
    for (int edge = 0; edge < 3; ++edge) {
        const double rise = (edge + 0.5) * period - clock_rise_share * times.clock_ramp_rise_s;
        const double fall = (edge + 1) * period - (1 - clock_fall_share) * times.clock_ramp_fall_s;
        clock.push_back({rise, 0});
        clock.push_back({rise + times.clock_ramp_rise_s, vdd});
        clock.push_back({fall, vdd});
        clock.push_back({fall + times.clock_ramp_fall_s, 0});
    }
    const double data_rise = times.launch_rise_s - times.data_delay_s - clock_rise_share * times.data_ramp_rise_s;
    const double data_fall = times.launch_fall_s - times.data_delay_s - (1 - clock_fall_share) * times.data_ramp_fall_s;
    const std::vector<std::pair<double, double>> data = {
        {0, 0}, {data_rise, 0}, {data_rise + times.data_ramp_rise_s, vdd}, {data_fall, vdd}, {data_fall + times.data_ramp_fall_s, 0}};

    // CELLS
    const std::string flop_text = spice::subcircuit(sources.netlist, flop);
    const std::string buffer_text = spice::subcircuit(sources.netlist, buffer);
    const std::map<std::string, std::string> supplies = {{"VDD", "vdd"}, {"VSS", "0"}};
    auto with_supplies = [&](std::map<std::string, std::string> nets) {
        nets.insert(supplies.begin(), supplies.end());
        return nets;
    };
    const std::vector<std::string> instances = {
        glitch::instance("xlaunch", flop_text,
                         with_supplies({{"CLK", "clk"}, {"D", "d"}, {"RESET_B", "reset_b"}, {"Q", net.victim.driver()}, {"Q_N", "launch_q_n"}}),
                         flop, ""),
        glitch::instance("xcapture", flop_text,
                         with_supplies({{"CLK", "clk"}, {"D", net.victim.receiver()}, {"RESET_B", "reset_b"}, {"Q", "q"}, {"Q_N", "capture_q_n"}}),
                         flop, ""),
        glitch::instance("xaggressor_driver", buffer_text, with_supplies({{"A", "aggressor_in"}, {"X", net.aggressor.driver()}}), buffer, ""),
        glitch::instance("xaggressor_receiver", flop_text,
                         with_supplies({{"CLK", "clk"},
                                        {"D", net.aggressor.receiver()},
                                        {"RESET_B", "reset_b"},
                                        {"Q", "aggressor_receiver_q"},
                                        {"Q_N", "aggressor_receiver_q_n"}}),
                         flop, ""),
    };
    std::string instance_text;
    for (const std::string& line : instances)
        instance_text += (instance_text.empty() ? "" : "\n") + line;

    // DECK
    std::map<std::string, std::string> fields;
    fields["title"] = "L = " + number_text(path.length_um) + " um, Lc = " + number_text(path.coupled_length_um) + " um, both lines at " +
                      number_text(config.liberty.temperature_c) + " C";
    fields["header"] = sources.header;
    fields["cells"] = spice::subcircuit(sources.netlist, flop) + spice::subcircuit(sources.netlist, buffer);
    fields["clock"] = pwl(clock);
    fields["data"] = pwl(data);
    fields["instances"] = instance_text;
    fields["network"] = wire::plain_spice_elements(net);
    fields["step"] = spice::number(settings.step_ps * 1e-12);
    fields["stop"] = spice::number(settings.stop_ns * 1e-9);
    fields["receiver"] = net.victim.receiver();
    fields["aggressor"] = net.aggressor.receiver();
    fields["clock_threshold"] = spice::number(vdd * clock_rise_share);
    fields["rise_threshold"] = spice::number(vdd * slice.output_threshold_pct_rise / 100);
    fields["fall_threshold"] = spice::number(vdd * slice.output_threshold_pct_fall / 100);
    fields["rise_from"] = spice::number(times.launch_rise_s - period / 4);
    fields["fall_from"] = spice::number(times.launch_fall_s - period / 4);
    fields["rise_launch"] = spice::number(times.launch_rise_s);
    fields["fall_launch"] = spice::number(times.launch_fall_s);

    spice::Run run;
    run.folder = folder;
    run.deck = spice::fill(spice::read_template(decks_folder, "timed_path.sp"), fields);
    run.expected = {"arrival_rise",         "arrival_fall",     "receiver_before_rise", "receiver_before_fall",
                    "receiver_at_stop",     "aggressor_highest", "aggressor_lowest"};
    return run;
}

NgspiceArrivals ngspice_arrivals(const Config& config, const spice::Outcome& outcome)
{
    const double vdd = config.liberty.vdd;
    const std::string where = " (run " + outcome.folder.string() + ")";
    auto value = [&](const std::string& name) {
        auto found = outcome.values.find(name);
        if (found == outcome.values.end() || !std::isfinite(found->second))
            throw TimedPathError("ngspice printed no " + name + where);
        return found->second;
    };
    auto settled = [&](const std::string& name, double rail, const std::string& when) {
        const double volts = value(name);
        if (std::abs(volts - rail) > settled_share * vdd)
            throw TimedPathError("capture:D sits at " + number_text(volts) + " V " + when + ", not at its rail " + number_text(rail) +
                                 " V" + where);
    };
    settled("receiver_before_rise", 0, "before the rising launch");
    settled("receiver_before_fall", vdd, "before the falling launch");
    settled("receiver_at_stop", 0, "at the end");

    NgspiceArrivals arrivals;
    arrivals.rise_s = value("arrival_rise");
    arrivals.fall_s = value("arrival_fall");
    for (double arrival : {arrivals.rise_s, arrivals.fall_s})
        if (!(arrival > 0) || !(arrival < config.timed_path.period_ns * 1e-9))
            throw TimedPathError("ngspice gives an arrival of " + number_text(arrival * 1e9) + " ns, outside the clock period" + where);
    arrivals.aggressor_departure_v = std::max(std::abs(value("aggressor_highest")), std::abs(value("aggressor_lowest")));
    return arrivals;
}

double arrival_error_pct(double sta_s, double ngspice_s)
{
    if (!std::isfinite(ngspice_s) || !(ngspice_s > 0))
        throw TimedPathError("the ngspice arrival " + number_text(ngspice_s) + " s cannot judge an error");
    if (!std::isfinite(sta_s))
        throw TimedPathError("the OpenSTA arrival " + number_text(sta_s) + " s is not a number");
    return 100 * std::abs(sta_s - ngspice_s) / ngspice_s;
}

PathError path_error(const EdgeArrivals& sta, const EdgeArrivals& ngspice)
{
    PathError error;
    error.rise_pct = arrival_error_pct(sta.rise_s, ngspice.rise_s);
    error.fall_pct = arrival_error_pct(sta.fall_s, ngspice.fall_s);
    error.worst_pct = std::max(error.rise_pct, error.fall_pct);
    return error;
}

}
