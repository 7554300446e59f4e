#include "glitch/validation.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <sstream>

#include "spice/kit.hpp"

namespace aglitch::glitch {

namespace {

constexpr double width_share = 0.05;
constexpr double width_floor_s = 2e-12;
constexpr double vticn_share = 0.40;

// std::uniform_real_distribution differs between libraries, so the draw is made from the raw engine
double uniform(std::mt19937_64& engine, double low, double high)
{
    const double unit = static_cast<double>(engine() >> 11) * 0x1.0p-53;
    return low + unit * (high - low);
}

bool near_grid(double value, const std::vector<double>& grid, double share)
{
    return std::any_of(grid.begin(), grid.end(), [&](double node) { return std::abs(value - node) < share * node; });
}

double draw(std::mt19937_64& engine, double low, double high, const std::vector<double>& grid, double share, const std::string& axis)
{
    // redraws are counted, so a range with no room between grid values fails
    for (int attempt = 0; attempt < 1000; ++attempt) {
        const double value = uniform(engine, low, high);
        if (!near_grid(value, grid, share))
            return value;
    }
    throw std::runtime_error("no value of " + axis + " lies clear of its grid in [" + std::to_string(low) + ", " + std::to_string(high) + "]");
}

std::uint64_t stream_of(const std::string& cell, const std::string& pin, Polarity polarity)
{
    // a fixed mix of the names, so each cell, pin and polarity has a stream of its own
    std::uint64_t mix = 1469598103934665603ull;
    for (char c : cell + "/" + pin + "/" + name_of(polarity))
        mix = (mix ^ static_cast<unsigned char>(c)) * 1099511628211ull;
    return mix;
}

}

std::vector<Point> draw_points(const Config& config, const std::string& cell, const std::string& pin, Polarity polarity)
{
    const GridSettings& grid = config.grid;
    const double share = config.validation.grid_margin_share;
    std::mt19937_64 engine(config.validation.seed ^ stream_of(cell, pin, polarity));

    const double slew_low = grid.slew_ps.front();
    const double slew_high = grid.slew_ps.back();
    const double slew_last = grid.slew_ps[grid.slew_ps.size() - 2];
    const double length_low = grid.length_um.front();
    const double length_high = grid.length_um.back();
    const double length_last = grid.length_um[grid.length_um.size() - 2];
    const double coupled_low = grid.coupled_length_um.front();
    const double coupled_high = grid.coupled_length_um.back();
    const double coupled_last = grid.coupled_length_um[grid.coupled_length_um.size() - 2];

    std::vector<Point> points;
    for (int k = 0; k < config.validation.points_per_group; ++k) {
        Point point;
        point.cell = cell;
        point.pin = pin;
        point.polarity = polarity;
        point.temperature_c = config.temperatures_c.back();

        // the first three points each lie in the last interval of one axis
        point.slew_ps = k == 0 ? draw(engine, slew_last, slew_high, grid.slew_ps, share, "slew")
                               : draw(engine, slew_low, slew_high, grid.slew_ps, share, "slew");
        if (k == 2) {
            point.coupled_length_um = draw(engine, coupled_last, coupled_high, grid.coupled_length_um, share, "Lc");
            point.length_um = draw(engine, std::max(length_low, point.coupled_length_um), length_high, grid.length_um, share, "L");
        } else {
            point.length_um = k == 1 ? draw(engine, length_last, length_high, grid.length_um, share, "L")
                                     : draw(engine, length_low, length_high, grid.length_um, share, "L");
            point.coupled_length_um =
                draw(engine, coupled_low, std::min(coupled_high, point.length_um), grid.coupled_length_um, share, "Lc");
        }
        points.push_back(point);
    }
    return points;
}

std::vector<Point> fixed_points(const Config& config, const std::string& cell, const std::string& pin, Polarity polarity)
{
    std::vector<Point> points;
    for (const auto& [slew, length, coupled] : config.validation.fixed_points) {
        Point point;
        point.cell = cell;
        point.pin = pin;
        point.polarity = polarity;
        point.slew_ps = slew;
        point.length_um = length;
        point.coupled_length_um = coupled;
        point.temperature_c = config.temperatures_c.back();
        points.push_back(point);
    }
    return points;
}

double width_ratio(const Glitch& predicted, const Glitch& reference)
{
    return std::abs(predicted.width - reference.width) / std::max(width_share * reference.width, width_floor_s);
}

double Comparison::peak_error() const
{
    const double hot = predicted_hot.peak - reference_hot.peak;
    const double cold = predicted_cold.peak - reference_cold.peak;
    return std::abs(hot) >= std::abs(cold) ? hot : cold;
}

double Comparison::width_ratio() const
{
    return std::max(glitch::width_ratio(predicted_hot, reference_hot), glitch::width_ratio(predicted_cold, reference_cold));
}

double vticn_ratio(const Comparison& comparison)
{
    const double reference = comparison.reference_vticn();
    if (reference == 0)
        throw std::runtime_error("ngspice gives a V_TICN of exactly 0 at " + describe(comparison.point) + ", so no share of it can be judged");
    return std::abs(comparison.vticn_error()) / (vticn_share * std::abs(reference));
}

const Comparison& largest_vticn(const std::vector<Comparison>& comparisons)
{
    if (comparisons.empty())
        throw std::runtime_error("no point was compared");
    return *std::max_element(comparisons.begin(), comparisons.end(), [](const Comparison& a, const Comparison& b) {
        return std::abs(a.reference_vticn()) < std::abs(b.reference_vticn());
    });
}

std::vector<Comparison> compare(const ValidationRequest& request)
{
    const Config& config = request.config;
    const CellLibrary library(config, request.tables);

    std::vector<Comparison> comparisons;
    for (const std::string& cell : config.cells.victims)
        for (const std::string& pin : config.cells.receiver_pins)
            for (const std::string& polarity : config.cells.polarities) {
                const Polarity sense = polarity_from(polarity);
                for (const Point& point : request.fixed ? fixed_points(config, cell, pin, sense) : draw_points(config, cell, pin, sense)) {
                    Comparison comparison;
                    comparison.point = point;
                    comparisons.push_back(comparison);
                }
            }

    // reference runs, hot and at ambient
    std::vector<spice::Run> runs;
    for (std::size_t k = 0; k < comparisons.size(); ++k) {
        for (bool hot : {true, false}) {
            Point point = comparisons[k].point;
            if (!hot)
                point.temperature_c = config.kit.ambient_c;
            std::ostringstream name;
            name << point.cell << "_" << point.pin << "_" << name_of(point.polarity) << "_" << k << "_" << (hot ? "hot" : "ambient");
            runs.push_back(reference_run(config, request.sources, request.decks.string(), point, request.runs / name.str()));
        }
    }
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const std::vector<spice::Outcome> outcomes = spice::execute(kit, request.runs, runs, request.jobs);

    for (std::size_t k = 0; k < comparisons.size(); ++k) {
        Comparison& comparison = comparisons[k];
        Point cold = comparison.point;
        cold.temperature_c = config.kit.ambient_c;
        comparison.reference_hot = reference_glitch(config, comparison.point, outcomes[2 * k]);
        comparison.reference_cold = reference_glitch(config, cold, outcomes[2 * k + 1]);
        comparison.predicted_hot = predict(config, library, comparison.point).glitch;
        comparison.predicted_cold = predict(config, library, cold).glitch;
    }
    return comparisons;
}

}
