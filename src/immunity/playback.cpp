#include "immunity/playback.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "glitch/parallel.hpp"
#include "immunity/search.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::immunity {

namespace fs = std::filesystem;

namespace {

// Probes that share an alignment, the earliest capturing edge first
std::vector<std::vector<State>> alignment_groups(const std::vector<State>& states)
{
    std::vector<double> alignments;
    for (const State& state : states)
        if (std::find(alignments.begin(), alignments.end(), state.alignment_s) == alignments.end())
            alignments.push_back(state.alignment_s);
    std::sort(alignments.begin(), alignments.end());
    std::vector<std::vector<State>> groups;
    for (double alignment : alignments) {
        groups.emplace_back();
        for (const State& state : states)
            if (state.alignment_s == alignment)
                groups.back().push_back(state);
    }
    return groups;
}

struct Task {
    std::size_t plan;
    Row row;
    Played played;
    fs::path folder;
};

const WrittenRow* entry(const ImmunityLibrary& library, const std::string& pin, Level held)
{
    for (const WrittenRow& row : library.rows)
        if (row.pin == pin && row.held == held)
            return &row;
    return nullptr;
}

std::string folder_index(std::size_t index) { return (index < 10 ? "0" : "") + std::to_string(index); }

}

std::vector<double> playback_widths(const std::vector<double>& grid_widths_s)
{
    std::vector<double> widths;
    for (std::size_t k = 0; k < grid_widths_s.size(); ++k) {
        if (k > 0)
            widths.push_back((grid_widths_s[k - 1] + grid_widths_s[k]) / 2);
        widths.push_back(grid_widths_s[k]);
    }
    return widths;
}

PlaybackResult play_back_files(const PlaybackRequest& request)
{
    const Config& config = request.config;
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const double margin = config.immunity.margin_share;

    // ROWS FROM THE FILES
    PlaybackResult result;
    std::vector<CellPlan> plans;
    std::vector<Task> tasks;
    for (const std::string& cell : request.cells) {
        plans.push_back(plan_cell(config, cell, spice::subcircuit(request.sources.netlist, cell)));
        const CellPlan& plan = plans.back();
        for (double temperature : request.temperatures_c) {
            const fs::path file = request.liberty / (library_name(cell, config.kit.vdd, temperature) + ".lib");
            if (!fs::is_regular_file(file))
                throw std::runtime_error("there is no noise immunity file " + file.string());
            const ImmunityLibrary library = read_library(spice::read_text(file, "noise immunity file"), file.string());
            if (library.cell != cell || library.temperature_c != temperature || std::abs(library.vdd - config.kit.vdd) > 1e-9)
                throw std::runtime_error(file.string() + " holds " + library.cell + " at " + spice::number(library.temperature_c) + " C and " +
                                         spice::number(library.vdd) + " V, not " + cell + " at " + spice::number(temperature) + " C");
            for (const ImmunePin& pin : plan.immune) {
                const WrittenRow* written = entry(library, pin.pin, pin.held);
                if (!written || written->kind != WrittenRow::Kind::immune)
                    throw std::runtime_error(file.string() + " does not state " + pin.pin + " held " + name_of(pin.held) + " as immune");
            }

            for (const Row& planned : plan.rows) {
                const WrittenRow* written = entry(library, planned.pin, planned.held);
                if (!written)
                    throw std::runtime_error(file.string() + " has no curve for " + cell + " " + planned.name());
                const fs::path folder = request.runs / cell / (spice::number(temperature) + "C") / planned.name();
                Row row = planned;
                Played played;
                played.cell = cell;
                played.row = row.name();
                played.temperature_c = temperature;

                if (written->kind == WrittenRow::Kind::left_out) {
                    result.left_out.push_back({cell, row.name(), temperature, written->note});
                    continue;
                }
                if (row.kind == RowKind::data) {
                    if (written->kind == WrittenRow::Kind::curve && !(written->setup_window_s > 0))
                        throw std::runtime_error(file.string() + " gives no setup window for " + cell + " " + row.name());
                    row.states = written->kind == WrittenRow::Kind::curve ? data_states(config, row, written->setup_window_s)
                                                                          : setup_states(config, row, 0);
                }
                if (written->kind == WrittenRow::Kind::immune) {
                    played.immune = true;
                    played.width_s = config.immunity.widest_ps * 1e-12;
                    played.height_v = config.kit.vdd;
                    tasks.push_back({plans.size() - 1, row, played, folder / "immune"});
                    continue;
                }

                std::vector<CurvePoint> points;
                for (std::size_t k = 0; k < written->widths_s.size(); ++k)
                    points.push_back({written->widths_s[k], written->heights_v[k], written->heights_v[k], true, {}});
                const std::vector<double> widths = playback_widths(written->widths_s);
                for (std::size_t k = 0; k < widths.size(); ++k) {
                    played.width_s = widths[k];
                    played.height_v = height_at(points, widths[k]);
                    played.grid = k % 2 == 0;
                    tasks.push_back({plans.size() - 1, row, played, folder / ("width_" + folder_index(k))});
                }
            }
        }
    }

    // PLAYBACK
    std::vector<int> runs(tasks.size(), 0);
    glitch::in_parallel(tasks.size(), request.jobs, [&](std::size_t k) {
        Task& task = tasks[k];
        const CellPlan& plan = plans[task.plan];
        Played& played = task.played;
        const std::vector<std::vector<State>> groups = alignment_groups(task.row.states);

        // Below, every state of every alignment
        const double below_height = played.immune ? played.height_v : played.height_v * (1 - margin);
        std::vector<spice::Run> below_runs;
        std::vector<Probe> below_probes;
        for (std::size_t g = 0; g < groups.size(); ++g) {
            below_probes.push_back({task.row, played.temperature_c, played.width_s, below_height, groups[g]});
            below_runs.push_back(probe_run(config, plan, request.sources, request.decks, below_probes.back(),
                                           task.folder / "below" / ("group_" + folder_index(g))));
        }
        const std::vector<spice::Outcome> below = spice::execute(kit, task.folder / "below", below_runs, 1);
        runs[k] += static_cast<int>(below_runs.size());
        for (std::size_t g = 0; g < groups.size(); ++g) {
            const std::vector<bool> verdicts = upsets(config, plan, below_probes[g], below[g]);
            for (std::size_t n = 0; n < verdicts.size(); ++n)
                if (verdicts[n])
                    played.upset_below.push_back(groups[g][n].name);
        }
        if (played.immune)
            return;

        // Above, one alignment at a time until a state upsets
        for (std::size_t g = 0; g < groups.size() && !played.upset_above; ++g) {
            const Probe probe{task.row, played.temperature_c, played.width_s, played.height_v * (1 + margin), groups[g]};
            const fs::path step = task.folder / ("above_" + folder_index(g));
            const std::vector<spice::Outcome> above =
                spice::execute(kit, step, {probe_run(config, plan, request.sources, request.decks, probe, step / "group")}, 1);
            runs[k] += 1;
            const std::vector<bool> verdicts = upsets(config, plan, probe, above.front());
            played.upset_above = std::find(verdicts.begin(), verdicts.end(), true) != verdicts.end();
        }
    });

    for (std::size_t k = 0; k < tasks.size(); ++k) {
        result.played.push_back(tasks[k].played);
        result.runs += runs[k];
    }
    return result;
}

}
