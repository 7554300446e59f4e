#pragma once

#include <string>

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

}
