#include "characterise/characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "spice/batch.hpp"
#include "spice/deck.hpp"
#include "spice/run.hpp"

namespace aglitch::characterise {

namespace fs = std::filesystem;

namespace {

// An ac analysis that starts from .nodeset must find the state of the sweep. A flipped state changes the sign.
constexpr double state_agreement = 0.01;
constexpr double state_floor_a = 1e-11;

// An open output of the receiver that leaves the voltage of pass 1 by this share of VDD has lost the stored state, as
// an upset is counted in the immunity runs
constexpr double stored_state_share = 0.1;

// A receiver's DC sweep takes this many steps to each step of the grid. At the grid's own step the solver can jump
// to the other stored state where the input stage switches, and ten steps to each were enough for every pin.
constexpr int receiver_substeps = 10;

// The clock or gate pulse that stores a state, and the move of a receiver's swept pin to the first voltage of its
// sweep after the pulse
constexpr double pulse_delay_ns = 0.2;
constexpr double pulse_edge_ns = 0.02;
constexpr double pulse_width_ns = 0.5;
constexpr double move_start_ns = 1.0;
constexpr double move_end_ns = 1.5;

// held_output_temp125.sp writes this temperature, its cell and its bias points in the deck
constexpr double reference_temperature_c = 125.0;
constexpr const char* reference_deck = "held_output_temp125.sp";

using spice::lower;

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string node_of(const std::string& port) { return lower(port) == "vss" ? "0" : lower(port); }

bool supply(const std::string& net) { return lower(net) == "vdd" || lower(net) == "vss"; }

std::string number(double value) { return spice::number(value); }

// The voltages as the decks write them, so that a table holds 0.6 where the grid sum gives 0.5999999999999999
std::vector<double> deck_grid(const Config& config)
{
    std::vector<double> grid;
    for (double voltage : config.characterise.voltages(config.kit.vdd))
        grid.push_back(std::stod(number(voltage)));
    return grid;
}

struct Context {
    const Config& config;
    const spice::Kit& kit;
    fs::path step;
    std::string netlist;
    std::string header;
    std::vector<double> grid;
    std::string held_template;
    std::string stage_template;
    std::string receiver_template;

    std::map<std::string, std::string> sweep_fields() const
    {
        std::vector<std::string> voltages;
        for (double voltage : grid)
            voltages.push_back(number(voltage));
        return {{"low", number(grid.front())},
                {"high", number(grid.back())},
                {"step", number(config.characterise.voltage_step_v)},
                {"voltages", joined(voltages)},
                {"frequency", number(config.characterise.ac_frequency_hz)}};
    }

    double trise(double temperature_c) const { return temperature_c - config.kit.ambient_c; }
};

// TAGGED ITERATIONS
// A deck that loops over analyses tags each iteration, as spice/batch.hpp sets out, and the reader rejects the whole
// run, naming the iteration, when a tag is missing or an iteration logs an error

std::string sweep_words(const Context& context)
{
    const std::map<std::string, std::string> sweep = context.sweep_fields();
    return "sweep from=" + sweep.at("low") + " to=" + sweep.at("high") + " step=" + sweep.at("step");
}

// The sweep is iteration 1 where the deck has one, and each point of the loop follows, numbered by the deck's own
// counter
void add_iteration_fields(std::map<std::string, std::string>& fields, const Context& context, const std::string& point_words, bool sweep)
{
    if (sweep) {
        fields["sweep_begin"] = spice::begin_lines("1");
        fields["sweep_tag"] = spice::tag_lines("1", sweep_words(context), false);
    }
    fields["begin"] = spice::begin_lines("$&iteration");
    fields["tag"] = spice::tag_lines("$&iteration", point_words, false);
}

std::vector<spice::Iteration> voltage_iterations(const Context& context, bool sweep)
{
    std::vector<spice::Iteration> iterations;
    if (sweep)
        iterations.push_back({sweep_words(context), 0});
    for (double voltage : context.grid)
        iterations.push_back({"voltage=" + number(voltage), 0});
    return iterations;
}

std::string instance(const std::string& cell_text, const std::string& cell, double trise)
{
    std::vector<std::string> nodes;
    for (const std::string& port : spice::ports(cell_text))
        nodes.push_back(node_of(port));
    return "xcell " + joined(nodes) + " " + cell + "_heated trise=" + number(trise);
}

// GRID ROWS

class GridRows {
public:
    GridRows(const std::vector<double>& grid, const fs::path& folder) : grid_(grid), folder_(folder)
    {
        spacing_ = grid.back() - grid.front();
        for (std::size_t k = 1; k < grid.size(); ++k)
            spacing_ = std::min(spacing_, grid[k] - grid[k - 1]);
    }

    std::size_t index(double voltage) const
    {
        const auto above = std::lower_bound(grid_.begin(), grid_.end(), voltage);
        std::size_t best = static_cast<std::size_t>(above - grid_.begin());
        if (best == grid_.size() || (best > 0 && voltage - grid_[best - 1] < grid_[best] - voltage))
            best = best == 0 ? 0 : best - 1;
        if (std::abs(grid_[best] - voltage) > 1e-3 * spacing_)
            fail("prints the voltage " + std::to_string(voltage) + " V, which is off the grid");
        return best;
    }

    [[noreturn]] void fail(const std::string& what) const { throw CharacteriseError("the run " + folder_.string() + " " + what); }

private:
    const std::vector<double>& grid_;
    fs::path folder_;
    double spacing_ = 0;
};

// Fills values[index] once from each row, and fails on a point given twice or left out
class GridFill {
public:
    GridFill(std::size_t count, const GridRows& rows, const std::string& what) : seen_(count, false), rows_(rows), what_(what) {}

    void mark(std::size_t index)
    {
        if (seen_[index])
            rows_.fail("prints two " + what_ + " rows for one grid point");
        seen_[index] = true;
    }

    void check() const
    {
        if (std::find(seen_.begin(), seen_.end(), false) != seen_.end())
            rows_.fail("leaves a grid point without a " + what_ + " row");
    }

private:
    std::vector<bool> seen_;
    const GridRows& rows_;
    std::string what_;
};

// PORT ROLES

std::string level_text(Level level) { return level == Level::low ? "0" : "{vdd}"; }

// Every port of the cell takes one role in a deck (a pin of the state, an input level or open) or is a supply, and
// every pin given a role is a port. A port left without a role would float in the deck, so it stops the step.
void check_roles(const std::string& cell_text, const std::string& cell, const std::string& table,
                 const std::vector<std::pair<std::string, std::string>>& roles)
{
    std::map<std::string, std::string> role_of;
    for (const auto& [pin, role] : roles) {
        const auto [found, added] = role_of.emplace(lower(pin), role);
        if (!added && found->second != role)
            throw CharacteriseError(table + " gives the pin " + pin + " of " + cell + " two roles, " + found->second + " and " + role);
    }
    std::set<std::string> ports;
    for (const std::string& port : spice::ports(cell_text)) {
        ports.insert(lower(port));
        if (!supply(port) && !role_of.count(lower(port)))
            throw CharacteriseError("the port " + port + " of " + cell + " has no role in " + table +
                                    ": it needs an input level, or to be named open");
    }
    for (const auto& [pin, role] : roles)
        if (!ports.count(lower(pin)))
            throw CharacteriseError(table + " names " + pin + " as " + role + ", but " + cell + " has no port " + pin);
}

// Sources of the inputs that hold a level throughout, one line each
std::string level_sources(const std::map<std::string, Level>& levels, const std::set<std::string>& left_out)
{
    std::string lines;
    for (const auto& [pin, level] : levels) {
        if (left_out.count(lower(pin)))
            continue;
        lines += (lines.empty() ? "" : "\n") + std::string("v") + lower(pin) + " " + lower(pin) + " 0 " + level_text(level);
    }
    return lines.empty() ? "* no other inputs" : lines;
}

std::string nanoseconds(double value) { return number(value) + "n"; }

std::string clock_pulse(Level idle)
{
    return "pulse(" + level_text(idle) + " " + level_text(other(idle)) + " " + nanoseconds(pulse_delay_ns) + " " +
           nanoseconds(pulse_edge_ns) + " " + nanoseconds(pulse_edge_ns) + " " + nanoseconds(pulse_width_ns) + " 100n)";
}

std::vector<std::string> state_nodes(const std::string& cell_text)
{
    std::vector<std::string> nodes;
    for (const std::string& node : spice::internal_nodes(cell_text))
        nodes.push_back(lower(node));
    return nodes;
}

std::string nodeset_from(const std::string& cell_text, const spice::Outcome& state)
{
    std::string text;
    for (const std::string& node : state_nodes(cell_text))
        text += (text.empty() ? "" : "\n") + std::string(".nodeset v(xcell.") + node + ")=" + number(state.values.at("state_" + node));
    return text;
}

// Fields that every pass of a stored state takes
std::map<std::string, std::string> state_fields(const Context& context, const std::string& cell, const std::string& cell_text,
                                                double temperature_c, int pass, const std::string& nodeset)
{
    const double settle_ns = context.config.characterise.state_settle_ns;
    if (!(settle_ns > move_end_ns))
        throw CharacteriseError("configuration [characterise] state_settle_ns must end after the state is stored and a receiver's "
                                "swept pin has moved, at " + number(move_end_ns) + " ns");
    std::map<std::string, std::string> fields = context.sweep_fields();
    fields["cell"] = cell;
    fields["temperature"] = number(temperature_c);
    fields["pass"] = std::to_string(pass);
    fields["header"] = context.header;
    fields["cells"] = spice::heated_netlist(context.netlist, {cell});
    fields["instance"] = instance(cell_text, cell, context.trise(temperature_c));
    fields["nodeset"] = pass == 1 ? "* none in pass 1" : nodeset;
    fields["settle"] = nanoseconds(settle_ns);
    fields["nodes"] = joined(state_nodes(cell_text));
    return fields;
}

// The current rows of a one-port sweep
Curve swept_curve(const Context& context, const std::string& kind, const std::string& cell, const std::string& label, double temperature_c,
                  const spice::Outcome& outcome)
{
    const std::vector<double>& grid = context.grid;
    const GridRows rows(grid, outcome.folder);
    Curve curve;
    curve.kind = kind;
    curve.cell = cell;
    curve.label = label;
    curve.temperature_c = temperature_c;
    curve.vdd = context.config.kit.vdd;
    curve.run = outcome.folder.generic_string();
    curve.voltage = grid;
    curve.current.assign(grid.size(), 0);

    GridFill currents(grid.size(), rows, "current");
    for (const std::vector<double>& row : outcome.rows.at("current_row")) {
        if (row.size() != 2)
            rows.fail("prints current rows of " + std::to_string(row.size()) + " numbers, not 2");
        const std::size_t k = rows.index(row[0]);
        currents.mark(k);
        curve.current[k] = row[1];
    }
    currents.check();
    return curve;
}

// Capacitance rows hold the voltage, the current at the operating point of the ac analysis, and C. An operating point
// that finds another state than the sweep's gives another current.
struct AcRows {
    std::vector<double> capacitance;
    std::vector<double> operating_current;
};

AcRows ac_rows(const Context& context, const Curve& curve, const spice::Outcome& outcome)
{
    const std::vector<double>& grid = context.grid;
    const GridRows rows(grid, outcome.folder);
    AcRows read;
    read.capacitance.assign(grid.size(), 0);
    read.operating_current.assign(grid.size(), 0);
    GridFill capacitances(grid.size(), rows, "capacitance");
    for (const std::vector<double>& row : outcome.rows.at("capacitance_row")) {
        if (row.size() != 3)
            rows.fail("prints capacitance rows of " + std::to_string(row.size()) + " numbers, not 3");
        const std::size_t k = rows.index(row[0]);
        capacitances.mark(k);
        read.operating_current[k] = row[1];
        read.capacitance[k] = row[2];
    }
    capacitances.check();

    for (std::size_t k = 0; k < grid.size(); ++k) {
        const double swept = curve.current[k];
        const double operating = read.operating_current[k];
        if (std::abs(operating - swept) > state_agreement * std::max(std::abs(operating), std::abs(swept)) + state_floor_a) {
            std::ostringstream text;
            text << "found another state in its ac analysis at " << grid[k] << " V: the current into " << curve.label << " is " << operating
                 << " A there, " << swept << " A in the sweep";
            rows.fail(text.str());
        }
    }
    return read;
}

// HELD OUTPUT

fs::path held_folder(const Context& context, const HeldOutputCase& item)
{
    return context.step / ("held_output_" + item.cell + "_" + item.polarity + "_" + temperature_label(item.temperature_c));
}

std::string held_cell(const Context& context, const HeldOutputCase& item)
{
    if (item.polarity != "held_low" && item.polarity != "held_high")
        throw CharacteriseError("the held output of " + item.cell + " takes held_low or held_high, not " + item.polarity);
    const VictimState& state = context.config.victim_state(item.cell);
    const std::string text = spice::subcircuit(context.netlist, item.cell);

    std::vector<std::pair<std::string, std::string>> roles = {{state.output, "output"}, {state.data, "data"}, {state.clock, "clock"}};
    for (const auto& [pin, level] : state.inputs)
        roles.push_back({pin, "input " + name_of(level)});
    for (const std::string& pin : state.open)
        roles.push_back({pin, "open"});
    check_roles(text, item.cell, "[victim_state." + item.cell + "]", roles);

    for (const spice::Device& device : spice::devices(text))
        if (device.nodes.size() > 1 && lower(device.nodes[1]) == lower(state.output))
            throw CharacteriseError("the output " + state.output + " of " + item.cell + " drives the gate of " + device.name +
                                    ", so the source that holds it could upset the state");
    return text;
}

spice::Run held_run(const Context& context, const HeldOutputCase& item, int pass, const std::string& nodeset)
{
    const std::string cell_text = held_cell(context, item);
    const VictimState& state = context.config.victim_state(item.cell);
    const std::string level = level_text(item.polarity == "held_low" ? Level::low : Level::high);
    std::map<std::string, std::string> fields = state_fields(context, item.cell, cell_text, item.temperature_c, pass, nodeset);
    fields["polarity"] = item.polarity;
    fields["output"] = lower(state.output);
    fields["data"] = lower(state.data);
    fields["data_level"] = level;
    fields["clock"] = lower(state.clock);
    fields["clock_pulse"] = clock_pulse(state.clock_idle);
    fields["inputs"] = level_sources(state.inputs, {});
    fields["held"] = level;
    add_iteration_fields(fields, context, "voltage=$voltage", true);

    spice::Run run;
    run.folder = held_folder(context, item);
    run.deck = spice::fill(context.held_template, fields);
    if (pass == 1) {
        run.stem = "state";
        for (const std::string& node : state_nodes(cell_text))
            run.expected.push_back("state_" + node);
    } else {
        run.expected_rows = {{"current_row", context.grid.size()}, {"capacitance_row", context.grid.size()}};
        run.iterations = voltage_iterations(context, true);
    }
    return run;
}

Curve held_curve(const Context& context, const HeldOutputCase& item, const spice::Outcome& outcome, bool rail_currents_judged)
{
    Curve curve = swept_curve(context, "held_output", item.cell, item.polarity, item.temperature_c, outcome);
    const AcRows read = ac_rows(context, curve, outcome);
    if (rail_currents_judged)
        check_held_state(context.grid, curve.current, item.polarity == "held_low", context.config.kit.vdd,
                         context.config.characterise.held_rail_share, outcome.folder.string());
    curve.charge = charge_along(context.grid, read.capacitance);
    return curve;
}

// AGGRESSOR STAGES

struct StageParts {
    std::string input;
    std::string output;
    std::string name;
    std::string text;
};

StageParts stage_parts(const Context& context, const StageCase& item)
{
    const std::string cell_text = spice::subcircuit(context.netlist, item.cell);
    const std::string internal = context.config.cells.aggressor_internal_node;
    const std::vector<spice::Device> devices = spice::devices(cell_text);
    auto fail = [&](const std::string& what) -> void { throw CharacteriseError("cannot split " + item.cell + " into stages: " + what); };

    std::set<std::string> gates;
    std::set<std::string> channels;
    for (const spice::Device& device : devices) {
        if (device.nodes.size() != 4)
            fail("the device " + device.name + " is not a MOS device with drain, gate, source and bulk");
        if (!supply(device.nodes[3]))
            fail("the bulk of " + device.name + " is not a supply");
        gates.insert(lower(device.nodes[1]));
        channels.insert(lower(device.nodes[0]));
        channels.insert(lower(device.nodes[2]));
    }
    std::string input;
    std::string output;
    for (const std::string& port : spice::ports(cell_text)) {
        if (supply(port))
            continue;
        if (channels.count(lower(port))) {
            if (!output.empty())
                fail("it has more than one output");
            output = port;
        } else if (gates.count(lower(port))) {
            if (!input.empty())
                fail("it has more than one input");
            input = port;
        }
    }
    if (input.empty() || output.empty())
        fail("it has no single input and output pin");
    if (!gates.count(lower(internal)) || !channels.count(lower(internal)))
        fail("the internal node " + internal + " does not join two stages");

    StageParts parts;
    parts.input = item.stage == "first" ? input : item.stage == "last" ? internal : "";
    parts.output = item.stage == "first" ? internal : output;
    if (parts.input.empty())
        fail("there is no stage " + item.stage + "; the stages are first and last");
    parts.name = item.cell + "_" + item.stage;

    std::string lines;
    std::size_t found = 0;
    for (const spice::Device& device : devices) {
        const std::string gate = lower(device.nodes[1]);
        if (gate != lower(input) && gate != lower(internal))
            fail("the device " + device.name + " is driven by neither " + input + " nor " + internal);
        if (gate != lower(parts.input))
            continue;
        for (const std::string& end : {device.nodes[0], device.nodes[2]})
            if (!supply(end) && lower(end) != lower(parts.output))
                fail("the device " + device.name + " of the " + item.stage + " stage reaches " + end);
        lines += device.line + "\n";
        ++found;
    }
    if (found == 0)
        fail("the " + item.stage + " stage has no devices");
    parts.text = ".subckt " + parts.name + " " + parts.input + " " + parts.output + " VDD VSS\n" + lines + ".ends\n";
    return parts;
}

fs::path stage_folder(const Context& context, const StageCase& item)
{
    return context.step / ("aggressor_stage_" + item.cell + "_" + item.stage);
}

spice::Run stage_run(const Context& context, const StageCase& item)
{
    const StageParts parts = stage_parts(context, item);
    std::map<std::string, std::string> fields = context.sweep_fields();
    fields["cell"] = item.cell;
    fields["stage"] = item.stage;
    fields["input"] = parts.input;
    fields["output"] = parts.output;
    fields["header"] = context.header;
    fields["subcircuit"] = parts.text;
    fields["name"] = parts.name;
    add_iteration_fields(fields, context, "input=$input output=$output", true);

    spice::Run run;
    run.folder = stage_folder(context, item);
    run.deck = spice::fill(context.stage_template, fields);
    const std::size_t points = context.grid.size() * context.grid.size();
    run.expected_rows = {{"current_row", points}, {"capacitance_row", points}};
    run.iterations.push_back({sweep_words(context), 0});
    for (double input : context.grid)
        for (double output : context.grid)
            run.iterations.push_back({"input=" + number(input) + " output=" + number(output), 0});
    return run;
}

Surface stage_surface(const Context& context, const StageCase& item, const spice::Outcome& outcome)
{
    const std::vector<double>& grid = context.grid;
    const GridRows rows(grid, outcome.folder);
    const std::size_t count = grid.size() * grid.size();
    Surface surface;
    surface.cell = item.cell;
    surface.stage = item.stage;
    surface.temperature_c = context.config.kit.ambient_c;
    surface.vdd = context.config.kit.vdd;
    surface.run = outcome.folder.generic_string();
    surface.input_voltage = grid;
    surface.output_voltage = grid;
    surface.current.assign(count, 0);

    GridFill currents(count, rows, "current");
    for (const std::vector<double>& row : outcome.rows.at("current_row")) {
        if (row.size() != 3)
            rows.fail("prints current rows of " + std::to_string(row.size()) + " numbers, not 3");
        const std::size_t k = surface.index(rows.index(row[0]), rows.index(row[1]));
        currents.mark(k);
        surface.current[k] = row[2];
    }
    currents.check();

    std::vector<double> in_in(count, 0), in_out(count, 0), out_in(count, 0), out_out(count, 0);
    GridFill capacitances(count, rows, "capacitance");
    for (const std::vector<double>& row : outcome.rows.at("capacitance_row")) {
        if (row.size() != 6)
            rows.fail("prints capacitance rows of " + std::to_string(row.size()) + " numbers, not 6");
        const std::size_t k = surface.index(rows.index(row[0]), rows.index(row[1]));
        capacitances.mark(k);
        in_in[k] = row[2];
        in_out[k] = row[3];
        out_in[k] = row[4];
        out_out[k] = row[5];
    }
    capacitances.check();

    surface.input_charge = charge_over(grid, grid, in_in, in_out);
    surface.output_charge = charge_over(grid, grid, out_in, out_out);
    return surface;
}

// RECEIVER PINS

fs::path receiver_folder(const Context& context, const ReceiverPinCase& item)
{
    return context.step / ("receiver_pin_" + item.cell + "_" + item.pin + "_" + temperature_label(item.temperature_c));
}

std::string receiver_cell(const Context& context, const ReceiverPinCase& item)
{
    const ReceiverState& state = context.config.receiver_state;
    const std::string text = spice::subcircuit(context.netlist, item.cell);
    std::vector<std::pair<std::string, std::string>> roles;
    for (const auto& [pin, level] : state.levels)
        roles.push_back({pin, "input " + name_of(level)});
    for (const std::string& pin : state.open)
        roles.push_back({pin, "open"});
    check_roles(text, item.cell, "[receiver_state]", roles);
    if (lower(item.pin) != lower(state.data) && lower(item.pin) != lower(state.clock) && lower(item.pin) != lower(state.reset))
        throw CharacteriseError("receiver_pin.sp sweeps the data, clock or reset pin of [receiver_state], and " + item.pin +
                                " is none of them");
    return text;
}

std::vector<std::string> open_outputs(const ReceiverState& state)
{
    std::vector<std::string> nodes;
    for (const std::string& pin : state.open)
        nodes.push_back(lower(pin));
    return nodes;
}

// The source of one input of the receiver. The clock pulses once, and the swept pin then moves to the first voltage
// of the sweep, so that the sweep starts at the state that pass 1 leaves.
std::string receiver_source(const Context& context, const ReceiverPinCase& item, const std::string& pin)
{
    const ReceiverState& state = context.config.receiver_state;
    const Level level = state.level(pin);
    const bool clock = lower(pin) == lower(state.clock);
    if (lower(pin) != lower(item.pin))
        return "dc " + level_text(level) + (clock ? " " + clock_pulse(level) : "");

    std::vector<std::pair<double, std::string>> corners = {{0, level_text(level)}};
    if (clock) {
        corners.push_back({pulse_delay_ns, level_text(level)});
        corners.push_back({pulse_delay_ns + pulse_edge_ns, level_text(other(level))});
        corners.push_back({pulse_delay_ns + pulse_edge_ns + pulse_width_ns, level_text(other(level))});
        corners.push_back({pulse_delay_ns + 2 * pulse_edge_ns + pulse_width_ns, level_text(level)});
    }
    corners.push_back({move_start_ns, level_text(level)});
    corners.push_back({move_end_ns, number(context.grid.front())});
    std::string text = "dc " + level_text(level) + " ac 1 pwl(";
    for (std::size_t k = 0; k < corners.size(); ++k)
        text += (k ? " " : "") + nanoseconds(corners[k].first) + " " + corners[k].second;
    return text + ")";
}

// The values of one node at each grid voltage, from rows "tag voltage value"
std::vector<double> grid_values(const Context& context, const spice::Outcome& outcome, const std::string& tag)
{
    const GridRows rows(context.grid, outcome.folder);
    std::vector<double> values(context.grid.size(), 0);
    GridFill seen(context.grid.size(), rows, tag);
    for (const std::vector<double>& row : outcome.rows.at(tag)) {
        if (row.size() != 2)
            rows.fail("prints " + tag + " rows of " + std::to_string(row.size()) + " numbers, not 2");
        const std::size_t k = rows.index(row[0]);
        seen.mark(k);
        values[k] = row[1];
    }
    seen.check();
    return values;
}

// .nodeset lines of the nodes that stay within stored_state_share of VDD of their pass 1 voltage over the whole
// sweep. The nodes of the input stage move with the pin and are left free.
std::string held_still(const Context& context, const std::string& cell_text, const spice::Outcome& state, const spice::Outcome& sweep)
{
    struct Watched {
        std::string node;
        std::string value;
        std::string rows;
    };
    std::vector<Watched> watched;
    for (const std::string& node : state_nodes(cell_text))
        watched.push_back({"xcell." + node, "state_" + node, "state_row_" + node});
    for (const std::string& node : open_outputs(context.config.receiver_state))
        watched.push_back({node, "output_" + node, "output_row_" + node});

    const double allowed = stored_state_share * context.config.kit.vdd;
    std::string text;
    for (const Watched& item : watched) {
        const double stored = state.values.at(item.value);
        const std::vector<double> levels = grid_values(context, sweep, item.rows);
        if (std::all_of(levels.begin(), levels.end(), [&](double level) { return std::abs(level - stored) < allowed; }))
            text += (text.empty() ? "" : "\n") + std::string(".nodeset v(") + item.node + ")=" + number(stored);
    }
    return text.empty() ? "* no node stays in place over the sweep" : text;
}

// Pass 1 stores the state, pass 2 sweeps the pin from it, and pass 3 finds each grid voltage's state again for an ac
// analysis
spice::Run receiver_run(const Context& context, const ReceiverPinCase& item, int pass, const spice::Outcome* state,
                        const spice::Outcome* sweep)
{
    const std::string cell_text = receiver_cell(context, item);
    const ReceiverState& receiver = context.config.receiver_state;
    const std::string pin = lower(item.pin);
    const std::vector<std::string> outputs = open_outputs(receiver);
    const std::vector<std::string> nodes = state_nodes(cell_text);
    const std::string nodeset =
        pass == 2 ? nodeset_from(cell_text, *state) : pass == 3 ? held_still(context, cell_text, *state, *sweep) : std::string();

    std::map<std::string, std::string> fields = state_fields(context, item.cell, cell_text, item.temperature_c, pass, nodeset);
    fields.erase("step");
    fields["pin"] = pin;
    fields["data"] = lower(receiver.data);
    fields["data_source"] = receiver_source(context, item, receiver.data);
    fields["clock"] = lower(receiver.clock);
    fields["clock_source"] = receiver_source(context, item, receiver.clock);
    fields["reset"] = lower(receiver.reset);
    fields["reset_source"] = receiver_source(context, item, receiver.reset);
    fields["inputs"] = level_sources(receiver.levels, {lower(receiver.data), lower(receiver.clock), lower(receiver.reset)});
    fields["source"] = pin == lower(receiver.data) ? "vdata" : pin == lower(receiver.clock) ? "vclock" : "vreset";
    fields["outputs"] = joined(outputs);
    fields["substeps"] = std::to_string(receiver_substeps);
    fields["fine_step"] = number(context.config.characterise.voltage_step_v / receiver_substeps);
    add_iteration_fields(fields, context, "voltage=$voltage", false);

    spice::Run run;
    run.folder = receiver_folder(context, item);
    run.deck = spice::fill(context.receiver_template, fields);
    const std::size_t count = context.grid.size();
    if (pass == 1) {
        run.stem = "state";
        for (const std::string& node : nodes)
            run.expected.push_back("state_" + node);
        for (const std::string& node : outputs)
            run.expected.push_back("output_" + node);
    } else if (pass == 2) {
        run.stem = "sweep";
        run.expected_rows = {{"current_row", count}};
        for (const std::string& node : outputs)
            run.expected_rows["output_row_" + node] = count;
        for (const std::string& node : nodes)
            run.expected_rows["state_row_" + node] = count;
    } else {
        run.expected_rows = {{"capacitance_row", count}};
        for (const std::string& node : outputs)
            run.expected_rows["output_op_row_" + node] = count;
        run.iterations = voltage_iterations(context, false);
    }
    return run;
}

// Each open output ends pass 1 at a rail and keeps that voltage over the sweep and at every operating point of pass 3
void check_stored_state(const Context& context, const spice::Outcome& state, const spice::Outcome& sweep, const spice::Outcome& analyses)
{
    using Pass = std::tuple<const spice::Outcome&, std::string, std::string>;
    for (const std::string& node : open_outputs(context.config.receiver_state)) {
        const double stored = state.values.at("output_" + node);
        for (const auto& [outcome, tag, where] :
             {Pass{sweep, "output_row_", "the sweep"}, Pass{analyses, "output_op_row_", "an ac analysis"}})
            check_stored_output(node, stored, context.grid, grid_values(context, outcome, tag + node), context.config.kit.vdd,
                                stored_state_share, outcome.folder.string(), where);
    }
}

Curve receiver_curve(const Context& context, const ReceiverPinCase& item, const spice::Outcome& state, const spice::Outcome& sweep,
                     const spice::Outcome& capacitances)
{
    Curve curve = swept_curve(context, "receiver_pin", item.cell, item.pin, item.temperature_c, sweep);
    check_stored_state(context, state, sweep, capacitances);
    const AcRows read = ac_rows(context, curve, capacitances);
    curve.charge = charge_along(context.grid, read.capacitance);
    return curve;
}

}

Work configured_work(const Config& config)
{
    Work work;
    for (const std::string& cell : config.cells.victims)
        for (const std::string& polarity : config.cells.polarities)
            for (double temperature : config.temperatures_c)
                work.held_outputs.push_back({cell, polarity, temperature});
    for (const std::string& aggressor : config.cells.aggressors)
        for (const char* stage : {"first", "last"})
            work.stages.push_back({aggressor, stage});
    for (const std::string& pin : config.cells.receiver_pins)
        for (double temperature : config.temperatures_c)
            work.receiver_pins.push_back({config.cells.receiver, pin, temperature});
    return work;
}

Sources kit_sources(const Config& config, const spice::Kit& kit)
{
    return {spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd),
            spice::read_text(kit.cell_netlist, "cell netlist")};
}

std::string source_text(const fs::path& file, const std::string& what)
{
    if (!fs::is_regular_file(file))
        throw CharacteriseError("there is no " + what + " " + file.string());
    const std::string text = spice::read_text(file, what);
    if (text.find_first_not_of(" \t\r\n") == std::string::npos)
        throw CharacteriseError("the " + what + " " + file.string() + " is empty");
    return text;
}

Tables characterise(const Config& config, const spice::Kit& kit, const Sources& sources, const fs::path& decks_folder,
                    const fs::path& step_folder, const Work& work, int jobs)
{
    Context context{config,
                    kit,
                    step_folder,
                    sources.netlist,
                    sources.header,
                    deck_grid(config),
                    work.held_outputs.empty() ? "" : spice::read_template(decks_folder, "held_output.sp"),
                    work.stages.empty() ? "" : spice::read_template(decks_folder, "aggressor_stage.sp"),
                    work.receiver_pins.empty() ? "" : spice::read_template(decks_folder, "receiver_pin.sp")};

    // PASS 1: held and receiver states stored, and the aggressor stages
    std::vector<spice::Run> first;
    for (const HeldOutputCase& item : work.held_outputs)
        first.push_back(held_run(context, item, 1, ""));
    for (const ReceiverPinCase& item : work.receiver_pins)
        first.push_back(receiver_run(context, item, 1, nullptr, nullptr));
    for (const StageCase& item : work.stages)
        first.push_back(stage_run(context, item));
    const std::vector<spice::Outcome> states = spice::execute(kit, step_folder, first, jobs);

    // the outcomes of pass 1 and 2 list the held outputs, then the receiver pins, then the stages
    const std::size_t receivers = work.held_outputs.size();
    const std::size_t stages = receivers + work.receiver_pins.size();

    // PASS 2: held outputs and receiver pins swept from their stored state
    std::vector<spice::Run> second;
    for (std::size_t k = 0; k < work.held_outputs.size(); ++k) {
        const HeldOutputCase& item = work.held_outputs[k];
        second.push_back(held_run(context, item, 2, nodeset_from(spice::subcircuit(context.netlist, item.cell), states[k])));
    }
    for (std::size_t k = 0; k < work.receiver_pins.size(); ++k)
        second.push_back(receiver_run(context, work.receiver_pins[k], 2, &states[receivers + k], nullptr));
    const std::vector<spice::Outcome> sweeps =
        second.empty() ? std::vector<spice::Outcome>{} : spice::execute(kit, step_folder, second, jobs);

    // PASS 3: receiver pins' ac analyses, each started from the state of the sweep
    std::vector<spice::Run> third;
    for (std::size_t k = 0; k < work.receiver_pins.size(); ++k)
        third.push_back(receiver_run(context, work.receiver_pins[k], 3, &states[receivers + k], &sweeps[receivers + k]));
    const std::vector<spice::Outcome> analyses =
        third.empty() ? std::vector<spice::Outcome>{} : spice::execute(kit, step_folder, third, jobs);

    // TABLES
    // Every stored state is judged before the step fails, so that one message names all the runs that lost theirs.
    Tables tables;
    tables.runs = first.size() + second.size() + third.size();
    std::string failures;
    const auto judged = [&](const auto& make) {
        try {
            make();
        } catch (const CharacteriseError& error) {
            failures += (failures.empty() ? "" : "\n") + std::string(error.what());
        }
    };
    for (std::size_t k = 0; k < work.held_outputs.size(); ++k)
        judged([&] { tables.held_outputs.push_back(held_curve(context, work.held_outputs[k], sweeps[k], work.rail_currents_judged)); });
    for (std::size_t k = 0; k < work.receiver_pins.size(); ++k)
        judged([&] {
            tables.receiver_pins.push_back(
                receiver_curve(context, work.receiver_pins[k], states[receivers + k], sweeps[receivers + k], analyses[k]));
        });
    if (!failures.empty())
        throw CharacteriseError(failures);
    for (std::size_t k = 0; k < work.stages.size(); ++k)
        tables.stages.push_back(stage_surface(context, work.stages[k], states[stages + k]));
    return tables;
}

std::vector<fs::path> write_tables(const fs::path& out, const Tables& tables)
{
    std::vector<fs::path> files;
    for (const Curve& curve : tables.held_outputs) {
        files.push_back(held_output_file(out, curve.cell, curve.label, curve.temperature_c));
        write_curve(files.back(), curve);
    }
    for (const Surface& surface : tables.stages) {
        files.push_back(stage_file(out, surface.cell, surface.stage));
        write_surface(files.back(), surface);
    }
    for (const Curve& curve : tables.receiver_pins) {
        files.push_back(receiver_pin_file(out, curve.cell, curve.label, curve.temperature_c));
        write_curve(files.back(), curve);
    }
    return files;
}

// HEATING CHECK

double worst_error_pct(const std::vector<HeatingPoint>& points)
{
    if (points.empty())
        throw CharacteriseError("the heating check has no bias point to compare");
    double worst = 0;
    for (const HeatingPoint& point : points) {
        std::ostringstream where;
        where << point.polarity << " at " << point.voltage << " V";
        if (!std::isfinite(point.heated_a) || !std::isfinite(point.reference_a))
            throw CharacteriseError("the heating check has no finite current " + where.str());
        if (point.reference_a == 0)
            throw CharacteriseError("the deck at .temp 125 gives no current into Q " + where.str() + ", so no error can be taken against it");
        worst = std::max(worst, 100.0 * std::abs(point.heated_a - point.reference_a) / std::abs(point.reference_a));
    }
    return worst;
}

HeatingCheck heating_check(const Config& config, const spice::Kit& kit, const Sources& sources, const fs::path& decks_folder,
                           const fs::path& runs_folder, int jobs)
{
    if (config.cells.victims.empty())
        throw CharacteriseError("the heating check needs a victim cell, and the configuration names none");
    if (config.temperatures_c.empty())
        throw CharacteriseError("the heating check needs a characterised temperature, and the configuration names none");
    HeatingCheck check;
    check.cell = config.cells.victims.front();
    check.temperature_c = *std::max_element(config.temperatures_c.begin(), config.temperatures_c.end());
    if (check.temperature_c != reference_temperature_c)
        throw CharacteriseError("the heating check compares with " + std::string(reference_deck) + " at " + number(reference_temperature_c) +
                                " C, but the hottest configured temperature is " + number(check.temperature_c) + " C");

    // FIXED DECK, BEFORE ANY RUN
    const std::string deck = spice::read_template(decks_folder, reference_deck);
    std::istringstream lines(deck);
    std::string line;
    std::size_t instances = 0;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<std::string> tokens{std::istream_iterator<std::string>(words), std::istream_iterator<std::string>()};
        if (tokens.empty() || std::tolower(static_cast<unsigned char>(tokens.front().front())) != 'x')
            continue;
        if (lower(tokens.back()) != lower(check.cell))
            throw CharacteriseError(std::string(reference_deck) + " heats " + tokens.back() + ", but the first configured victim is " +
                                    check.cell);
        ++instances;
    }
    if (instances == 0)
        throw CharacteriseError(std::string(reference_deck) + " instantiates no cell");
    const fs::path reference_step = runs_folder / "heating" / "temp125";
    spice::Run reference;
    reference.folder = reference_step / ("held_output_" + check.cell);
    reference.deck = spice::fill(deck, {{"header", sources.header}, {"cells", spice::subcircuit(sources.netlist, check.cell)}});
    reference.expected_rows = {{"held_low_row", 3}, {"held_high_row", 3}};

    // HEATED BY TRISE
    // A table of the wrong temperature or state misses the fixed deck by far, so the comparison judges it here.
    Work work;
    work.rail_currents_judged = false;
    for (const char* polarity : {"held_low", "held_high"})
        work.held_outputs.push_back({check.cell, polarity, check.temperature_c});
    const Tables tables = characterise(config, kit, sources, decks_folder, runs_folder / "heating" / "trise", work, jobs);

    // HEATED BY .temp 125
    const spice::Outcome outcome = spice::execute(kit, reference_step, {reference}, 1).front();

    // BIAS POINTS
    const double vdd = config.kit.vdd;
    for (const Curve& curve : tables.held_outputs) {
        const GridRows rows(curve.voltage, outcome.folder);
        std::set<std::size_t> seen;
        bool middle = false;
        for (const std::vector<double>& row : outcome.rows.at(curve.label + "_row")) {
            if (row.size() != 2)
                rows.fail("prints " + curve.label + " rows of " + std::to_string(row.size()) + " numbers, not 2");
            const double voltage = row[0];
            if (!(voltage > 0 && voltage < vdd))
                rows.fail("prints the bias point " + number(voltage) + " V, which is not inside the rails");
            const std::size_t k = rows.index(voltage);
            if (!seen.insert(k).second)
                rows.fail("prints the bias point " + number(voltage) + " V twice for " + curve.label);
            middle = middle || std::abs(voltage - vdd / 2) < 1e-6;
            check.points.push_back({curve.label, curve.voltage[k], curve.current[k], row[1]});
        }
        if (!middle)
            rows.fail("prints no bias point at VDD/2 for " + curve.label);
    }
    check.worst_error_pct = worst_error_pct(check.points);
    return check;
}

// HELD STATE

// The held rail carries only leakage, and the far rail the current of the on device, so a table of the other state fails here.
void check_held_state(const std::vector<double>& grid, const std::vector<double>& current, bool held_low, double vdd, double share,
                      const std::string& run)
{
    const auto rail = [&](double voltage) {
        for (std::size_t k = 0; k < grid.size(); ++k)
            if (std::abs(grid[k] - voltage) < 1e-9)
                return k;
        throw CharacteriseError("the voltage grid holds no point at the rail " + number(voltage) + " V");
    };
    if (current.size() != grid.size())
        throw CharacteriseError("the run " + run + " has " + std::to_string(current.size()) + " currents for " +
                                std::to_string(grid.size()) + " voltages");
    const std::size_t held = rail(held_low ? 0.0 : vdd);
    const std::size_t far = rail(held_low ? vdd : 0.0);
    const std::string state = held_low ? "low" : "high";
    std::ostringstream text;
    text << "the run " << run << " does not hold Q " << state << ": ";
    if (held_low ? !(current[far] > 0) : !(current[far] < 0)) {
        text << "the current into Q at " << grid[far] << " V is " << current[far] << " A, which should be "
             << (held_low ? "positive" : "negative");
        throw CharacteriseError(text.str());
    }
    if (!(std::abs(current[held]) < share * std::abs(current[far]))) {
        text << "the current into Q at " << grid[held] << " V is " << current[held] << " A, over " << share << " of the far rail's "
             << current[far] << " A";
        throw CharacteriseError(text.str());
    }
}

// STORED STATE OF A RECEIVER

void check_stored_output(const std::string& output, double stored, const std::vector<double>& grid, const std::vector<double>& levels,
                         double vdd, double share, const std::string& run, const std::string& where)
{
    const double allowed = share * vdd;
    std::ostringstream text;
    text << "the run " << run;
    if (!(std::abs(stored) < allowed || std::abs(stored - vdd) < allowed)) {
        text << " stores no state: the open output " << output << " ends pass 1 at " << stored << " V, off both rails";
        throw CharacteriseError(text.str());
    }
    if (levels.size() != grid.size())
        throw CharacteriseError(text.str() + " has " + std::to_string(levels.size()) + " voltages of the open output " + output + " for " +
                                std::to_string(grid.size()) + " grid voltages");
    for (std::size_t k = 0; k < grid.size(); ++k) {
        if (std::abs(levels[k] - stored) < allowed)
            continue;
        text << " loses the stored state: the open output " << output << " is " << levels[k] << " V at " << grid[k] << " V on the pin in "
             << where << ", " << stored << " V after pass 1";
        throw CharacteriseError(text.str());
    }
}

// CHARGE

std::vector<double> charge_along(const std::vector<double>& voltage, const std::vector<double>& capacitance)
{
    if (voltage.size() != capacitance.size() || voltage.empty())
        throw CharacteriseError("a charge needs one capacitance for each voltage");
    std::vector<double> charge(voltage.size(), 0);
    for (std::size_t k = 1; k < voltage.size(); ++k)
        charge[k] = charge[k - 1] + 0.5 * (capacitance[k] + capacitance[k - 1]) * (voltage[k] - voltage[k - 1]);
    return charge;
}

std::vector<double> charge_over(const std::vector<double>& input_voltage, const std::vector<double>& output_voltage,
                                const std::vector<double>& along_input, const std::vector<double>& along_output)
{
    const std::size_t columns = output_voltage.size();
    const std::size_t count = input_voltage.size() * columns;
    if (input_voltage.empty() || columns == 0 || along_input.size() != count || along_output.size() != count)
        throw CharacteriseError("a charge surface needs two capacitances for each grid point");

    std::vector<double> first_column(input_voltage.size());
    for (std::size_t i = 0; i < input_voltage.size(); ++i)
        first_column[i] = along_input[i * columns];
    const std::vector<double> base = charge_along(input_voltage, first_column);

    std::vector<double> charge(count, 0);
    for (std::size_t i = 0; i < input_voltage.size(); ++i) {
        const std::vector<double> row(along_output.begin() + static_cast<long>(i * columns),
                                      along_output.begin() + static_cast<long>((i + 1) * columns));
        const std::vector<double> along = charge_along(output_voltage, row);
        for (std::size_t j = 0; j < columns; ++j)
            charge[i * columns + j] = base[i] + along[j];
    }
    return charge;
}

}
