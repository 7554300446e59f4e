#include "solver/circuit.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace aglitch::solver {

double PiecewiseLinear::at(double t) const
{
    if (time.empty())
        throw std::invalid_argument("a piecewise linear source has no points");
    if (t <= time.front())
        return volts.front();
    if (t >= time.back())
        return volts.back();
    const std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin() - 1;
    const double share = (t - time[i]) / (time[i + 1] - time[i]);
    return volts[i] + share * (volts[i + 1] - volts[i]);
}

NodeRef Circuit::node(const std::string& name)
{
    if (name == "0" || name == "gnd")
        return NodeRef{};
    auto found = nodes_.find(name);
    if (found != nodes_.end())
        return found->second;
    NodeRef made{NodeRef::Kind::unknown, static_cast<int>(unknown_names_.size())};
    unknown_names_.push_back(name);
    nodes_[name] = made;
    return made;
}

NodeRef Circuit::drive(const std::string& name, PiecewiseLinear source)
{
    if (nodes_.count(name))
        throw std::invalid_argument("node " + name + " exists already and cannot be driven");
    if (source.time.size() != source.volts.size() || source.time.empty())
        throw std::invalid_argument("source at " + name + " needs as many times as voltages");
    for (std::size_t i = 1; i < source.time.size(); ++i)
        if (!(source.time[i] > source.time[i - 1]))
            throw std::invalid_argument("source at " + name + " has times that do not rise");
    NodeRef made{NodeRef::Kind::driven, static_cast<int>(sources_.size())};
    sources_.push_back(std::move(source));
    nodes_[name] = made;
    return made;
}

NodeRef Circuit::find(const std::string& name) const
{
    if (name == "0" || name == "gnd")
        return NodeRef{};
    auto found = nodes_.find(name);
    if (found == nodes_.end())
        throw std::invalid_argument("no node " + name);
    return found->second;
}

void Circuit::resistor(const std::string& a, const std::string& b, double ohm)
{
    if (!(ohm > 0) || !std::isfinite(ohm))
        throw std::invalid_argument("resistor between " + a + " and " + b + " needs a positive value");
    conductances_.push_back({node(a), node(b), 1.0 / ohm});
}

void Circuit::capacitor(const std::string& a, const std::string& b, double farad)
{
    if (!(farad >= 0) || !std::isfinite(farad))
        throw std::invalid_argument("capacitor between " + a + " and " + b + " needs a value of zero or more");
    capacitances_.push_back({node(a), node(b), farad});
}

void Circuit::one_port(const std::string& pin, std::shared_ptr<const MonotoneCurve> current, std::shared_ptr<const MonotoneCurve> charge)
{
    if (!current || !charge)
        throw std::invalid_argument("pin " + pin + " needs a current and a charge table");
    one_ports_.push_back({node(pin), std::move(current), std::move(charge)});
}

void Circuit::two_port(const std::string& input, const std::string& output, std::shared_ptr<const BicubicSurface> current,
                       std::shared_ptr<const BicubicSurface> input_charge, std::shared_ptr<const BicubicSurface> output_charge)
{
    if (!current || !input_charge || !output_charge)
        throw std::invalid_argument("stage " + input + " to " + output + " needs its current and both charge tables");
    two_ports_.push_back({node(input), node(output), std::move(current), std::move(input_charge), std::move(output_charge)});
}

std::vector<double> Circuit::breakpoints() const
{
    std::vector<double> found;
    for (const PiecewiseLinear& source : sources_)
        found.insert(found.end(), source.time.begin(), source.time.end());
    std::sort(found.begin(), found.end());
    found.erase(std::unique(found.begin(), found.end()), found.end());
    return found;
}

}
