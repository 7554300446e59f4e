#include "immunity/report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "spice/kit.hpp"

namespace aglitch::immunity {

namespace {

std::string fixed(double value, int digits)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

const Curve* find_curve(const std::vector<Curve>& curves, const std::string& cell, const std::string& row, double temperature_c)
{
    for (const Curve& curve : curves)
        if (curve.row.cell == cell && curve.row.name() == row && curve.temperature_c == temperature_c)
            return &curve;
    return nullptr;
}

// The height at a width, measured on the grid or interpolated between grid widths in brackets
std::string height_cell(const Curve* curve, double width_s)
{
    if (!curve)
        return "not run";
    if (curve->immune)
        return "immune";
    if (curve->points.empty())
        return "none";
    for (const CurvePoint& point : curve->points)
        if (std::abs(point.width_s - width_s) < 1e-16)
            return fixed(point.safe_v * 1e3, 1);
    if (width_s < curve->points.front().width_s)
        return "below w0";
    if (width_s > curve->points.back().width_s)
        return "beyond the grid";
    return "(" + fixed(height_at(curve->points, width_s) * 1e3, 1) + ")";
}

double height_or_nan(const Curve* curve, double width_s)
{
    if (!curve || curve->immune || curve->points.empty() || width_s < curve->points.front().width_s ||
        width_s > curve->points.back().width_s)
        return std::nan("");
    return height_at(curve->points, width_s);
}

std::vector<std::string> row_names(const std::vector<Curve>& curves, const std::string& cell)
{
    std::vector<std::string> rows;
    for (const Curve& curve : curves)
        if (curve.row.cell == cell && std::find(rows.begin(), rows.end(), curve.row.name()) == rows.end())
            rows.push_back(curve.row.name());
    return rows;
}

std::string worst_states(const Curve& curve)
{
    std::map<std::string, int> counts;
    for (const CurvePoint& point : curve.points)
        for (const std::string& name : point.worst)
            ++counts[name];
    std::string text;
    for (const auto& [name, count] : counts)
        text += (text.empty() ? "" : ", ") + name + " (" + std::to_string(count) + ")";
    return text.empty() ? "none" : text;
}

}

std::string report_text(const Config& config, const std::vector<CellPlan>& plans, const std::vector<Curve>& curves,
                        const std::string& command, const std::string& sources, double seconds, int jobs)
{
    std::vector<std::string> cells;
    for (const CellPlan& plan : plans)
        cells.push_back(plan.cell);
    const ImmunitySettings& settings = config.immunity;
    const double cold = settings.temperatures_c.front();
    const double hot = settings.temperatures_c.back();
    std::ostringstream text;
    text << "# Noise immunity curves\n\n"
         << "For each data, clock, clear and preset pin of the victim cells we find by bisection the largest glitch height at each width "
            "that leaves Q and the stored state undisturbed. The glitch is a trapezoid from the pin's held level with "
         << fixed(settings.edge_ps, 0)
         << " ps edges, its width taken at half height. A run is an upset when Q leaves its rail by more than "
         << fixed(settings.upset_share * 100, 0) << " % of VDD, or sits on the far side of VDD/2 " << fixed(settings.settle_ns, 0)
         << " ns after the glitch. Q drives the D pin of an unheated " << config.cells.receiver
         << ", and every device of the cell under test is heated by trise = T - " << fixed(config.kit.ambient_c, 0) << " at "
         << fixed(config.kit.ambient_c, 0) << " C ambient.\n\n"
         << "Each height is the safe end of a bracket narrower than " << fixed(settings.height_bracket_share * 100, 1)
         << " % of VDD, and it is the lowest over every state of its row. w0 is the narrowest width at which a full-rail glitch upsets "
            "some state, to "
         << fixed(settings.width_bracket_share * 100, 1) << " %. The grid widths are w0 times";
    for (double factor : settings.width_factors)
        text << " " << factor;
    text << ". An interval whose middle width misses playback (a glitch " << fixed(settings.margin_share * 100, 0)
         << " % below the interpolated height upsets some state, or one " << fixed(settings.margin_share * 100, 0)
         << " % above upsets none) is split there, at most " << settings.splits
         << " times. A data row's states are both stored values of a flop, or the open latch, at " << settings.alignments
         << " ends of the glitch spread evenly over the setup window before the capturing edge. The setup window reaches back to "
            "the earliest end of a "
         << fixed(settings.setup_glitch_ps, 0) << " ps full-rail glitch that is stored right, within " << fixed(settings.setup_bracket_ps, 0)
         << " ps of the latest end still stored wrong.\n\n";

    // SUMMARY
    text << "## Rows\n\n| cell | row | states | w0 at " << fixed(cold, 0) << " C (ps) | w0 at " << fixed(hot, 0)
         << " C (ps) | setup window at " << fixed(hot, 0) << " C (ps) | widths at " << fixed(hot, 0) << " C | result |\n"
         << "|---|---|---|---|---|---|---|---|\n";
    for (const std::string& cell : cells) {
        for (const std::string& row : row_names(curves, cell)) {
            const Curve* c = find_curve(curves, cell, row, cold);
            const Curve* h = find_curve(curves, cell, row, hot);
            const Curve* any = h ? h : c;
            auto w0 = [](const Curve* curve) { return !curve ? std::string("not run") : curve->immune ? "immune" : fixed(curve->w0_s * 1e12, 1); };
            std::string result = "curve";
            for (const Curve* curve : {c, h})
                if (curve && curve->missed())
                    result = "left out, misses playback at " + fixed(curve->temperature_c, 0) + " C";
            if (any->immune)
                result = any->immune_reason;
            text << "| " << cell << " | " << row << " | " << any->row.states.size() << " | " << w0(c) << " | " << w0(h) << " | "
                 << (h && h->row.kind == RowKind::data && !h->immune ? fixed(h->setup_window_s * 1e12, 1) : "") << " | "
                 << (h && !h->immune ? std::to_string(h->points.size()) : "") << " | " << result << " |\n";
        }
    }

    // PINS WITHOUT A CURVE
    text << "\n## Pins without a curve\n\n| cell | pin | held | reason |\n|---|---|---|---|\n";
    for (const CellPlan& plan : plans) {
        for (const ImmunePin& pin : plan.immune)
            text << "| " << plan.cell << " | " << pin.pin << " | " << name_of(pin.held) << " | " << pin.reason << " |\n";
        for (const PinWithoutCurve& pin : plan.without_curve)
            text << "| " << plan.cell << " | " << pin.pin << " | either | no curve: " << pin.reason << " |\n";
    }

    // CURVES
    text << "\n## Heights\n\n"
         << "Heights are in mV. A height at a width that is not on that temperature's grid is interpolated linearly between its "
            "grid widths and shown in brackets. The shift is the "
         << fixed(hot, 0) << " C height less the " << fixed(cold, 0)
         << " C height, where both exist. The worst states are those that upset at the unsafe end of the brackets, with the number "
            "of widths at which each did.\n\n";
    for (const std::string& cell : cells) {
        for (const std::string& row : row_names(curves, cell)) {
            const Curve* c = find_curve(curves, cell, row, cold);
            const Curve* h = find_curve(curves, cell, row, hot);
            text << "### " << cell << " " << row << "\n\n" << (h ? h : c)->row.described << ".";
            if ((h && h->immune) || (c && c->immune)) {
                text << " " << (h && h->immune ? h : c)->immune_reason << ".\n\n";
                continue;
            }
            text << " Worst states at " << fixed(hot, 0) << " C: " << (h ? worst_states(*h) : "not run") << ".\n\n";
            std::vector<double> widths;
            for (const Curve* curve : {c, h})
                if (curve)
                    for (const CurvePoint& point : curve->points)
                        widths.push_back(point.width_s);
            std::sort(widths.begin(), widths.end());
            widths.erase(std::unique(widths.begin(), widths.end(), [](double a, double b) { return std::abs(a - b) < 1e-16; }), widths.end());
            text << "| width (ps) | " << fixed(cold, 0) << " C | " << fixed(hot, 0) << " C | shift |\n|---|---|---|---|\n";
            for (double width : widths) {
                const double shift = (height_or_nan(h, width) - height_or_nan(c, width)) * 1e3;
                text << "| " << fixed(width * 1e12, 1) << " | " << height_cell(c, width) << " | " << height_cell(h, width) << " | "
                     << (std::isnan(shift) ? "" : fixed(shift, 1)) << " |\n";
            }
            text << "\n";
        }
    }

    // RUN
    int runs = 0;
    int state_runs = 0;
    int splits = 0;
    for (const Curve& curve : curves) {
        runs += curve.runs;
        state_runs += curve.state_runs;
        splits += static_cast<int>(curve.points.size()) - (curve.immune ? 0 : static_cast<int>(settings.width_factors.size()));
    }
    text << "## Run\n\n"
         << "Generated by `" << command << "` with " << sources << ". It ran " << runs << " ngspice decks holding " << state_runs
         << " copies of a cell in " << fixed(seconds / 60, 1) << " minutes with " << jobs << " workers, and split " << splits
         << " intervals of the width grid.\n";
    return text.str();
}

}
