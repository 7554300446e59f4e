#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

#include <benchmark/benchmark.h>

#include "config/config.hpp"
#include "glitch/glitch_tables.hpp"
#include "glitch/model.hpp"
#include "glitch/reference.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace {

using namespace aglitch;

// --config and --tables, or AGLITCH_BENCHMARK_CONFIG and AGLITCH_BENCHMARK_TABLES, else these.
// --set names the configuration whose table set is counted for the estimate, the timed one by default.
std::string configuration_file = "config/aglitch.toml";
std::string table_folder = "build/characterise";
std::string set_file;

// One point off every grid, at the hot corner
glitch::Point benchmark_point()
{
    return {"sg13g2_dfrbp_1", "D", glitch::Polarity::held_low, 137.0, 900.0, 600.0, 125.0};
}

const Config& configuration()
{
    static const Config config = load_config(configuration_file);
    return config;
}

const glitch::CellLibrary& library()
{
    static const glitch::CellLibrary cells(configuration(), table_folder);
    return cells;
}

std::size_t points_per_table(const Config& config)
{
    std::size_t pairs = 0;
    for (double length : config.grid.length_um)
        for (double coupled : config.grid.coupled_length_um)
            pairs += coupled <= length;
    return config.grid.slew_ps.size() * pairs * config.temperatures_c.size();
}

std::size_t configured_tables(const Config& config)
{
    return config.cells.victims.size() * config.cells.receiver_pins.size() * config.cells.polarities.size();
}

void solver_point(benchmark::State& state)
{
    const Config& config = configuration();
    const glitch::CellLibrary& cells = library();
    for (auto _ : state) {
        glitch::Prediction prediction = glitch::predict(config, cells, benchmark_point());
        benchmark::DoNotOptimize(prediction.glitch.peak);
        state.counters["peak_mV"] = prediction.glitch.peak * 1e3;
        state.counters["newton"] = static_cast<double>(prediction.newton_iterations);
    }
}

// Every point of every configured table on one thread, timed per point
void solver_table_point(benchmark::State& state)
{
    const Config& config = configuration();
    const glitch::CellLibrary& cells = library();
    std::size_t points = 0;
    for (auto _ : state) {
        const std::vector<glitch::GlitchTable> tables = glitch::glitch_tables(config, cells, 1);
        points = 0;
        for (const glitch::GlitchTable& table : tables)
            points += table.entries.size();
        benchmark::DoNotOptimize(points);
    }
    if (points != points_per_table(config) * configured_tables(config))
        state.SkipWithError("the tables do not hold every grid point");
    state.counters["points"] = static_cast<double>(points);
    state.SetItemsProcessed(static_cast<std::int64_t>(points * state.iterations()));
}

void ngspice_point(benchmark::State& state)
{
    const Config& config = configuration();
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    glitch::ReferenceSources sources;
    sources.header = spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd);
    sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    const std::filesystem::path folder = "build/runs/benchmark";

    // The store run is shared by every point of a group, so it runs once outside the timed runs.
    const spice::Run store = glitch::store_run(config, sources, "decks", benchmark_point(), folder / "store");
    const spice::Outcome stored = spice::execute(kit, folder, {store}, 1).front();
    const std::map<std::string, glitch::StoredState> stores = {
        {glitch::store_group(config, benchmark_point()), glitch::stored_state(config, sources, benchmark_point(), stored)}};

    for (auto _ : state) {
        const spice::Run run = glitch::reference_run(config, sources, "decks", benchmark_point(), stores, folder / "point");
        const std::vector<spice::Outcome> outcomes = spice::execute(kit, folder, {run}, 1);
        const glitch::Glitch glitch = glitch::reference_glitch(config, benchmark_point(), outcomes.front());
        state.counters["peak_mV"] = glitch.peak * 1e3;
    }
}

BENCHMARK(solver_point)->Unit(benchmark::kMillisecond)->Iterations(50);
BENCHMARK(solver_table_point)->Unit(benchmark::kMillisecond)->Iterations(1)->UseRealTime();
BENCHMARK(ngspice_point)->Unit(benchmark::kMillisecond)->Iterations(3);

// Keeps the real time of every repetition of each benchmark, per point where it counts points, so that main can
// print the ratios of their medians
class RatioReporter : public benchmark::ConsoleReporter {
public:
    RatioReporter() : ConsoleReporter(OO_Tabular) {}

    void ReportRuns(const std::vector<Run>& runs) override
    {
        for (const Run& run : runs) {
            if (run.run_type != Run::RT_Iteration)
                continue;
            if (run.skipped) {
                failed = true;
                continue;
            }
            double seconds_each = run.GetAdjustedRealTime() * 1e-3;
            const auto points = run.counters.find("points");
            if (points != run.counters.end() && points->second.value > 0)
                seconds_each /= points->second.value;
            seconds[run.run_name.function_name].push_back(seconds_each);
        }
        ConsoleReporter::ReportRuns(runs);
    }

    // The median over the repetitions, or zero where the benchmark did not run
    double median(const std::string& name) const
    {
        const auto found = seconds.find(name);
        if (found == seconds.end() || found->second.empty())
            return 0;
        std::vector<double> sorted = found->second;
        std::sort(sorted.begin(), sorted.end());
        const std::size_t middle = sorted.size() / 2;
        return sorted.size() % 2 ? sorted[middle] : 0.5 * (sorted[middle - 1] + sorted[middle]);
    }

    std::map<std::string, std::vector<double>> seconds;
    bool failed = false;
};

bool take(const std::string& argument, const std::string& option, std::string& value)
{
    if (argument.rfind(option + "=", 0) != 0)
        return false;
    value = argument.substr(option.size() + 1);
    return true;
}

}

int main(int count, char** values)
{
    if (const char* file = std::getenv("AGLITCH_BENCHMARK_CONFIG"))
        configuration_file = file;
    if (const char* folder = std::getenv("AGLITCH_BENCHMARK_TABLES"))
        table_folder = folder;
    benchmark::Initialize(&count, values);
    for (int k = 1; k < count; ++k) {
        const std::string argument = values[k];
        if (!take(argument, "--config", configuration_file) && !take(argument, "--tables", table_folder) && !take(argument, "--set", set_file)) {
            std::cerr << "solver_benchmark: unknown argument " << argument
                      << "; it takes --config=FILE, --tables=FOLDER and --set=FILE besides Google Benchmark's own\n";
            return 1;
        }
    }

    RatioReporter reporter;
    benchmark::RunSpecifiedBenchmarks(&reporter);
    benchmark::Shutdown();
    if (reporter.failed) {
        std::cerr << "solver_benchmark: a benchmark failed, so no ratio is given\n";
        return 1;
    }

    const Config set = load_config(set_file.empty() ? configuration_file : set_file);
    const std::size_t points = points_per_table(set) * configured_tables(set);
    const double solver = reporter.median("solver_point");
    const double table = reporter.median("solver_table_point");
    const double ngspice = reporter.median("ngspice_point");
    std::printf("table set of %s: %zu tables of %zu points, %zu points\n", set_file.empty() ? configuration_file.c_str() : set_file.c_str(),
                configured_tables(set), points_per_table(set), points);
    if (ngspice == 0) {
        std::printf("ngspice_point did not run, so no ratio is given\n");
        return 0;
    }
    if (solver > 0)
        std::printf("one point: ngspice run / solver point: %.0f (%.3f s against %.2f ms, medians)\n", ngspice / solver, ngspice,
                    solver * 1e3);
    if (table > 0)
        std::printf("table set: ngspice %.0f s against solver %.1f s on one core, ratio %.0f (%.2f ms a point, medians)\n",
                    ngspice * points, table * points, ngspice / table, table * 1e3);
    return 0;
}
