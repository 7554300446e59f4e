#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include <boost/program_options.hpp>

#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "characterise/characterise.hpp"
#include "config/config.hpp"
#include "glitch/validation.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;
using glitch::Comparison;

constexpr double peak_bound_mv = 20.0;
constexpr double vticn_bound_mv = 15.0;
constexpr double width_bound = 1.0;
constexpr double vticn_ratio_bound = 1.0;

std::string short_point(const glitch::Point& point)
{
    return point.cell + " " + point.pin + " " + glitch::name_of(point.polarity) + ", slew " + fixed(point.slew_ps, 1) + " ps, L " +
           fixed(point.length_um, 1) + " um, Lc " + fixed(point.coupled_length_um, 1) + " um, " + fixed(point.temperature_c, 1) + " C";
}

std::string run_counts(const glitch::ComparisonRuns& compared)
{
    auto counted = [](int count, const std::string& what) { return std::to_string(count) + " " + what + (count == 1 ? " run" : " runs"); };
    return "ngspice ran " + counted(compared.store_runs, "store") + " and " + counted(compared.reference_runs, "reference") + ".";
}

// HISTOGRAMS

std::string histogram_text(const std::string& title, const std::vector<double>& values, double bound, const std::string& unit, int digits)
{
    const glitch::ErrorHistogram histogram = glitch::error_histogram(values, bound);
    std::ostringstream text;
    text << title << " (" << unit << "), " << values.size() << " values, bins of " << fixed(bound / histogram.bins_each_side, digits)
         << "\n";
    auto row = [&](const std::string& range, int count) {
        text << "  " << std::setw(18) << std::left << range << std::setw(4) << std::right << count << "  " << std::string(count, '#') << "\n";
    };
    row("below " + fixed(-bound, digits), histogram.below);
    for (int bin = 0; bin < static_cast<int>(histogram.counts.size()); ++bin)
        row(fixed(histogram.lower(bin), digits) + " to " + fixed(histogram.upper(bin), digits), histogram.counts[bin]);
    row("above " + fixed(bound, digits), histogram.above);
    return text.str();
}

std::string histograms(const Config& config, const std::vector<Comparison>& comparisons)
{
    std::ostringstream text;
    for (const std::string& cell : config.cells.victims) {
        std::vector<double> peak, vticn, width;
        for (const Comparison& c : comparisons) {
            if (c.point.cell != cell)
                continue;
            peak.push_back((c.predicted_hot.peak - c.reference_hot.peak) * 1e3);
            peak.push_back((c.predicted_cold.peak - c.reference_cold.peak) * 1e3);
            vticn.push_back(c.vticn_error() * 1e3);
            width.push_back(glitch::signed_width_ratio(c.predicted_hot, c.reference_hot));
            width.push_back(glitch::signed_width_ratio(c.predicted_cold, c.reference_cold));
        }
        text << histogram_text(cell + " peak error, model less ngspice", peak, peak_bound_mv, "mV", 1) << "\n";
        text << histogram_text(cell + " V_TICN error, model less ngspice", vticn, vticn_bound_mv, "mV", 2) << "\n";
        text << histogram_text(cell + " width error over max(5 % of the ngspice width, 2 ps), model less ngspice", width, width_bound,
                               "ratio", 1)
             << "\n";
    }
    return text.str();
}

// REPORTS

std::string point_rows(const std::vector<Comparison>& comparisons)
{
    std::ostringstream text;
    text << "| cell | pin | polarity | slew (ps) | L (um) | Lc (um) | T (C) | peak at T, ngspice / model (mV) | "
            "peak at 25 C, ngspice / model (mV) | V_TICN, ngspice / model (mV) | width at T, ngspice / model (ps) | width ratio |\n";
    text << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Comparison& c : comparisons) {
        text << "| " << c.point.cell << " | " << c.point.pin << " | " << glitch::name_of(c.point.polarity) << " | " << fixed(c.point.slew_ps, 1)
             << " | " << fixed(c.point.length_um, 1) << " | " << fixed(c.point.coupled_length_um, 1) << " | " << fixed(c.point.temperature_c, 1)
             << " | " << fixed(c.reference_hot.peak * 1e3, 1) << " / " << fixed(c.predicted_hot.peak * 1e3, 1) << " | "
             << fixed(c.reference_cold.peak * 1e3, 1) << " / " << fixed(c.predicted_cold.peak * 1e3, 1) << " | "
             << fixed(c.reference_vticn() * 1e3, 2) << " / " << fixed(c.predicted_vticn() * 1e3, 2) << " | "
             << fixed(c.reference_hot.width * 1e12, 1) << " / " << fixed(c.predicted_hot.width * 1e12, 1) << " | " << fixed(c.width_ratio(), 2)
             << " |\n";
    }
    return text.str();
}

bool misses(const glitch::GroupFigures& group)
{
    return std::abs(group.worst.peak_error) * 1e3 > peak_bound_mv || std::abs(group.worst.vticn_error) * 1e3 > vticn_bound_mv ||
           group.worst.width_ratio > width_bound || group.vticn_ratio > vticn_ratio_bound;
}

std::string receiver_states(const Config& config)
{
    std::ostringstream text;
    text << "| receiving pin | state of " << config.cells.receiver << " before the event |\n|---|---|\n";
    for (const std::string& pin : config.cells.receiver_pins)
        text << "| " << pin << " | " << glitch::describe_receiver(config, pin) << " |\n";
    return text.str();
}

void write_accuracy(const fs::path& file, const Config& config, const std::vector<Comparison>& comparisons, const glitch::Figures& figures,
                    const std::string& command, const std::string& sources, const std::string& runs, const std::string& histogram_text)
{
    const glitch::Worst& worst = figures.worst;
    std::ostringstream text;
    text << "# Glitch accuracy against ngspice\n\n"
         << "We compare the glitch that our solver predicts from the characterised tables with a transistor-level ngspice run of the same "
            "coupled net, at points that no table saw. Each point runs at its temperature T and at "
         << fixed(config.kit.ambient_c, 0)
         << " C, and V_TICN is the difference of the two peaks. The victim driver and its receiver are heated by trise on every device "
            "and the victim wire by the resistors' own tc1 and dtemp, while the aggressor side stays at ambient.\n\n"
         << "The points are drawn with seed " << config.validation.seed << ", " << config.validation.points_per_group
         << " for each victim cell, receiver pin and polarity, with T from " << fixed(config.temperatures_c.front(), 0) << " to "
         << fixed(config.temperatures_c.back(), 0) << " C. No coordinate lies within " << fixed(config.validation.grid_margin_share * 100, 0)
         << " % of a grid value, and Lc never exceeds L. The first four points of each group lie each in the last interval of one axis, "
            "slew, L, Lc and T in turn.\n\n";

    text << "## Receiver state\n\n"
         << "The victim's receiver is " << config.cells.receiver
         << ", heated with the victim, and it stores Q equal to its D before the aggressor moves. A store run of each victim cell, "
            "receiving pin and polarity clocks these states in at "
         << fixed(config.kit.ambient_c, 0)
         << " C as the table below gives them and prints every node voltage just before the event. Each reference run of the group "
            "then starts from the operating point at that state, with every source held at its level at the event, and the aggressor's "
            "edge starts "
         << fixed(config.validation.reference_lead_ps, 0)
         << " ps after time 0. A reference run counts only when the "
            "victim sits within 1 mV of its held rail and the receiver's Q within 1 mV of its stored level before the event, and Q stays "
            "within 10 % of VDD of that level through the glitch.\n\n"
         << receiver_states(config) << "\n";

    text << "## Worst points\n\n| figure | bound | worst | point |\n|---|---|---|---|\n"
         << "| glitch peak error | " << fixed(peak_bound_mv, 0) << " mV | " << fixed(worst.peak_error * 1e3, 2) << " mV | "
         << short_point(worst.peak_point) << " |\n"
         << "| V_TICN error | " << fixed(vticn_bound_mv, 0) << " mV | " << fixed(worst.vticn_error * 1e3, 2) << " mV | "
         << short_point(worst.vticn_point) << " |\n"
         << "| width error over max(5 % of the ngspice width, 2 ps) | 1 | " << fixed(worst.width_ratio, 3) << " | "
         << short_point(worst.width_point) << " |\n\n";

    text << "## Each cell, receiver pin and polarity\n\n"
         << "The V_TICN ratio is the V_TICN error over 40 % of the ngspice V_TICN, at the group's point with the largest ngspice |V_TICN|. "
            "Its bound is 1, with no floor.\n\n"
         << "| cell | pin | polarity | points | worst peak error (mV) | worst V_TICN error (mV) | worst width ratio | "
            "largest ngspice V_TICN (mV) | model there (mV) | V_TICN ratio |\n"
         << "|---|---|---|---|---|---|---|---|---|---|\n";
    std::vector<std::string> missed;
    for (const glitch::GroupFigures& group : figures.groups) {
        text << "| " << group.cell << " | " << group.pin << " | " << glitch::name_of(group.polarity) << " | " << group.points << " | "
             << fixed(group.worst.peak_error * 1e3, 2) << " | " << fixed(group.worst.vticn_error * 1e3, 2) << " | "
             << fixed(group.worst.width_ratio, 3) << " | " << fixed(group.largest.reference_vticn() * 1e3, 2) << " | "
             << fixed(group.largest.predicted_vticn() * 1e3, 2) << " | " << fixed(group.vticn_ratio, 3) << " |\n";
        if (misses(group))
            missed.push_back(group.cell + " " + group.pin + " " + glitch::name_of(group.polarity));
    }
    if (missed.empty()) {
        text << "\nEvery group lies within every bound.\n\n";
    } else {
        text << "\nThese groups miss a bound:\n\n";
        for (const std::string& group : missed)
            text << "- " << group << "\n";
        text << "\n";
    }

    text << "## Points\n\n" << point_rows(comparisons) << "\n## Error histograms\n\n"
         << "Each bin is a tenth of the figure's bound. The width error is signed and taken over its own bound, max(5 % of the ngspice "
            "width, 2 ps). Peak and width count both temperatures of each point.\n\n```\n"
         << histogram_text << "```\n\n"
         << "## Run\n\nGenerated by `aglitch validate` in the run `" << command << "`, with " << sources << ". " << runs << "\n";
    write_atomically(file, text.str());
}

void write_fixed(const fs::path& file, const Config& config, const std::vector<Comparison>& comparisons, const std::string& command,
                 const std::string& sources, const std::string& runs)
{
    std::ostringstream text;
    text << "# Fixed points of the edge check\n\n"
         << "A reversed aggressor edge drives a held-low victim below ground and a held-high victim above VDD. The signed peak then has "
            "the wrong sign, so we compare signed peaks with ngspice at fixed points inside the tables, on every victim cell driving the "
            "D pin of "
         << config.cells.receiver << ", at " << fixed(config.temperatures_c.back(), 0) << " C and at " << fixed(config.kit.ambient_c, 0)
         << " C. We also list how far the two polarities of each cell lie apart in ngspice at these points, since a fault that swapped "
            "the polarities would be caught only where they differ by more than the 20 mV peak bound.\n\n";
    text << "| cell | slew (ps) | L (um) | Lc (um) | temperature (C) | held low peak (mV) | held high peak (mV) | difference (mV) |\n"
         << "|---|---|---|---|---|---|---|---|\n";

    std::map<std::string, double> smallest;
    for (const Comparison& low : comparisons) {
        if (low.point.polarity != glitch::Polarity::held_low)
            continue;
        for (const Comparison& high : comparisons) {
            if (high.point.polarity != glitch::Polarity::held_high || high.point.cell != low.point.cell ||
                high.point.pin != low.point.pin || high.point.slew_ps != low.point.slew_ps ||
                high.point.length_um != low.point.length_um || high.point.coupled_length_um != low.point.coupled_length_um)
                continue;
            for (bool hot : {true, false}) {
                const double a = (hot ? low.reference_hot : low.reference_cold).peak * 1e3;
                const double b = (hot ? high.reference_hot : high.reference_cold).peak * 1e3;
                text << "| " << low.point.cell << " | " << fixed(low.point.slew_ps, 0) << " | " << fixed(low.point.length_um, 0) << " | "
                     << fixed(low.point.coupled_length_um, 0) << " | " << fixed(hot ? low.point.temperature_c : config.kit.ambient_c, 0)
                     << " | " << fixed(a, 1) << " | " << fixed(b, 1) << " | " << fixed(b - a, 1) << " |\n";
                auto found = smallest.find(low.point.cell);
                if (found == smallest.end() || std::abs(b - a) < found->second)
                    smallest[low.point.cell] = std::abs(b - a);
            }
        }
    }

    std::vector<std::string> apart, close;
    for (const std::string& cell : config.cells.victims) {
        auto found = smallest.find(cell);
        if (found == smallest.end())
            continue;
        if (found->second > peak_bound_mv)
            apart.push_back(cell);
        else
            close.push_back(cell + " (" + fixed(found->second, 1) + " mV)");
    }
    auto listed = [](const std::vector<std::string>& names) {
        std::string text;
        for (std::size_t k = 0; k < names.size(); ++k)
            text += (k == 0 ? "" : k + 1 == names.size() ? " and " : ", ") + names[k];
        return text;
    };
    text << "\n";
    if (!apart.empty())
        text << "The two polarities differ by more than 20 mV at every fixed point and temperature on " << listed(apart) << ".";
    if (!close.empty())
        text << (apart.empty() ? "" : " ") << "On " << listed(close)
             << " they come within 20 mV of each other at some fixed point, with the smallest difference given.";
    text << "\n\n## Model against ngspice\n\n" << point_rows(comparisons) << "\n## Run\n\nGenerated by `aglitch validate` in the run `"
         << command << "`, with " << sources << ". " << runs << "\n";
    write_atomically(file, text.str());
}

void write_heating(const fs::path& file, const Config& config, const std::vector<Comparison>& comparisons, const glitch::NamedFigure& figure,
                   const std::string& command, const std::string& sources, const std::string& runs)
{
    const Comparison& comparison = comparisons.front();
    const glitch::Point& point = comparison.point;
    std::ostringstream text;
    text << "# V_TICN at the heating point\n\n"
         << "We run one point of the glitch bench alone, the drawn point of " << point.cell << " " << point.pin << " "
         << glitch::name_of(point.polarity)
         << " where ngspice gives the largest |V_TICN|, as [validation.heating_point] in the configuration holds it. ngspice runs it at "
         << fixed(point.temperature_c, 1) << " C and at " << fixed(config.kit.ambient_c, 0)
         << " C, and the solver predicts both. The figure is the glitch bench's V_TICN ratio of the group, the V_TICN error over 40 % "
            "of the ngspice V_TICN, with no floor. A model that reverses the sign is at least 2.5 over.\n\n"
         << "| figure | bound | value |\n|---|---|---|\n"
         << "| " << figure.name << " | " << fixed(vticn_ratio_bound, 0) << " | " << fixed(figure.value, 3) << " |\n\n"
         << "## Point\n\n" << point_rows(comparisons) << "\n## Run\n\nGenerated by `aglitch validate` in the run `" << command << "`, with "
         << sources << ". " << runs << "\n";
    write_atomically(file, text.str());
}

}

int run_validate(const std::vector<std::string>& arguments)
{
    options::options_description described("aglitch validate");
    described.add_options()("help", "this text")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("tables", options::value<std::string>()->default_value("build/characterise"), "characterised tables")
        ("runs", options::value<std::string>(), "run folders (default build/runs/validate/POINTS)")
        ("decks", options::value<std::string>()->default_value("decks"), "deck templates")
        ("header", options::value<std::string>(), "models header of the corner, as signoff writes it (default: the kit's, built here)")
        ("netlist", options::value<std::string>(), "SPICE netlist of the cells (default: the kit's)")
        ("points", options::value<std::string>()->default_value("drawn"),
         "drawn (unseen points), fixed (edge check) or heating (the configured point of the unheated-victim check)")
        ("report", options::value<std::string>(),
         "report to write (default reports/accuracy.md, reports/fixed_points.md or reports/heating_point.md)")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs and solver threads at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    const std::string points = values["points"].as<std::string>();
    const glitch::PointSet point_set = glitch::point_set_from(points);

    glitch::ValidationRequest request;
    request.config = load_config(values["config"].as<std::string>());
    request.tables = values["tables"].as<std::string>();
    request.runs = values.count("runs") ? fs::path(values["runs"].as<std::string>()) : fs::path("build/runs/validate") / points;
    request.decks = values["decks"].as<std::string>();
    request.jobs = values["jobs"].as<int>();
    request.points = point_set;

    request.sources = corner_sources(request.config, values);
    const std::string sources = request.sources.described;

    std::string command = "aglitch validate";
    for (const std::string& argument : arguments)
        command += " " + argument;

    const std::map<glitch::PointSet, std::string> default_reports = {{glitch::PointSet::drawn, "reports/accuracy.md"},
                                                                      {glitch::PointSet::fixed, "reports/fixed_points.md"},
                                                                      {glitch::PointSet::heating, "reports/heating_point.md"}};
    const std::string report = values.count("report") ? values["report"].as<std::string>() : default_reports.at(point_set);
    const glitch::ComparisonRuns compared = glitch::compare(request);
    const std::vector<Comparison>& comparisons = compared.comparisons;
    const std::string runs = run_counts(compared);
    std::cerr << "validate: " << runs << "\n";

    // FIGURES
    if (point_set == glitch::PointSet::fixed) {
        const glitch::Worst worst = glitch::worst_of(comparisons);
        write_fixed(report, request.config, comparisons, command, sources, runs);
        std::cout << "fixed_peak_error_mv = " << std::abs(worst.peak_error) * 1e3 << "\n";
        return 0;
    }

    if (point_set == glitch::PointSet::heating) {
        const glitch::NamedFigure figure = glitch::heating_figure(comparisons);
        const Comparison& comparison = comparisons.front();
        write_heating(report, request.config, comparisons, figure, command, sources, runs);
        std::cerr << "heating point, " << glitch::describe(comparison.point) << ": V_TICN " << comparison.reference_vticn() * 1e3
                  << " mV in ngspice, " << comparison.predicted_vticn() * 1e3 << " mV in the model\n";
        std::cout << figure.name << " = " << figure.value << "\n";
        return 0;
    }

    const glitch::Figures figures = glitch::judge(comparisons);
    const std::string histogram_text = histograms(request.config, comparisons);
    write_accuracy(report, request.config, comparisons, figures, command, sources, runs, histogram_text);
    std::cout << histogram_text;
    std::cout << "peak_error_mv = " << std::abs(figures.worst.peak_error) * 1e3 << "\n";
    std::cout << "vticn_error_mv = " << std::abs(figures.worst.vticn_error) * 1e3 << "\n";
    std::cout << "width_error_ratio = " << figures.worst.width_ratio << "\n";
    for (const glitch::NamedFigure& figure : glitch::vticn_ratio_figures(figures))
        std::cout << figure.name << " = " << figure.value << "\n";
    return 0;
}

}
