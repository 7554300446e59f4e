#include "immunity/playback.hpp"

#include <algorithm>
#include <cmath>
#include <map>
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
    std::vector<std::size_t> circuits;
    std::vector<std::vector<std::string>> upset_below;
};

// One played glitch of a task, below or above its curve
struct Planned {
    std::size_t task;
    bool above;
    Glitch glitch;
};

struct Circuit {
    std::size_t plan;
    Row row;
    double temperature_c;
    std::vector<State> states;
    fs::path folder;
    std::size_t first_group;
    StoredState stored;
    std::vector<Planned> glitches;
};

struct Counts {
    int runs = 0;
    int glitches = 0;
};

Batch circuit_batch(const Circuit& circuit)
{
    Batch batch{circuit.row, circuit.temperature_c, circuit.states, {}};
    for (const Planned& glitch : circuit.glitches)
        batch.glitches.push_back(glitch.glitch);
    return batch;
}

// A task's slot of one group is written by the one thread that runs that group's circuit
void record(std::size_t circuit_index, const Circuit& circuit, const std::vector<std::vector<Measured>>& measured, std::vector<Task>& tasks)
{
    const std::vector<Planned>& planned = circuit.glitches;
    for (std::size_t g = 0; g < planned.size(); ++g) {
        Task& task = tasks[planned[g].task];
        const std::size_t group = static_cast<std::size_t>(std::find(task.circuits.begin(), task.circuits.end(), circuit_index) - task.circuits.begin());
        for (std::size_t n = 0; n < circuit.states.size(); ++n) {
            if (!measured[g][n].upset)
                continue;
            if (planned[g].above)
                task.played.upset_above = true;
            else
                task.upset_below[group].push_back(circuit.states[n].name);
        }
    }
}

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
                    tasks.push_back({plans.size() - 1, row, played, folder / "immune", {}, {}});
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
                    tasks.push_back({plans.size() - 1, row, played, folder / ("width_" + folder_index(k)), {}, {}});
                }
            }
        }
    }

    // CIRCUITS
    // Each row, temperature and alignment group is one circuit, played in batches that load the models once. Every
    // glitch of a circuit has the same sources up to its start, so all start from the state that one store run finds,
    // and the groups of a data row, which differ only in where the capturing edge falls after the glitch, share the
    // first group's.
    std::vector<Circuit> circuits;
    std::map<std::string, std::size_t> circuit_of;
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        const std::vector<std::vector<State>> groups = alignment_groups(tasks[k].row.states);
        for (std::size_t g = 0; g < groups.size(); ++g) {
            const fs::path folder = tasks[k].folder.parent_path() / ("group_" + folder_index(g));
            auto [found, added] = circuit_of.emplace(folder.string(), circuits.size());
            if (added)
                circuits.push_back({tasks[k].plan, tasks[k].row, tasks[k].played.temperature_c, groups[g], folder,
                                    g == 0 ? circuits.size() : tasks[k].circuits.front(), {}, {}});
            tasks[k].circuits.push_back(found->second);
        }
        tasks[k].upset_below.resize(groups.size());
    }

    // BELOW AT EVERY WIDTH IN EVERY GROUP, ABOVE IN THE FIRST
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        const Played& played = tasks[k].played;
        const double below = played.immune ? played.height_v : played.height_v * (1 - margin);
        for (std::size_t g = 0; g < tasks[k].circuits.size(); ++g)
            circuits[tasks[k].circuits[g]].glitches.push_back({k, false, {played.width_s, below}});
        if (!played.immune)
            circuits[tasks[k].circuits.front()].glitches.push_back({k, true, {played.width_s, played.height_v * (1 + margin)}});
    }
    std::vector<std::size_t> first_groups;
    for (std::size_t c = 0; c < circuits.size(); ++c)
        if (circuits[c].first_group == c)
            first_groups.push_back(c);
    std::vector<spice::Outcome> stores(circuits.size());
    glitch::in_parallel(first_groups.size(), request.jobs, [&](std::size_t k) {
        const Circuit& circuit = circuits[first_groups[k]];
        const fs::path step = circuit.folder / "store";
        const spice::Run run = store_run(config, plans[circuit.plan], request.sources, request.decks, circuit_batch(circuit), step / "run");
        stores[first_groups[k]] = spice::execute(kit, step, {run}, 1).front();
    });
    for (Circuit& circuit : circuits) {
        const Circuit& first = circuits[circuit.first_group];
        circuit.stored = stored_state(config, plans[circuit.plan], circuit_batch(first), circuit_batch(circuit), stores[circuit.first_group]);
    }

    std::vector<Counts> counts(circuits.size());
    for (std::size_t c : first_groups)
        counts[c].runs = 1;

    // Each listed circuit plays its glitches in one ngspice process, the circuits with most glitches first
    auto play = [&](std::vector<std::size_t> listed, const std::string& step_name) {
        std::stable_sort(listed.begin(), listed.end(), [&](std::size_t a, std::size_t b) { return circuits[a].glitches.size() > circuits[b].glitches.size(); });
        glitch::in_parallel(listed.size(), request.jobs, [&](std::size_t k) {
            const Circuit& circuit = circuits[listed[k]];
            const CellPlan& plan = plans[circuit.plan];
            const Batch batch = circuit_batch(circuit);
            const fs::path step = circuit.folder / step_name;
            const spice::Outcome outcome =
                spice::execute(kit, step, {batch_run(config, plan, request.sources, request.decks, batch, circuit.stored.lines, step / "run")}, 1).front();
            counts[listed[k]].runs += 1;
            counts[listed[k]].glitches += static_cast<int>(batch.glitches.size());
            record(listed[k], circuit, batch_measures(config, plan, batch, outcome, circuit.stored.output_v), tasks);
        });
    };
    std::vector<std::size_t> every(circuits.size());
    for (std::size_t c = 0; c < circuits.size(); ++c)
        every[c] = c;
    play(every, "glitches");

    // ABOVE IN THE NEXT GROUP, WHERE NO EARLIER GROUP UPSETS
    for (std::size_t g = 1;; ++g) {
        std::vector<std::size_t> pending;
        for (std::size_t c = 0; c < circuits.size(); ++c)
            circuits[c].glitches.clear();
        for (std::size_t k = 0; k < tasks.size(); ++k) {
            const Played& played = tasks[k].played;
            if (played.immune || played.upset_above || g >= tasks[k].circuits.size())
                continue;
            Circuit& circuit = circuits[tasks[k].circuits[g]];
            if (circuit.glitches.empty())
                pending.push_back(tasks[k].circuits[g]);
            circuit.glitches.push_back({k, true, {played.width_s, played.height_v * (1 + margin)}});
        }
        if (pending.empty())
            break;
        play(pending, "above");
    }
    for (const Counts& count : counts) {
        result.runs += count.runs;
        result.glitches += count.glitches;
    }

    for (Task& task : tasks) {
        for (const std::vector<std::string>& names : task.upset_below)
            task.played.upset_below.insert(task.played.upset_below.end(), names.begin(), names.end());
        result.played.push_back(task.played);
    }
    return result;
}

}
