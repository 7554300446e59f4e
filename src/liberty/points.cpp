#include "liberty/points.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "spice/deck.hpp"

namespace aglitch::liberty {

namespace {

// Picoseconds as text, NaN and infinities too
std::string picoseconds(double value_s)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g ps", value_s * 1e12);
    return text;
}

}

double table_value(const Library& library, const std::string& cell, const ArcPoint& point, bool slew)
{
    const auto found_cell = std::find_if(library.cells.begin(), library.cells.end(), [&](const Cell& each) { return each.name == cell; });
    const std::string named = point_name(cell, point);
    if (found_cell == library.cells.end())
        throw std::invalid_argument("the library " + library.name + " has no cell " + cell);

    const Table* table = nullptr;
    for (const TimingArc& arc : found_cell->timing) {
        if (arc.pin != point.pin || arc.related_pin != point.related_pin || arc.when != point.when)
            continue;
        const std::optional<Table>& delay = point.rises ? arc.cell_rise : arc.cell_fall;
        const std::optional<Table>& transition = point.rises ? arc.rise_transition : arc.fall_transition;
        const std::optional<Table>& chosen = slew ? transition : delay;
        if (!chosen)
            continue;
        if (table)
            throw std::invalid_argument(named + " has two timing groups in " + library.name + ", and a point names one by its when");
        table = &*chosen;
    }
    if (!table)
        throw std::invalid_argument(named + " has no " + (slew ? "transition" : "delay") + " table in " + library.name);

    const double slew_s = point.slew_s;
    const double load_f = point.load_f;
    if (table->index_2.empty() || slew_s < table->index_1.front() || slew_s > table->index_1.back() || load_f < table->index_2.front() ||
        load_f > table->index_2.back())
        throw std::invalid_argument("the slew " + spice::number(slew_s * 1e12) + " ps and load " + spice::number(load_f * 1e15) + " fF of " +
                                    named + " lie outside its table in " + library.name);
    return bilinear(table->index_1, table->index_2, table->values, slew_s, load_f);
}

double error_to_bound(double table_s, double ngspice_s, double share, double floor_s)
{
    if (!std::isfinite(table_s) || !std::isfinite(ngspice_s) || !(ngspice_s > 0))
        throw std::invalid_argument("a table value of " + picoseconds(table_s) + " against ngspice's " + picoseconds(ngspice_s) +
                                    " has no error to judge");
    return std::abs(table_s - ngspice_s) / refining_bound(ngspice_s, share, floor_s);
}

void check_converged(const std::string& what, double coarse_s, double fine_s, double converged_s)
{
    const double moved = std::abs(coarse_s - fine_s);
    if (!(moved < converged_s))
        throw std::runtime_error("halving the time step moved " + what + " by " + picoseconds(moved) + ", not below " +
                                 picoseconds(converged_s) + ", so the step is not converged");
}

}
