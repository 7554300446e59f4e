#include "wire/geometry.hpp"

#include <cmath>
#include <stdexcept>

namespace aglitch::wire {

namespace {

constexpr double vacuum_permittivity = 8.8541878128e-12;
constexpr double zero_celsius_k = 273.15;

void check(const Geometry& geometry)
{
    const double values[] = {geometry.width_m, geometry.spacing_m, geometry.thickness_m, geometry.height_m,
                             geometry.dielectric_constant, geometry.resistivity_ohm_m};
    for (double value : values)
        if (!(value > 0) || !std::isfinite(value))
            throw std::invalid_argument("wire geometry needs positive width, spacing, thickness, height, "
                                        "dielectric constant and resistivity");
}

}

Geometry metal_geometry(const Metal& metal)
{
    Geometry geometry;
    geometry.width_m = metal.width_um * 1e-6;
    geometry.spacing_m = metal.spacing_um * 1e-6;
    geometry.thickness_m = metal.thickness_um * 1e-6;
    geometry.height_m = metal.height_um * 1e-6;
    geometry.dielectric_constant = metal.dielectric_constant;
    geometry.resistivity_ohm_m = metal.sheet_resistance_ohm * geometry.thickness_m;
    check(geometry);
    return geometry;
}

Geometry paper_geometry(const PaperGeometry& paper)
{
    Geometry geometry;
    geometry.width_m = paper.width_nm * 1e-9;
    geometry.spacing_m = paper.spacing_nm * 1e-9;
    geometry.thickness_m = paper.thickness_nm * 1e-9;
    geometry.height_m = paper.height_nm * 1e-9;
    geometry.dielectric_constant = paper.dielectric_constant;
    geometry.resistivity_ohm_m = paper.resistivity_ohm_nm * 1e-9;
    check(geometry);
    return geometry;
}

double ground_capacitance(const Geometry& geometry)
{
    check(geometry);
    const double w = geometry.width_m;
    const double s = geometry.spacing_m;
    const double t = geometry.thickness_m;
    const double h = geometry.height_m;
    const double permittivity = geometry.dielectric_constant * vacuum_permittivity;
    return permittivity * (w / h + 2.22 * std::pow(s / (s + 0.7 * h), 3.19)
                           + 1.17 * std::pow(s / (s + 1.5 * h), 0.76) * std::pow(t / (t + 4.53 * h), 0.12));
}

double coupling_capacitance(const Geometry& geometry)
{
    check(geometry);
    const double w = geometry.width_m;
    const double s = geometry.spacing_m;
    const double t = geometry.thickness_m;
    const double h = geometry.height_m;
    const double permittivity = geometry.dielectric_constant * vacuum_permittivity;
    return permittivity * (1.14 * (t / s) * std::pow(h / (h + 2.06 * s), 0.0944) + 0.74 * (w / (w + 1.59 * s))
                           - 1.16 * std::pow(w / (w + 1.87 * s), 0.16) * std::pow(h / (h + 0.98 * s), 1.18));
}

double resistance_per_length(const Geometry& geometry)
{
    check(geometry);
    return geometry.resistivity_ohm_m / (geometry.width_m * geometry.thickness_m);
}

PerLength per_unit_length(const Geometry& geometry)
{
    PerLength values;
    values.ground_f_per_m = ground_capacitance(geometry);
    values.coupling_f_per_m = coupling_capacitance(geometry);
    values.resistance_ohm_per_m = resistance_per_length(geometry);
    return values;
}

double kelvin(double celsius)
{
    return celsius + zero_celsius_k;
}

double resistance_at(double reference_ohm, double temperature_k, double alpha_per_k, double reference_k)
{
    return reference_ohm * (1.0 + alpha_per_k * (temperature_k - reference_k));
}

}
