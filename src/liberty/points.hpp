#pragma once

#include <string>

#include "liberty/characterise.hpp"
#include "liberty/model.hpp"

namespace aglitch::liberty {

// A delay or slew table of a library's arc at the point's slew and load, bilinear between its points as OpenSTA
// reads it. The arc is the one timing group of the cell with the point's pins, output edge and when, and the point
// must lie inside the table's indexes.
double table_value(const Library& library, const std::string& cell, const ArcPoint& point, bool slew);

// How far a table value lies from ngspice, over the refining bound: the larger of share of the ngspice value and floor_s
double error_to_bound(double table_s, double ngspice_s, double share, double floor_s);

// Throws where halving the time step moved a value by converged_s or more
void check_converged(const std::string& what, double coarse_s, double fine_s, double converged_s);

}
