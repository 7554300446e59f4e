#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglitch {

class ConfigError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Level { low, high };

std::string name_of(Level level);
Level other(Level level);

struct KitSettings {
    std::string name;
    std::string corner_library;
    std::string corner;
    double vdd = 0;
    double ambient_c = 0;
};

struct CellSettings {
    std::vector<std::string> victims;
    std::vector<std::string> polarities;
    // The aggressor of the glitch tables, one of aggressors, whose stages are all characterised
    std::string aggressor;
    std::vector<std::string> aggressors;
    std::string aggressor_internal_node;
    std::string receiver;
    std::vector<std::string> receiver_pins;
    std::string aggressor_receiver_pin;
};

// How a victim's state is set: the clock or gate pulses once from its idle level to the other and back while the
// data pin holds the wanted value, and every other input holds its level here
struct VictimState {
    std::string output;
    std::string data;
    std::string clock;
    Level clock_idle = Level::low;
    std::map<std::string, Level> inputs;
    std::vector<std::string> open;
};

// The receiver stores Q equal to its D. Inputs other than the receiving pin hold their levels here.
struct ReceiverState {
    std::string output;
    std::string data;
    std::string clock;
    std::string reset;
    std::map<std::string, Level> levels;
    std::vector<std::string> open;

    Level level(const std::string& pin) const;
};

struct CharacteriseSettings {
    double low_share = 0;
    double high_share = 0;
    double voltage_step_v = 0;
    double ac_frequency_hz = 0;
    double state_settle_ns = 0;
    double held_rail_share = 0;

    std::vector<double> voltages(double vdd) const;
};

struct GridSettings {
    std::vector<double> slew_ps;
    std::vector<double> length_um;
    std::vector<double> coupled_length_um;
};

struct SolverSettings {
    double step_ps = 0;
    long steps = 0;
    double event_ps = 0;
    int newton_iterations = 0;
    double voltage_tolerance_v = 0;
    double current_tolerance_a = 0;
    int sections = 0;
};

// One drawn point of a cell, receiver pin and polarity, run alone by `aglitch validate --points heating`
struct HeatingPoint {
    std::string cell;
    std::string pin;
    std::string polarity;
    double slew_ps = 0;
    double length_um = 0;
    double coupled_length_um = 0;
    double temperature_c = 0;
};

// Reference decks measure the settled levels this long before the event
constexpr double reference_before_ps = 10.0;

struct ValidationSettings {
    unsigned seed = 0;
    int points_per_group = 0;
    double grid_margin_share = 0;
    double reference_event_ns = 0;
    double reference_stop_ns = 0;
    double reference_step_ps = 0;
    double reference_lead_ps = 0;
    std::vector<std::array<double, 3>> fixed_points;
    std::optional<HeatingPoint> heating_point;
};

// Roles of a cell's pins for noise immunity, beyond its held state
struct ImmunityCell {
    std::string storage;
    std::string next_state;
    std::string clear;
    std::string preset;
    std::string clear_preset_var1;
    std::string clear_preset_var2;
    std::map<std::string, std::string> no_curve;

    bool flop() const { return storage == "flop"; }
};

struct ImmunitySettings {
    std::vector<double> temperatures_c;
    double edge_ps = 0;
    double state_start_ns = 0;
    double state_pulse_ns = 0;
    double data_change_ns = 0;
    double glitch_start_ns = 0;
    double settle_ns = 0;
    double judge_ns = 0;
    double step_ps = 0;
    double playback_lead_ps = 0;
    double playback_quiet_ps = 0;
    double upset_share = 0;
    double height_bracket_share = 0;
    double width_bracket_share = 0;
    double narrowest_ps = 0;
    double widest_ps = 0;
    std::vector<double> width_factors;
    double margin_share = 0;
    int alignments = 0;
    double setup_glitch_ps = 0;
    double setup_search_ps = 0;
    double setup_bracket_ps = 0;
    int splits = 0;
    int bisection_steps = 0;
    std::map<std::string, ImmunityCell> cells;

    const ImmunityCell& cell(const std::string& name) const;
};

// The fixed lists of the transistor-level check of the verdict. Each list keeps one safe and one both point next to
// the hot-only boundary, and its other places go to hot-only points outside the band.
struct VerdictSettings {
    int points_per_list = 0;
};

// The transistor-level check of the verdict runs the receiver in these states of each of its noise immunity rows, by
// row name such as CLK_held_low, and a point upsets where any of them upsets. Where a row has widths, its states set
// the curve only from the first to the second, in ps.
struct VerdictCheckSettings {
    std::map<std::string, std::vector<std::string>> states;
    std::map<std::string, std::array<double, 2>> widths_ps;
};

// Function, ff or latch group and largest load of one cell of the Liberty slice
struct LibertyCellSettings {
    std::map<std::string, std::string> outputs;
    std::string storage;
    std::string next_state;
    std::string clocked_on;
    std::string data_in;
    std::string enable;
    std::string clear;
    std::string preset;
    std::string clear_preset_var1;
    std::string clear_preset_var2;
    std::map<std::string, std::string> nextstate_types;
    double largest_load_pf = 0;
};

// One arc at one slew and load that `aglitch liberty --points` runs in ngspice against the written slice. when
// names the timing group where an arc has several.
struct LibertyPoint {
    std::string cell;
    std::string related_pin;
    std::string pin;
    bool rises = false;
    std::string when;
    double slew_ps = 0;
    double load_ff = 0;
};

struct LibertySettings {
    std::string library;
    std::string output;
    std::string grid;
    std::string kit_liberty;
    std::string corner;
    double vdd = 0;
    double temperature_c = 0;
    std::vector<std::string> cells;
    std::vector<double> slews_ns;
    double smallest_load_pf = 0;
    std::vector<double> load_shares;
    std::vector<double> constraint_slews_ns;
    double preparation_slew_ns = 0;
    double settle_ns = 0;
    double judge_ns = 0;
    double settle_at_largest_load_ns = 0;
    double arc_step_ps = 0;
    double arc_step_at_largest_load_ps = 0;
    double pin_step_ps = 0;
    double constraint_step_ps = 0;
    double refinement_share = 0;
    double refinement_floor_ps = 0;
    int refinement_rounds = 0;
    double pushout_share = 0;
    double glitch_share = 0;
    double earliest_offset_ns = 0;
    double latest_offset_ns = 0;
    double narrowest_pulse_ns = 0;
    double widest_pulse_ns = 0;
    double neighbour_window_ps = 0;
    double neighbour_slew_share = 0;
    int window_expansions = 0;
    double resolution_ps = 0;
    int bisection_steps = 0;
    double capacitance_slew_ns = 0;
    double leakage_settle_ns = 0;
    double leakage_window_ns = 0;
    double leakage_step_ns = 0;
    int probes_per_deck = 0;
    double point_step_ps = 0;
    double point_converged_ps = 0;
    std::map<std::string, LibertyPoint> points;
    std::map<std::string, LibertyCellSettings> cell_settings;
    std::map<std::string, std::string> left_out;

    std::vector<double> loads_pf(const std::string& cell) const;
};

// One coupled net of the timed path, L and Lc in um
struct TimedPathNet {
    double length_um = 0;
    double coupled_length_um = 0;
};

// The timed path of the Liberty slice's corner. Every resistor is at the temperature of [liberty].
struct TimedPathSettings {
    std::vector<TimedPathNet> nets;
    double period_ns = 0;
    double clock_slew_ps = 0;
    double data_slew_ps = 0;
    double step_ps = 0;
    double stop_ns = 0;
};

// One trend of the study: chains of the paper's case numbers, each rising along the trend's axis
struct StudyTrend {
    std::string axis;
    std::vector<std::vector<int>> chains;
};

// The reference paper's Table 4 predicted on the kit. Paper sizes map to kit cells. A victim size without a cell names
// the cell it would need, which the kit must lack.
struct StudySettings {
    std::string paper_table;
    std::map<std::string, std::string> aggressors;
    std::map<std::string, std::string> victims;
    std::map<std::string, std::string> victims_absent;
    std::string pin;
    std::string pin_reason;
    std::string polarity;
    double slew_ps = 0;
    std::string slew_reason;
    std::vector<int> check_cases;
    std::string limits;
    std::string peak_limit;
    std::string vticn_limit;
    std::vector<StudyTrend> trends;
};

// The axes of the study's trends, in the order of its report
const std::vector<std::string>& study_axes();

struct Metal {
    double width_um = 0;
    double spacing_um = 0;
    double thickness_um = 0;
    double height_um = 0;
    double dielectric_constant = 0;
    double sheet_resistance_ohm = 0;
    double alpha_per_k = 0;
    double reference_temperature_k = 0;
    std::map<std::string, std::string> sources;
};

struct PaperGeometry {
    double width_nm = 0;
    double spacing_nm = 0;
    double thickness_nm = 0;
    double height_nm = 0;
    double dielectric_constant = 0;
    double resistivity_ohm_nm = 0;
};

struct Config {
    std::filesystem::path file;
    KitSettings kit;
    CellSettings cells;
    std::map<std::string, VictimState> victim_states;
    ReceiverState receiver_state;
    std::vector<double> temperatures_c;
    CharacteriseSettings characterise;
    GridSettings grid;
    SolverSettings solver;
    ValidationSettings validation;
    ImmunitySettings immunity;
    VerdictSettings verdict;
    VerdictCheckSettings verdict_check;
    LibertySettings liberty;
    TimedPathSettings timed_path;
    StudySettings study;
    Metal metal3;
    PaperGeometry paper_global;
    PaperGeometry paper_local;

    const VictimState& victim_state(const std::string& cell) const;
};

Config load_config(const std::filesystem::path& file);

}
