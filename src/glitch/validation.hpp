#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/model.hpp"
#include "glitch/reference.hpp"

namespace aglitch::glitch {

// Unseen points of one cell, receiver pin and polarity, from the configured seed and a stream of the group's own.
// T is drawn from the first to the last characterised temperature. The first four points of each group lie each in the
// last interval of one axis (slew, L, Lc, T), the axes taken in turn through the points of the cell.
std::vector<Point> draw_points(const Config& config, const std::string& cell, const std::string& pin, Polarity polarity);

// Fixed points inside the tables at the hottest temperature, where a reversed aggressor edge stays in range
std::vector<Point> fixed_points(const Config& config, const std::string& cell, const std::string& pin, Polarity polarity);

// Fails, naming the cell, pin or polarity, unless every table of the configuration is in the folder
void require_tables(const Config& config, const std::filesystem::path& folder);

struct Comparison {
    Point point;
    Glitch predicted_hot;
    Glitch predicted_cold;
    Glitch reference_hot;
    Glitch reference_cold;

    double predicted_vticn() const { return predicted_hot.peak - predicted_cold.peak; }
    double reference_vticn() const { return reference_hot.peak - reference_cold.peak; }
    double peak_error() const;
    double vticn_error() const { return predicted_vticn() - reference_vticn(); }
    double width_ratio() const;
};

// Width error over max(5 % of the ngspice width, 2 ps), and the same signed
double width_ratio(const Glitch& predicted, const Glitch& reference);
double signed_width_ratio(const Glitch& predicted, const Glitch& reference);

// V_TICN error over 40 % of the ngspice value, at the point with the largest ngspice |V_TICN|
double vticn_ratio(const Comparison& comparison);
const Comparison& largest_vticn(const std::vector<Comparison>& comparisons);

// FIGURES

// The worst point of each figure, by magnitude, with its signed value
struct Worst {
    double peak_error = 0;
    double vticn_error = 0;
    double width_ratio = 0;
    Point peak_point;
    Point vticn_point;
    Point width_point;
};

struct GroupFigures {
    std::string cell;
    std::string pin;
    Polarity polarity = Polarity::held_low;
    int points = 0;
    Worst worst;
    Comparison largest;
    double vticn_ratio = 0;
};

struct Figures {
    Worst worst;
    std::vector<GroupFigures> groups;
};

Worst worst_of(const std::vector<Comparison>& comparisons);

// Groups in the order they first appear
Figures judge(const std::vector<Comparison>& comparisons);

// vticn_ratio_<cell>_<pin>_<polarity> in lower case
std::string vticn_ratio_name(const std::string& cell, const std::string& pin, Polarity polarity);

struct NamedFigure {
    std::string name;
    double value = 0;
};

// The V_TICN ratio of each group, under the names that the glitch bench prints
std::vector<NamedFigure> vticn_ratio_figures(const Figures& figures);

// The V_TICN ratio of the heating point alone, judged and named as the glitch bench judges and names its group
NamedFigure heating_figure(const std::vector<Comparison>& comparisons);

// HISTOGRAMS

// Counts below -bound, in bins_each_side bins of bound / bins_each_side on each side of 0, and above bound
struct ErrorHistogram {
    double bound = 0;
    int bins_each_side = 0;
    int below = 0;
    std::vector<int> counts;
    int above = 0;

    double lower(int bin) const;
    double upper(int bin) const;
};

ErrorHistogram error_histogram(const std::vector<double>& values, double bound, int bins_each_side = 10);

// COMPARISON RUNS

// The drawn points of every group, the edge check's fixed points, or the configured heating point alone
enum class PointSet { drawn, fixed, heating };

PointSet point_set_from(const std::string& name);

struct ValidationRequest {
    Config config;
    std::filesystem::path tables;
    std::filesystem::path runs;
    std::filesystem::path decks;
    ReferenceSources sources;
    int jobs = 1;
    PointSet points = PointSet::drawn;
};

// The points of the request: every cell, receiver pin and polarity drawn, the fixed points of every cell on the data
// pin, or the heating point, which the configuration must hold
std::vector<Point> requested_points(const ValidationRequest& request);

struct ComparisonRuns {
    std::vector<Comparison> comparisons;
    int store_runs = 0;
    int reference_runs = 0;
};

// The model predicts every point first, at T and at ambient, and ngspice then runs both from the stored state of the
// point's group
ComparisonRuns compare(const ValidationRequest& request);

}
