#include <algorithm>
#include <cmath>
#include <memory>
#include <map>
#include <random>

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include "solver/band.hpp"
#include "solver/newton_matrix.hpp"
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

TEST(Transient, LongLadderSettles)
{
    Circuit circuit;
    circuit.drive("n0", {{0, 1e-12, 2e-12}, {0, 0, 1}});
    const int sections = 80;
    for (int k = 0; k < sections; ++k) {
        circuit.resistor("n" + std::to_string(k), "n" + std::to_string(k + 1), 10.0);
        circuit.capacitor("n" + std::to_string(k + 1), "0", 1e-15);
    }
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

TEST(Transient, OneIterationShortOfTheCountFails)
{
    // the first step starts from the operating point, so its second solve is the first that can settle
    const Circuit circuit = rc({{0, 10e-12, 20e-12}, {0, 0, 1}});
    Settings settings;
    settings.newton_iterations = 1;
    try {
        transient(circuit, settings, {"out"}, {0.0});
        FAIL() << "one iteration cannot settle a step";
    } catch (const ConvergenceError& error) {
        EXPECT_NE(std::string(error.what()).find("node out"), std::string::npos) << error.what();
    }
    settings.newton_iterations = 2;
    EXPECT_NO_THROW(transient(circuit, settings, {"out"}, {0.0}));
}

// Two coupled RC lines of 8 nodes each, their nodes named in the order given
Circuit coupled_lines(const std::vector<std::string>& order)
{
    Circuit circuit;
    circuit.drive("in", {{0, 10e-12, 60e-12}, {0, 0, 1.2}});
    for (const std::string& name : order)
        circuit.node(name);
    circuit.resistor("in", "a0", 300.0);
    circuit.resistor("0", "v0", 2000.0);
    for (int k = 0; k < 8; ++k) {
        const std::string a = "a" + std::to_string(k);
        const std::string v = "v" + std::to_string(k);
        if (k < 7) {
            circuit.resistor(a, "a" + std::to_string(k + 1), 40.0 + k);
            circuit.resistor(v, "v" + std::to_string(k + 1), 55.0 - k);
        }
        circuit.capacitor(a, "0", 2e-15 + 1e-16 * k);
        circuit.capacitor(v, "0", 3e-15 - 1e-16 * k);
        circuit.capacitor(a, v, 5e-15);
    }
    return circuit;
}

TEST(Transient, UnknownsInAnyOrderGiveTheSameWaveform)
{
    std::vector<std::string> along;
    for (int k = 0; k < 8; ++k) {
        along.push_back("a" + std::to_string(k));
        along.push_back("v" + std::to_string(k));
    }
    std::vector<std::string> scrambled = along;
    std::mt19937 random(1481);
    std::shuffle(scrambled.begin(), scrambled.end(), random);
    ASSERT_NE(scrambled, along);

    Settings settings;
    settings.steps = 600;
    const std::vector<double> start(16, 0.0);
    const Trace a = transient(coupled_lines(along), settings, {"v7", "a7"}, start);
    const Trace b = transient(coupled_lines(scrambled), settings, {"v7", "a7"}, start);
    ASSERT_EQ(a.time.size(), b.time.size());
    double largest = 0;
    for (std::size_t k = 0; k < a.time.size(); ++k) {
        EXPECT_NEAR(a.voltage.at("v7")[k], b.voltage.at("v7")[k], 1e-9);
        EXPECT_NEAR(a.voltage.at("a7")[k], b.voltage.at("a7")[k], 1e-9);
        largest = std::max(largest, a.voltage.at("v7")[k]);
    }
    EXPECT_GT(largest, 0.05);
}

// Newton starts each step from the solutions before it. On this RC (tau = 0.25 ps, two steps) the line through the
// first two points after the edge reaches 1.33 V, past the pin's table, while the waveform settles at 1 V.
TEST(Transient, GuessPastATableEdgeFallsBackToTheLastSolution)
{
    Circuit circuit;
    circuit.drive("in", {{0, 1e-12, 1e-12 + 1e-15}, {0, 0, 1}});
    circuit.resistor("in", "pin", 250.0);
    circuit.capacitor("pin", "0", 1e-15);
    const std::vector<double> v = {-0.2, 0.2, 0.6, 1.0, 1.2};
    circuit.one_port("pin", std::make_shared<MonotoneCurve>(v, std::vector<double>{0, 0, 0, 0, 0}, "pin current"),
                     std::make_shared<MonotoneCurve>(v, std::vector<double>{-2e-17, 2e-17, 6e-17, 10e-17, 12e-17}, "pin charge"));
    Settings settings;
    settings.steps = 40;
    const Trace trace = transient(circuit, settings, {"pin"}, {0.0});
    const std::vector<double>& pin = trace.voltage.at("pin");
    EXPECT_LE(*std::max_element(pin.begin(), pin.end()), 1.0 + 1e-9);
    EXPECT_NEAR(pin.back(), 1.0, 1e-6);
}

// BAND AND DENSE FACTORS

namespace {

Eigen::MatrixXd random_band(int size, int lower, int upper, double diagonal, std::mt19937& random)
{
    std::uniform_real_distribution<double> value(-1.0, 1.0);
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(size, size);
    for (int row = 0; row < size; ++row)
        for (int column = std::max(0, row - lower); column <= std::min(size - 1, row + upper); ++column)
            matrix(row, column) = row == column ? diagonal * value(random) : value(random);
    return matrix;
}

BandMatrix band_of(const Eigen::MatrixXd& matrix, int lower, int upper)
{
    BandMatrix band(static_cast<int>(matrix.rows()), lower, upper);
    for (int row = 0; row < matrix.rows(); ++row)
        for (int column = 0; column < matrix.cols(); ++column)
            if (band.inside(row, column))
                band.values()[band.slot(row, column)] = matrix(row, column);
    return band;
}

}

TEST(BandMatrix, SolvesLikeADenseLuForEveryWidth)
{
    std::mt19937 random(1481);
    bool swapped = false;
    bool kept = false;
    for (int size : {1, 2, 5, 27, 40})
        for (auto [lower, upper] : {std::pair{0, 0}, std::pair{1, 1}, std::pair{2, 2}, std::pair{3, 3}, std::pair{4, 4}, std::pair{6, 6},
                                    std::pair{2, 1}, std::pair{1, 3}})
            // a large diagonal keeps it as pivot, a small one makes rows swap
            for (double diagonal : {20.0, 0.01}) {
                const Eigen::MatrixXd matrix = random_band(size, lower, upper, diagonal, random);
                const Eigen::VectorXd right = Eigen::VectorXd::Random(size);
                BandMatrix band = band_of(matrix, lower, upper);
                ASSERT_EQ(band.factor(), -1) << size << " " << lower << " " << upper;
                Eigen::VectorXd solution = right;
                band.solve(solution.data());
                const Eigen::VectorXd expected = matrix.partialPivLu().solve(right);
                EXPECT_LT((solution - expected).norm(), 1e-9 * (1 + expected.norm())) << size << " " << lower << " " << upper << " " << diagonal;
                swapped |= band.swapped();
                kept |= !band.swapped() && size > 2 && lower > 0;
            }
    EXPECT_TRUE(swapped);
    EXPECT_TRUE(kept);
}

TEST(BandMatrix, ZeroOrNotANumberPivotNamesItsColumn)
{
    std::mt19937 random(7);
    Eigen::MatrixXd matrix = random_band(6, 2, 2, 20.0, random);
    matrix.col(3).setZero();
    BandMatrix zero = band_of(matrix, 2, 2);
    EXPECT_EQ(zero.factor(), 3);

    for (int row : {4, 5}) {
        matrix = random_band(6, 2, 2, 20.0, random);
        matrix(row, 4) = std::nan("");
        BandMatrix not_a_number = band_of(matrix, 2, 2);
        EXPECT_EQ(not_a_number.factor(), 4) << row;
    }
}

TEST(BandMatrix, EntryOutsideTheBandFails)
{
    const BandMatrix band(5, 1, 2);
    EXPECT_NO_THROW(band.slot(3, 2));
    EXPECT_NO_THROW(band.slot(1, 3));
    EXPECT_THROW(band.slot(3, 1), std::out_of_range);
    EXPECT_THROW(band.slot(0, 3), std::out_of_range);
    EXPECT_THROW(band.slot(5, 5), std::out_of_range);
    EXPECT_THROW(BandMatrix(4, -1, 1), std::invalid_argument);
}

TEST(DenseMatrix, SolvesLikeEigenAndNamesAZeroPivot)
{
    std::mt19937 random(1481);
    for (int size = 1; size <= 9; ++size) {
        const Eigen::MatrixXd matrix = random_band(size, size, size, 0.01, random);
        const Eigen::VectorXd right = Eigen::VectorXd::Random(size);
        DenseMatrix dense(size);
        for (int row = 0; row < size; ++row)
            for (int column = 0; column < size; ++column)
                dense(row, column) = matrix(row, column);
        ASSERT_EQ(dense.factor(), -1);
        Eigen::VectorXd solution = right;
        dense.solve(solution.data());
        const Eigen::VectorXd expected = matrix.partialPivLu().solve(right);
        EXPECT_LT((solution - expected).norm(), 1e-9 * (1 + expected.norm())) << size;
    }
    DenseMatrix singular(3);
    singular(0, 0) = 1;
    singular(1, 0) = 2;
    singular(2, 2) = 1;
    EXPECT_EQ(singular.factor(), 1);
    DenseMatrix not_a_number(3);
    not_a_number(0, 0) = 1;
    not_a_number(1, 1) = 1;
    not_a_number(2, 1) = std::nan("");
    not_a_number(2, 2) = 1;
    EXPECT_EQ(not_a_number.factor(), 1);
}

// NEWTON MATRIX

namespace {

struct Chain {
    std::vector<LinearEntry> linear;
    std::vector<std::pair<int, int>> tables;
    std::vector<double> table_values;
};

// Two interleaved RC lines with a few table entries at the given unknowns
Chain chain(int size, const std::vector<int>& table_nodes, std::mt19937& random)
{
    std::uniform_real_distribution<double> value(0.5, 2.0);
    std::map<std::pair<int, int>, LinearEntry> sum;
    auto link = [&](int a, int b, double conductance, double capacitance) {
        for (auto [row, column] : {std::pair{a, a}, std::pair{b, b}}) {
            sum[{row, column}].conductance += conductance;
            sum[{row, column}].capacitance += capacitance;
        }
        sum[{a, b}].conductance -= conductance;
        sum[{a, b}].capacitance -= capacitance;
        sum[{b, a}].conductance -= conductance;
        sum[{b, a}].capacitance -= capacitance;
    };
    for (int k = 0; k + 2 < size; ++k)
        link(k, k + 2, 1e-2 * value(random), 0);
    for (int k = 0; k + 1 < size; k += 2)
        link(k, k + 1, 0, 5e-15 * value(random));
    for (int k = 0; k < size; ++k) {
        sum[{k, k}].conductance += 1e-12;
        sum[{k, k}].capacitance += 2e-15 * value(random);
    }
    Chain made;
    for (auto& [where, entry] : sum) {
        entry.row = where.first;
        entry.column = where.second;
        made.linear.push_back(entry);
    }
    std::uniform_real_distribution<double> table(-3e-3, 3e-3);
    for (int a : table_nodes)
        for (int b : table_nodes)
            if (std::abs(a - b) <= 2) {
                made.tables.emplace_back(a, b);
                made.table_values.push_back(table(random));
            }
    return made;
}

Eigen::MatrixXd assembled(const Chain& made, int size, double current_share, double charge_share)
{
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(size, size);
    for (const LinearEntry& entry : made.linear)
        matrix(entry.row, entry.column) += current_share * entry.conductance + charge_share * entry.capacitance;
    for (std::size_t k = 0; k < made.tables.size(); ++k)
        matrix(made.tables[k].first, made.tables[k].second) += made.table_values[k];
    return matrix;
}

}

TEST(NewtonMatrix, CondensedSolveMatchesTheWholeMatrix)
{
    std::mt19937 random(1481);
    const int size = 27;
    const Chain made = chain(size, {0, 1, 2, 25, 26}, random);
    NewtonMatrix matrix(size, 2, made.linear, made.tables);
    EXPECT_EQ(matrix.boundary(), 5);
    for (auto [current_share, charge_share] : {std::pair{0.5, 2e12}, std::pair{1.0, 4e12}, std::pair{0.5, 2e12}, std::pair{1.0, 0.0}}) {
        ASSERT_EQ(matrix.factor(current_share, charge_share, made.table_values), -1);
        EXPECT_EQ(matrix.condensed(), charge_share > 0);
        const Eigen::VectorXd right = Eigen::VectorXd::Random(size) * 1e-6;
        Eigen::VectorXd solution = right;
        matrix.solve(solution.data());
        const Eigen::VectorXd expected = assembled(made, size, current_share, charge_share).partialPivLu().solve(right);
        EXPECT_LT((solution - expected).norm(), 1e-10 * expected.norm()) << current_share << " " << charge_share;
    }
}

TEST(NewtonMatrix, TablesAtMostUnknownsFactorTheWholeBand)
{
    std::mt19937 random(7);
    const int size = 20;
    std::vector<int> nodes;
    for (int k = 0; k < 17; ++k)
        nodes.push_back(k);
    const Chain made = chain(size, nodes, random);
    NewtonMatrix matrix(size, 2, made.linear, made.tables);
    ASSERT_EQ(matrix.factor(0.5, 2e12, made.table_values), -1);
    EXPECT_FALSE(matrix.condensed());
    const Eigen::VectorXd right = Eigen::VectorXd::Random(size) * 1e-6;
    Eigen::VectorXd solution = right;
    matrix.solve(solution.data());
    const Eigen::VectorXd expected = assembled(made, size, 0.5, 2e12).partialPivLu().solve(right);
    EXPECT_LT((solution - expected).norm(), 1e-10 * expected.norm());
}

}
