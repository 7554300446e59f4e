#pragma once

#include <string>
#include <vector>

#include "liberty/header.hpp"
#include "liberty/model.hpp"

namespace aglitch::liberty {

// SAMPLE LIBRARY
// The kit's slow corner header, written out in the test

inline Header slow_header(const std::string& library)
{
    Header header;
    header.source = "slow corner header written out in the test";
    header.library = library;
    header.time_unit = "1ns";
    header.voltage_unit = "1V";
    header.current_unit = "1uA";
    header.leakage_power_unit = "1pW";
    header.pulling_resistance_unit = "1kohm";
    header.capacitive_load_value = 1;
    header.capacitive_load_scale = "pf";
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1;
    header.nom_process = 1;
    header.nom_voltage = 1.08;
    header.nom_temperature = 125;
    header.operating_conditions = {"sg13g2_aglitch_slow_1p08V_125C", 1, 1.08, 125};
    header.default_operating_conditions = "sg13g2_aglitch_slow_1p08V_125C";
    return header;
}

inline const std::vector<double> transitions_s = {18.6e-12, 500e-12, 2.5074e-9};
inline const std::vector<double> loads_f = {1e-15, 30e-15, 300e-15};

// A table of two variables whose corners all differ: base at the first corner, then steps along each index, so that
// a transposed or reversed read shows
inline Table delay_table(double base, double step_1, double step_2)
{
    Table table{transitions_s, loads_f, {}};
    for (std::size_t row = 0; row < transitions_s.size(); ++row) {
        table.values.emplace_back();
        for (std::size_t column = 0; column < loads_f.size(); ++column)
            table.values.back().push_back(base + step_1 * row + step_2 * column + 1e-13 * row * column);
    }
    return table;
}

}
