#pragma once

#include <map>
#include <string>
#include <vector>

#include "wire/network.hpp"

namespace aglitch::wire {

struct SpefNames {
    std::string design = "timed_path";
    std::string victim = "victim";
    std::string victim_driver = "launch:Q";
    std::string victim_receiver = "capture:D";
    std::string aggressor = "aggressor";
    std::string aggressor_driver = "aggressor_driver:X";
    std::string aggressor_receiver = "aggressor_receiver:D";
};

// IEEE 1481 text of both nets of a coupled net, each resistor at its line's temperature (Resistor::ohm)
std::string spef_text(const CoupledNet& net, const SpefNames& names, const std::string& generated_by);

// READER
// Names are read through the name map, so a node reads as launch:Q or victim:3. A ground capacitor has no second node.
struct SpefElement {
    int line = 0;
    std::string a;
    std::string b;
    double value = 0;
};

struct SpefConnection {
    int line = 0;
    std::string pin;
    std::string direction;
};

struct SpefNet {
    int line = 0;
    std::string name;
    double total_ff = 0;
    std::vector<SpefConnection> connections;
    std::vector<SpefElement> capacitors;
    std::vector<SpefElement> resistors;

    double ground_ff() const;
    double coupling_ff() const;
    double resistance_ohm() const;
};

struct Spef {
    std::string generated_by;
    std::map<std::string, std::string> header;
    std::map<int, std::string> names;
    std::vector<SpefNet> nets;

    // Throws where the file has no *D_NET section of that name
    const SpefNet& net(const std::string& name) const;
};

// Reads SPEF as spef_text writes it, with capacitance in fF and resistance in ohm whatever units the header names.
// Throws naming the source and line on anything it does not take.
Spef read_spef(const std::string& text, const std::string& source);

}
