#pragma once

#include <string>
#include <vector>

#include "wire/geometry.hpp"

namespace aglitch::wire {

// Node "0" is ground.
struct Resistor {
    std::string name;
    std::string a;
    std::string b;
    double reference_ohm = 0;
    double temperature_c = 0;
    double ohm = 0;
};

struct Capacitor {
    std::string name;
    std::string a;
    std::string b;
    double farad = 0;
};

struct LineSide {
    double temperature_c = 0;
    std::vector<std::string> nodes;
    std::string driver() const { return nodes.front(); }
    std::string receiver() const { return nodes.back(); }
};

struct CoupledNet {
    double length_um = 0;
    double coupled_length_um = 0;
    LineSide victim;
    LineSide aggressor;
    std::vector<Resistor> resistors;
    std::vector<Capacitor> capacitors;
};

struct NetRequest {
    double length_um = 0;
    double coupled_length_um = 0;
    double victim_temperature_c = 0;
    double aggressor_temperature_c = 0;
    int sections = 6;
};

CoupledNet coupled_net(const Metal& metal, const NetRequest& request);

// ngspice element lines. Each resistor takes its reference value, tc1 and dtemp from the ambient, so ngspice
// applies equation 2 through the model card, whose tnom must be T0.
std::string spice_elements(const CoupledNet& net, double alpha_per_k, double ambient_c, const std::string& resistor_model);

// ngspice element lines with each resistor at its line's temperature as a plain value (Resistor::ohm), with no model,
// no temperature coefficient and no dtemp, for a deck whose .temp is already the lines' temperature
std::string plain_spice_elements(const CoupledNet& net);

}
