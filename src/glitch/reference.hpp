#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/model.hpp"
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

// A source that leaves its idle level once for each pulse. A first pulse that starts at 0 begins at the other level.
std::string pulse_pwl(Level idle, const std::vector<Pulse>& pulses, double vdd);

std::string source(const std::string& net, const std::string& value);

// THE NET, ITS DRIVERS AND THE AGGRESSOR'S RECEIVER

// The victim stores each level in turn, by one pulse of its clock or gate while its data pin holds that level
struct VictimSequence {
    std::vector<Level> levels;
    std::vector<Pulse> pulses;
};

// Every part of a coupled-net deck of a point but the victim's receiver: the title, header and cells, the victim's
// sources and instance heated to the point's temperature, the aggressor's input edge at event_s and its instance, the
// aggressor's receiver at ambient, and the Metal3 network with its tnom
struct NetDeck {
    wire::CoupledNet net;
    std::map<std::string, std::string> fields;
};

NetDeck net_deck(const Config& config, const ReferenceSources& sources, const Point& point, const VictimSequence& victim,
                 double event_s);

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

// One coupled_net.sp run of the point at its temperature
spice::Run reference_run(const Config& config, const ReferenceSources& sources, const std::string& decks_folder, const Point& point,
                         const std::filesystem::path& folder);

struct Waveform {
    std::vector<double> time;
    std::vector<double> volts;
};

Waveform read_waveform(const std::filesystem::path& file);

// The glitch of a finished reference run, checked against ngspice's own measures, the victim settled before the event
// and the receiver's stored Q
Glitch reference_glitch(const Config& config, const Point& point, const spice::Outcome& outcome);

}
