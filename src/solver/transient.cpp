#include "solver/transient.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include <Eigen/Dense>
#include <Eigen/Sparse>

namespace aglitch::solver {

namespace {

// SPICE's own gmin, so that a node held only by capacitors still has a DC solution
constexpr double minimum_conductance = 1e-12;
constexpr int dense_limit = 64;
constexpr double largest_newton_change = 0.3;

// Dense up to dense_limit unknowns, a list of entries for the sparse solver above it
class Jacobian {
public:
    explicit Jacobian(int size = 0) : size_(size), dense_(size <= dense_limit)
    {
        if (dense_)
            matrix_ = Eigen::MatrixXd::Zero(size, size);
    }

    void add(int row, int column, double value)
    {
        if (dense_)
            matrix_(row, column) += value;
        else
            entries_.emplace_back(row, column, value);
    }

    // share of this plus share of other
    Jacobian combined(double share, const Jacobian& other, double other_share) const
    {
        Jacobian sum(size_);
        if (dense_) {
            sum.matrix_ = share * matrix_ + other_share * other.matrix_;
            return sum;
        }
        sum.entries_.reserve(entries_.size() + other.entries_.size());
        for (const auto& entry : entries_)
            sum.entries_.emplace_back(entry.row(), entry.col(), share * entry.value());
        for (const auto& entry : other.entries_)
            sum.entries_.emplace_back(entry.row(), entry.col(), other_share * entry.value());
        return sum;
    }

    Eigen::VectorXd solve(const Eigen::VectorXd& right) const
    {
        if (dense_)
            return matrix_.partialPivLu().solve(right);
        Eigen::SparseMatrix<double> matrix(size_, size_);
        matrix.setFromTriplets(entries_.begin(), entries_.end());
        Eigen::SparseLU<Eigen::SparseMatrix<double>> factor;
        factor.compute(matrix);
        if (factor.info() != Eigen::Success)
            throw ConvergenceError("the sparse matrix could not be factored");
        return factor.solve(right);
    }

private:
    int size_;
    bool dense_;
    Eigen::MatrixXd matrix_;
    std::vector<Eigen::Triplet<double>> entries_;
};

struct Evaluation {
    Eigen::VectorXd current;
    Eigen::VectorXd charge;
    Jacobian current_jacobian;
    Jacobian charge_jacobian;
};

class Evaluator {
public:
    explicit Evaluator(const Circuit& circuit) : circuit_(circuit), size_(circuit.unknowns()) {}

    Evaluation operator()(const Eigen::VectorXd& x, double time, bool with_charge) const
    {
        Evaluation result;
        result.current = Eigen::VectorXd::Zero(size_);
        result.charge = Eigen::VectorXd::Zero(size_);
        result.current_jacobian = Jacobian(size_);
        result.charge_jacobian = Jacobian(size_);

        for (int node = 0; node < size_; ++node) {
            result.current[node] += minimum_conductance * x[node];
            result.current_jacobian.add(node, node, minimum_conductance);
        }

        for (const Linear& element : circuit_.conductances())
            linear(element, x, time, result.current, result.current_jacobian);
        if (with_charge)
            for (const Linear& element : circuit_.capacitances())
                linear(element, x, time, result.charge, result.charge_jacobian);

        for (const OnePort& port : circuit_.one_ports()) {
            if (port.pin.kind != NodeRef::Kind::unknown)
                continue;
            const double v = voltage(port.pin, x, time);
            const Sample current = sample(*port.current, v, port.pin, time);
            result.current[port.pin.index] += current.value;
            result.current_jacobian.add(port.pin.index, port.pin.index, current.slope);
            if (with_charge) {
                const Sample charge = sample(*port.charge, v, port.pin, time);
                result.charge[port.pin.index] += charge.value;
                result.charge_jacobian.add(port.pin.index, port.pin.index, charge.slope);
            }
        }

        for (const TwoPort& stage : circuit_.two_ports()) {
            const double input = voltage(stage.input, x, time);
            const double output = voltage(stage.output, x, time);
            stamp(stage.output, stage.input, stage.output, sample(*stage.current, input, output, stage.output, time), result.current,
                result.current_jacobian);
            if (with_charge) {
                stamp(stage.output, stage.input, stage.output, sample(*stage.output_charge, input, output, stage.output, time),
                    result.charge, result.charge_jacobian);
                stamp(stage.input, stage.input, stage.output, sample(*stage.input_charge, input, output, stage.input, time),
                    result.charge, result.charge_jacobian);
            }
        }
        return result;
    }

    double voltage(const NodeRef& node, const Eigen::VectorXd& x, double time) const
    {
        switch (node.kind) {
        case NodeRef::Kind::unknown:
            return x[node.index];
        case NodeRef::Kind::driven:
            return circuit_.driven_voltage(node.index, time);
        case NodeRef::Kind::ground:
            break;
        }
        return 0;
    }

private:
    void linear(const Linear& element, const Eigen::VectorXd& x, double time, Eigen::VectorXd& sum,
                Jacobian& jacobian) const
    {
        const double flow = element.value * (voltage(element.a, x, time) - voltage(element.b, x, time));
        if (element.a.kind == NodeRef::Kind::unknown) {
            sum[element.a.index] += flow;
            jacobian.add(element.a.index, element.a.index, element.value);
            if (element.b.kind == NodeRef::Kind::unknown)
                jacobian.add(element.a.index, element.b.index, -element.value);
        }
        if (element.b.kind == NodeRef::Kind::unknown) {
            sum[element.b.index] -= flow;
            jacobian.add(element.b.index, element.b.index, element.value);
            if (element.a.kind == NodeRef::Kind::unknown)
                jacobian.add(element.b.index, element.a.index, -element.value);
        }
    }

    static void stamp(const NodeRef& row, const NodeRef& input, const NodeRef& output, const SurfaceSample& sample, Eigen::VectorXd& sum,
                    Jacobian& jacobian)
    {
        if (row.kind != NodeRef::Kind::unknown)
            return;
        sum[row.index] += sample.value;
        if (input.kind == NodeRef::Kind::unknown)
            jacobian.add(row.index, input.index, sample.along_x);
        if (output.kind == NodeRef::Kind::unknown)
            jacobian.add(row.index, output.index, sample.along_y);
    }

    Sample sample(const MonotoneCurve& table, double v, const NodeRef& node, double time) const
    {
        try {
            return table.at(v);
        } catch (const RangeError& error) {
            throw RangeError(where(node, time) + ": " + error.what());
        }
    }

    SurfaceSample sample(const BicubicSurface& table, double input, double output, const NodeRef& node, double time) const
    {
        try {
            return table.at(input, output);
        } catch (const RangeError& error) {
            throw RangeError(where(node, time) + ": " + error.what());
        }
    }

    std::string where(const NodeRef& node, double time) const
    {
        std::ostringstream text;
        text << "at t = " << time * 1e12 << " ps, node "
             << (node.kind == NodeRef::Kind::unknown ? circuit_.unknown_name(node.index) : std::string("(driven)"));
        return text.str();
    }

    const Circuit& circuit_;
    int size_;
};

int largest(const Eigen::VectorXd& values)
{
    int index = 0;
    values.cwiseAbs().maxCoeff(&index);
    return index;
}

std::string failure(const Circuit& circuit, double time, int iterations, const Eigen::VectorXd& change, const Eigen::VectorXd& residual)
{
    std::ostringstream text;
    text << "Newton did not converge at t = " << time * 1e12 << " ps in " << iterations << " iterations";
    if (change.size() > 0) {
        const int moved = largest(change);
        const int unbalanced = largest(residual);
        text << "; largest change " << std::abs(change[moved]) << " V at node " << circuit.unknown_name(moved)
             << ", largest residual " << std::abs(residual[unbalanced]) << " A at node " << circuit.unknown_name(unbalanced);
    }
    return text.str();
}

void limit(Eigen::VectorXd& change)
{
    const double biggest = change.cwiseAbs().maxCoeff();
    if (biggest > largest_newton_change)
        change *= largest_newton_change / biggest;
}

}

std::vector<double> operating_point(const Circuit& circuit, double time, std::vector<double> guess, const Settings& settings)
{
    const int size = circuit.unknowns();
    if (static_cast<int>(guess.size()) != size)
        throw std::invalid_argument("the operating point needs a guess for each of the " + std::to_string(size) + " nodes");
    Evaluator evaluate(circuit);
    Eigen::VectorXd x = Eigen::Map<Eigen::VectorXd>(guess.data(), size);
    Eigen::VectorXd change = Eigen::VectorXd::Zero(size);

    // damped steps make the DC search take more iterations than a time step
    const int iterations = 4 * settings.newton_iterations;
    for (int iteration = 0; iteration < iterations; ++iteration) {
        const Evaluation state = evaluate(x, time, false);
        if (iteration > 0 && change.cwiseAbs().maxCoeff() < settings.voltage_tolerance &&
            state.current.cwiseAbs().maxCoeff() < settings.current_tolerance)
            return std::vector<double>(x.data(), x.data() + size);
        change = state.current_jacobian.solve(-state.current);
        limit(change);
        x += change;
    }
    throw ConvergenceError("operating point: " + failure(circuit, time, iterations, change, evaluate(x, time, false).current));
}

Trace transient(const Circuit& circuit, const Settings& settings, const std::vector<std::string>& probes, std::vector<double> guess)
{
    if (!(settings.step > 0) || settings.steps < 1)
        throw std::invalid_argument("the transient needs a positive step and at least one step");
    const int size = circuit.unknowns();
    Evaluator evaluate(circuit);

    std::vector<NodeRef> probed;
    for (const std::string& name : probes)
        probed.push_back(circuit.find(name));

    // time points: the fixed grid with every breakpoint of a source put in
    std::vector<double> times;
    std::vector<bool> after_breakpoint;
    const std::vector<double> corners = circuit.breakpoints();
    std::size_t next_corner = 0;
    while (next_corner < corners.size() && corners[next_corner] <= 0)
        ++next_corner;
    bool restart = true;
    for (long k = 1; k <= settings.steps; ++k) {
        const double regular = settings.step * static_cast<double>(k);
        while (next_corner < corners.size() && corners[next_corner] < regular - 1e-3 * settings.step) {
            times.push_back(corners[next_corner]);
            after_breakpoint.push_back(restart);
            restart = true;
            ++next_corner;
        }
        const bool on_corner = next_corner < corners.size() && std::abs(corners[next_corner] - regular) <= 1e-3 * settings.step;
        times.push_back(on_corner ? corners[next_corner] : regular);
        after_breakpoint.push_back(restart);
        restart = on_corner;
        if (on_corner)
            ++next_corner;
    }

    Trace trace;
    std::vector<double> start = operating_point(circuit, 0.0, std::move(guess), settings);
    Eigen::VectorXd x = Eigen::Map<Eigen::VectorXd>(start.data(), size);

    auto record = [&](double time) {
        trace.time.push_back(time);
        for (std::size_t p = 0; p < probes.size(); ++p)
            trace.voltage[probes[p]].push_back(evaluate.voltage(probed[p], x, time));
    };
    record(0.0);

    Evaluation previous = evaluate(x, 0.0, true);
    double previous_time = 0.0;
    for (std::size_t n = 0; n < times.size(); ++n) {
        const double time = times[n];
        const double width = time - previous_time;
        const bool euler = settings.integration == Integration::backward_euler || after_breakpoint[n];
        trace.backward_euler_steps += euler;

        Eigen::VectorXd change = Eigen::VectorXd::Zero(size);
        Eigen::VectorXd residual;
        bool converged = false;
        int iteration = 0;
        Evaluation state;
        for (; iteration <= settings.newton_iterations; ++iteration) {
            state = evaluate(x, time, true);
            Jacobian jacobian;
            if (euler) {
                residual = (state.charge - previous.charge) / width + state.current;
                jacobian = state.current_jacobian.combined(1.0, state.charge_jacobian, 1.0 / width);
            } else {
                residual = (state.charge - previous.charge) / width + 0.5 * (state.current + previous.current);
                jacobian = state.current_jacobian.combined(0.5, state.charge_jacobian, 1.0 / width);
            }

            if (iteration > 0 && change.cwiseAbs().maxCoeff() < settings.voltage_tolerance &&
                residual.cwiseAbs().maxCoeff() < settings.current_tolerance) {
                converged = true;
                break;
            }
            if (iteration == settings.newton_iterations)
                break;
            change = jacobian.solve(-residual);
            limit(change);
            x += change;
        }
        trace.newton_iterations += iteration;
        if (!converged)
            throw ConvergenceError(failure(circuit, time, iteration, change, residual));

        previous = std::move(state);
        previous_time = time;
        record(time);
    }
    return trace;
}

}
