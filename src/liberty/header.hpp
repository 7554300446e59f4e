#pragma once

#include <filesystem>
#include <string>

namespace aglitch::liberty {

struct OperatingConditions {
    std::string name;
    double process = 0;
    double voltage = 0;
    double temperature = 0;
};

// The library-level attributes of a kit Liberty file that our own files repeat. Units keep the kit's text.
struct Header {
    std::string source;
    std::string library;

    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_value = 0;
    std::string capacitive_load_scale;

    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;

    double nom_process = 0;
    double nom_voltage = 0;
    double nom_temperature = 0;
    OperatingConditions operating_conditions;
    std::string default_operating_conditions;

    double time_unit_s() const;
    double voltage_unit_v() const;
    double current_unit_a() const;
    double capacitance_unit_f() const;
    double leakage_unit_w() const;
    double resistance_unit_ohm() const;

    // Throws std::runtime_error naming the first inconsistency
    void check() const;

    // The attributes above and the operating_conditions group in the kit's order and form, two spaces in
    std::string text() const;
};

// Reads the library group up to its first cell. Throws std::runtime_error with the source and line of the
// first statement that does not parse, or naming a required attribute that is missing or given twice.
Header read_header(const std::string& text, const std::string& source);
Header read_header_file(const std::filesystem::path& file);

// The text of a Liberty file, or an error that names it
std::string liberty_text(const std::filesystem::path& file);

}
