#include "immunity/deck.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "glitch/reference.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"

namespace aglitch::immunity {

namespace {

// the supply that ngspice reports must be the configured VDD within this
constexpr double supply_agreement_v = 1e-3;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string node(const std::string& pin, const State& state) { return lower(pin) + "_" + state.name; }

std::string source_line(const std::string& pin, const State& state, const Points& points)
{
    std::ostringstream line;
    line << "v" << node(pin, state) << " " << node(pin, state) << " 0 ";
    if (points.size() == 1) {
        line << "dc " << spice::number(points.front().second);
        return line.str();
    }
    line << "pwl(";
    for (std::size_t k = 0; k < points.size(); ++k)
        line << (k == 0 ? "" : " ") << spice::number(points[k].first) << " " << spice::number(points[k].second);
    line << ")";
    return line.str();
}

std::string level_net(Level level) { return level == Level::high ? "vdd" : "0"; }

}

spice::Run probe_run(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks_folder,
                     const Probe& probe, const std::filesystem::path& folder)
{
    if (probe.states.empty())
        throw std::invalid_argument("a probe of " + plan.cell + " " + probe.row.name() + " holds no state");
    const std::string cell_text = spice::subcircuit(sources.netlist, plan.cell);
    const std::string receiver_text = spice::subcircuit(sources.netlist, config.cells.receiver);
    const ReceiverState& receiver = config.receiver_state;
    const std::string state_template = spice::read_template(decks_folder, "immunity_state.sp");
    const double trise = probe.temperature_c - config.kit.ambient_c;
    const VictimState& roles = config.victim_state(plan.cell);

    spice::Run run;
    run.folder = folder;
    run.expected.push_back("supply");
    std::string blocks;
    double stop = 0;
    for (const State& state : probe.states) {
        const Stimulus drive = stimulus(config, plan, probe.row, state, probe.width_s, probe.height_v);
        stop = std::max(stop, drive.judged_s);

        std::string lines;
        for (const auto& [pin, points] : drive.sources)
            lines += source_line(pin, state, points) + "\n";

        std::map<std::string, std::string> nets = {{"VDD", "vdd"}, {"VSS", "0"}};
        for (const std::string& pin : plan.inputs)
            nets[pin] = node(pin, state);
        for (const std::string& pin : plan.outputs)
            nets[pin] = node(pin, state);
        const std::string output = node(roles.output, state);

        std::map<std::string, std::string> load = {{"VDD", "vdd"}, {"VSS", "0"}, {receiver.data, output}};
        for (const auto& [pin, level] : receiver.levels)
            if (pin != receiver.data)
                load[pin] = level_net(level);
        for (const std::string& pin : receiver.open)
            load[pin] = "load_" + lower(pin) + "_" + state.name;

        blocks += spice::fill(state_template,
                              {{"state", state.name},
                               {"described", state.described},
                               {"sources", lines},
                               {"instance", glitch::instance("xcell_" + state.name, cell_text, nets, plan.cell + "_heated",
                                                             "trise=" + spice::number(trise))},
                               {"load", glitch::instance("xload_" + state.name, receiver_text, load, config.cells.receiver, "")},
                               {"output", output},
                               {"rail", spice::number(drive.rail == Level::high ? config.kit.vdd : 0.0)},
                               {"from", spice::number(drive.excursion_from_s)},
                               {"to", spice::number(drive.excursion_to_s)},
                               {"judged", spice::number(drive.judged_s)}});
        run.expected.push_back("excursion_" + state.name);
        run.expected.push_back("final_" + state.name);
    }

    run.deck = spice::fill(spice::read_template(decks_folder, "immunity.sp"),
                           {{"cell", plan.cell},
                            {"row", probe.row.name()},
                            {"temperature", spice::number(probe.temperature_c)},
                            {"width", spice::number(probe.width_s * 1e12)},
                            {"height", spice::number(probe.height_v * 1e3)},
                            {"header", sources.header},
                            {"cells", spice::heated_netlist(sources.netlist, {plan.cell, config.cells.receiver})},
                            {"states", blocks},
                            {"stop", spice::number(stop + 10e-12)},
                            {"step", spice::number(config.immunity.step_ps * 1e-12)}});
    return run;
}

bool upset(const Config& config, const Stimulus& stimulus, double excursion_v, double final_v)
{
    const double vdd = config.kit.vdd;
    const double expected = stimulus.expected == Level::high ? vdd : 0.0;
    if (stimulus.excursion && excursion_v > config.immunity.upset_share * vdd)
        return true;
    return std::abs(final_v - expected) > vdd / 2;
}

std::vector<bool> upsets(const Config& config, const CellPlan& plan, const Probe& probe, const spice::Outcome& outcome)
{
    const double supply = outcome.values.at("supply");
    if (std::abs(supply - config.kit.vdd) > supply_agreement_v)
        throw spice::SpiceError("the run " + outcome.folder.string() + " supplies " + spice::number(supply) + " V, not the configured " +
                                spice::number(config.kit.vdd) + " V");
    std::vector<bool> result;
    for (const State& state : probe.states) {
        const Stimulus drive = stimulus(config, plan, probe.row, state, probe.width_s, probe.height_v);
        result.push_back(upset(config, drive, outcome.values.at("excursion_" + state.name), outcome.values.at("final_" + state.name)));
    }
    return result;
}

}
