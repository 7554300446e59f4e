#include "liberty/probe.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "glitch/reference.hpp"
#include "spice/deck.hpp"

namespace aglitch::liberty {

std::string net(const std::string& pin, const std::string& probe) { return spice::lower(pin) + "_" + probe; }

double ramp_of(double slew_s, double lower_pct, double upper_pct, double derate)
{
    if (!(upper_pct > lower_pct) || !(derate > 0))
        throw std::invalid_argument("slew thresholds must rise and the derate must be above 0");
    return slew_s / derate / ((upper_pct - lower_pct) / 100);
}

Stimulus timed(const Sequence& sequence, double preparation_ramp_s, double spacing_s, double launch_ramp_s, double* launch_s)
{
    return timed(sequence, preparation_ramp_s, std::vector<double>(sequence.steps.size() + 1, spacing_s), launch_ramp_s, launch_s);
}

Stimulus timed(const Sequence& sequence, double preparation_ramp_s, const std::vector<double>& spacings_s, double launch_ramp_s,
               double* launch_s)
{
    if (spacings_s.size() != sequence.steps.size() + 1)
        throw std::invalid_argument("a sequence of " + std::to_string(sequence.steps.size()) + " steps takes " +
                                    std::to_string(sequence.steps.size() + 1) + " spacings");
    Stimulus stimulus;
    stimulus.start = sequence.start;
    double time = spacings_s.front();
    for (std::size_t k = 0; k < sequence.steps.size(); ++k) {
        const bool launch = k == sequence.launch;
        const double ramp = launch ? launch_ramp_s : preparation_ramp_s;
        stimulus.edges.push_back({sequence.steps[k].pin, sequence.steps[k].level, time, ramp});
        if (launch && launch_s)
            *launch_s = time;
        time += ramp + spacings_s[k + 1] + (launch ? launch_ramp_s : 0);
    }
    stimulus.end_s = time;
    return stimulus;
}

namespace {

std::string sources(const Stimulus& stimulus, const std::string& probe, double vdd)
{
    std::string text;
    for (const auto& [pin, start_level] : stimulus.start) {
        std::vector<const Edge*> edges;
        for (const Edge& edge : stimulus.edges)
            if (edge.pin == pin)
                edges.push_back(&edge);
        std::sort(edges.begin(), edges.end(), [](const Edge* a, const Edge* b) { return a->start_s < b->start_s; });

        std::ostringstream line;
        line << "vin_" << net(pin, probe) << " " << net(pin, probe) << " 0 ";
        bool level = start_level;
        if (edges.empty()) {
            line << "dc " << spice::number(level ? vdd : 0.0);
        } else {
            line << "pwl(0 " << spice::number(level ? vdd : 0.0);
            double last = 0;
            for (const Edge* edge : edges) {
                if (edge->start_s <= last) {
                    std::string all;
                    for (const Edge* each : edges)
                        all += " " + spice::number(each->start_s) + "+" + spice::number(each->ramp_s);
                    throw std::invalid_argument("the probe " + probe + " moves " + pin + " at " + spice::number(edge->start_s) +
                                                " s before its last edge ends at " + spice::number(last) + " s;" + all);
                }
                line << " " << spice::number(edge->start_s) << " " << spice::number(level ? vdd : 0.0);
                level = edge->level;
                line << " " << spice::number(edge->start_s + edge->ramp_s) << " " << spice::number(level ? vdd : 0.0);
                last = edge->start_s + edge->ramp_s;
            }
            line << ")";
        }
        text += line.str() + "\n";
    }
    for (const Edge& edge : stimulus.edges)
        if (!stimulus.start.count(edge.pin))
            throw std::invalid_argument("the probe " + probe + " moves " + edge.pin + ", which has no starting level");
    return text;
}

}

spice::Run deck(const DeckContext& context, const std::string& title, const std::vector<Probe>& probes, double max_step_s,
                const std::filesystem::path& folder)
{
    if (probes.empty())
        throw std::invalid_argument("a deck of " + context.cell + " holds no probe");
    spice::Run run;
    run.folder = folder;
    std::string blocks;
    double stop = 0;
    double step = std::numeric_limits<double>::infinity();
    std::map<std::string, std::string> templates;
    for (const Probe& probe : probes) {
        if (!templates.count(probe.block))
            templates[probe.block] = spice::read_template(context.decks_folder, probe.block);

        std::map<std::string, std::string> nets = {{"VDD", "vdd_" + probe.name}, {"VSS", "0"}};
        for (const std::string& port : spice::ports(context.subcircuit))
            if (port != "VDD" && port != "VSS")
                nets[port] = net(port, probe.name);
        std::string loads;
        for (const auto& [pin, load] : probe.loads_f)
            loads += "cload_" + net(pin, probe.name) + " " + net(pin, probe.name) + " 0 " + spice::number(load) + "\n";

        std::map<std::string, std::string> fields = probe.fields;
        fields["probe"] = probe.name;
        fields["described"] = probe.described;
        try {
            fields["sources"] = sources(probe.stimulus, probe.name, context.vdd);
        } catch (const std::invalid_argument& error) {
            throw std::invalid_argument(std::string(error.what()) + " (" + probe.described + ")");
        }
        fields["instance"] = glitch::instance("x_" + probe.name, context.subcircuit, nets, context.cell, "");
        fields["loads"] = loads;
        blocks += spice::fill(templates.at(probe.block), fields);
        for (const std::string& measure : probe.measures)
            run.expected.push_back(measure + "_" + probe.name);
        stop = std::max(stop, probe.stimulus.end_s);
        if (probe.max_step_s > 0)
            step = std::min(step, probe.max_step_s);
    }
    run.deck = spice::fill(spice::read_template(context.decks_folder, "liberty.sp"),
                           {{"title", title},
                            {"header", context.header},
                            {"cells", context.netlist},
                            {"probes", blocks},
                            {"stop", spice::number(stop)},
                            {"step", spice::number(std::isfinite(step) ? step : max_step_s)}});
    return run;
}

double measured(const spice::Outcome& outcome, const std::string& measure, const std::string& probe)
{
    const auto found = outcome.values.find(measure + "_" + probe);
    if (found == outcome.values.end() || !std::isfinite(found->second))
        throw spice::SpiceError("the run " + outcome.folder.string() + " gives no " + measure + "_" + probe);
    return found->second;
}

}
