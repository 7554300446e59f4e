#include "solver/transient.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <queue>
#include <sstream>

#include <Eigen/Dense>

#include "solver/newton_matrix.hpp"

namespace aglitch::solver {

namespace {

// SPICE's own gmin, so that a node held only by capacitors still has a DC solution
constexpr double minimum_conductance = 1e-12;
constexpr double largest_newton_change = 0.3;

// ORDERING

using Neighbours = std::vector<std::vector<int>>;

int bandwidth(const Neighbours& neighbours, const std::vector<int>& position)
{
    int widest = 0;
    for (std::size_t node = 0; node < neighbours.size(); ++node)
        for (int other : neighbours[node])
            widest = std::max(widest, std::abs(position[node] - position[other]));
    return widest;
}

// Reverse Cuthill-McKee, each component started from a node of least degree
std::vector<int> reverse_cuthill_mckee(const Neighbours& neighbours)
{
    const int size = static_cast<int>(neighbours.size());
    std::vector<int> by_degree(size);
    std::iota(by_degree.begin(), by_degree.end(), 0);
    auto degree = [&](int node) { return neighbours[node].size(); };
    std::stable_sort(by_degree.begin(), by_degree.end(), [&](int a, int b) { return degree(a) < degree(b); });

    std::vector<int> visit;
    std::vector<bool> seen(size, false);
    for (int start : by_degree) {
        if (seen[start])
            continue;
        std::queue<int> waiting;
        waiting.push(start);
        seen[start] = true;
        while (!waiting.empty()) {
            const int node = waiting.front();
            waiting.pop();
            visit.push_back(node);
            std::vector<int> next;
            for (int other : neighbours[node])
                if (!seen[other]) {
                    seen[other] = true;
                    next.push_back(other);
                }
            std::stable_sort(next.begin(), next.end(), [&](int a, int b) { return degree(a) < degree(b); });
            for (int other : next)
                waiting.push(other);
        }
    }
    std::vector<int> position(size);
    for (int k = 0; k < size; ++k)
        position[visit[k]] = size - 1 - k;
    return position;
}

// EQUATIONS

// An unknown in the solver's order, a driven source, or ground
struct Terminal {
    int unknown = -1;
    int source = -1;
};

// G or C by its diagonals, each zero where it leaves the matrix, and only the diagonals that hold an entry. The
// product pads x with zeros at both ends, so that every diagonal runs over all rows and the rows vectorise.
class BandProduct {
public:
    BandProduct() = default;
    BandProduct(int size, int width) : size_(size), width_(width), values_(static_cast<std::size_t>(size) * (2 * width + 1), 0.0) {}

    void add(int row, int column, double value)
    {
        values_[static_cast<std::size_t>(column - row + width_) * size_ + row] += value;
        const int diagonal = column - row + width_;
        if (value != 0 && std::find(diagonals_.begin(), diagonals_.end(), diagonal) == diagonals_.end())
            diagonals_.push_back(diagonal);
    }

    // y = A x, where padded holds x with as many zeros before and after it as the band is wide
    void apply(const double* __restrict padded, double* __restrict y) const
    {
        const int size = size_;
        if (diagonals_.empty()) {
            std::fill(y, y + size, 0.0);
            return;
        }
        {
            const double* __restrict values = &values_[static_cast<std::size_t>(diagonals_.front()) * size];
            const double* __restrict shifted = padded + diagonals_.front();
            for (int i = 0; i < size; ++i)
                y[i] = values[i] * shifted[i];
        }
        for (std::size_t k = 1; k < diagonals_.size(); ++k) {
            const int diagonal = diagonals_[k];
            const double* __restrict values = &values_[static_cast<std::size_t>(diagonal) * size];
            const double* __restrict shifted = padded + diagonal;
            for (int i = 0; i < size; ++i)
                y[i] += values[i] * shifted[i];
        }
    }

private:
    int size_ = 0;
    int width_ = 0;
    std::vector<double> values_;
    std::vector<int> diagonals_;
};

// value times a driven voltage, added at row
struct Coupling {
    int row = 0;
    int source = 0;
    double value = 0;
};

struct OnePortElement {
    int pin = 0;
    NodeRef node;
    const MonotoneCurve* current = nullptr;
    const MonotoneCurve* charge = nullptr;
    int entry = 0;
    bool one_grid = false;

    // the last samples, kept for a pin voltage that has not moved
    CurvePlace place;
    double voltage = 0;
    bool known = false;
    bool known_charge = false;
    Sample current_sample;
    Sample charge_sample;
};

struct TwoPortElement {
    Terminal input;
    Terminal output;
    NodeRef input_node;
    NodeRef output_node;
    const BicubicSurface* current = nullptr;
    const BicubicSurface* input_charge = nullptr;
    const BicubicSurface* output_charge = nullptr;
    // table entries of the Newton matrix, -1 where a terminal is not an unknown
    int output_from_input = -1;
    int output_from_output = -1;
    int input_from_input = -1;
    int input_from_output = -1;
    bool one_grid = false;

    SurfacePlace place;
    double input_voltage = 0;
    double output_voltage = 0;
    bool known = false;
    bool known_charge = false;
    SurfaceSample current_sample;
    SurfaceSample input_charge_sample;
    SurfaceSample output_charge_sample;
};

// The circuit's equations in an order that keeps the matrix banded. Every buffer is sized here,
// so that the time steps allocate nothing.
class Equations {
public:
    explicit Equations(const Circuit& circuit);

    int size() const { return size_; }
    int unknown_of(int position) const { return unknown_of_[position]; }
    int position_of(int unknown) const { return position_of_[unknown]; }

    // Currents and charges into every unknown at x, and the table slopes
    void evaluate(const Eigen::VectorXd& x, double time, bool with_charge);
    const Eigen::VectorXd& current() const { return current_; }
    const Eigen::VectorXd& charge() const { return charge_; }

    // current_share dI/dx + charge_share dQ/dx, factored; a zero pivot names its node and the time
    void factor(double current_share, double charge_share, double time);
    void solve(Eigen::VectorXd& right) { matrix_.solve(right.data()); }

    double voltage(const NodeRef& node, const Eigen::VectorXd& x, double time) const;
    std::string where(const NodeRef& node, double time) const;

private:
    Terminal terminal(const NodeRef& node) const;
    int table_entry(int row, int column);
    double voltage(const Terminal& terminal, const Eigen::VectorXd& x) const;
    CurvePlace place(const MonotoneCurve& table, double v, const NodeRef& node, double time) const;
    SurfacePlace place(const BicubicSurface& table, double input, double output, const NodeRef& node, double time) const;
    Sample sample(const MonotoneCurve& table, double v, const NodeRef& node, double time) const;
    SurfaceSample sample(const BicubicSurface& table, double input, double output, const NodeRef& node, double time) const;

    const Circuit& circuit_;
    int size_;
    std::vector<int> position_of_;
    std::vector<int> unknown_of_;

    BandProduct conductance_;
    BandProduct capacitance_;
    std::vector<double> padded_;
    int width_ = 0;
    std::vector<Coupling> conductance_sources_;
    std::vector<Coupling> capacitance_sources_;
    std::vector<OnePortElement> one_ports_;
    std::vector<TwoPortElement> two_ports_;

    std::vector<double> sources_;
    Eigen::VectorXd current_;
    Eigen::VectorXd charge_;

    std::vector<std::pair<int, int>> table_entries_;
    std::vector<double> table_jacobian_;
    NewtonMatrix matrix_;
};

Equations::Equations(const Circuit& circuit) : circuit_(circuit), size_(circuit.unknowns())
{
    // STRUCTURE AND ORDER
    Neighbours neighbours(size_);
    auto connect = [&](const NodeRef& a, const NodeRef& b) {
        if (a.kind == NodeRef::Kind::unknown && b.kind == NodeRef::Kind::unknown && a.index != b.index) {
            neighbours[a.index].push_back(b.index);
            neighbours[b.index].push_back(a.index);
        }
    };
    for (const Linear& element : circuit.conductances())
        connect(element.a, element.b);
    for (const Linear& element : circuit.capacitances())
        connect(element.a, element.b);
    for (const TwoPort& stage : circuit.two_ports())
        connect(stage.input, stage.output);

    std::vector<int> natural(size_);
    std::iota(natural.begin(), natural.end(), 0);
    const std::vector<int> reordered = reverse_cuthill_mckee(neighbours);
    position_of_ = bandwidth(neighbours, reordered) < bandwidth(neighbours, natural) ? reordered : natural;
    const int width = bandwidth(neighbours, position_of_);
    unknown_of_.assign(size_, 0);
    for (int unknown = 0; unknown < size_; ++unknown)
        unknown_of_[position_of_[unknown]] = unknown;

    // LINEAR ELEMENTS, STAMPED ONCE
    std::map<std::pair<int, int>, LinearEntry> linear;
    auto stamp = [&](const std::vector<Linear>& elements, double LinearEntry::*part, std::vector<Coupling>& couplings) {
        for (const Linear& element : elements) {
            const Terminal a = terminal(element.a);
            const Terminal b = terminal(element.b);
            for (const auto& [row, other] : {std::pair{a, b}, std::pair{b, a}}) {
                if (row.unknown < 0)
                    continue;
                linear[{row.unknown, row.unknown}].*part += element.value;
                if (other.unknown >= 0)
                    linear[{row.unknown, other.unknown}].*part -= element.value;
                else if (other.source >= 0)
                    couplings.push_back({row.unknown, other.source, -element.value});
            }
        }
    };
    std::vector<Linear> conductances = circuit.conductances();
    for (int unknown = 0; unknown < size_; ++unknown)
        conductances.push_back({NodeRef{NodeRef::Kind::unknown, unknown}, NodeRef{}, minimum_conductance});
    stamp(conductances, &LinearEntry::conductance, conductance_sources_);
    stamp(circuit.capacitances(), &LinearEntry::capacitance, capacitance_sources_);

    std::vector<LinearEntry> entries;
    conductance_ = BandProduct(size_, width);
    capacitance_ = BandProduct(size_, width);
    padded_.assign(size_ + 2 * width, 0.0);
    width_ = width;
    for (auto& [where, entry] : linear) {
        entry.row = where.first;
        entry.column = where.second;
        entries.push_back(entry);
        conductance_.add(entry.row, entry.column, entry.conductance);
        capacitance_.add(entry.row, entry.column, entry.capacitance);
    }

    // TABLE ELEMENTS
    for (const OnePort& port : circuit.one_ports()) {
        if (port.pin.kind != NodeRef::Kind::unknown)
            continue;
        OnePortElement element;
        element.pin = position_of_[port.pin.index];
        element.node = port.pin;
        element.current = port.current.get();
        element.charge = port.charge.get();
        element.entry = table_entry(element.pin, element.pin);
        element.one_grid = element.current->same_grid(*element.charge);
        one_ports_.push_back(element);
    }
    for (const TwoPort& stage : circuit.two_ports()) {
        TwoPortElement element;
        element.input = terminal(stage.input);
        element.output = terminal(stage.output);
        element.input_node = stage.input;
        element.output_node = stage.output;
        element.current = stage.current.get();
        element.input_charge = stage.input_charge.get();
        element.output_charge = stage.output_charge.get();
        element.one_grid = element.current->same_grid(*element.input_charge) && element.current->same_grid(*element.output_charge);
        const int in = element.input.unknown;
        const int out = element.output.unknown;
        if (out >= 0 && in >= 0)
            element.output_from_input = table_entry(out, in);
        if (out >= 0)
            element.output_from_output = table_entry(out, out);
        if (in >= 0)
            element.input_from_input = table_entry(in, in);
        if (in >= 0 && out >= 0)
            element.input_from_output = table_entry(in, out);
        two_ports_.push_back(element);
    }
    table_jacobian_.assign(table_entries_.size(), 0.0);
    matrix_ = NewtonMatrix(size_, width, entries, table_entries_);

    sources_.assign(circuit.sources(), 0.0);
    current_ = Eigen::VectorXd::Zero(size_);
    charge_ = Eigen::VectorXd::Zero(size_);
}

int Equations::table_entry(int row, int column)
{
    const auto found = std::find(table_entries_.begin(), table_entries_.end(), std::pair{row, column});
    if (found != table_entries_.end())
        return static_cast<int>(found - table_entries_.begin());
    table_entries_.emplace_back(row, column);
    return static_cast<int>(table_entries_.size()) - 1;
}

Terminal Equations::terminal(const NodeRef& node) const
{
    Terminal made;
    if (node.kind == NodeRef::Kind::unknown)
        made.unknown = position_of_[node.index];
    else if (node.kind == NodeRef::Kind::driven)
        made.source = node.index;
    return made;
}

double Equations::voltage(const Terminal& terminal, const Eigen::VectorXd& x) const
{
    if (terminal.unknown >= 0)
        return x[terminal.unknown];
    if (terminal.source >= 0)
        return sources_[terminal.source];
    return 0;
}

double Equations::voltage(const NodeRef& node, const Eigen::VectorXd& x, double time) const
{
    switch (node.kind) {
    case NodeRef::Kind::unknown:
        return x[position_of_[node.index]];
    case NodeRef::Kind::driven:
        return circuit_.driven_voltage(node.index, time);
    case NodeRef::Kind::ground:
        break;
    }
    return 0;
}

void Equations::evaluate(const Eigen::VectorXd& x, double time, bool with_charge)
{
    for (std::size_t source = 0; source < sources_.size(); ++source)
        sources_[source] = circuit_.driven_voltage(static_cast<int>(source), time);

    // linear part
    std::copy(x.data(), x.data() + size_, padded_.begin() + width_);
    conductance_.apply(padded_.data(), current_.data());
    for (const Coupling& coupling : conductance_sources_)
        current_[coupling.row] += coupling.value * sources_[coupling.source];
    if (with_charge) {
        capacitance_.apply(padded_.data(), charge_.data());
        for (const Coupling& coupling : capacitance_sources_)
            charge_[coupling.row] += coupling.value * sources_[coupling.source];
    }

    // table parts, sampled again only where their voltages moved; tables on one grid share the search
    for (OnePortElement& port : one_ports_) {
        const double v = x[port.pin];
        if (!port.known || v != port.voltage) {
            port.place = place(*port.current, v, port.node, time);
            port.current_sample = port.current->at(port.place);
            port.voltage = v;
            port.known = true;
            port.known_charge = false;
        }
        current_[port.pin] += port.current_sample.value;
        if (with_charge) {
            if (!port.known_charge) {
                port.charge_sample = port.one_grid ? port.charge->at(port.place) : sample(*port.charge, v, port.node, time);
                port.known_charge = true;
            }
            charge_[port.pin] += port.charge_sample.value;
        }
    }

    for (TwoPortElement& stage : two_ports_) {
        const double input = voltage(stage.input, x);
        const double output = voltage(stage.output, x);
        if (!stage.known || input != stage.input_voltage || output != stage.output_voltage) {
            stage.place = place(*stage.current, input, output, stage.output_node, time);
            stage.current_sample = stage.current->at(stage.place);
            stage.input_voltage = input;
            stage.output_voltage = output;
            stage.known = true;
            stage.known_charge = false;
        }
        if (stage.output.unknown >= 0)
            current_[stage.output.unknown] += stage.current_sample.value;
        if (with_charge) {
            if (!stage.known_charge) {
                if (stage.one_grid) {
                    stage.output_charge_sample = stage.output_charge->at(stage.place);
                    stage.input_charge_sample = stage.input_charge->at(stage.place);
                } else {
                    stage.output_charge_sample = sample(*stage.output_charge, input, output, stage.output_node, time);
                    stage.input_charge_sample = sample(*stage.input_charge, input, output, stage.input_node, time);
                }
                stage.known_charge = true;
            }
            if (stage.output.unknown >= 0)
                charge_[stage.output.unknown] += stage.output_charge_sample.value;
            if (stage.input.unknown >= 0)
                charge_[stage.input.unknown] += stage.input_charge_sample.value;
        }
    }
}

void Equations::factor(double current_share, double charge_share, double time)
{
    std::fill(table_jacobian_.begin(), table_jacobian_.end(), 0.0);
    for (const OnePortElement& port : one_ports_)
        table_jacobian_[port.entry] += current_share * port.current_sample.slope + charge_share * port.charge_sample.slope;
    for (const TwoPortElement& stage : two_ports_) {
        if (stage.output_from_input >= 0)
            table_jacobian_[stage.output_from_input] +=
                current_share * stage.current_sample.along_x + charge_share * stage.output_charge_sample.along_x;
        if (stage.output_from_output >= 0)
            table_jacobian_[stage.output_from_output] +=
                current_share * stage.current_sample.along_y + charge_share * stage.output_charge_sample.along_y;
        if (stage.input_from_input >= 0)
            table_jacobian_[stage.input_from_input] += charge_share * stage.input_charge_sample.along_x;
        if (stage.input_from_output >= 0)
            table_jacobian_[stage.input_from_output] += charge_share * stage.input_charge_sample.along_y;
    }

    const int singular = matrix_.factor(current_share, charge_share, table_jacobian_);
    if (singular >= 0)
        throw ConvergenceError("the Newton matrix is singular " + where(NodeRef{NodeRef::Kind::unknown, unknown_of_[singular]}, time));
}

CurvePlace Equations::place(const MonotoneCurve& table, double v, const NodeRef& node, double time) const
{
    try {
        return table.place(v);
    } catch (const RangeError& error) {
        throw RangeError(where(node, time) + ": " + error.what());
    }
}

SurfacePlace Equations::place(const BicubicSurface& table, double input, double output, const NodeRef& node, double time) const
{
    try {
        return table.place(input, output);
    } catch (const RangeError& error) {
        throw RangeError(where(node, time) + ": " + error.what());
    }
}

Sample Equations::sample(const MonotoneCurve& table, double v, const NodeRef& node, double time) const
{
    try {
        return table.at(v);
    } catch (const RangeError& error) {
        throw RangeError(where(node, time) + ": " + error.what());
    }
}

SurfaceSample Equations::sample(const BicubicSurface& table, double input, double output, const NodeRef& node, double time) const
{
    try {
        return table.at(input, output);
    } catch (const RangeError& error) {
        throw RangeError(where(node, time) + ": " + error.what());
    }
}

std::string Equations::where(const NodeRef& node, double time) const
{
    std::ostringstream text;
    text << "at t = " << time * 1e12 << " ps, node "
         << (node.kind == NodeRef::Kind::unknown ? circuit_.unknown_name(node.index) : std::string("(driven)"));
    return text.str();
}

// NEWTON

int largest(const Eigen::VectorXd& values)
{
    int index = 0;
    values.cwiseAbs().maxCoeff(&index);
    return index;
}

std::string failure(const Circuit& circuit, const Equations& equations, double time, int iterations, const Eigen::VectorXd& change,
                    const Eigen::VectorXd& residual)
{
    std::ostringstream text;
    text << "Newton did not converge at t = " << time * 1e12 << " ps in " << iterations << " iterations";
    if (change.size() > 0) {
        const int moved = largest(change);
        const int unbalanced = largest(residual);
        text << "; largest change " << std::abs(change[moved]) << " V at node " << circuit.unknown_name(equations.unknown_of(moved))
             << ", largest residual " << std::abs(residual[unbalanced]) << " A at node "
             << circuit.unknown_name(equations.unknown_of(unbalanced));
    }
    return text.str();
}

void limit(Eigen::VectorXd& change)
{
    const double biggest = change.cwiseAbs().maxCoeff();
    if (biggest > largest_newton_change)
        change *= largest_newton_change / biggest;
}

bool settled(const Eigen::VectorXd& change, const Eigen::VectorXd& residual, const Settings& settings)
{
    return change.cwiseAbs().maxCoeff() < settings.voltage_tolerance && residual.cwiseAbs().maxCoeff() < settings.current_tolerance;
}

Eigen::VectorXd ordered(const std::vector<double>& values, const Equations& equations, const char* what)
{
    if (static_cast<int>(values.size()) != equations.size())
        throw std::invalid_argument(std::string(what) + " needs a guess for each of the " + std::to_string(equations.size()) + " nodes");
    Eigen::VectorXd x(equations.size());
    for (int position = 0; position < equations.size(); ++position)
        x[position] = values[equations.unknown_of(position)];
    return x;
}

Eigen::VectorXd solve_operating_point(const Circuit& circuit, Equations& equations, double time, Eigen::VectorXd x, const Settings& settings)
{
    Eigen::VectorXd change = Eigen::VectorXd::Zero(equations.size());

    // damped steps make the DC search take more iterations than a time step
    const int iterations = 4 * settings.newton_iterations;
    for (int iteration = 0; iteration < iterations; ++iteration) {
        equations.evaluate(x, time, false);
        if (iteration > 0 && settled(change, equations.current(), settings))
            return x;
        equations.factor(1.0, 0.0, time);
        change = -equations.current();
        equations.solve(change);
        limit(change);
        x += change;
    }
    equations.evaluate(x, time, false);
    throw ConvergenceError("operating point: " + failure(circuit, equations, time, iterations, change, equations.current()));
}

// The first Newton guess of a step: the quadratic through the last three solutions of the same smooth piece of the
// sources, the line through two, or the last solution alone
class Prediction {
public:
    explicit Prediction(const Eigen::VectorXd& start) : solutions_{start, start, start}, times_{0, 0, 0} {}

    // the next piece starts at the last solution
    void restart() { known_ = 1; }

    void add(double time, const Eigen::VectorXd& x)
    {
        newest_ = (newest_ + 1) % 3;
        solutions_[newest_] = x;
        times_[newest_] = time;
        known_ = std::min(known_ + 1, 3);
    }

    const Eigen::VectorXd& last() const { return solutions_[newest_]; }

    // x becomes the guess at time; false where it is the last solution
    bool guess(double time, Eigen::VectorXd& x) const
    {
        const int a = newest_;
        const int b = (newest_ + 2) % 3;
        const int c = (newest_ + 1) % 3;
        if (known_ == 2) {
            const double share = (time - times_[a]) / (times_[a] - times_[b]);
            x = solutions_[a] + share * (solutions_[a] - solutions_[b]);
            return true;
        }
        if (known_ == 3) {
            const double ta = times_[a];
            const double tb = times_[b];
            const double tc = times_[c];
            const double wa = (time - tb) * (time - tc) / ((ta - tb) * (ta - tc));
            const double wb = (time - ta) * (time - tc) / ((tb - ta) * (tb - tc));
            const double wc = (time - ta) * (time - tb) / ((tc - ta) * (tc - tb));
            x = wa * solutions_[a] + wb * solutions_[b] + wc * solutions_[c];
            return true;
        }
        return false;
    }

private:
    Eigen::VectorXd solutions_[3];
    double times_[3];
    int newest_ = 0;
    int known_ = 1;
};

}

std::vector<double> operating_point(const Circuit& circuit, double time, std::vector<double> guess, const Settings& settings)
{
    Equations equations(circuit);
    const Eigen::VectorXd x = solve_operating_point(circuit, equations, time, ordered(guess, equations, "the operating point"), settings);
    std::vector<double> result(equations.size());
    for (int position = 0; position < equations.size(); ++position)
        result[equations.unknown_of(position)] = x[position];
    return result;
}

Trace transient(const Circuit& circuit, const Settings& settings, const std::vector<std::string>& probes, std::vector<double> guess)
{
    if (!(settings.step > 0) || settings.steps < 1)
        throw std::invalid_argument("the transient needs a positive step and at least one step");
    Equations equations(circuit);
    const int size = equations.size();

    std::vector<NodeRef> probed;
    for (const std::string& name : probes)
        probed.push_back(circuit.find(name));

    // time points: the fixed grid with every breakpoint of a source put in
    const std::vector<double> corners = circuit.breakpoints();
    std::vector<double> times;
    std::vector<bool> after_breakpoint;
    times.reserve(static_cast<std::size_t>(settings.steps) + corners.size());
    after_breakpoint.reserve(times.capacity());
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
    Eigen::VectorXd x = solve_operating_point(circuit, equations, 0.0, ordered(guess, equations, "the operating point"), settings);

    trace.time.reserve(times.size() + 1);
    std::vector<std::vector<double>*> recorded;
    for (const std::string& name : probes) {
        std::vector<double>& waveform = trace.voltage[name];
        waveform.reserve(waveform.size() + times.size() + 1);
        recorded.push_back(&waveform);
    }
    auto record = [&](double time) {
        trace.time.push_back(time);
        for (std::size_t p = 0; p < probes.size(); ++p)
            recorded[p]->push_back(equations.voltage(probed[p], x, time));
    };
    record(0.0);

    equations.evaluate(x, 0.0, true);
    Eigen::VectorXd previous_current = equations.current();
    Eigen::VectorXd previous_charge = equations.charge();
    Eigen::VectorXd change(size);
    Eigen::VectorXd residual(size);
    Prediction history(x);
    double previous_time = 0.0;
    for (std::size_t n = 0; n < times.size(); ++n) {
        const double time = times[n];
        // a step between two regular points is the step itself, so that the Newton matrix keeps its linear part
        double width = time - previous_time;
        if (std::abs(width - settings.step) <= 1e-9 * settings.step)
            width = settings.step;
        const bool euler = settings.integration == Integration::backward_euler || after_breakpoint[n];
        trace.backward_euler_steps += euler;
        const double current_share = euler ? 1.0 : 0.5;
        const double inverse_width = 1.0 / width;
        if (after_breakpoint[n])
            history.restart();

        change.setZero();
        bool converged = false;
        int iteration = 0;
        for (; iteration <= settings.newton_iterations; ++iteration) {
            if (iteration == 0 && history.guess(time, x)) {
                // a guess past a table edge falls back to the last solution, which lies inside
                try {
                    equations.evaluate(x, time, true);
                } catch (const RangeError&) {
                    x = history.last();
                    equations.evaluate(x, time, true);
                }
            } else {
                equations.evaluate(x, time, true);
            }
            if (euler)
                residual = (equations.charge() - previous_charge) * inverse_width + equations.current();
            else
                residual = (equations.charge() - previous_charge) * inverse_width + 0.5 * (equations.current() + previous_current);

            if (iteration > 0 && settled(change, residual, settings)) {
                converged = true;
                break;
            }
            if (iteration == settings.newton_iterations)
                break;
            equations.factor(current_share, inverse_width, time);
            change = -residual;
            equations.solve(change);
            limit(change);
            x += change;
        }
        trace.newton_iterations += iteration;
        if (!converged)
            throw ConvergenceError(failure(circuit, equations, time, iteration, change, residual));

        history.add(time, x);
        previous_current = equations.current();
        previous_charge = equations.charge();
        previous_time = time;
        record(time);
    }
    return trace;
}

}
