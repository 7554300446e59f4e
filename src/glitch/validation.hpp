#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/model.hpp"
#include "glitch/reference.hpp"

namespace aglitch::glitch {

// Unseen points of one cell, pin and polarity, from the configured seed
std::vector<Point> draw_points(const Config& config, const std::string& cell, const std::string& pin, Polarity polarity);

// Fixed points inside the tables, where a reversed aggressor edge stays in range
std::vector<Point> fixed_points(const Config& config, const std::string& cell, const std::string& pin, Polarity polarity);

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

// Width error over max(5 % of the ngspice width, 2 ps)
double width_ratio(const Glitch& predicted, const Glitch& reference);

// V_TICN error over 40 % of the ngspice value, at the point with the largest ngspice |V_TICN|
double vticn_ratio(const Comparison& comparison);
const Comparison& largest_vticn(const std::vector<Comparison>& comparisons);

struct ValidationRequest {
    Config config;
    std::filesystem::path tables;
    std::filesystem::path runs;
    std::filesystem::path decks;
    ReferenceSources sources;
    int jobs = 1;
    bool fixed = false;
};

std::vector<Comparison> compare(const ValidationRequest& request);

}
