#pragma once

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "solver/interpolation.hpp"

namespace aglitch::solver {

// A node is an unknown (index 0 and up), ground, or a driven node whose voltage is a known function of time.
struct NodeRef {
    enum class Kind { ground, unknown, driven };
    Kind kind = Kind::ground;
    int index = -1;
};

// A piecewise linear source; its corners are the breakpoints of the integration
struct PiecewiseLinear {
    std::vector<double> time;
    std::vector<double> volts;

    double at(double t) const;
};

// Current into a pin and the charge held at it, as functions of the pin voltage
struct OnePort {
    NodeRef pin;
    std::shared_ptr<const MonotoneCurve> current;
    std::shared_ptr<const MonotoneCurve> charge;
};

// A channel-connected stage: current into its output, charges at its input and output,
// each a function of (input voltage, output voltage)
struct TwoPort {
    NodeRef input;
    NodeRef output;
    std::shared_ptr<const BicubicSurface> current;
    std::shared_ptr<const BicubicSurface> input_charge;
    std::shared_ptr<const BicubicSurface> output_charge;
};

struct Linear {
    NodeRef a;
    NodeRef b;
    double value = 0;
};

class Circuit {
public:
    NodeRef node(const std::string& name);
    NodeRef drive(const std::string& name, PiecewiseLinear source);
    NodeRef find(const std::string& name) const;

    void resistor(const std::string& a, const std::string& b, double ohm);
    void capacitor(const std::string& a, const std::string& b, double farad);
    void one_port(const std::string& pin, std::shared_ptr<const MonotoneCurve> current, std::shared_ptr<const MonotoneCurve> charge);
    void two_port(const std::string& input, const std::string& output, std::shared_ptr<const BicubicSurface> current,
                  std::shared_ptr<const BicubicSurface> input_charge, std::shared_ptr<const BicubicSurface> output_charge);

    int unknowns() const { return static_cast<int>(unknown_names_.size()); }
    int sources() const { return static_cast<int>(sources_.size()); }
    const std::string& unknown_name(int index) const { return unknown_names_.at(index); }
    std::vector<double> breakpoints() const;
    double driven_voltage(int index, double time) const { return sources_.at(index).at(time); }

    const std::vector<Linear>& conductances() const { return conductances_; }
    const std::vector<Linear>& capacitances() const { return capacitances_; }
    const std::vector<OnePort>& one_ports() const { return one_ports_; }
    const std::vector<TwoPort>& two_ports() const { return two_ports_; }

private:
    std::map<std::string, NodeRef> nodes_;
    std::vector<std::string> unknown_names_;
    std::vector<PiecewiseLinear> sources_;
    std::vector<Linear> conductances_;
    std::vector<Linear> capacitances_;
    std::vector<OnePort> one_ports_;
    std::vector<TwoPort> two_ports_;
};

}
