#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "solver/circuit.hpp"

namespace aglitch::solver {

class ConvergenceError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Integration { trapezoidal, backward_euler };

struct Settings {
    double step = 0.5e-12;
    long steps = 4000;
    int newton_iterations = 50;
    double voltage_tolerance = 1e-6;
    double current_tolerance = 1e-9;
    Integration integration = Integration::trapezoidal;
};

struct Trace {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> voltage;
    long newton_iterations = 0;
    long backward_euler_steps = 0;
};

// DC operating point at time t with capacitors open, from a guess of every unknown
std::vector<double> operating_point(const Circuit& circuit, double time, std::vector<double> guess, const Settings& settings);

// Fixed step from t = 0, backward Euler on the first step and on the first step after each breakpoint. Newton starts
// each step from the quadratic through the last three solutions since the last breakpoint.
Trace transient(const Circuit& circuit, const Settings& settings, const std::vector<std::string>& probes, std::vector<double> guess);

}
