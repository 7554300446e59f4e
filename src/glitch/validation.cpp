#include "glitch/validation.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <random>
#include <sstream>

#include <boost/histogram.hpp>

#include "characterise/tables.hpp"
#include "glitch/parallel.hpp"
#include "spice/kit.hpp"

namespace aglitch::glitch {

namespace {

namespace fs = std::filesystem;

constexpr double width_share = 0.05;
constexpr double width_floor_s = 2e-12;
constexpr double vticn_share = 0.40;
// redraws of one coordinate, so a range with no room between grid values fails
constexpr int redraws = 1000;

enum Axis { slew_axis, length_axis, coupled_axis, temperature_axis, axis_count };

// std::uniform_real_distribution differs between libraries, so the draw is made from the raw engine
double uniform(std::mt19937_64& engine, double low, double high)
{
    const double unit = static_cast<double>(engine() >> 11) * 0x1.0p-53;
    return low + unit * (high - low);
}

bool near_grid(double value, const std::vector<double>& grid, double share)
{
    return std::any_of(grid.begin(), grid.end(), [&](double node) { return std::abs(value - node) < share * std::abs(node); });
}

double draw(std::mt19937_64& engine, double low, double high, const std::vector<double>& grid, double share, const std::string& axis)
{
    for (int attempt = 0; attempt < redraws; ++attempt) {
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

std::size_t position(const std::vector<std::string>& list, const std::string& name, const std::string& what)
{
    auto found = std::find(list.begin(), list.end(), name);
    if (found == list.end())
        throw std::invalid_argument(name + " is no configured " + what);
    return static_cast<std::size_t>(found - list.begin());
}

const std::vector<double>& checked_grid(const std::vector<double>& grid, const std::string& axis)
{
    if (grid.size() < 2)
        throw std::invalid_argument("the " + axis + " grid needs two values or more to draw between");
    return grid;
}

std::string group_key(const Point& point) { return point.cell + "\n" + point.pin + "\n" + name_of(point.polarity); }


}

// DRAW

std::vector<Point> draw_points(const Config& config, const std::string& cell, const std::string& pin, Polarity polarity)
{
    position(config.cells.victims, cell, "victim cell");
    const std::size_t group = position(config.cells.receiver_pins, pin, "receiver pin") * config.cells.polarities.size() +
                              position(config.cells.polarities, name_of(polarity), "polarity");
    const int per_group = config.validation.points_per_group;
    const std::size_t cell_points = static_cast<std::size_t>(per_group) * config.cells.receiver_pins.size() * config.cells.polarities.size();
    if (cell_points < axis_count)
        throw std::invalid_argument("a cell needs at least one point in the last interval of each of its 4 axes, but " + cell + " has " +
                                    std::to_string(cell_points) + " points");

    const std::vector<double>& slews = checked_grid(config.grid.slew_ps, "slew");
    const std::vector<double>& lengths = checked_grid(config.grid.length_um, "L");
    const std::vector<double>& coupled = checked_grid(config.grid.coupled_length_um, "Lc");
    const std::vector<double>& temperatures = checked_grid(config.temperatures_c, "temperature");
    const double share = config.validation.grid_margin_share;
    auto last = [](const std::vector<double>& grid) { return grid[grid.size() - 2]; };

    std::mt19937_64 engine(config.validation.seed ^ stream_of(cell, pin, polarity));
    std::vector<Point> points;
    for (int k = 0; k < per_group; ++k) {
        std::optional<int> forced;
        if (k < axis_count)
            forced = static_cast<int>((group * per_group + k) % axis_count);

        Point point;
        point.cell = cell;
        point.pin = pin;
        point.polarity = polarity;
        point.slew_ps = draw(engine, forced == slew_axis ? last(slews) : slews.front(), slews.back(), slews, share, "slew");
        if (forced == coupled_axis) {
            point.coupled_length_um = draw(engine, last(coupled), coupled.back(), coupled, share, "Lc");
            point.length_um = draw(engine, std::max(lengths.front(), point.coupled_length_um), lengths.back(), lengths, share, "L");
        } else {
            point.length_um = draw(engine, forced == length_axis ? last(lengths) : lengths.front(), lengths.back(), lengths, share, "L");
            point.coupled_length_um = draw(engine, coupled.front(), std::min(coupled.back(), point.length_um), coupled, share, "Lc");
        }
        point.temperature_c = draw(engine, forced == temperature_axis ? last(temperatures) : temperatures.front(), temperatures.back(),
                                   temperatures, share, "T");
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

void require_tables(const Config& config, const fs::path& folder)
{
    auto require = [](const fs::path& file, const std::string& what) {
        if (!fs::is_regular_file(file))
            throw std::runtime_error("no " + what + " in the tables: " + file.string() + " is missing");
    };
    for (const std::string& cell : config.cells.victims)
        for (const std::string& polarity : config.cells.polarities)
            for (double temperature : config.temperatures_c)
                require(characterise::held_output_file(folder, cell, polarity, temperature),
                        "held-output table of the cell " + cell + ", polarity " + polarity + ", at " + characterise::temperature_label(temperature));
    for (const std::string& pin : config.cells.receiver_pins)
        for (double temperature : config.temperatures_c)
            require(characterise::receiver_pin_file(folder, config.cells.receiver, pin, temperature),
                    "receiver-pin table of the pin " + pin + " of " + config.cells.receiver + ", at " +
                        characterise::temperature_label(temperature));
    for (const char* stage : {"first", "last"})
        require(characterise::stage_file(folder, config.cells.aggressor, stage),
                std::string(stage) + " stage table of the aggressor " + config.cells.aggressor);
}

// FIGURES

double width_ratio(const Glitch& predicted, const Glitch& reference) { return std::abs(signed_width_ratio(predicted, reference)); }

double signed_width_ratio(const Glitch& predicted, const Glitch& reference)
{
    return (predicted.width - reference.width) / std::max(width_share * reference.width, width_floor_s);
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

Worst worst_of(const std::vector<Comparison>& comparisons)
{
    if (comparisons.empty())
        throw std::runtime_error("no point was compared");
    Worst worst;
    worst.peak_point = worst.vticn_point = worst.width_point = comparisons.front().point;
    worst.peak_error = comparisons.front().peak_error();
    worst.vticn_error = comparisons.front().vticn_error();
    worst.width_ratio = comparisons.front().width_ratio();
    for (const Comparison& comparison : comparisons) {
        for (double value : {comparison.peak_error(), comparison.vticn_error(), comparison.width_ratio()})
            if (!std::isfinite(value))
                throw std::runtime_error("a figure of " + describe(comparison.point) + " is not a number");
        if (std::abs(comparison.peak_error()) > std::abs(worst.peak_error)) {
            worst.peak_error = comparison.peak_error();
            worst.peak_point = comparison.point;
        }
        if (std::abs(comparison.vticn_error()) > std::abs(worst.vticn_error)) {
            worst.vticn_error = comparison.vticn_error();
            worst.vticn_point = comparison.point;
        }
        if (comparison.width_ratio() > worst.width_ratio) {
            worst.width_ratio = comparison.width_ratio();
            worst.width_point = comparison.point;
        }
    }
    return worst;
}

Figures judge(const std::vector<Comparison>& comparisons)
{
    Figures figures;
    figures.worst = worst_of(comparisons);

    std::vector<std::string> order;
    std::map<std::string, std::vector<Comparison>> members;
    for (const Comparison& comparison : comparisons) {
        const std::string key = group_key(comparison.point);
        if (!members.count(key))
            order.push_back(key);
        members[key].push_back(comparison);
    }
    for (const std::string& key : order) {
        const std::vector<Comparison>& group = members.at(key);
        GroupFigures figure;
        figure.cell = group.front().point.cell;
        figure.pin = group.front().point.pin;
        figure.polarity = group.front().point.polarity;
        figure.points = static_cast<int>(group.size());
        figure.worst = worst_of(group);
        figure.largest = largest_vticn(group);
        figure.vticn_ratio = vticn_ratio(figure.largest);
        figures.groups.push_back(figure);
    }
    return figures;
}

std::string vticn_ratio_name(const std::string& cell, const std::string& pin, Polarity polarity)
{
    std::string name;
    for (char c : "vticn_ratio_" + cell + "_" + pin + "_" + name_of(polarity))
        name += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(static_cast<unsigned char>(c))) : '_';
    return name;
}

std::vector<NamedFigure> vticn_ratio_figures(const Figures& figures)
{
    std::vector<NamedFigure> named;
    for (const GroupFigures& group : figures.groups)
        named.push_back({vticn_ratio_name(group.cell, group.pin, group.polarity), group.vticn_ratio});
    return named;
}

NamedFigure heating_figure(const std::vector<Comparison>& comparisons)
{
    if (comparisons.size() != 1)
        throw std::runtime_error("the heating point is one comparison, not " + std::to_string(comparisons.size()));
    return vticn_ratio_figures(judge(comparisons)).front();
}

// HISTOGRAMS

double ErrorHistogram::lower(int bin) const { return -bound + bin * bound / bins_each_side; }

double ErrorHistogram::upper(int bin) const { return -bound + (bin + 1) * bound / bins_each_side; }

ErrorHistogram error_histogram(const std::vector<double>& values, double bound, int bins_each_side)
{
    if (!(bound > 0) || bins_each_side < 1)
        throw std::invalid_argument("a histogram needs a bound above 0 and at least one bin each side");
    using namespace boost::histogram;
    auto counts = make_histogram(axis::regular<>(2 * bins_each_side, -bound, bound));
    for (double value : values) {
        if (!std::isfinite(value))
            throw std::runtime_error("a histogram value is not a number");
        counts(value);
    }

    ErrorHistogram histogram;
    histogram.bound = bound;
    histogram.bins_each_side = bins_each_side;
    for (auto&& bin : indexed(counts, coverage::all)) {
        const int count = static_cast<int>(*bin);
        if (bin.index() < 0)
            histogram.below = count;
        else if (bin.index() >= 2 * bins_each_side)
            histogram.above = count;
        else
            histogram.counts.push_back(count);
    }
    return histogram;
}

// COMPARISON RUNS

PointSet point_set_from(const std::string& name)
{
    if (name == "drawn")
        return PointSet::drawn;
    if (name == "fixed")
        return PointSet::fixed;
    if (name == "heating")
        return PointSet::heating;
    throw std::invalid_argument("--points takes drawn, fixed or heating, not " + name);
}

std::vector<Point> requested_points(const ValidationRequest& request)
{
    const Config& config = request.config;
    std::vector<Point> points;
    if (request.points == PointSet::heating) {
        if (!config.validation.heating_point)
            throw std::invalid_argument("the configuration " + config.file.string() +
                                        " has no [validation.heating_point], the point that --points heating runs");
        const HeatingPoint& heating = *config.validation.heating_point;
        Point point;
        point.cell = heating.cell;
        point.pin = heating.pin;
        point.polarity = polarity_from(heating.polarity);
        point.slew_ps = heating.slew_ps;
        point.length_um = heating.length_um;
        point.coupled_length_um = heating.coupled_length_um;
        point.temperature_c = heating.temperature_c;
        return {point};
    }
    if (request.points == PointSet::fixed) {
        const std::string& pin = config.receiver_state.data;
        if (std::find(config.cells.receiver_pins.begin(), config.cells.receiver_pins.end(), pin) == config.cells.receiver_pins.end())
            throw std::invalid_argument("the fixed points run on the data pin " + pin + ", which is no configured receiver pin");
        for (const std::string& cell : config.cells.victims)
            for (const std::string& polarity : config.cells.polarities)
                for (const Point& point : fixed_points(config, cell, pin, polarity_from(polarity)))
                    points.push_back(point);
        return points;
    }
    for (const std::string& cell : config.cells.victims)
        for (const std::string& pin : config.cells.receiver_pins)
            for (const std::string& polarity : config.cells.polarities)
                for (const Point& point : draw_points(config, cell, pin, polarity_from(polarity)))
                    points.push_back(point);
    return points;
}

ComparisonRuns compare(const ValidationRequest& request)
{
    const Config& config = request.config;
    const std::vector<Point> points = requested_points(request);
    // the kit is found before the model runs, as it is for every run of ngspice
    spice::Kit::from_environment(config.kit.name);
    require_tables(config, request.tables);
    const CellLibrary library(config, request.tables);

    std::vector<Comparison> comparisons;
    for (const Point& point : points) {
        Comparison comparison;
        comparison.point = point;
        comparisons.push_back(comparison);
    }
    auto ambient = [&](Point point) {
        point.temperature_c = config.kit.ambient_c;
        return point;
    };

    // model first, so that a point the model cannot run fails before any ngspice run
    in_parallel(comparisons.size(), request.jobs, [&](std::size_t k) {
        Comparison& comparison = comparisons[k];
        comparison.predicted_hot = predict(config, library, comparison.point).glitch;
        comparison.predicted_cold = predict(config, library, ambient(comparison.point)).glitch;
    });

    // reference runs, hot and at ambient
    std::vector<ReferencePoint> references;
    std::map<std::string, int> counts;
    for (const Comparison& comparison : comparisons) {
        const Point& point = comparison.point;
        const int k = counts[group_key(point)]++;
        for (bool hot : {true, false}) {
            std::ostringstream name;
            name << point.cell << "_" << point.pin << "_" << name_of(point.polarity) << "_" << k << "_" << (hot ? "hot" : "ambient");
            references.push_back({&config, hot ? point : ambient(point), request.runs / name.str()});
        }
    }
    const StoredRunOutcomes done = run_references(request.sources, request.decks.string(), references, request.runs, request.jobs);

    for (std::size_t k = 0; k < comparisons.size(); ++k) {
        Comparison& comparison = comparisons[k];
        comparison.reference_hot = reference_glitch(config, comparison.point, done.outcomes[2 * k]);
        comparison.reference_cold = reference_glitch(config, ambient(comparison.point), done.outcomes[2 * k + 1]);
    }
    return {comparisons, done.store_runs, done.runs};
}

}
