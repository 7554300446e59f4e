#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "liberty/cell.hpp"
#include "liberty/header.hpp"
#include "liberty/model.hpp"

namespace aglitch::liberty {

// What a refining run found for a cell and a later run starts from: the index grid, the side states kept for each
// arc by its output, related pin, timing type and edge, and each constraint search's value by its key, in seconds,
// NaN where the search found none
struct CellGrid {
    std::vector<double> slews_s;
    std::vector<double> loads_f;
    std::map<std::string, std::vector<std::string>> side_states;
    std::map<std::string, double> constraints_s;
};

using Grids = std::map<std::string, CellGrid>;

// The grid file that `aglitch liberty --refine` writes and `aglitch liberty` reads
std::string write_grids(const Grids& grids, const std::string& command);
Grids read_grids(const std::string& text, const std::string& file);

struct SliceRequest {
    const Config& config;
    std::vector<std::string> cells;
    std::string header;
    std::string netlist;
    std::string lef;
    std::string decks;
    std::filesystem::path runs;
    int jobs = 1;
    Header kit_header;
    // Without a grid the run chooses side states and refines the grid itself
    const CellGrid* grid = nullptr;
};

// A table between two grid points that missed ngspice after the last refinement, or a failed arc
struct Miss {
    std::string cell;
    std::string arc;
    double error_ps = 0;
    double error_share = 0;
    std::string where;
};

// Rise and fall energy of an input pin toggling alone in the state of a when, at the fastest slew
struct QuietEnergy {
    std::string pin;
    std::string when;
    double rise_j = 0;
    double fall_j = 0;
};

struct CellResult {
    Cell cell;
    CellGrid grid;
    std::vector<QuietEnergy> quiet_energies;
    std::vector<Miss> misses;
    int runs = 0;
    int probes = 0;
    int refinement_points = 0;
};

// The side states that are the slowest at one choice point or more, from delays[state][point]. A row that keeps more
// than one is written as one timing group for each kept state, with its when.
std::vector<std::size_t> slowest_states(const std::vector<std::vector<double>>& delays);

// The other inputs of a side state as a Liberty when such as "!CLK&D", with the outputs too where two kept states of
// a row share their inputs
std::string side_when(const CellModel& model, const Transition& transition, bool with_outputs);

// Area of a macro from the kit's LEF, SIZE W BY H
double lef_area_um2(const std::string& lef, const std::string& cell);

CellResult characterise_cell(const SliceRequest& request, const std::string& cell);

// One arc at one slew and load, run at a largest time step of its own
struct ArcPoint {
    std::string related_pin;
    std::string pin;
    bool rises = false;
    std::string when;
    double slew_s = 0;
    double load_f = 0;
    double max_step_s = 0;
};

// The point's cell, pins, output edge and when, as messages name it
std::string point_name(const std::string& cell, const ArcPoint& point);

struct PointSample {
    double delay_s = 0;
    double slew_s = 0;
};

// The sample of the side state with the longest delay, whose slew goes with it
PointSample slowest_sample(const std::vector<PointSample>& samples);

// Delay and slew of each point from the slowest of the side states that the request's grid keeps for its arc, with
// the stimulus and measures of the slice's own arcs
std::vector<PointSample> run_points(const SliceRequest& request, const std::string& cell, const std::vector<ArcPoint>& points);

// Takes out of the library each table that [liberty.left_out] names, as CELL/PIN/TIMING_TYPE/rise or fall for a
// constraint and CELL/PIN/internal_power for a pin's own energy. Unless the library was read from a file that is
// already without them, a key of a cell in the library that matches no table is an error. Returns the keys it applied.
std::vector<std::string> leave_out(Library& library, const std::map<std::string, std::string>& left_out, bool already_written = false);

// Bilinear value of a table at x, y inside its index
double bilinear(const std::vector<double>& xs, const std::vector<double>& ys, const std::vector<std::vector<double>>& values, double x,
                double y);

// The refining bound on a table value, the larger of share of the ngspice value and floor_s
double refining_bound(double ngspice_value_s, double share, double floor_s);

// True where a table value is further from ngspice than share of the ngspice value and further than floor_s
bool misses_bound(double table_value_s, double ngspice_value_s, double share, double floor_s);

// The points between grid points where a table is checked against ngspice
std::set<std::pair<double, double>> check_points(const std::vector<double>& slews, const std::vector<double>& loads);

// The slews and loads to add to a grid: the middle of each interval where the bilinear table misses the sample
// there. samples holds the grid and every check point.
struct Refinement {
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<Miss> misses;
};

Refinement refinement(const std::vector<double>& slews, const std::vector<double>& loads,
                      const std::map<std::pair<double, double>, double>& samples, double share, double floor_s, const std::string& cell,
                      const std::string& what);

}
