#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/tables.hpp"
#include "config/config.hpp"
#include "spice/kit.hpp"

namespace aglitch::characterise {

class CharacteriseError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct HeldOutputCase {
    std::string cell;
    std::string polarity;
    double temperature_c = 0;
};

struct StageCase {
    std::string cell;
    std::string stage;
};

struct ReceiverPinCase {
    std::string cell;
    std::string pin;
    double temperature_c = 0;
};

struct Work {
    std::vector<HeldOutputCase> held_outputs;
    std::vector<StageCase> stages;
    std::vector<ReceiverPinCase> receiver_pins;
    // The rail currents judge each held state unless a comparison with a reference deck judges the table instead
    bool rail_currents_judged = true;
};

struct Tables {
    std::vector<Curve> held_outputs;
    std::vector<Surface> stages;
    std::vector<Curve> receiver_pins;
    std::size_t runs = 0;
};

// What every deck is built from: the corner's models header and the cells' netlist
struct Sources {
    std::string header;
    std::string netlist;
};

// The kit's header of the configured corner at ambient, and its netlist of the cells
Sources kit_sources(const Config& config, const spice::Kit& kit);

// The text of a header or netlist given on the command line, which must not be empty
std::string source_text(const std::filesystem::path& file, const std::string& what);

// Victims by polarity by temperature, the two stages of every aggressor, and the receiver pins by temperature
Work configured_work(const Config& config);

// Runs the decks of the work in folders under step_folder and checks every run. It writes no table.
Tables characterise(const Config& config, const spice::Kit& kit, const Sources& sources, const std::filesystem::path& decks_folder,
                    const std::filesystem::path& step_folder, const Work& work, int jobs);

// Writes each table under out/<cell>/ and returns the files
std::vector<std::filesystem::path> write_tables(const std::filesystem::path& out, const Tables& tables);

// HEATING CHECK

// The current into Q at one bias point, heated by trise and by .temp alone
struct HeatingPoint {
    std::string polarity;
    double voltage = 0;
    double heated_a = 0;
    double reference_a = 0;
};

struct HeatingCheck {
    std::string cell;
    double temperature_c = 0;
    std::vector<HeatingPoint> points;
    double worst_error_pct = 0;
};

// The worst difference of a heated current from its reference, in percent of the reference
double worst_error_pct(const std::vector<HeatingPoint>& points);

// The held output of the first victim at the hottest temperature, characterised as in the normal step, against
// held_output_temp125.sp. Its runs go under runs_folder/heating.
HeatingCheck heating_check(const Config& config, const spice::Kit& kit, const Sources& sources, const std::filesystem::path& decks_folder,
                           const std::filesystem::path& runs_folder, int jobs);

// Fails unless the held rail carries under share of the far rail's current, and the far rail's has the held state's sign
void check_held_state(const std::vector<double>& grid, const std::vector<double>& current, bool held_low, double vdd, double share,
                      const std::string& run);

// Fails unless an open output of the receiver ends pass 1 within share of VDD of a rail, at stored, and stays within
// share of VDD of that voltage at every grid voltage of one of the later passes, named by where
void check_stored_output(const std::string& output, double stored, const std::vector<double>& grid, const std::vector<double>& levels,
                         double vdd, double share, const std::string& run, const std::string& where);

// Charge by the trapezoid rule from the first voltage, where it is 0
std::vector<double> charge_along(const std::vector<double>& voltage, const std::vector<double>& capacitance);

// Q(x_i, y_j): along_input integrated over x at y_0, then along_output over y at x_i. All input-major.
std::vector<double> charge_over(const std::vector<double>& input_voltage, const std::vector<double>& output_voltage,
                                const std::vector<double>& along_input, const std::vector<double>& along_output);

}
