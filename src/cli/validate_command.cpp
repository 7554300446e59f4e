#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include <boost/histogram.hpp>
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

std::string figure_name(const std::string& text)
{
    std::string name;
    for (char c : text)
        name += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(static_cast<unsigned char>(c))) : '_';
    return name;
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

// HISTOGRAMS

std::string histogram(const std::string& title, const std::vector<double>& values, double bound, const std::string& unit)
{
    using namespace boost::histogram;
    auto counts = make_histogram(axis::regular<>(8, -bound, bound));
    for (double value : values)
        counts(value);
    std::ostringstream text;
    text << title << " (" << unit << "), " << values.size() << " values\n";
    for (auto&& bin : indexed(counts, coverage::all)) {
        const double low = bin.bin().lower();
        const double high = bin.bin().upper();
        std::ostringstream range;
        if (std::isinf(low))
            range << "below " << fixed(high, 2);
        else if (std::isinf(high))
            range << "above " << fixed(low, 2);
        else
            range << fixed(low, 2) << " to " << fixed(high, 2);
        text << "  " << std::setw(18) << std::left << range.str() << std::setw(4) << std::right << static_cast<int>(*bin) << "  "
             << std::string(static_cast<int>(*bin), '#') << "\n";
    }
    return text.str();
}

struct Worst {
    double peak_mv = 0;
    double vticn_mv = 0;
    double width_ratio = 0;
    std::map<std::string, double> vticn_ratios;
    std::map<std::string, Comparison> largest;
};

std::string group_of(const glitch::Point& point)
{
    return point.cell + " " + point.pin + " " + glitch::name_of(point.polarity);
}

Worst judge(const std::vector<Comparison>& comparisons)
{
    Worst worst;
    std::map<std::string, std::vector<Comparison>> groups;
    for (const Comparison& comparison : comparisons) {
        worst.peak_mv = std::max(worst.peak_mv, std::abs(comparison.peak_error()) * 1e3);
        worst.vticn_mv = std::max(worst.vticn_mv, std::abs(comparison.vticn_error()) * 1e3);
        worst.width_ratio = std::max(worst.width_ratio, comparison.width_ratio());
        groups[group_of(comparison.point)].push_back(comparison);
    }
    for (const auto& [group, members] : groups) {
        worst.largest[group] = glitch::largest_vticn(members);
        worst.vticn_ratios[group] = glitch::vticn_ratio(worst.largest[group]);
    }
    return worst;
}

// REPORTS

std::string point_rows(const std::vector<Comparison>& comparisons)
{
    std::ostringstream text;
    text << "| polarity | slew (ps) | L (um) | Lc (um) | peak 125 C ngspice / model (mV) | peak 25 C ngspice / model (mV) | "
            "V_TICN ngspice / model (mV) | width 125 C ngspice / model (ps) | width ratio |\n";
    text << "|---|---|---|---|---|---|---|---|---|\n";
    for (const Comparison& c : comparisons) {
        text << "| " << glitch::name_of(c.point.polarity) << " | " << fixed(c.point.slew_ps, 1) << " | " << fixed(c.point.length_um, 1)
             << " | " << fixed(c.point.coupled_length_um, 1) << " | " << fixed(c.reference_hot.peak * 1e3, 1) << " / "
             << fixed(c.predicted_hot.peak * 1e3, 1) << " | " << fixed(c.reference_cold.peak * 1e3, 1) << " / "
             << fixed(c.predicted_cold.peak * 1e3, 1) << " | " << fixed(c.reference_vticn() * 1e3, 2) << " / "
             << fixed(c.predicted_vticn() * 1e3, 2) << " | " << fixed(c.reference_hot.width * 1e12, 1) << " / "
             << fixed(c.predicted_hot.width * 1e12, 1) << " | " << fixed(c.width_ratio(), 2) << " |\n";
    }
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
            width.push_back((c.predicted_hot.width - c.reference_hot.width) * 1e12);
            width.push_back((c.predicted_cold.width - c.reference_cold.width) * 1e12);
        }
        text << histogram(cell + " peak error, model less ngspice", peak, peak_bound_mv, "mV") << "\n";
        text << histogram(cell + " V_TICN error, model less ngspice", vticn, vticn_bound_mv, "mV") << "\n";
        text << histogram(cell + " width error, model less ngspice", width, 20.0, "ps") << "\n";
    }
    return text.str();
}

void write_accuracy(const fs::path& file, const Config& config, const std::vector<Comparison>& comparisons, const Worst& worst,
                    const std::string& command, const std::string& sources, const std::string& histogram_text)
{
    std::ostringstream text;
    text << "# Glitch accuracy against ngspice\n\n"
         << "We compare the glitch that our solver predicts from the characterised tables with a transistor-level ngspice run of "
            "the same coupled net, at points that no table saw. Each point is run at "
         << fixed(config.temperatures_c.back(), 0) << " C and at " << fixed(config.kit.ambient_c, 0)
         << " C. The victim side is heated by trise on every device and by the resistors' own tc1 and dtemp, while the aggressor "
            "stays at ambient.\n\n"
         << "The points are drawn with seed " << config.validation.seed << ", " << config.validation.points_per_group
         << " for each cell, pin and polarity. The first three lie in the last interval of slew, L and Lc in turn, and no "
            "coordinate lies within "
         << fixed(config.validation.grid_margin_share * 100, 0) << " % of a grid value.\n\n";

    text << "## Worst points\n\n| figure | bound | worst |\n|---|---|---|\n"
         << "| glitch peak error | 20 mV | " << fixed(worst.peak_mv, 2) << " mV |\n"
         << "| V_TICN error | 15 mV | " << fixed(worst.vticn_mv, 2) << " mV |\n"
         << "| width error over max(5 % of the ngspice width, 2 ps) | 1 | " << fixed(worst.width_ratio, 3) << " |\n";
    for (const auto& [group, ratio] : worst.vticn_ratios) {
        const Comparison& largest = worst.largest.at(group);
        text << "| " << group << ": V_TICN error over 40 % of the largest ngspice V_TICN (" << fixed(largest.reference_vticn() * 1e3, 2)
             << " mV, model " << fixed(largest.predicted_vticn() * 1e3, 2) << " mV) | 1 | " << fixed(ratio, 3) << " |\n";
    }

    text << "\n## Points\n\n" << point_rows(comparisons) << "\n## Error histograms\n\n```\n" << histogram_text << "```\n\n"
         << "## Run\n\nGenerated by `aglitch validate` in the run `" << command << "`, with " << sources << ".\n";

    const fs::path partial = file.string() + ".partial";
    std::ofstream(partial) << text.str();
    fs::rename(partial, file);
}

void write_fixed(const fs::path& file, const Config& config, const std::vector<Comparison>& comparisons, const std::string& command,
                 const std::string& sources)
{
    std::ostringstream text;
    text << "# Fixed points of the edge check\n\n"
         << "A reversed aggressor edge drives a held-low victim below ground and a held-high victim above VDD. The signed peak then "
            "has the wrong sign, so we compare signed peaks with ngspice at fixed points inside the tables. We also list how far "
            "the two polarities of each cell lie apart in ngspice at these points, since a fault that swapped the polarities "
            "would be caught only where they differ by more than the 20 mV peak bound.\n\n";
    text << "| cell | slew (ps) | L (um) | Lc (um) | temperature (C) | held low peak (mV) | held high peak (mV) | difference (mV) |\n"
         << "|---|---|---|---|---|---|---|---|\n";
    for (const Comparison& low : comparisons) {
        if (low.point.polarity != glitch::Polarity::held_low)
            continue;
        for (const Comparison& high : comparisons) {
            if (high.point.polarity != glitch::Polarity::held_high || high.point.cell != low.point.cell ||
                high.point.slew_ps != low.point.slew_ps || high.point.length_um != low.point.length_um ||
                high.point.coupled_length_um != low.point.coupled_length_um)
                continue;
            for (bool hot : {true, false}) {
                const double a = (hot ? low.reference_hot : low.reference_cold).peak * 1e3;
                const double b = (hot ? high.reference_hot : high.reference_cold).peak * 1e3;
                text << "| " << low.point.cell << " | " << fixed(low.point.slew_ps, 0) << " | " << fixed(low.point.length_um, 0) << " | "
                     << fixed(low.point.coupled_length_um, 0) << " | " << fixed(hot ? low.point.temperature_c : config.kit.ambient_c, 0)
                     << " | " << fixed(a, 1) << " | " << fixed(b, 1) << " | " << fixed(b - a, 1) << " |\n";
            }
        }
    }
    text << "\n## Model against ngspice\n\n" << point_rows(comparisons) << "\n## Run\n\nGenerated by `aglitch validate` in the run `"
         << command << "`, with " << sources << ".\n";
    const fs::path partial = file.string() + ".partial";
    std::ofstream(partial) << text.str();
    fs::rename(partial, file);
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
        ("points", options::value<std::string>()->default_value("drawn"), "drawn (unseen points) or fixed (edge check)")
        ("report", options::value<std::string>(), "report to write (default reports/accuracy.md or reports/fixed_points.md)")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "ngspice runs at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    const std::string points = values["points"].as<std::string>();
    if (points != "drawn" && points != "fixed")
        throw std::invalid_argument("--points takes drawn or fixed, not " + points);
    const bool fixed_mode = points == "fixed";

    glitch::ValidationRequest request;
    request.config = load_config(values["config"].as<std::string>());
    const spice::Kit kit = spice::Kit::from_environment(request.config.kit.name);
    request.tables = values["tables"].as<std::string>();
    request.runs = values.count("runs") ? fs::path(values["runs"].as<std::string>()) : fs::path("build/runs/validate") / points;
    request.decks = values["decks"].as<std::string>();
    request.jobs = values["jobs"].as<int>();
    request.fixed = fixed_mode;

    std::string sources;
    if (values.count("header")) {
        request.sources.header = characterise::source_text(values["header"].as<std::string>(), "models header");
        sources = "the models header given by --header";
    } else {
        request.sources.header = spice::header(kit, request.config.kit.corner_library, request.config.kit.corner, request.config.kit.ambient_c,
                                               request.config.kit.vdd);
        sources = "the kit's " + request.config.kit.corner + " section of " + request.config.kit.corner_library;
    }
    if (values.count("netlist")) {
        request.sources.netlist = characterise::source_text(values["netlist"].as<std::string>(), "cell netlist");
        sources += " and the cell netlist given by --netlist";
    } else {
        request.sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
        sources += " and the kit's SPICE netlist of the cells";
    }
    request.sources.described = sources;

    std::string command = "aglitch validate";
    for (const std::string& argument : arguments)
        command += " " + argument;

    const std::vector<Comparison> comparisons = glitch::compare(request);
    const std::string report =
        values.count("report") ? values["report"].as<std::string>() : (fixed_mode ? "reports/fixed_points.md" : "reports/accuracy.md");

    // FIGURES
    if (fixed_mode) {
        double worst = 0;
        for (const Comparison& comparison : comparisons)
            worst = std::max(worst, std::abs(comparison.peak_error()) * 1e3);
        write_fixed(report, request.config, comparisons, command, sources);
        std::cout << "fixed_peak_error_mv = " << worst << "\n";
        return 0;
    }

    const Worst worst = judge(comparisons);
    const std::string histogram_text = histograms(request.config, comparisons);
    write_accuracy(report, request.config, comparisons, worst, command, sources, histogram_text);
    std::cout << histogram_text;
    std::cout << "peak_error_mv = " << worst.peak_mv << "\n";
    std::cout << "vticn_error_mv = " << worst.vticn_mv << "\n";
    std::cout << "width_error_ratio = " << worst.width_ratio << "\n";
    for (const auto& [group, ratio] : worst.vticn_ratios)
        std::cout << "vticn_ratio_" << figure_name(group) << " = " << ratio << "\n";
    return 0;
}

}
