#include <algorithm>
#include <cmath>
#include <memory>

#include <gtest/gtest.h>

#include "solver/transient.hpp"

namespace aglitch::solver {

namespace {

constexpr double resistance = 1000.0;
constexpr double capacitance = 100e-15;
constexpr double tau = resistance * capacitance;

Circuit rc(PiecewiseLinear input)
{
    Circuit circuit;
    circuit.drive("in", std::move(input));
    circuit.resistor("in", "out", resistance);
    circuit.capacitor("out", "0", capacitance);
    return circuit;
}

// exact response of the RC to a ramp from 0 to 1 V over rise
double ramp_response(double t, double rise)
{
    if (t <= 0)
        return 0;
    if (t <= rise)
        return (t - tau * (1 - std::exp(-t / tau))) / rise;
    return 1 - tau / rise * (std::exp(rise / tau) - 1) * std::exp(-t / tau);
}

double worst_ramp_error(double step)
{
    const double rise = 37e-12;
    const Circuit circuit = rc({{0, 10e-12, 10e-12 + rise}, {0, 0, 1}});
    Settings settings;
    settings.step = step;
    settings.steps = static_cast<long>(std::lround(400e-12 / step));
    const Trace trace = transient(circuit, settings, {"out"}, {0.0});
    double worst = 0;
    for (std::size_t k = 0; k < trace.time.size(); ++k)
        worst = std::max(worst, std::abs(trace.voltage.at("out")[k] - ramp_response(trace.time[k] - 10e-12, rise)));
    return worst;
}

}

TEST(Transient, StepResponseOfAnRcIsExact)
{
    // a 1 fs edge stands in for the step; both corners are breakpoints
    const double edge = 20e-12;
    const Circuit circuit = rc({{0, edge, edge + 1e-15}, {0, 0, 1}});
    Settings settings;
    const Trace trace = transient(circuit, settings, {"out"}, {0.0});
    double worst = 0;
    for (std::size_t k = 0; k < trace.time.size(); ++k) {
        const double t = trace.time[k] - edge;
        const double exact = t <= 0 ? 0 : 1 - std::exp(-t / tau);
        worst = std::max(worst, std::abs(trace.voltage.at("out")[k] - exact));
    }
    EXPECT_LT(worst, 2e-4);
    EXPECT_NEAR(trace.voltage.at("out").back(), 1 - std::exp(-(trace.time.back() - edge) / tau), 1e-5);
    EXPECT_EQ(trace.backward_euler_steps, 3);
}

TEST(Transient, TrapezoidalRuleConvergesAtSecondOrder)
{
    const double coarse = worst_ramp_error(2e-12);
    const double fine = worst_ramp_error(1e-12);
    const double ratio = coarse / fine;
    EXPECT_GT(ratio, 3.5) << coarse << " " << fine;
    EXPECT_LT(ratio, 4.5) << coarse << " " << fine;
}

TEST(Transient, BackwardEulerAloneIsFirstOrder)
{
    const double rise = 37e-12;
    auto error = [&](double step) {
        const Circuit circuit = rc({{0, 10e-12, 10e-12 + rise}, {0, 0, 1}});
        Settings settings;
        settings.step = step;
        settings.steps = static_cast<long>(std::lround(400e-12 / step));
        settings.integration = Integration::backward_euler;
        const Trace trace = transient(circuit, settings, {"out"}, {0.0});
        double worst = 0;
        for (std::size_t k = 0; k < trace.time.size(); ++k)
            worst = std::max(worst, std::abs(trace.voltage.at("out")[k] - ramp_response(trace.time[k] - 10e-12, rise)));
        return worst;
    };
    const double ratio = error(2e-12) / error(1e-12);
    EXPECT_GT(ratio, 1.7);
    EXPECT_LT(ratio, 2.3);
}

TEST(Transient, TwoPortStagesMatchTheirLinearCircuit)
{
    // a stage whose tables are a resistor from output to ground and a capacitor from input to output
    std::vector<double> axis;
    for (int k = 0; k <= 20; ++k)
        axis.push_back(-0.72 + 0.132 * k);
    std::vector<double> current, input_charge, output_charge;
    for (double input : axis)
        for (double output : axis) {
            current.push_back(output / 5000.0);
            output_charge.push_back(20e-15 * (output - input));
            input_charge.push_back(20e-15 * (input - output));
        }
    const PiecewiseLinear ramp{{0, 5e-12, 105e-12}, {0, 0, 1.2}};

    Circuit tables;
    tables.drive("in", ramp);
    tables.resistor("in", "mid", 2000.0);
    tables.two_port("mid", "out", std::make_shared<BicubicSurface>(axis, axis, current), std::make_shared<BicubicSurface>(axis, axis, input_charge),
                    std::make_shared<BicubicSurface>(axis, axis, output_charge));
    tables.capacitor("out", "0", 50e-15);
    tables.capacitor("mid", "0", 10e-15);

    Circuit linear;
    linear.drive("in", ramp);
    linear.resistor("in", "mid", 2000.0);
    linear.resistor("out", "0", 5000.0);
    linear.capacitor("mid", "out", 20e-15);
    linear.capacitor("out", "0", 50e-15);
    linear.capacitor("mid", "0", 10e-15);

    Settings settings;
    settings.steps = 1000;
    const Trace a = transient(tables, settings, {"mid", "out"}, {0.0, 0.0});
    const Trace b = transient(linear, settings, {"mid", "out"}, {0.0, 0.0});
    for (std::size_t k = 0; k < a.time.size(); k += 50) {
        EXPECT_NEAR(a.voltage.at("out")[k], b.voltage.at("out")[k], 1e-9);
        EXPECT_NEAR(a.voltage.at("mid")[k], b.voltage.at("mid")[k], 1e-9);
    }
    const auto& out = a.voltage.at("out");
    EXPECT_GT(*std::max_element(out.begin(), out.end()), 0.05);
}

TEST(Transient, LargeNetworksUseTheSparseSolver)
{
    Circuit circuit;
    circuit.drive("n0", {{0, 1e-12, 2e-12}, {0, 0, 1}});
    const int sections = 80;
    for (int k = 0; k < sections; ++k) {
        circuit.resistor("n" + std::to_string(k), "n" + std::to_string(k + 1), 10.0);
        circuit.capacitor("n" + std::to_string(k + 1), "0", 1e-15);
    }
    ASSERT_GT(circuit.unknowns(), 64);
    Settings settings;
    settings.steps = 20000;
    const Trace trace = transient(circuit, settings, {"n80"}, std::vector<double>(sections, 0.0));
    // Elmore delay of the ladder is about R C N^2 / 2 = 32 ps, so 10 ns is settled
    EXPECT_NEAR(trace.voltage.at("n80").back(), 1.0, 1e-6);
}

TEST(Transient, TableOutOfRangeNamesNodeAndTime)
{
    Circuit circuit;
    circuit.drive("in", {{0, 10e-12, 20e-12}, {0, 0, 1.2}});
    circuit.resistor("in", "pin", 100.0);
    const std::vector<double> v = {-0.2, 0.0, 0.2, 0.4, 0.6};
    circuit.one_port("pin", std::make_shared<MonotoneCurve>(v, std::vector<double>{0, 0, 0, 0, 0}, "receiver current"),
                     std::make_shared<MonotoneCurve>(v, std::vector<double>{0, 1e-16, 2e-16, 3e-16, 4e-16}, "receiver charge"));
    Settings settings;
    settings.steps = 100;
    try {
        transient(circuit, settings, {"pin"}, {0.0});
        FAIL() << "a voltage past the table must stop the run";
    } catch (const RangeError& error) {
        const std::string text = error.what();
        EXPECT_NE(text.find("node pin"), std::string::npos) << text;
        EXPECT_NE(text.find("ps"), std::string::npos) << text;
    }
}

TEST(Transient, NoConvergenceWithinTheCountFails)
{
    const Circuit circuit = rc({{0, 10e-12, 20e-12}, {0, 0, 1}});
    Settings settings;
    settings.newton_iterations = 0;
    EXPECT_THROW(transient(circuit, settings, {"out"}, {0.0}), ConvergenceError);
}

}
