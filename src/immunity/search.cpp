#include "immunity/search.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "glitch/parallel.hpp"
#include "immunity/bisection.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"

namespace aglitch::immunity {

namespace fs = std::filesystem;

namespace {

std::string picoseconds(double seconds)
{
    std::ostringstream text;
    text << std::round(seconds * 1e15) / 1e3;
    return text.str();
}

std::string folder_name(const std::string& prefix, int index) { return prefix + "_" + (index < 10 ? "0" : "") + std::to_string(index); }

// Runs one batch of probes of a row, one ngspice process at a time, and gives each state's verdict
class Prober {
public:
    Prober(const Config& config, const spice::Kit& kit, const CellPlan& plan, const Sources& sources, const std::string& decks,
           fs::path folder, int jobs, Curve& curve)
        : config_(config), kit_(kit), plan_(plan), sources_(sources), decks_(decks), folder_(std::move(folder)), jobs_(jobs), curve_(curve)
    {
    }

    // States that share an alignment share a deck, since edges at other times would force small steps on every copy
    std::vector<std::vector<bool>> run(const std::string& step, const std::vector<Probe>& probes)
    {
        const fs::path step_folder = folder_ / step;
        std::vector<spice::Run> runs;
        std::vector<Probe> parts;
        std::vector<std::vector<std::size_t>> places;
        for (std::size_t k = 0; k < probes.size(); ++k) {
            std::vector<double> alignments;
            for (const State& state : probes[k].states)
                if (std::find(alignments.begin(), alignments.end(), state.alignment_s) == alignments.end())
                    alignments.push_back(state.alignment_s);
            for (std::size_t a = 0; a < alignments.size(); ++a) {
                Probe part = probes[k];
                part.states.clear();
                std::vector<std::size_t> place;
                for (std::size_t n = 0; n < probes[k].states.size(); ++n) {
                    if (probes[k].states[n].alignment_s != alignments[a])
                        continue;
                    part.states.push_back(probes[k].states[n]);
                    place.push_back(n);
                }
                const std::string name = folder_name("probe", static_cast<int>(k)) + (alignments.size() > 1 ? "_" + std::to_string(a) : "");
                runs.push_back(probe_run(config_, plan_, sources_, decks_, part, step_folder / name));
                parts.push_back(part);
                places.push_back({k});
                places.back().insert(places.back().end(), place.begin(), place.end());
            }
        }
        const std::vector<spice::Outcome> outcomes = spice::execute(kit_, step_folder, runs, jobs_);
        std::vector<std::vector<bool>> verdicts;
        for (const Probe& probe : probes)
            verdicts.push_back(std::vector<bool>(probe.states.size(), false));
        for (std::size_t r = 0; r < runs.size(); ++r) {
            const std::vector<bool> part = upsets(config_, plan_, parts[r], outcomes[r]);
            for (std::size_t n = 0; n < part.size(); ++n)
                verdicts[places[r][0]][places[r][n + 1]] = part[n];
            curve_.runs += 1;
            curve_.state_runs += static_cast<int>(part.size());
        }
        return verdicts;
    }

    Probe probe(const Row& row, double width_s, double height_v, std::vector<State> states) const
    {
        return {row, curve_.temperature_c, width_s, height_v, std::move(states)};
    }

    const Config& config() const { return config_; }
    const CellPlan& plan() const { return plan_; }

private:
    const Config& config_;
    const spice::Kit& kit_;
    const CellPlan& plan_;
    const Sources& sources_;
    const std::string& decks_;
    fs::path folder_;
    int jobs_;
    Curve& curve_;
};

bool any(const std::vector<bool>& verdicts) { return std::find(verdicts.begin(), verdicts.end(), true) != verdicts.end(); }

std::vector<std::string> upset_names(const std::vector<State>& states, const std::vector<bool>& verdicts)
{
    std::vector<std::string> names;
    for (std::size_t k = 0; k < states.size(); ++k)
        if (verdicts[k])
            names.push_back(states[k].name);
    return names;
}

std::string where(const Curve& curve)
{
    return curve.row.cell + " " + curve.row.name() + " at " + spice::number(curve.temperature_c) + " C";
}

// SETUP WINDOW

// The earliest end of a wide full-rail glitch before the capturing edge that is known to be stored right, within the
// bracket of the latest end still stored wrong. Both stored values are probed at once, so the window is the wider of
// the two.
double setup_window(Prober& prober, Curve& curve)
{
    const Config& config = prober.config();
    const ImmunitySettings& settings = config.immunity;
    const double width = settings.setup_glitch_ps * 1e-12;
    const double vdd = config.kit.vdd;
    const double latest = settings.setup_search_ps * 1e-12;

    const std::vector<std::vector<bool>> ends =
        prober.run("setup_ends", {prober.probe(curve.row, width, vdd, setup_states(config, curve.row, 0)),
                                  prober.probe(curve.row, width, vdd, setup_states(config, curve.row, latest))});
    if (!any(ends[0]))
        throw std::runtime_error(where(curve) + ": a full-rail glitch of " + picoseconds(width) +
                                 " ps ending at the capturing edge is stored right, so the setup window has no start");
    if (any(ends[1]))
        throw std::runtime_error(where(curve) + ": a full-rail glitch of " + picoseconds(width) + " ps ending " + picoseconds(latest) +
                                 " ps before the capturing edge is still stored wrong; setup_search_ps is too short");

    Bisection search(latest, 0, settings.setup_bracket_ps * 1e-12, Bisection::Mean::arithmetic, settings.bisection_steps);
    for (int step = 0; !search.done(); ++step) {
        const double alignment = search.next();
        const auto verdicts = prober.run(folder_name("setup", step), {prober.probe(curve.row, width, vdd, setup_states(config, curve.row, alignment))});
        search.record(alignment, any(verdicts[0]));
    }
    return search.safe();
}

// NARROWEST UPSETTING WIDTH

void narrowest_width(Prober& prober, Curve& curve)
{
    const Config& config = prober.config();
    const ImmunitySettings& settings = config.immunity;
    const double vdd = config.kit.vdd;
    const double narrowest = settings.narrowest_ps * 1e-12;
    const double widest = settings.widest_ps * 1e-12;
    const std::vector<State>& states = curve.row.states;

    const std::vector<std::vector<bool>> ends = prober.run(
        "ends", {prober.probe(curve.row, narrowest, 0, states), prober.probe(curve.row, narrowest, vdd, states),
                 prober.probe(curve.row, widest, vdd, states)});
    if (any(ends[0]))
        throw std::runtime_error(where(curve) + ": the cell does not hold its state with no glitch (" +
                                 upset_names(states, ends[0]).front() + ")");
    if (!any(ends[2])) {
        curve.immune = true;
        curve.immune_reason = "no full-rail glitch up to " + picoseconds(widest) + " ps upsets it";
        return;
    }
    if (any(ends[1])) {
        curve.w0_s = curve.w0_safe_s = narrowest;
        return;
    }

    Bisection search(narrowest, widest, settings.width_bracket_share, Bisection::Mean::geometric, settings.bisection_steps);
    for (int step = 0; !search.done(); ++step) {
        const double width = search.next();
        const auto verdicts = prober.run(folder_name("width", step), {prober.probe(curve.row, width, vdd, states)});
        search.record(width, any(verdicts[0]));
    }
    curve.w0_s = search.unsafe();
    curve.w0_safe_s = search.safe();
}

// HEIGHTS

// Brackets the upset height at each width at once, one bisection step of every width in each round
std::vector<CurvePoint> heights(Prober& prober, Curve& curve, const std::vector<double>& widths, const std::string& stage)
{
    const Config& config = prober.config();
    const ImmunitySettings& settings = config.immunity;
    const double vdd = config.kit.vdd;
    const std::vector<State>& states = curve.row.states;

    std::vector<CurvePoint> points;
    std::vector<Probe> tops;
    for (double width : widths) {
        points.push_back({width, 0, vdd, true, {}});
        tops.push_back(prober.probe(curve.row, width, vdd, states));
    }
    const auto top = prober.run(stage + "_top", tops);
    std::vector<Bisection> searches;
    for (std::size_t k = 0; k < widths.size(); ++k) {
        points[k].worst = upset_names(states, top[k]);
        points[k].upsets_at_vdd = any(top[k]);
        searches.emplace_back(0.0, vdd, settings.height_bracket_share * vdd, Bisection::Mean::arithmetic, settings.bisection_steps);
    }

    for (int step = 0;; ++step) {
        std::vector<Probe> probes;
        std::vector<std::size_t> owners;
        for (std::size_t k = 0; k < widths.size(); ++k) {
            if (!points[k].upsets_at_vdd || searches[k].done())
                continue;
            probes.push_back(prober.probe(curve.row, widths[k], searches[k].next(), states));
            owners.push_back(k);
        }
        if (probes.empty())
            break;
        const auto verdicts = prober.run(folder_name(stage, step), probes);
        for (std::size_t n = 0; n < probes.size(); ++n) {
            const std::size_t k = owners[n];
            const bool upset = any(verdicts[n]);
            searches[k].record(probes[n].height_v, upset);
            if (upset)
                points[k].worst = upset_names(states, verdicts[n]);
        }
    }
    for (std::size_t k = 0; k < widths.size(); ++k) {
        if (!points[k].upsets_at_vdd) {
            points[k].safe_v = vdd;
            continue;
        }
        points[k].safe_v = searches[k].safe();
        points[k].unsafe_v = searches[k].unsafe();
    }
    return points;
}

void insert_points(std::vector<CurvePoint>& points, const std::vector<CurvePoint>& added)
{
    points.insert(points.end(), added.begin(), added.end());
    std::sort(points.begin(), points.end(), [](const CurvePoint& a, const CurvePoint& b) { return a.width_s < b.width_s; });
}

// MID-WIDTH PLAYBACK AND SPLITS

// An interval whose mid width misses is split there and the new width characterised, up to splits rounds
void check_between(Prober& prober, Curve& curve)
{
    const Config& config = prober.config();
    const ImmunitySettings& settings = config.immunity;
    std::vector<MidCheck> passed;
    for (int round = 0;; ++round) {
        // An interval that passed and was not split keeps its check
        std::vector<Probe> probes;
        std::vector<MidCheck> checks;
        std::vector<std::size_t> probed;
        for (std::size_t k = 0; k + 1 < curve.points.size(); ++k) {
            const double width = (curve.points[k].width_s + curve.points[k + 1].width_s) / 2;
            const auto kept = std::find_if(passed.begin(), passed.end(), [&](const MidCheck& check) { return check.width_s == width; });
            if (kept != passed.end()) {
                checks.push_back(*kept);
                continue;
            }
            const double height = height_at(curve.points, width);
            probed.push_back(checks.size());
            checks.push_back({width, height, {}, false});
            probes.push_back(prober.probe(curve.row, width, height * (1 - settings.margin_share), curve.row.states));
            probes.push_back(prober.probe(curve.row, width, height * (1 + settings.margin_share), curve.row.states));
        }
        const auto verdicts = prober.run(folder_name("between", round), probes);
        for (std::size_t n = 0; n < probed.size(); ++n) {
            MidCheck& check = checks[probed[n]];
            check.upset_below = upset_names(curve.row.states, verdicts[2 * n]);
            check.upset_above = any(verdicts[2 * n + 1]);
        }
        std::vector<double> split;
        passed.clear();
        for (const MidCheck& check : checks) {
            if (check.missed())
                split.push_back(check.width_s);
            else
                passed.push_back(check);
        }
        if (split.empty() || round == settings.splits) {
            curve.mid_checks = checks;
            return;
        }
        insert_points(curve.points, heights(prober, curve, split, folder_name("split", round)));
    }
}

Curve characterise_curve(const Config& config, const spice::Kit& kit, const CellPlan& plan, const Sources& sources, const std::string& decks,
                         const Row& row, double temperature_c, const fs::path& folder, int jobs)
{
    Curve curve;
    curve.row = row;
    curve.temperature_c = temperature_c;
    Prober prober(config, kit, plan, sources, decks, folder, jobs, curve);

    if (row.kind == RowKind::data) {
        curve.setup_window_s = setup_window(prober, curve);
        curve.row.states = data_states(config, row, curve.setup_window_s);
    }
    narrowest_width(prober, curve);
    if (curve.immune)
        return curve;

    std::vector<double> widths;
    for (double factor : config.immunity.width_factors)
        widths.push_back(curve.w0_s * factor);
    curve.points = heights(prober, curve, widths, "height");
    check_between(prober, curve);
    return curve;
}

}

bool Curve::missed() const
{
    if (immune)
        return false;
    for (const MidCheck& check : mid_checks)
        if (check.missed())
            return true;
    for (const CurvePoint& point : points)
        if (!point.upsets_at_vdd)
            return true;
    return false;
}

double height_at(const std::vector<CurvePoint>& points, double width_s)
{
    if (points.empty())
        throw std::invalid_argument("a curve with no points has no height");
    if (width_s < points.front().width_s || width_s > points.back().width_s)
        throw std::invalid_argument("the width " + picoseconds(width_s) + " ps lies outside the curve, " + picoseconds(points.front().width_s) +
                                    " to " + picoseconds(points.back().width_s) + " ps");
    for (std::size_t k = 0; k + 1 < points.size(); ++k) {
        const CurvePoint& a = points[k];
        const CurvePoint& b = points[k + 1];
        if (width_s <= b.width_s) {
            const double share = (width_s - a.width_s) / (b.width_s - a.width_s);
            return a.safe_v + share * (b.safe_v - a.safe_v);
        }
    }
    return points.back().safe_v;
}

MidCheck play_back(const Config& config, const CellPlan& plan, const Sources& sources, const std::string& decks, const Row& row,
                   double temperature_c, double width_s, double height_v, const fs::path& step_folder, const std::string& name, int& runs)
{
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const double margin = config.immunity.margin_share;
    const Probe below{row, temperature_c, width_s, height_v * (1 - margin), row.states};
    const Probe above{row, temperature_c, width_s, height_v * (1 + margin), row.states};
    const std::vector<spice::Run> run_list = {probe_run(config, plan, sources, decks, below, step_folder / (name + "_below")),
                                              probe_run(config, plan, sources, decks, above, step_folder / (name + "_above"))};
    const std::vector<spice::Outcome> outcomes = spice::execute(kit, step_folder, run_list, 1);
    runs += 2;
    MidCheck check{width_s, height_v, upset_names(row.states, upsets(config, plan, below, outcomes[0])), any(upsets(config, plan, above, outcomes[1]))};
    return check;
}

std::vector<Curve> characterise_curves(const SearchRequest& request)
{
    const Config& config = request.config;
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);

    struct Task {
        std::size_t plan;
        Row row;
        double temperature_c;
    };
    std::vector<CellPlan> plans;
    std::vector<Task> tasks;
    for (const std::string& cell : request.cells) {
        plans.push_back(plan_cell(config, cell, spice::subcircuit(request.sources.netlist, cell)));
        for (const Row& row : plans.back().rows) {
            if (!request.rows.empty() && std::find(request.rows.begin(), request.rows.end(), row.name()) == request.rows.end())
                continue;
            for (double temperature : request.temperatures_c)
                tasks.push_back({plans.size() - 1, row, temperature});
        }
    }
    if (!request.rows.empty()) {
        for (const std::string& name : request.rows) {
            const bool found = std::any_of(tasks.begin(), tasks.end(), [&](const Task& task) { return task.row.name() == name; });
            if (!found)
                throw std::invalid_argument("no chosen cell has the row " + name);
        }
    }

    // Data rows probe ten states at once, so they go first
    std::stable_sort(tasks.begin(), tasks.end(),
                     [](const Task& a, const Task& b) { return (a.row.kind == RowKind::data) > (b.row.kind == RowKind::data); });

    // A few curves share the workers among their own runs
    const int curve_jobs = std::max(1, request.jobs / std::max(1, std::min(request.jobs, static_cast<int>(tasks.size()))));
    const int curve_threads = std::max(1, request.jobs / curve_jobs);
    std::vector<Curve> curves(tasks.size());
    glitch::in_parallel(tasks.size(), curve_threads, [&](std::size_t k) {
        const Task& task = tasks[k];
        const CellPlan& plan = plans[task.plan];
        const fs::path folder = request.runs / plan.cell / (spice::number(task.temperature_c) + "C") / task.row.name();
        curves[k] = characterise_curve(config, kit, plan, request.sources, request.decks, task.row, task.temperature_c, folder, curve_jobs);
    });

    std::stable_sort(curves.begin(), curves.end(), [&](const Curve& a, const Curve& b) {
        const auto rank = [&](const Curve& curve) {
            return std::find(request.cells.begin(), request.cells.end(), curve.row.cell) - request.cells.begin();
        };
        if (rank(a) != rank(b))
            return rank(a) < rank(b);
        return a.temperature_c < b.temperature_c;
    });
    return curves;
}

}
