#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/glitch_tables.hpp"
#include "glitch/metrics.hpp"
#include "immunity/liberty.hpp"

namespace aglitch::verdict {

// cold_only is above the curve at 25 C and below it at 125 C. not_judged is a glitch wider than the last width of a
// curve, which is counted apart.
enum class Class { safe, hot_only, both, immune, cold_only, not_judged };

// "safe", "hot_only", "both", "immune", "cold_only", "not_judged", as the points file writes them
std::string name_of(Class verdict);
Class class_from(const std::string& name);

// The receiver is sg13g2_dfrbp_1; pin is D, CLK or RESET_B and polarity is the victim's held level
struct Group {
    std::string cell;
    std::string pin;
    glitch::Polarity polarity = glitch::Polarity::held_low;
};

// "sg13g2_dfrbp_1 CLK held_low"
std::string describe(const Group& group);

struct Judged {
    Group group;
    double slew_ps = 0, length_um = 0, coupled_length_um = 0;
    glitch::Glitch cold;            // predicted at 25 C
    glitch::Glitch hot;             // predicted at 125 C, victim side heated as in the glitch tables
    double curve_cold_v = 0;        // the curve's height at the cold glitch's width (NaN where not judged)
    double curve_hot_v = 0;
    bool above_cold = false, above_hot = false;
    Class verdict = Class::safe;
    bool marginal = false;          // peak within the band of a curve at either temperature
    bool wider_than_curve = false;  // not judged, counted apart
    double band_v = 0;
};

// The receiver's curve of one pin and held level at one temperature, or immune with the file's reason
struct Curve {
    bool immune = false;
    std::string reason;
    std::vector<double> widths_s;
    std::vector<double> heights_v;
};

struct Inputs {
    Config config;
    double cold_c = 0;
    double hot_c = 0;
    // The bisection bracket of every curve height, height_bracket_share of VDD
    double bracket_v = 0;
    // One table a group, holding every grid point with Lc <= L at cold_c and hot_c
    std::vector<glitch::GlitchTable> tables;
    immunity::ImmunityLibrary cold_curves;
    immunity::ImmunityLibrary hot_curves;
    // The worst peak error of each group as the accuracy report signs it, keyed by describe(group)
    std::map<std::string, double> worst_peak_error_v;

    // Every victim cell, receiver pin and polarity of the configuration, in its order
    std::vector<Group> groups() const;
    const glitch::TableEntry& entry(const Group& group, double slew_ps, double length_um, double coupled_length_um, double temperature_c) const;
    Curve curve(const Group& group, double temperature_c) const;
    // The bracket plus the magnitude of the group's worst peak error
    double band_v(const Group& group) const;
};

struct Files {
    std::filesystem::path glitch_tables = "build/glitch";
    std::filesystem::path immunity = "liberty/immunity";
    std::filesystem::path accuracy = "reports/accuracy.md";
};

// Every input read and checked, or an error that names the file and the table, row or line
Inputs read_inputs(const Config& config, const Files& files);

// The verdict of one point of the glitch tables, from the committed curves and accuracy report
Judged judge(const Inputs& inputs, const Group& group, double slew_ps, double length_um, double coupled_length_um);

// Every point of every table, in the order of groups() and then of the table
std::vector<Judged> judge_all(const Inputs& inputs);

// The largest Lc of the grid whose point, and every shorter one of the same slew and L, lies below the 125 C curve, and 0
// where the shortest does not. A point wider than the curve ends the run, since it is not judged.
double largest_safe_coupled_length(const std::vector<Judged>& judged, const Group& group, double slew_ps, double length_um);

// reports/verdict.md; run names the command and commit
std::string report(const Inputs& inputs, const std::vector<Judged>& judged, const std::string& run);

// CHECK POINTS

struct ChosenPoint {
    Group group;
    double slew_ps = 0, length_um = 0, coupled_length_um = 0;
    Class verdict = Class::safe;
    bool marginal = false;
};

// For each receiver pin and polarity with a curve, at most [verdict] points_per_list points
std::vector<ChosenPoint> choose_points(const Inputs& inputs, const std::vector<Judged>& judged);

// config/verdict_points.toml, one [[point]] per entry, with what each list could hold in its comments
std::string points_file(const Inputs& inputs, const std::vector<Judged>& judged, const std::vector<ChosenPoint>& points, const std::string& run);
std::vector<ChosenPoint> read_points(const std::filesystem::path& file);

}
