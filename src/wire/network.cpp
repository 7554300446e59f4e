#include "wire/network.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace aglitch::wire {

namespace {

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

void check(const NetRequest& request)
{
    if (!(request.length_um > 0) || !std::isfinite(request.length_um))
        throw std::invalid_argument("line length must be positive, not " + format(request.length_um) + " um");
    if (!(request.coupled_length_um > 0) || !std::isfinite(request.coupled_length_um))
        throw std::invalid_argument("coupled length must be positive, not " + format(request.coupled_length_um) + " um");
    if (request.coupled_length_um > request.length_um)
        throw std::invalid_argument("coupled length " + format(request.coupled_length_um) + " um exceeds line length "
                                    + format(request.length_um) + " um");
    if (request.sections < 1)
        throw std::invalid_argument("a line part needs at least one pi section, not " + std::to_string(request.sections));
}

struct Section {
    double length_um = 0;
    bool coupled = false;
};

}

CoupledNet coupled_net(const Metal& metal, const NetRequest& request)
{
    check(request);
    const PerLength per_length = per_unit_length(metal_geometry(metal));
    const double resistance_per_um = per_length.resistance_ohm_per_m * 1e-6;
    const double ground_per_um = per_length.ground_f_per_m * 1e-6;
    const double coupling_per_um = per_length.coupling_f_per_m * 1e-6;

    // SECTIONS FROM DRIVER TO RECEIVER
    // Where Lc equals L the lead is left out, since zero-ohm resistors make the matrix singular.
    std::vector<Section> sections;
    const double lead_um = request.length_um - request.coupled_length_um;
    if (lead_um > 0)
        for (int index = 0; index < request.sections; ++index)
            sections.push_back({lead_um / request.sections, false});
    for (int index = 0; index < request.sections; ++index)
        sections.push_back({request.coupled_length_um / request.sections, true});

    // CAPACITANCE AT EACH NODE
    const std::size_t node_count = sections.size() + 1;
    std::vector<double> ground(node_count, 0.0);
    std::vector<double> coupling(node_count, 0.0);
    for (std::size_t index = 0; index < sections.size(); ++index) {
        const double length = sections[index].length_um;
        ground[index] += ground_per_um * length / 2;
        ground[index + 1] += ground_per_um * length / 2;
        if (sections[index].coupled) {
            coupling[index] += coupling_per_um * length / 2;
            coupling[index + 1] += coupling_per_um * length / 2;
        }
    }

    // BOTH LINES
    CoupledNet net;
    net.length_um = request.length_um;
    net.coupled_length_um = request.coupled_length_um;
    net.victim.temperature_c = request.victim_temperature_c;
    net.aggressor.temperature_c = request.aggressor_temperature_c;

    auto build = [&](LineSide& side, const std::string& prefix) {
        for (std::size_t index = 0; index < node_count; ++index)
            side.nodes.push_back(prefix + std::to_string(index));
        for (std::size_t index = 0; index < sections.size(); ++index) {
            Resistor resistor;
            resistor.name = prefix + std::to_string(index + 1);
            resistor.a = side.nodes[index];
            resistor.b = side.nodes[index + 1];
            resistor.reference_ohm = resistance_per_um * sections[index].length_um;
            resistor.temperature_c = side.temperature_c;
            resistor.ohm = resistance_at(resistor.reference_ohm, kelvin(side.temperature_c), metal.alpha_per_k,
                                         metal.reference_temperature_k);
            net.resistors.push_back(resistor);
        }
        for (std::size_t index = 0; index < node_count; ++index)
            net.capacitors.push_back({"g" + side.nodes[index], side.nodes[index], "0", ground[index]});
    };
    build(net.victim, "v");
    build(net.aggressor, "a");

    for (std::size_t index = 0; index < node_count; ++index)
        if (coupling[index] > 0)
            net.capacitors.push_back({"c" + std::to_string(index), net.victim.nodes[index], net.aggressor.nodes[index],
                                      coupling[index]});
    return net;
}

std::string spice_elements(const CoupledNet& net, double alpha_per_k, double ambient_c, const std::string& resistor_model)
{
    std::ostringstream lines;
    for (const Resistor& resistor : net.resistors)
        lines << "R" << resistor.name << " " << resistor.a << " " << resistor.b << " " << resistor_model
              << " r=" << format(resistor.reference_ohm) << " tc1=" << format(alpha_per_k)
              << " dtemp=" << format(resistor.temperature_c - ambient_c) << "\n";
    for (const Capacitor& capacitor : net.capacitors)
        lines << "C" << capacitor.name << " " << capacitor.a << " " << capacitor.b << " " << format(capacitor.farad)
              << "\n";
    return lines.str();
}

std::string plain_spice_elements(const CoupledNet& net)
{
    std::ostringstream lines;
    for (const Resistor& resistor : net.resistors)
        lines << "R" << resistor.name << " " << resistor.a << " " << resistor.b << " r=" << format(resistor.ohm) << "\n";
    for (const Capacitor& capacitor : net.capacitors)
        lines << "C" << capacitor.name << " " << capacitor.a << " " << capacitor.b << " " << format(capacitor.farad)
              << "\n";
    return lines.str();
}

}
