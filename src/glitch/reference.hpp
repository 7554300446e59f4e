#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/model.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"
#include "wire/network.hpp"

namespace aglitch::glitch {

// What the reference decks are built from: the corner's header and the cells' netlist
struct ReferenceSources {
    std::string header;
    std::string netlist;
    std::string described;
};

// One instance line with a net for every port of the subcircuit. A port without a net is an error naming it.
std::string instance(const std::string& name, const std::string& subcircuit_text, const std::map<std::string, std::string>& nets,
                     const std::string& cell, const std::string& parameters);

std::string level_net(Level level);
double level_volts(Level level, double vdd);

// The nets of one instance by port, each port given one role only
class Wiring {
public:
    Wiring(std::string name, std::string cell);

    void connect(const std::string& port, const std::string& net, const std::string& role);
    bool has(const std::string& port) const;
    void supplies();
    std::string line(const std::string& subcircuit_text, const std::string& cell, const std::string& parameters) const;
    const std::string& name() const { return name_; }
    const std::map<std::string, std::string>& nets() const { return nets_; }

private:
    std::string name_;
    std::string cell_;
    std::map<std::string, std::string> nets_;
    std::map<std::string, std::string> roles_;
};

// SOURCES

// A pulse leaves its idle level at start and returns at stop, each edge taking edge seconds
struct Pulse {
    double start = 0;
    double stop = 0;
    double edge = 0;
};

std::string pwl(const std::vector<double>& time, const std::vector<double>& volts);

// A source as its corners in time
struct Wave {
    std::vector<double> time;
    std::vector<double> volts;
};

// The wave's level at a time, held before its first corner and after its last
double level_at(const Wave& wave, double time_s);

// A source that leaves its idle level once for each pulse. A first pulse that starts at 0 begins at the other level.
Wave pulse_wave(Level idle, const std::vector<Pulse>& pulses, double vdd);

// {vdd} or 0 for a wave that stays at a rail, a number for another level, and pwl(...) for a wave that moves
std::string source_value(const Wave& wave, double vdd);

std::string source(const std::string& net, const std::string& value);

// Where a deck's time starts. A deck of the whole history runs every source from 0 and meets the event at event_s. A
// deck from the stored state holds every source from 0 at its level at the event, and moves what follows the event to
// lead_s.
struct Timeline {
    double event_s = 0;
    std::optional<double> lead_s;

    Wave placed(const Wave& history) const;
};

// THE NET, ITS DRIVERS AND THE AGGRESSOR'S RECEIVER

// The victim stores each level in turn, by one pulse of its clock or gate while its data pin holds that level
struct VictimSequence {
    std::vector<Level> levels;
    std::vector<Pulse> pulses;
};

// Every part of a coupled-net deck of a point but the victim's receiver: the title, header and cells, the victim's
// sources and instance heated to the point's temperature, the aggressor's input edge at the event and its instance, the
// aggressor's receiver at ambient, and the Metal3 network with its tnom. The state nodes are those that a store run
// keeps for the deck's instances so far.
struct NetDeck {
    wire::CoupledNet net;
    std::map<std::string, std::string> fields;
    std::vector<std::string> state_nodes;
};

NetDeck net_deck(const Config& config, const ReferenceSources& sources, const Point& point, const VictimSequence& victim,
                 const Timeline& timeline);

// STORED STATE

// A node that a deck from the stored state sets by .nodeset: a node inside an instance, or a named net of the cells
// (victim_*, receiver_*, aggressor_receiver_*). The wire's segment nodes, the supply and the aggressor's input are not,
// and neither are the devices' own internal nodes and branch currents, which carry a #.
bool state_node(const std::string& name);

// Adds the instance's internal nodes and its nets that are state nodes
void add_state_nodes(std::vector<std::string>& nodes, const Wiring& wiring, const std::string& subcircuit_text);

// The node voltages of one store run, by node
struct StoredState {
    std::string group;
    std::filesystem::path folder;
    std::map<std::string, double> nodes;
};

// The points that share a stored state: the same victim cell, receiving pin, polarity and aggressor
std::string store_group(const Config& config, const Point& point);
std::string store_name(const Config& config, const Point& point);

// The nodes of a finished store run. A node missing, or one more than VDD/2 beyond the rails, fails.
StoredState read_state(const Config& config, const std::string& group, const std::vector<std::string>& nodes, const spice::Outcome& outcome);

// .nodeset lines of the nodes, each from the stored state, which must hold every one
std::string nodeset_lines(const StoredState& state, const std::vector<std::string>& nodes);

// PULSES BEFORE THE EVENT

// The victim's clock or gate stores its held level, and the receiver's clock then stores Q equal to its D, shortly before
// the event
Pulse victim_clock_pulse();
Pulse receiver_clock_pulse(const Config& config);
// Where the receiving pin is the clock, the reset stores Q = D = low from the start
Pulse receiver_reset_pulse();

// The level the receiver stores in Q when the given pin receives the glitch
Level receiver_stored(const Config& config, const std::string& pin, Polarity polarity);

// The receiver's state for one receiving pin, in a sentence
std::string describe_receiver(const Config& config, const std::string& pin);

// The event of a reference deck from the stored state, where the aggressor's edge starts, and its stop
double reference_lead_s(const Config& config);
double reference_stop_s(const Config& config);

// One coupled_net_store.sp run of the point's group: the history of the point's reference deck at ambient, run to just
// before the event, printing every node voltage
spice::Run store_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                     const std::filesystem::path& folder);

// The stored state of a finished store run, with every state node of the point's deck
StoredState stored_state(const Config& config, const ReferenceSources& sources, const Point& point, const spice::Outcome& outcome);

// One coupled_net.sp run of the point at its temperature, from the stored state of its group, which the stores must hold
spice::Run reference_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                         const std::map<std::string, StoredState>& stores, const std::filesystem::path& folder);

// A point of a step and its run folder
struct ReferencePoint {
    const Config* config = nullptr;
    Point point;
    std::filesystem::path folder;
};

// Runs that start from stored states, with the outcomes in the order of the runs
struct StoredRunOutcomes {
    std::vector<spice::Outcome> outcomes;
    int store_runs = 0;
    int runs = 0;
};

// The runs of a step that share stored states: the group of each run, the store run of the group whose first run is k,
// the state that a finished store leaves, and run k from the states of every group
struct StoredRunSteps {
    std::vector<std::string> groups;
    std::function<spice::Run(std::size_t)> store;
    std::function<StoredState(std::size_t, const spice::Outcome&)> state;
    std::function<spice::Run(std::size_t, const std::map<std::string, StoredState>&)> run;
};

// The store run of each group first, named by the group's first run, then every run from its group's stored state,
// each deck written before any run starts
StoredRunOutcomes run_from_stores(const spice::Kit& kit, const StoredRunSteps& steps, const std::filesystem::path& step_folder, int jobs);

// The store run of each group first, then every point's deck from its group's stored state. Outcomes are in the order
// of the points.
StoredRunOutcomes run_references(const ReferenceSources& sources, const std::string& decks_folder, const std::vector<ReferencePoint>& points,
                                 const std::filesystem::path& step_folder, int jobs);

struct Waveform {
    std::vector<double> time;
    std::vector<double> volts;
};

Waveform read_waveform(const std::filesystem::path& file);

// The glitch of a finished reference run, checked against ngspice's own measures, the victim settled before the event
// and the receiver's stored Q
Glitch reference_glitch(const Config& config, const Point& point, const spice::Outcome& outcome);

}
