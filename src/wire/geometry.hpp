#pragma once

#include "config/config.hpp"

namespace aglitch::wire {

// SI units throughout
struct Geometry {
    double width_m = 0;
    double spacing_m = 0;
    double thickness_m = 0;
    double height_m = 0;
    double dielectric_constant = 0;
    double resistivity_ohm_m = 0;
};

struct PerLength {
    double ground_f_per_m = 0;
    double coupling_f_per_m = 0;
    double resistance_ohm_per_m = 0;
};

Geometry metal_geometry(const Metal& metal);
Geometry paper_geometry(const PaperGeometry& paper);

// Equations 3, 4 and 5 of the reference paper
double ground_capacitance(const Geometry& geometry);
double coupling_capacitance(const Geometry& geometry);
double resistance_per_length(const Geometry& geometry);
PerLength per_unit_length(const Geometry& geometry);

double kelvin(double celsius);

// Equation 2, with both temperatures in kelvin
double resistance_at(double reference_ohm, double temperature_k, double alpha_per_k, double reference_k);

}
