#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include <benchmark/benchmark.h>

#include "config/config.hpp"
#include "glitch/model.hpp"
#include "glitch/reference.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace {

using namespace aglitch;

// One point off every grid, at the hot corner
glitch::Point benchmark_point()
{
    return {"sg13g2_dfrbp_1", "D", glitch::Polarity::held_low, 137.0, 900.0, 600.0, 125.0};
}

const Config& configuration()
{
    static const Config config = load_config("config/aglitch.toml");
    return config;
}

void solver_point(benchmark::State& state)
{
    const Config& config = configuration();
    const glitch::CellLibrary library(config, "build/characterise");
    for (auto _ : state) {
        glitch::Prediction prediction = glitch::predict(config, library, benchmark_point());
        benchmark::DoNotOptimize(prediction.glitch.peak);
        state.counters["peak_mV"] = prediction.glitch.peak * 1e3;
        state.counters["newton"] = static_cast<double>(prediction.newton_iterations);
    }
}

void ngspice_point(benchmark::State& state)
{
    const Config& config = configuration();
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    glitch::ReferenceSources sources;
    sources.header = spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd);
    sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    const std::filesystem::path folder = "build/runs/benchmark";
    for (auto _ : state) {
        const spice::Run run = glitch::reference_run(config, sources, "decks", benchmark_point(), folder / "point");
        const std::vector<spice::Outcome> outcomes = spice::execute(kit, folder, {run}, 1);
        const glitch::Glitch glitch = glitch::reference_glitch(config, benchmark_point(), outcomes.front());
        state.counters["peak_mV"] = glitch.peak * 1e3;
    }
}

BENCHMARK(solver_point)->Unit(benchmark::kMillisecond)->Iterations(10);
BENCHMARK(ngspice_point)->Unit(benchmark::kMillisecond)->Iterations(3);

// Keeps the mean real time of each benchmark, so that main can print their ratio
class RatioReporter : public benchmark::ConsoleReporter {
public:
    RatioReporter() : ConsoleReporter(OO_Tabular) {}

    void ReportRuns(const std::vector<Run>& runs) override
    {
        for (const Run& run : runs)
            if (run.run_type == Run::RT_Iteration)
                seconds[run.benchmark_name()] = run.GetAdjustedRealTime() * 1e-3;
        ConsoleReporter::ReportRuns(runs);
    }
    std::map<std::string, double> seconds;
};

}

int main(int count, char** values)
{
    benchmark::Initialize(&count, values);
    RatioReporter reporter;
    benchmark::RunSpecifiedBenchmarks(&reporter);
    benchmark::Shutdown();

    const auto solver = reporter.seconds.find("solver_point/iterations:10");
    const auto ngspice = reporter.seconds.find("ngspice_point/iterations:3");
    if (solver == reporter.seconds.end() || ngspice == reporter.seconds.end()) {
        std::cerr << "solver_benchmark: both benchmarks must run to give their ratio\n";
        return 1;
    }
    std::printf("ngspice run / solver point: %.1f (%.3f s against %.4f s)\n", ngspice->second / solver->second, ngspice->second,
                solver->second);
    return 0;
}
