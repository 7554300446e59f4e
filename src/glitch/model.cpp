#include "glitch/model.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace aglitch::glitch {

namespace {

std::shared_ptr<const solver::BicubicSurface> surface(const characterise::Surface& table, const std::vector<double>& values,
                                                      const std::string& what)
{
    return std::make_shared<solver::BicubicSurface>(table.input_voltage, table.output_voltage, values,
                                                    table.cell + " " + table.stage + " stage " + what);
}

StageModel stage_model(const characterise::Surface& table)
{
    return {surface(table, table.current, "current"), surface(table, table.input_charge, "input charge"),
            surface(table, table.output_charge, "output charge")};
}

std::string held_key(const std::string& cell, Polarity polarity) { return "held_output " + cell + " " + name_of(polarity); }
std::string receiver_key(const std::string& cell, const std::string& pin) { return "receiver_pin " + cell + " " + pin; }

}

std::string describe(const Point& point)
{
    std::ostringstream text;
    text << point.cell << " " << point.pin << " " << name_of(point.polarity) << " slew " << point.slew_ps << " ps, L "
         << point.length_um << " um, Lc " << point.coupled_length_um << " um, " << point.temperature_c << " C";
    return text.str();
}

// CELL LIBRARY

CellLibrary::CellLibrary(const Config& config, const std::filesystem::path& folder)
{
    for (const std::string& cell : config.cells.victims)
        for (const std::string& polarity : config.cells.polarities)
            for (double temperature : config.temperatures_c)
                curves_[held_key(cell, polarity_from(polarity))][temperature] =
                    characterise::read_curve(characterise::held_output_file(folder, cell, polarity, temperature));
    for (const std::string& pin : config.cells.receiver_pins)
        for (double temperature : config.temperatures_c)
            curves_[receiver_key(config.cells.receiver, pin)][temperature] =
                characterise::read_curve(characterise::receiver_pin_file(folder, config.cells.receiver, pin, temperature));
    first_ = stage_model(characterise::read_surface(characterise::stage_file(folder, config.cells.aggressor, "first")));
    last_ = stage_model(characterise::read_surface(characterise::stage_file(folder, config.cells.aggressor, "last")));
}

PinModel CellLibrary::held_output(const std::string& cell, Polarity polarity, double temperature_c) const
{
    return blend(held_key(cell, polarity), temperature_c);
}

PinModel CellLibrary::receiver(const std::string& cell, const std::string& pin, double temperature_c) const
{
    return blend(receiver_key(cell, pin), temperature_c);
}

PinModel CellLibrary::blend(const std::string& key, double temperature_c) const
{
    auto found = curves_.find(key);
    if (found == curves_.end())
        throw std::invalid_argument("no characterised tables for " + key);
    const characterise::Curve blended = blend_curve(found->second, temperature_c, key);
    std::ostringstream name;
    name << key << " at " << temperature_c << " C";
    return {std::make_shared<solver::MonotoneCurve>(blended.voltage, blended.current, name.str() + " current"),
            std::make_shared<solver::MonotoneCurve>(blended.voltage, blended.charge, name.str() + " charge")};
}

// TEMPERATURE BLEND

characterise::Curve blend_curve(const std::map<double, characterise::Curve>& by_temperature, double temperature_c, const std::string& key)
{
    if (by_temperature.empty())
        throw std::invalid_argument("no characterised tables for " + key);
    for (const auto& [temperature, curve] : by_temperature)
        if (curve.current.size() != curve.voltage.size() || curve.charge.size() != curve.voltage.size())
            throw std::invalid_argument(key + ": the table at " + std::to_string(temperature) + " C has " +
                                        std::to_string(curve.current.size()) + " currents and " + std::to_string(curve.charge.size()) +
                                        " charges for " + std::to_string(curve.voltage.size()) + " voltages");
    const double coldest = by_temperature.begin()->first;
    const double hottest = by_temperature.rbegin()->first;
    if (!(temperature_c >= coldest - 1e-9 && temperature_c <= hottest + 1e-9)) {
        std::ostringstream text;
        text << key << ": " << temperature_c << " C is outside the characterised " << coldest << " to " << hottest << " C";
        throw solver::RangeError(text.str());
    }

    auto upper = by_temperature.lower_bound(temperature_c - 1e-9);
    auto lower = upper;
    if (upper->first > temperature_c + 1e-9)
        --lower;
    const characterise::Curve& a = lower->second;
    const characterise::Curve& b = upper->second;
    const double weight = upper == lower ? 0.0 : (temperature_c - lower->first) / (upper->first - lower->first);
    if (a.voltage != b.voltage)
        throw std::invalid_argument(key + ": the tables at " + std::to_string(lower->first) + " and " +
                                    std::to_string(upper->first) + " C have different voltage grids");

    characterise::Curve blended = a;
    blended.temperature_c = temperature_c;
    for (std::size_t k = 0; k < a.voltage.size(); ++k) {
        blended.current[k] = (1 - weight) * a.current[k] + weight * b.current[k];
        blended.charge[k] = (1 - weight) * a.charge[k] + weight * b.charge[k];
    }
    return blended;
}

// MODEL

wire::CoupledNet point_net(const Config& config, const Point& point, double victim_temperature_c)
{
    wire::NetRequest request;
    request.length_um = point.length_um;
    request.coupled_length_um = point.coupled_length_um;
    request.victim_temperature_c = victim_temperature_c;
    request.aggressor_temperature_c = config.kit.ambient_c;
    request.sections = config.solver.sections;
    return wire::coupled_net(config.metal3, request);
}

solver::PiecewiseLinear aggressor_ramp(Polarity polarity, double slew_s, double event_s, double vdd)
{
    // slew is taken from 20 to 80 %, so the full linear edge lasts slew / 0.6
    const double edge = slew_s / 0.6;
    const double from = polarity == Polarity::held_low ? 0.0 : vdd;
    const double to = vdd - from;
    return {{0.0, event_s, event_s + edge}, {from, from, to}};
}

Model build_model(const Config& config, const CellLibrary& library, const Point& point, const solver::PiecewiseLinear* aggressor_input)
{
    const double vdd = config.kit.vdd;
    const double victim_temperature = point.temperature_c;
    Model model;

    model.net = point_net(config, point, victim_temperature);

    solver::Circuit& circuit = model.circuit;
    const solver::PiecewiseLinear ramp =
        aggressor_input ? *aggressor_input : aggressor_ramp(point.polarity, point.slew_ps * 1e-12, config.solver.event_ps * 1e-12, vdd);
    circuit.drive("aggressor_input", ramp);

    // unknowns along the lines, so that the solver's matrix is a narrow band
    const std::string internal = "aggressor_" + config.cells.aggressor_internal_node;
    circuit.node(internal);
    const std::vector<std::string>& aggressor_nodes = model.net.aggressor.nodes;
    const std::vector<std::string>& victim_nodes = model.net.victim.nodes;
    for (std::size_t k = 0; k < std::max(aggressor_nodes.size(), victim_nodes.size()); ++k) {
        if (k < aggressor_nodes.size())
            circuit.node(aggressor_nodes[k]);
        if (k < victim_nodes.size())
            circuit.node(victim_nodes[k]);
    }

    // victim side, heated
    const PinModel held = library.held_output(point.cell, point.polarity, victim_temperature);
    circuit.one_port(model.net.victim.driver(), held.current, held.charge);
    const PinModel victim_receiver = library.receiver(config.cells.receiver, point.pin, victim_temperature);
    circuit.one_port(model.net.victim.receiver(), victim_receiver.current, victim_receiver.charge);

    // aggressor side, at ambient
    circuit.two_port("aggressor_input", internal, library.first_stage().current, library.first_stage().input_charge,
                     library.first_stage().output_charge);
    circuit.two_port(internal, model.net.aggressor.driver(), library.last_stage().current, library.last_stage().input_charge,
                     library.last_stage().output_charge);
    const PinModel aggressor_receiver = library.receiver(config.cells.receiver, config.cells.aggressor_receiver_pin, config.kit.ambient_c);
    circuit.one_port(model.net.aggressor.receiver(), aggressor_receiver.current, aggressor_receiver.charge);

    // coupled net
    for (const wire::Resistor& resistor : model.net.resistors)
        circuit.resistor(resistor.a, resistor.b, resistor.ohm);
    for (const wire::Capacitor& capacitor : model.net.capacitors)
        circuit.capacitor(capacitor.a, capacitor.b, capacitor.farad);

    // start from the held levels
    const double held_level = point.polarity == Polarity::held_low ? 0.0 : vdd;
    const double aggressor_level = ramp.volts.front();
    model.guess.assign(circuit.unknowns(), 0.0);
    for (int index = 0; index < circuit.unknowns(); ++index) {
        const std::string& name = circuit.unknown_name(index);
        if (name == internal)
            model.guess[index] = vdd - aggressor_level;
        else if (std::find(model.net.victim.nodes.begin(), model.net.victim.nodes.end(), name) != model.net.victim.nodes.end())
            model.guess[index] = held_level;
        else
            model.guess[index] = aggressor_level;
    }
    return model;
}

solver::Settings solver_settings(const Config& config)
{
    solver::Settings settings;
    settings.step = config.solver.step_ps * 1e-12;
    settings.steps = config.solver.steps;
    settings.newton_iterations = config.solver.newton_iterations;
    settings.voltage_tolerance = config.solver.voltage_tolerance_v;
    settings.current_tolerance = config.solver.current_tolerance_a;
    return settings;
}

Prediction predict(const Config& config, const CellLibrary& library, const Point& point)
{
    Model model = build_model(config, library, point);
    const std::string receiver = model.net.victim.receiver();
    solver::Trace trace;
    try {
        trace = solver::transient(model.circuit, solver_settings(config), {receiver}, model.guess);
    } catch (const std::exception& error) {
        throw std::runtime_error(describe(point) + ": " + error.what());
    }
    Prediction prediction;
    prediction.newton_iterations = trace.newton_iterations;
    try {
        prediction.glitch = measure(trace.time, trace.voltage.at(receiver), point.polarity, config.kit.vdd, config.solver.event_ps * 1e-12);
    } catch (const MetricError& error) {
        throw MetricError(describe(point) + ": " + error.what());
    }
    return prediction;
}

}
