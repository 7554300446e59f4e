#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <unistd.h>

#include <gtest/gtest.h>

#include "failure.hpp"

#include "characterise/characterise.hpp"
#include "glitch/model.hpp"
#include "glitch/reference.hpp"
#include "glitch/validation.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::glitch {

namespace {

namespace fs = std::filesystem;

// Characterised once for the whole suite, into a scratch folder of this process
class CharacterisedCells : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        folder_ = new fs::path(fs::temp_directory_path() / ("aglitch_glitch_test_" + std::to_string(getpid())));
        fs::remove_all(*folder_);
        fs::create_directories(*folder_);
        config_ = new Config(load_config("config/aglitch.toml"));
        const char* pdk = std::getenv("PDK");
        if (!pdk || std::string(pdk) != config_->kit.name)
            return;
        const spice::Kit kit = spice::Kit::from_environment(config_->kit.name);

        // ctest characterises once for all these tests; a run of the test binary alone characterises here
        const char* shared = std::getenv("AGLITCH_TEST_TABLES");
        tables_ = new fs::path(shared ? fs::path(shared) : *folder_ / "tables");
        if (!shared) {
            const characterise::Tables tables =
                characterise::characterise(*config_, kit, characterise::kit_sources(*config_, kit), "decks", *folder_ / "runs",
                                           characterise::configured_work(*config_), 2);
            characterise::write_tables(*tables_, tables);
        }
        library_ = new CellLibrary(*config_, *tables_);
    }

    static void TearDownTestSuite()
    {
        delete library_;
        delete tables_;
        delete config_;
        fs::remove_all(*folder_);
        delete folder_;
    }

    void SetUp() override { ASSERT_NE(library_, nullptr) << "these tests need PDK=ihp-sg13g2 and the kit under PDK_ROOT"; }

    static fs::path* folder_;
    static fs::path* tables_;
    static Config* config_;
    static CellLibrary* library_;
};

fs::path* CharacterisedCells::folder_ = nullptr;
fs::path* CharacterisedCells::tables_ = nullptr;
Config* CharacterisedCells::config_ = nullptr;
CellLibrary* CharacterisedCells::library_ = nullptr;

struct Edge {
    double middle = 0;
    double slew = 0;
};

// 50 % crossing and 20 to 80 % time of a rising or falling edge, interpolated between samples
Edge edge_of(const std::vector<double>& time, const std::vector<double>& volts, double vdd, bool rising)
{
    auto crossing = [&](double share) {
        const double level = rising ? share * vdd : (1 - share) * vdd;
        for (std::size_t k = 1; k < time.size(); ++k) {
            const bool crossed = rising ? volts[k - 1] < level && volts[k] >= level : volts[k - 1] > level && volts[k] <= level;
            if (crossed)
                return time[k - 1] + (level - volts[k - 1]) / (volts[k] - volts[k - 1]) * (time[k] - time[k - 1]);
        }
        ADD_FAILURE() << "the edge never crosses " << share * 100 << " % of VDD";
        return 0.0;
    };
    return {crossing(0.5), crossing(0.8) - crossing(0.2)};
}

}

// Design review R3: a reversed aggressor edge drives a held-low victim below ground, which the tables must cover
TEST_F(CharacterisedCells, ReversedEdgeGivesANegativePeakInsideTheTables)
{
    const Config& config = *config_;
    const Point point{"sg13g2_dfrbp_1", "D", Polarity::held_low, 100.0, 1000.0, 800.0, 125.0};
    const solver::PiecewiseLinear reversed = aggressor_ramp(Polarity::held_high, 100e-12, config.solver.event_ps * 1e-12, config.kit.vdd);
    Model model = build_model(config, *library_, point, &reversed);
    const std::string receiver = model.net.victim.receiver();
    const solver::Trace trace = solver::transient(model.circuit, solver_settings(config), {receiver}, model.guess);
    const Glitch glitch = measure(trace.time, trace.voltage.at(receiver), Polarity::held_low, config.kit.vdd, config.solver.event_ps * 1e-12);
    EXPECT_LT(glitch.peak, -0.2);
    EXPECT_GT(glitch.peak, -0.6 * config.kit.vdd);

    const Glitch proper = predict(config, *library_, point).glitch;
    EXPECT_GT(proper.peak, 0.2);
}

// Design review R2: both aggressor stages are tables, so a slew that no table saw needs no recorded waveform
TEST_F(CharacterisedCells, AggressorAtAnOffGridSlewAgreesWithNgspice)
{
    const Config& config = *config_;
    const double vdd = config.kit.vdd;
    const double slew = 137e-12;
    const double load = 150e-15;
    const double event = 100e-12;

    solver::Circuit circuit;
    circuit.drive("input", aggressor_ramp(Polarity::held_low, slew, event, vdd));
    circuit.two_port("input", "internal", library_->first_stage().current, library_->first_stage().input_charge,
                     library_->first_stage().output_charge);
    circuit.two_port("internal", "output", library_->last_stage().current, library_->last_stage().input_charge,
                     library_->last_stage().output_charge);
    circuit.capacitor("output", "0", load);
    solver::Settings settings = solver_settings(config);
    settings.steps = 2000;
    const solver::Trace trace = solver::transient(circuit, settings, {"output"}, {vdd, 0.0});
    const Edge model = edge_of(trace.time, trace.voltage.at("output"), vdd, true);

    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const std::string header = spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, vdd);
    spice::Run run;
    run.folder = *folder_ / "aggressor_offgrid_step" / "aggressor_offgrid";
    run.deck = spice::fill(spice::read_text("tests/cases/aggressor_offgrid.sp", "aggressor deck"),
                           {{"header", header}, {"event", spice::number(event)}, {"edge_end", spice::number(event + slew / 0.6)},
                            {"load", spice::number(load)}});
    run.expected = {"output_final"};
    const std::vector<spice::Outcome> outcomes = spice::execute(kit, *folder_ / "aggressor_offgrid_step", {run}, 1);
    const Waveform reference_wave = read_waveform(run.folder / "output.txt");
    const Edge reference = edge_of(reference_wave.time, reference_wave.volts, vdd, true);

    // the bound of a Liberty delay or slew against ngspice: 5 % or 2 ps, whichever is larger
    const double delay_model = model.middle - event - slew / 0.6 / 2;
    const double delay_reference = reference.middle - event - slew / 0.6 / 2;
    EXPECT_NEAR(delay_model, delay_reference, std::max(0.05 * std::abs(delay_reference), 2e-12));
    EXPECT_NEAR(model.slew, reference.slew, std::max(0.05 * reference.slew, 2e-12));
}

// Temperature is linear between neighbouring characterised tables, in the first and in the last interval
TEST_F(CharacterisedCells, HeldOutputBetweenTemperaturesIsLinear)
{
    const double middle_voltage = 0.6;
    auto current = [&](double temperature) {
        return library_->held_output("sg13g2_dfrbp_1", Polarity::held_low, temperature).current->at(middle_voltage).value;
    };
    const std::vector<double>& grid = config_->temperatures_c;
    ASSERT_GE(grid.size(), 3u);
    for (std::size_t k : {std::size_t{0}, grid.size() - 2}) {
        const double cold = current(grid[k]);
        const double hot = current(grid[k + 1]);
        EXPECT_NE(cold, hot);
        const double between = current(grid[k] + 0.3 * (grid[k + 1] - grid[k]));
        EXPECT_NEAR(between, cold + 0.3 * (hot - cold), 1e-9 * std::abs(hot)) << grid[k] << " to " << grid[k + 1] << " C";
    }
    // the interpolant is not linear across a grid temperature where the tables bend
    const double first = current(grid[0]);
    const double last = current(grid.back());
    const double inner = current(grid[1]);
    EXPECT_GT(std::abs(inner - (first + (grid[1] - grid[0]) / (grid.back() - grid[0]) * (last - first))), 1e-9 * std::abs(last));
    EXPECT_THROW(current(grid.back() + 1), solver::RangeError);
    EXPECT_THROW(current(grid.front() - 1), solver::RangeError);
}

// Design review R8: at Lc = L the lead is left out, and the solver runs there and 1 um short of it
TEST_F(CharacterisedCells, FullyCoupledNetRunsInTheSolver)
{
    const Config& config = *config_;
    Point point{"sg13g2_dfrbp_1", "D", Polarity::held_high, 100.0, 700.0, 700.0, 125.0};
    const Model full = build_model(config, *library_, point);
    EXPECT_EQ(full.net.victim.nodes.size(), 7u);
    const double full_peak = predict(config, *library_, point).glitch.peak;
    point.coupled_length_um = 699.0;
    const Model short_lead = build_model(config, *library_, point);
    EXPECT_EQ(short_lead.net.victim.nodes.size(), 13u);
    const double short_peak = predict(config, *library_, point).glitch.peak;
    EXPECT_GT(full_peak, 0.2);
    EXPECT_NEAR(short_peak, full_peak, 0.005);
    EXPECT_LT(short_peak, full_peak);
}

// The lower limit of --jobs runs a whole command, on a small grid at two temperatures with one solver thread
TEST_F(CharacterisedCells, PredictRunsWithOneJob)
{
    std::ifstream stream("config/aglitch.toml");
    std::stringstream project;
    project << stream.rdbuf();
    std::string text = project.str();
    const std::vector<std::pair<std::string, std::string>> changes = {
        {"characterised_c = [25.0, 50.0, 75.0, 100.0, 125.0]", "characterised_c = [25.0, 125.0]"},
        {"slew_ps = [20.0, 50.0, 100.0, 200.0, 400.0]", "slew_ps = [100.0, 200.0]"},
        {"length_um = [700.0, 800.0, 900.0, 1000.0]", "length_um = [900.0, 1000.0]"},
        {"coupled_length_um = [300.0, 400.0, 500.0, 600.0, 700.0, 800.0]", "coupled_length_um = [400.0, 500.0]"},
    };
    for (const auto& [line, replacement] : changes) {
        const std::size_t at = text.find(line);
        ASSERT_NE(at, std::string::npos) << line;
        text.replace(at, line.size(), replacement);
    }
    const fs::path folder = *folder_ / "predict_one_job";
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::ofstream(folder / "aglitch.toml") << text;

    const std::string command = std::string(AGLITCH_BINARY) + " predict --jobs 1 --config " + (folder / "aglitch.toml").string() +
                                " --tables " + tables_->string() + " --out " + (folder / "out").string() + " --report " +
                                (folder / "slice.md").string() + " 2> " + (folder / "stderr.txt").string();
    ASSERT_EQ(std::system(command.c_str()), 0) << command;
    std::ifstream errors(folder / "stderr.txt");
    std::stringstream printed;
    printed << errors.rdbuf();
    EXPECT_NE(printed.str().find("\npredict: 30 tables, 480 points\n"), std::string::npos) << printed.str();
    EXPECT_TRUE(fs::is_regular_file(folder / "out" / "sg13g2_dfrbp_1_D_held_low.tsv"));
    EXPECT_TRUE(fs::is_regular_file(folder / "slice.md"));
}

TEST_F(CharacterisedCells, MissingTablesOfAConfiguredCellFail)
{
    Config config = *config_;
    config.cells.victims.push_back("sg13g2_dfrbp_4");
    config.victim_states["sg13g2_dfrbp_4"] = config.victim_state("sg13g2_dfrbp_1");
    EXPECT_ANY_THROW(CellLibrary(config, *tables_));
    EXPECT_NE(failure_of([&] { require_tables(config, *tables_); }).find("cell sg13g2_dfrbp_4"), std::string::npos);

    // a pin or a polarity whose table is gone fails too, in the library and in the bench's own check
    config = *config_;
    EXPECT_NO_THROW(require_tables(config, *tables_));
    const fs::path copy = *folder_ / "tables_copy";
    fs::remove_all(copy);
    fs::copy(*tables_, copy, fs::copy_options::recursive);

    const fs::path pin = characterise::receiver_pin_file(copy, config.cells.receiver, config.cells.receiver_pins.back(), 75.0);
    const fs::path kept = copy / "kept.tsv";
    fs::rename(pin, kept);
    EXPECT_ANY_THROW(CellLibrary(config, copy));
    EXPECT_NE(failure_of([&] { require_tables(config, copy); }).find("pin " + config.cells.receiver_pins.back()), std::string::npos);
    fs::rename(kept, pin);

    const fs::path polarity = characterise::held_output_file(copy, config.cells.victims.back(), "held_high", 125.0);
    fs::remove(polarity);
    EXPECT_ANY_THROW(CellLibrary(config, copy));
    const std::string failure = failure_of([&] { require_tables(config, copy); });
    EXPECT_NE(failure.find("cell " + config.cells.victims.back() + ", polarity held_high"), std::string::npos) << failure;
}

// The two stages of every configured aggressor are characterised and read as those of the glitch tables' aggressor, and
// each drives harder than the one before it in the list, so no table belongs to another cell
TEST_F(CharacterisedCells, EveryAggressorHasStageTablesReadLikeTheGlitchAggressor)
{
    const Config& config = *config_;
    const double vdd = config.kit.vdd;
    const characterise::Surface own = characterise::read_surface(characterise::stage_file(*tables_, config.cells.aggressor, "first"));
    std::vector<std::pair<double, double>> drives;
    for (const std::string& cell : config.cells.aggressors) {
        SCOPED_TRACE(cell);
        for (const char* stage : {"first", "last"}) {
            const characterise::Surface surface = characterise::read_surface(characterise::stage_file(*tables_, cell, stage));
            EXPECT_EQ(surface.cell, cell);
            EXPECT_EQ(surface.stage, stage);
            EXPECT_EQ(surface.temperature_c, config.kit.ambient_c);
            EXPECT_EQ(surface.vdd, vdd);
            EXPECT_EQ(surface.input_voltage, own.input_voltage);
            EXPECT_EQ(surface.output_voltage, own.output_voltage);
            EXPECT_NE(surface.run.find("aggressor_stage_" + cell + "_" + stage), std::string::npos) << surface.run;
        }

        // the glitch model reads them when the configuration names the cell its aggressor
        Config named = config;
        named.cells.aggressor = cell;
        const CellLibrary library(named, *tables_);
        // the current into the stage's output terminal, at half VDD there
        const double pulled_down = library.first_stage().current->at(vdd, vdd / 2).value;
        const double pulled_up = library.last_stage().current->at(0.0, vdd / 2).value;
        EXPECT_GT(pulled_down, 0.0);
        EXPECT_LT(pulled_up, 0.0);
        drives.push_back({pulled_down, -pulled_up});
    }
    for (std::size_t k = 1; k < drives.size(); ++k) {
        EXPECT_GT(drives[k].first, drives[k - 1].first) << config.cells.aggressors[k];
        EXPECT_GT(drives[k].second, drives[k - 1].second) << config.cells.aggressors[k];
    }
}

// The study predicts its reproduced cases from these tables, case 1 equal to the glitch model's own point, and without
// one aggressor's tables it fails naming them and writes no report
TEST_F(CharacterisedCells, StudyPredictsFromTheTablesOfEachCasesAggressor)
{
    const fs::path folder = *folder_ / "study";
    fs::remove_all(folder);
    fs::create_directories(folder);
    const std::string command = std::string(AGLITCH_BINARY) + " study --jobs 2 --tables " + tables_->string() + " --report " +
                                (folder / "table4.md").string() + " 2> " + (folder / "stderr.txt").string();
    ASSERT_EQ(std::system(command.c_str()), 0) << command;
    std::ifstream stream(folder / "table4.md");
    std::stringstream report;
    report << stream.rdbuf();
    const std::string text = report.str();
    for (const std::string row : {"| 5 | 10X/3X | 1000/600 | not reproduced |", "| 11 | 20X/3X | 1000/600 | not reproduced |",
                                  "| 14 | 5X/2X | 700/500 | sg13g2_buf_4, sg13g2_dfrbp_2 |", "| line length | 13 to 3 |",
                                  "This run did not run the check."})
        EXPECT_NE(text.find(row), std::string::npos) << row;

    const Point hot{"sg13g2_dfrbp_1", "D", Polarity::held_low, 100.0, 1000.0, 600.0, 125.0};
    const Point cool{"sg13g2_dfrbp_1", "D", Polarity::held_low, 100.0, 1000.0, 600.0, 25.0};
    const double hot_mv = predict(*config_, *library_, hot).glitch.peak * 1e3;
    const double cool_mv = predict(*config_, *library_, cool).glitch.peak * 1e3;
    char row[160];
    std::snprintf(row, sizeof row, "| 1 | 10X/1X | 1000/600 | sg13g2_buf_8, sg13g2_dfrbp_1 | 571 | 636 | 65 | %.1f | %.1f | %.1f |\n", cool_mv,
                  hot_mv, hot_mv - cool_mv);
    EXPECT_NE(text.find(row), std::string::npos) << row;

    const fs::path copy = folder / "tables";
    fs::copy(*tables_, copy, fs::copy_options::recursive);
    fs::remove_all(copy / "sg13g2_buf_4");
    const std::string missing = std::string(AGLITCH_BINARY) + " study --jobs 1 --tables " + copy.string() + " --report " +
                                (folder / "missing.md").string() + " 2> " + (folder / "missing.txt").string();
    EXPECT_NE(std::system(missing.c_str()), 0);
    std::ifstream errors(folder / "missing.txt");
    std::stringstream printed;
    printed << errors.rdbuf();
    EXPECT_NE(printed.str().find("first stage table of the aggressor sg13g2_buf_4"), std::string::npos) << printed.str();
    EXPECT_FALSE(fs::exists(folder / "missing.md"));
}

// A check whose ngspice fails ends the command, naming the run, with no report written. The store run of the first
// case's group is the first to run.
TEST_F(CharacterisedCells, StudyCheckThatCannotRunWritesNoReport)
{
    const fs::path folder = *folder_ / "study_check";
    fs::remove_all(folder);
    fs::create_directories(folder);
    const std::string command = "env AGLITCH_NGSPICE=tests/cases/ngspice_exits_with_1.sh " + std::string(AGLITCH_BINARY) +
                                " study --check --jobs 1 --tables " + tables_->string() + " --runs " + (folder / "runs").string() +
                                " --report " + (folder / "table4.md").string() + " > " + (folder / "stdout.txt").string() + " 2> " +
                                (folder / "stderr.txt").string();
    EXPECT_NE(std::system(command.c_str()), 0);
    std::ifstream errors(folder / "stderr.txt");
    std::stringstream printed;
    printed << errors.rdbuf();
    EXPECT_NE(printed.str().find("failed: ngspice exited with status 1"), std::string::npos) << printed.str();
    EXPECT_NE(printed.str().find((folder / "runs" / "sg13g2_dfrbp_1_D_held_low_sg13g2_buf_8_store").string()), std::string::npos)
        << printed.str();
    EXPECT_FALSE(fs::exists(folder / "table4.md"));
    std::ifstream output(folder / "stdout.txt");
    std::stringstream figures;
    figures << output.rdbuf();
    EXPECT_EQ(figures.str(), "");
}

// REFERENCE WAVEFORMS

TEST(Reference, MissingOrGarbledWaveformFails)
{
    const fs::path folder = fs::temp_directory_path() / ("aglitch_waveform_test_" + std::to_string(getpid()));
    fs::create_directories(folder);
    EXPECT_THROW(read_waveform(folder / "glitch.txt"), std::runtime_error);
    std::ofstream(folder / "short.txt") << "0 0\n1e-12 0.1\n";
    EXPECT_THROW(read_waveform(folder / "short.txt"), std::runtime_error);
    {
        std::ofstream garbled(folder / "garbled.txt");
        for (int k = 0; k < 20; ++k)
            garbled << k * 1e-12 << " " << (k == 7 ? "nan(ind)x" : "0.1") << "\n";
    }
    EXPECT_THROW(read_waveform(folder / "garbled.txt"), std::runtime_error);
    {
        std::ofstream extra(folder / "extra.txt");
        for (int k = 0; k < 20; ++k)
            extra << k * 1e-12 << " 0.1" << (k == 3 ? " 0.2" : "") << "\n";
    }
    EXPECT_THROW(read_waveform(folder / "extra.txt"), std::runtime_error);
    fs::remove_all(folder);
}

// SELECTION OF THE WORST AND LARGEST

namespace {

Comparison with_vticn(double reference_mv, double predicted_mv)
{
    Comparison comparison;
    comparison.reference_cold.peak = 0.3;
    comparison.predicted_cold.peak = 0.3;
    comparison.reference_hot.peak = 0.3 + reference_mv * 1e-3;
    comparison.predicted_hot.peak = 0.3 + predicted_mv * 1e-3;
    return comparison;
}

}

TEST(Validation, LargestVticnIsFoundInEitherOrder)
{
    EXPECT_NEAR(largest_vticn({with_vticn(12, 12), with_vticn(-20, -19)}).reference_vticn(), -20e-3, 1e-12);
    EXPECT_NEAR(largest_vticn({with_vticn(-20, -19), with_vticn(12, 12)}).reference_vticn(), -20e-3, 1e-12);
    EXPECT_THROW(largest_vticn({}), std::runtime_error);
}

TEST(Validation, VticnRatioJustPastFortyPercentAndWrongSign)
{
    EXPECT_LT(vticn_ratio(with_vticn(10, 13.99)), 1.0);
    EXPECT_GT(vticn_ratio(with_vticn(10, 14.01)), 1.0);
    EXPECT_GT(vticn_ratio(with_vticn(10, 5.99)), 1.0);
    // a swapped sense is 2.5 times over
    EXPECT_NEAR(vticn_ratio(with_vticn(10, -10)), 5.0, 1e-9);
    // no floor: 4 mV predicted as 2 mV misses
    EXPECT_GT(vticn_ratio(with_vticn(4, 2)), 1.0);
    EXPECT_THROW(vticn_ratio(with_vticn(0, 1)), std::runtime_error);
}

TEST(Validation, WidthRatioUsesFivePercentOrTwoPicoseconds)
{
    Glitch reference;
    reference.width = 200e-12;
    Glitch predicted = reference;
    predicted.width = 209.9e-12;
    EXPECT_LT(width_ratio(predicted, reference), 1.0);
    predicted.width = 210.1e-12;
    EXPECT_GT(width_ratio(predicted, reference), 1.0);
    reference.width = 20e-12;
    predicted.width = 21.9e-12;
    EXPECT_LT(width_ratio(predicted, reference), 1.0);
    predicted.width = 22.1e-12;
    EXPECT_GT(width_ratio(predicted, reference), 1.0);
}

TEST(Validation, PeakErrorTakesTheLargerOfBothTemperaturesInEitherOrder)
{
    Comparison hot_worse = with_vticn(10, 10);
    hot_worse.predicted_hot.peak += 0.008;
    hot_worse.predicted_cold.peak -= 0.003;
    EXPECT_NEAR(hot_worse.peak_error(), 0.008, 1e-12);
    Comparison cold_worse = with_vticn(10, 10);
    cold_worse.predicted_hot.peak += 0.003;
    cold_worse.predicted_cold.peak -= 0.008;
    EXPECT_NEAR(cold_worse.peak_error(), -0.008, 1e-12);
}


// THE DRAW

namespace {

bool in_last_interval(double value, const std::vector<double>& grid) { return value > grid[grid.size() - 2] && value < grid.back(); }

void expect_clear_of(double value, const std::vector<double>& grid, const std::string& axis)
{
    EXPECT_GE(value, grid.front()) << axis;
    EXPECT_LE(value, grid.back()) << axis;
    for (double node : grid)
        EXPECT_GE(std::abs(value - node), 0.02 * std::abs(node)) << axis << " " << value << " lies near the grid value " << node;
}

}

// Fixed by its seed, clear of every grid with T included, Lc within L, and each cell in the last interval of every axis
TEST(Draw, PointsAreUnseenAndEachCellReachesTheLastIntervals)
{
    const Config config = load_config("config/aglitch.toml");
    ASSERT_EQ(config.validation.points_per_group, 4);
    std::set<double> slews;
    for (const std::string& cell : config.cells.victims) {
        bool last[4] = {false, false, false, false};
        for (const std::string& pin : config.cells.receiver_pins)
            for (const std::string& name : config.cells.polarities) {
                const Polarity polarity = polarity_from(name);
                const std::vector<Point> points = draw_points(config, cell, pin, polarity);
                const std::vector<Point> again = draw_points(config, cell, pin, polarity);
                ASSERT_EQ(points.size(), 4u);
                for (std::size_t k = 0; k < points.size(); ++k) {
                    const Point& point = points[k];
                    EXPECT_EQ(point.cell, cell);
                    EXPECT_EQ(point.pin, pin);
                    EXPECT_EQ(point.polarity, polarity);
                    EXPECT_EQ(point.slew_ps, again[k].slew_ps);
                    EXPECT_EQ(point.temperature_c, again[k].temperature_c);
                    EXPECT_LE(point.coupled_length_um, point.length_um);
                    expect_clear_of(point.slew_ps, config.grid.slew_ps, "slew");
                    expect_clear_of(point.length_um, config.grid.length_um, "L");
                    expect_clear_of(point.coupled_length_um, config.grid.coupled_length_um, "Lc");
                    expect_clear_of(point.temperature_c, config.temperatures_c, "T");
                    last[0] |= in_last_interval(point.slew_ps, config.grid.slew_ps);
                    last[1] |= in_last_interval(point.length_um, config.grid.length_um);
                    last[2] |= in_last_interval(point.coupled_length_um, config.grid.coupled_length_um);
                    last[3] |= in_last_interval(point.temperature_c, config.temperatures_c);
                    slews.insert(point.slew_ps);
                }
            }
        EXPECT_TRUE(last[0] && last[1] && last[2] && last[3]) << cell;
    }
    // every group draws from a stream of its own
    EXPECT_EQ(slews.size(), 4u * config.cells.victims.size() * config.cells.receiver_pins.size() * config.cells.polarities.size());
}

// With one point a group the axes are taken in turn through the cell's groups, and a cell with fewer than four points fails
TEST(Draw, FewPointsStillReachEveryLastIntervalOfACell)
{
    Config config = load_config("config/aglitch.toml");
    config.validation.points_per_group = 1;
    std::vector<Point> points;
    for (const std::string& pin : config.cells.receiver_pins)
        for (const std::string& name : config.cells.polarities)
            for (const Point& point : draw_points(config, "sg13g2_dlhq_1", pin, polarity_from(name)))
                points.push_back(point);
    ASSERT_EQ(points.size(), 6u);
    EXPECT_TRUE(in_last_interval(points[0].slew_ps, config.grid.slew_ps));
    EXPECT_TRUE(in_last_interval(points[1].length_um, config.grid.length_um));
    EXPECT_TRUE(in_last_interval(points[2].coupled_length_um, config.grid.coupled_length_um));
    EXPECT_TRUE(in_last_interval(points[3].temperature_c, config.temperatures_c));

    config.cells.receiver_pins = {"D"};
    config.cells.polarities = {"held_low"};
    config.validation.points_per_group = 3;
    EXPECT_THROW(draw_points(config, "sg13g2_dlhq_1", "D", Polarity::held_low), std::invalid_argument);
    config.validation.points_per_group = 4;
    EXPECT_NO_THROW(draw_points(config, "sg13g2_dlhq_1", "D", Polarity::held_low));
    EXPECT_THROW(draw_points(config, "sg13g2_dlhq_1", "CLK", Polarity::held_low), std::invalid_argument);
    EXPECT_THROW(draw_points(config, "sg13g2_dlhq_1", "D", Polarity::held_high), std::invalid_argument);
}

// Every cell runs the fixed points on the data pin, both polarities, at the hottest temperature
TEST(Draw, FixedPointsCoverEveryCellOnTheDataPin)
{
    ValidationRequest request;
    request.config = load_config("config/aglitch.toml");
    request.points = PointSet::fixed;
    const std::vector<Point> points = requested_points(request);
    const Config& config = request.config;
    ASSERT_EQ(points.size(), config.cells.victims.size() * 2 * config.validation.fixed_points.size());
    for (const Point& point : points) {
        EXPECT_EQ(point.pin, config.receiver_state.data);
        EXPECT_EQ(point.temperature_c, config.temperatures_c.back());
    }
    request.points = PointSet::drawn;
    EXPECT_EQ(requested_points(request).size(), 4u * 5 * 3 * 2);
}

// The heating point is the configured drawn point of its group, which ties it to the glitch bench's draw
TEST(Draw, HeatingPointIsOneDrawnPointOfItsGroup)
{
    ValidationRequest request;
    request.config = load_config("config/aglitch.toml");
    request.points = PointSet::heating;
    const std::vector<Point> points = requested_points(request);
    ASSERT_EQ(points.size(), 1u);
    const Point& point = points.front();
    EXPECT_EQ(point.cell, "sg13g2_dfrbp_1");
    EXPECT_EQ(point.pin, "D");
    EXPECT_EQ(point.polarity, Polarity::held_low);

    int matches = 0;
    for (const Point& drawn : draw_points(request.config, point.cell, point.pin, point.polarity)) {
        const bool same = std::abs(drawn.slew_ps - point.slew_ps) < 1e-6 && std::abs(drawn.length_um - point.length_um) < 1e-6 &&
                          std::abs(drawn.coupled_length_um - point.coupled_length_um) < 1e-6 &&
                          std::abs(drawn.temperature_c - point.temperature_c) < 1e-6;
        matches += same ? 1 : 0;
    }
    EXPECT_EQ(matches, 1) << "the heating point is no drawn point of " << describe(point) << "; the draw has changed";
}

TEST(Draw, HeatingPointMissingFromTheConfigurationFails)
{
    ValidationRequest request;
    request.config = load_config("config/aglitch.toml");
    request.config.validation.heating_point.reset();
    request.points = PointSet::heating;
    EXPECT_NE(failure_of([&] { requested_points(request); }).find("has no [validation.heating_point]"), std::string::npos);
    request.points = PointSet::fixed;
    EXPECT_NO_THROW(requested_points(request));
}

TEST(Draw, PointSetsByName)
{
    EXPECT_EQ(point_set_from("drawn"), PointSet::drawn);
    EXPECT_EQ(point_set_from("fixed"), PointSet::fixed);
    EXPECT_EQ(point_set_from("heating"), PointSet::heating);
    EXPECT_THROW(point_set_from("Heating"), std::invalid_argument);
    EXPECT_THROW(point_set_from(""), std::invalid_argument);
}

// TABLES OF THE CONFIGURATION

TEST(Validation, EveryConfiguredTableIsRequired)
{
    const Config config = load_config("config/aglitch.toml");
    const fs::path folder = fs::temp_directory_path() / ("aglitch_required_tables_" + std::to_string(getpid()));
    fs::remove_all(folder);
    std::vector<fs::path> files;
    for (const std::string& cell : config.cells.victims)
        for (const std::string& polarity : config.cells.polarities)
            for (double temperature : config.temperatures_c)
                files.push_back(characterise::held_output_file(folder, cell, polarity, temperature));
    for (const std::string& pin : config.cells.receiver_pins)
        for (double temperature : config.temperatures_c)
            files.push_back(characterise::receiver_pin_file(folder, config.cells.receiver, pin, temperature));
    for (const char* stage : {"first", "last"})
        files.push_back(characterise::stage_file(folder, config.cells.aggressor, stage));
    for (const fs::path& file : files) {
        fs::create_directories(file.parent_path());
        std::ofstream(file) << "placeholder\n";
    }
    EXPECT_NO_THROW(require_tables(config, folder));

    const std::vector<std::pair<fs::path, std::string>> cases = {
        {characterise::held_output_file(folder, "sg13g2_sdfbbp_1", "held_low", 50.0), "cell sg13g2_sdfbbp_1, polarity held_low, at 50"},
        {characterise::held_output_file(folder, "sg13g2_dllrq_1", "held_high", 125.0), "cell sg13g2_dllrq_1, polarity held_high, at 125"},
        {characterise::receiver_pin_file(folder, config.cells.receiver, "RESET_B", 100.0), "pin RESET_B of sg13g2_dfrbp_1, at 100"},
        {characterise::stage_file(folder, config.cells.aggressor, "last"), "last stage table"},
    };
    for (const auto& [file, named] : cases) {
        fs::rename(file, folder / "kept");
        const std::string failure = failure_of([&] { require_tables(config, folder); });
        EXPECT_NE(failure.find(named), std::string::npos) << failure;
        fs::rename(folder / "kept", file);
    }
    fs::remove_all(folder);
}

// WORST FIGURES

namespace {

Comparison compared(const std::string& cell, const std::string& pin, Polarity polarity, double peak_error_mv, double vticn_error_mv,
                    double width_error_ps)
{
    Comparison comparison;
    comparison.point = {cell, pin, polarity, 100.0, 900.0, 600.0, 110.0};
    comparison.reference_cold.peak = 0.5;
    comparison.reference_hot.peak = 0.52;
    comparison.reference_cold.width = comparison.reference_hot.width = 200e-12;
    comparison.predicted_cold = comparison.reference_cold;
    comparison.predicted_hot = comparison.reference_hot;
    comparison.predicted_hot.peak += peak_error_mv * 1e-3;
    comparison.predicted_cold.peak += (peak_error_mv - vticn_error_mv) * 1e-3;
    comparison.predicted_hot.width += width_error_ps * 1e-12;
    return comparison;
}

}

TEST(Validation, EachWorstFigureIsPickedInEitherOrder)
{
    // peak: -9 mV at the first point against 6 mV; V_TICN: 3 mV at the second; width: 4 ps at the first
    const Comparison first = compared("sg13g2_dfrbp_1", "D", Polarity::held_low, -9, -0.5, 4);
    const Comparison second = compared("sg13g2_dfrbp_2", "CLK", Polarity::held_high, 6, 3, -1);
    for (const std::vector<Comparison>& comparisons : {std::vector<Comparison>{first, second}, std::vector<Comparison>{second, first}}) {
        const Worst worst = worst_of(comparisons);
        EXPECT_NEAR(worst.peak_error, -9e-3, 1e-9);
        EXPECT_EQ(worst.peak_point.cell, "sg13g2_dfrbp_1");
        EXPECT_NEAR(worst.vticn_error, 3e-3, 1e-9);
        EXPECT_EQ(worst.vticn_point.cell, "sg13g2_dfrbp_2");
        EXPECT_NEAR(worst.width_ratio, 0.4, 1e-6);
        EXPECT_EQ(worst.width_point.cell, "sg13g2_dfrbp_1");
    }
    EXPECT_THROW(worst_of({}), std::runtime_error);
    Comparison broken = first;
    broken.predicted_hot.peak = std::nan("");
    EXPECT_THROW(worst_of({first, broken}), std::runtime_error);
}

TEST(Validation, GroupsKeepTheirOwnWorstAndLargest)
{
    std::vector<Comparison> comparisons = {
        compared("sg13g2_dlhq_1", "RESET_B", Polarity::held_high, 2, 1, 1),
        compared("sg13g2_dlhq_1", "D", Polarity::held_high, -4, -0.5, 2),
        compared("sg13g2_dlhq_1", "RESET_B", Polarity::held_high, -3, -2, 0),
    };
    // a larger ngspice V_TICN at the third point, which the model misses by 2 mV of 25 mV
    comparisons[2].reference_hot.peak = 0.5 + 25e-3;
    comparisons[2].predicted_hot.peak = comparisons[2].predicted_cold.peak + 23e-3;

    const Figures figures = judge(comparisons);
    ASSERT_EQ(figures.groups.size(), 2u);
    const GroupFigures& reset = figures.groups[0];
    EXPECT_EQ(reset.pin, "RESET_B");
    EXPECT_EQ(reset.points, 2);
    EXPECT_NEAR(reset.worst.peak_error, -3e-3, 1e-9);
    EXPECT_NEAR(reset.largest.reference_vticn(), 25e-3, 1e-9);
    EXPECT_NEAR(reset.vticn_ratio, 2.0 / (0.4 * 25.0), 1e-6);
    EXPECT_EQ(figures.groups[1].pin, "D");
    EXPECT_NEAR(figures.worst.peak_error, -4e-3, 1e-9);
    EXPECT_EQ(vticn_ratio_name("sg13g2_dllrq_1", "RESET_B", Polarity::held_high), "vticn_ratio_sg13g2_dllrq_1_reset_b_held_high");
    EXPECT_EQ(vticn_ratio_name("sg13g2_dfrbp_1", "D", Polarity::held_low), "vticn_ratio_sg13g2_dfrbp_1_d_held_low");
}

// The heating figure is the glitch bench's ratio of the group, |model - ngspice| / (0.4 |ngspice|), under the same name
TEST(Validation, HeatingFigureIsTheGlitchBenchRatio)
{
    auto at_heating_point = [](double reference_mv, double predicted_mv) {
        Comparison comparison = compared("sg13g2_dfrbp_1", "D", Polarity::held_low, 0, 0, 0);
        comparison.reference_hot.peak = comparison.reference_cold.peak + reference_mv * 1e-3;
        comparison.predicted_hot.peak = comparison.predicted_cold.peak + predicted_mv * 1e-3;
        return comparison;
    };

    // the values of reports/accuracy.md at this point
    const Comparison known = at_heating_point(27.94, 28.00);
    const NamedFigure figure = heating_figure({known});
    EXPECT_EQ(figure.name, "vticn_ratio_sg13g2_dfrbp_1_d_held_low");
    EXPECT_NEAR(figure.value, 0.06 / (0.4 * 27.94), 1e-6);
    EXPECT_LT(figure.value, 1.0);

    // the same as the glitch bench's figure of its group, where this point has the largest ngspice V_TICN
    const std::vector<NamedFigure> bench =
        vticn_ratio_figures(judge({at_heating_point(12.0, 15.0), known, at_heating_point(-20.0, -5.0)}));
    ASSERT_EQ(bench.size(), 1u);
    EXPECT_EQ(bench.front().name, figure.name);
    EXPECT_NEAR(bench.front().value, figure.value, 1e-12);

    // just inside and just past 40 %, on both sides
    EXPECT_LT(heating_figure({at_heating_point(27.94, 27.94 * 1.4 - 0.01)}).value, 1.0);
    EXPECT_GT(heating_figure({at_heating_point(27.94, 27.94 * 1.4 + 0.01)}).value, 1.0);
    EXPECT_LT(heating_figure({at_heating_point(27.94, 27.94 * 0.6 + 0.01)}).value, 1.0);
    EXPECT_GT(heating_figure({at_heating_point(27.94, 27.94 * 0.6 - 0.01)}).value, 1.0);

    // a reversed sign and a victim left unheated miss, with no floor
    const NamedFigure reversed = heating_figure({at_heating_point(27.94, -28.00)});
    EXPECT_NEAR(reversed.value, 55.94 / (0.4 * 27.94), 1e-6);
    EXPECT_GT(reversed.value, 1.0);
    EXPECT_NEAR(heating_figure({at_heating_point(-27.94, 28.00)}).value, 55.94 / (0.4 * 27.94), 1e-6);
    EXPECT_NEAR(heating_figure({at_heating_point(27.94, 0.0)}).value, 2.5, 1e-9);
    EXPECT_GT(heating_figure({at_heating_point(4.0, 2.0)}).value, 1.0);

    // one comparison exactly, and an ngspice V_TICN of 0 cannot be judged
    EXPECT_THROW(heating_figure({}), std::runtime_error);
    EXPECT_THROW(heating_figure({known, known}), std::runtime_error);
    EXPECT_THROW(heating_figure({at_heating_point(0.0, 1.0)}), std::runtime_error);
}

TEST(Validation, SignedWidthRatioKeepsItsSense)
{
    Glitch reference;
    reference.width = 200e-12;
    Glitch predicted = reference;
    predicted.width = 195e-12;
    EXPECT_NEAR(signed_width_ratio(predicted, reference), -0.5, 1e-9);
    EXPECT_NEAR(width_ratio(predicted, reference), 0.5, 1e-9);
}

// HISTOGRAMS

TEST(Histogram, BinsAreATenthOfTheBoundEachSide)
{
    const ErrorHistogram histogram = error_histogram({-20.0, -20.01, -0.01, 0.0, 1.99, 2.0, 19.99, 20.0, 35.0}, 20.0);
    ASSERT_EQ(histogram.counts.size(), 20u);
    EXPECT_EQ(histogram.below, 1);
    EXPECT_EQ(histogram.above, 2);
    EXPECT_EQ(histogram.counts[0], 1);
    EXPECT_EQ(histogram.counts[9], 1);
    EXPECT_EQ(histogram.counts[10], 2);
    EXPECT_EQ(histogram.counts[11], 1);
    EXPECT_EQ(histogram.counts[19], 1);
    EXPECT_DOUBLE_EQ(histogram.lower(0), -20.0);
    EXPECT_DOUBLE_EQ(histogram.upper(0), -18.0);
    EXPECT_DOUBLE_EQ(histogram.lower(10), 0.0);
    EXPECT_DOUBLE_EQ(histogram.upper(19), 20.0);

    const ErrorHistogram ratio = error_histogram({-0.55, 0.05}, 1.0);
    EXPECT_DOUBLE_EQ(ratio.upper(0) - ratio.lower(0), 0.1);
    EXPECT_EQ(ratio.counts[4], 1);
    EXPECT_EQ(ratio.counts[10], 1);

    EXPECT_THROW(error_histogram({std::nan("")}, 20.0), std::runtime_error);
    EXPECT_THROW(error_histogram({1.0}, 0.0), std::invalid_argument);
}

// REFERENCE RUNS WITHOUT NGSPICE

namespace {

// A finished run as ngspice would leave it: a clean glitch of 0.3 V from the held rail after the event
spice::Outcome finished_run(const Config& config, const fs::path& folder, Polarity polarity)
{
    const double vdd = config.kit.vdd;
    const double event = reference_lead_s(config);
    const double rail = polarity == Polarity::held_low ? 0.0 : vdd;
    const double sense = polarity == Polarity::held_low ? 1.0 : -1.0;
    fs::create_directories(folder);
    std::ofstream wave(folder / "glitch.txt");
    double highest = -1, lowest = 2;
    for (double t = 0; t <= reference_stop_s(config); t += 2e-12) {
        const double v = rail + sense * 0.3 * std::exp(-std::pow((t - event - 300e-12) / 80e-12, 2));
        wave << t << " " << v << "\n";
        if (t >= event) {
            highest = std::max(highest, v);
            lowest = std::min(lowest, v);
        }
    }
    spice::Outcome outcome;
    outcome.folder = folder;
    outcome.values = {{"receiver_before", rail}, {"receiver_highest", highest}, {"receiver_lowest", lowest},
                      {"stored_before", 0.0},   {"stored_highest", 0.002},   {"stored_lowest", -0.002}};
    return outcome;
}

}

TEST(Reference, FinishedRunIsCheckedBeforeItsGlitchCounts)
{
    const Config config = load_config("config/aglitch.toml");
    const fs::path folder = fs::temp_directory_path() / ("aglitch_reference_test_" + std::to_string(getpid()));
    fs::remove_all(folder);
    const Point clock{"sg13g2_dfrbp_1", "CLK", Polarity::held_high, 100.0, 900.0, 600.0, 125.0};
    const spice::Outcome good = finished_run(config, folder / "good", Polarity::held_high);
    EXPECT_NEAR(reference_glitch(config, clock, good).peak, 0.3, 1e-4);

    // the victim not settled
    spice::Outcome outcome = good;
    outcome.values["receiver_before"] = config.kit.vdd - 0.0011;
    EXPECT_NE(failure_of([&] { reference_glitch(config, clock, outcome); }).find("before the event"), std::string::npos);

    // the receiver's Q not at its stored level before the event, or upset during the glitch
    outcome = good;
    outcome.values["stored_before"] = 0.0011;
    EXPECT_NE(failure_of([&] { reference_glitch(config, clock, outcome); }).find("receiver's Q sits"), std::string::npos);
    outcome = good;
    outcome.values["stored_highest"] = 0.121;
    EXPECT_NE(failure_of([&] { reference_glitch(config, clock, outcome); }).find("leaves its stored low level"), std::string::npos);
    outcome = good;
    outcome.values["stored_highest"] = 0.119;
    EXPECT_NO_THROW(reference_glitch(config, clock, outcome));

    // on the data pin a held-high victim is stored high
    const Point data{"sg13g2_dfrbp_1", "D", Polarity::held_high, 100.0, 900.0, 600.0, 125.0};
    EXPECT_THROW(reference_glitch(config, data, good), std::runtime_error);
    outcome = good;
    outcome.values["stored_before"] = config.kit.vdd;
    outcome.values["stored_highest"] = config.kit.vdd;
    outcome.values["stored_lowest"] = config.kit.vdd;
    EXPECT_NO_THROW(reference_glitch(config, data, outcome));

    // ngspice's own extremes against the written waveform, a measure not printed, and the waveform missing or garbled
    outcome = good;
    outcome.values["receiver_lowest"] += 0.0002;
    EXPECT_NE(failure_of([&] { reference_glitch(config, clock, outcome); }).find("ngspice measures a peak"), std::string::npos);
    outcome = good;
    outcome.values.erase("stored_lowest");
    EXPECT_NE(failure_of([&] { reference_glitch(config, clock, outcome); }).find("printed no stored_lowest"), std::string::npos);
    fs::remove(folder / "good" / "glitch.txt");
    EXPECT_NE(failure_of([&] { reference_glitch(config, clock, good); }).find("no waveform"), std::string::npos);
    std::ofstream(folder / "good" / "glitch.txt") << "0 1.2\n1e-12 garbled\n";
    EXPECT_NE(failure_of([&] { reference_glitch(config, clock, good); }).find("is not a time and a voltage"), std::string::npos);
    fs::remove_all(folder);
}

// REFERENCE DECKS

namespace {

ReferenceSources kit_sources(const Config& config)
{
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    ReferenceSources sources;
    sources.header = spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd);
    sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    return sources;
}

std::string line_of(const std::string& deck, const std::string& start)
{
    const std::size_t at = deck.find("\n" + start);
    if (at == std::string::npos)
        return "";
    return deck.substr(at + 1, deck.find('\n', at + 1) - at - 1);
}

// A stored state as a store run of the point's group would leave it, every state node at a value of its own
std::map<std::string, StoredState> stores_of(const Config& config, const ReferenceSources& sources, const Point& point)
{
    const spice::Run store = store_run(config, sources, "decks", point, "unused_store");
    StoredState state;
    state.group = store_group(config, point);
    state.folder = "unused_store";
    double volts = 0;
    for (const std::string& node : store.expected)
        state.nodes[node] = volts += 1e-3;
    return {{state.group, state}};
}

}

// Every port of every instance gets a net. The store run keeps the whole history at ambient, and the point's deck holds
// each of those sources at its level at the event.
TEST(Reference, DeckOfEveryCellPinAndPolarity)
{
    const Config config = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(config);
    for (const std::string& cell : config.cells.victims)
        for (const std::string& pin : config.cells.receiver_pins)
            for (const std::string& polarity : config.cells.polarities) {
                const Point point{cell, pin, polarity_from(polarity), 100.0, 900.0, 600.0, 125.0};
                const spice::Run store = store_run(config, sources, "decks", point, "unused");
                EXPECT_EQ(store.deck.find("{{"), std::string::npos);
                EXPECT_NE(line_of(store.deck, "xvictim ").find(cell + "_heated trise=0"), std::string::npos);
                EXPECT_NE(line_of(store.deck, "xreceiver_victim ").find("sg13g2_dfrbp_1_heated trise=0"), std::string::npos);
                EXPECT_NE(store.deck.find("\ntran 2.5e-12 2.49e-09 2.4899975e-09 5e-12\n"), std::string::npos);

                const spice::Run run = reference_run(config, sources, "decks", point, stores_of(config, sources, point), "unused");
                EXPECT_EQ(run.deck.find("{{"), std::string::npos);
                EXPECT_NE(line_of(run.deck, "xvictim ").find(cell + "_heated trise=100"), std::string::npos);
                EXPECT_NE(line_of(run.deck, "xreceiver_victim ").find("sg13g2_dfrbp_1_heated trise=100"), std::string::npos);
                EXPECT_NE(run.deck.find("\ntran 2.5e-12 1.7e-09 0 5e-12\n"), std::string::npos);
                EXPECT_NE(run.deck.find("find v(victim_receiver_q) at=1.9e-10\n"), std::string::npos);
                EXPECT_NE(run.deck.find("max v(victim_receiver_q) from=2e-10 to=1.7e-09\n"), std::string::npos);
                if (pin == "CLK") {
                    EXPECT_EQ(line_of(store.deck, "vreceiver_clock "), "");
                    EXPECT_EQ(line_of(store.deck, "vreceiver_reset "), "vreceiver_reset receiver_reset 0 pwl(0 0 1e-10 0 1.3e-10 1.2)");
                    EXPECT_EQ(line_of(run.deck, "vreceiver_reset "), "vreceiver_reset receiver_reset 0 {vdd}");
                } else {
                    EXPECT_EQ(line_of(store.deck, "vreceiver_reset "), "");
                    EXPECT_EQ(line_of(store.deck, "vreceiver_clock "),
                              "vreceiver_clock receiver_clock 0 pwl(0 0 1.6e-09 0 1.63e-09 1.2 1.9e-09 1.2 1.93e-09 0)");
                    EXPECT_EQ(line_of(run.deck, "vreceiver_clock "), "vreceiver_clock receiver_clock 0 0");
                }
            }

    const Point latch{"sg13g2_dllrq_1", "RESET_B", Polarity::held_high, 100.0, 900.0, 600.0, 50.0};
    const std::string store = store_run(config, sources, "decks", latch, "unused").deck;
    EXPECT_EQ(line_of(store, "vvictim_clock "), "vvictim_clock victim_clock 0 pwl(0 1.2 1e-10 1.2 1.3e-10 0 6e-10 0 6.3e-10 1.2)");
    EXPECT_EQ(line_of(store, "vvictim_data "), "vvictim_data victim_data 0 {vdd}");
    const std::string deck = reference_run(config, sources, "decks", latch, stores_of(config, sources, latch), "unused").deck;
    EXPECT_EQ(line_of(deck, "vvictim_clock "), "vvictim_clock victim_clock 0 {vdd}");
    EXPECT_EQ(line_of(deck, "vvictim_data "), "vvictim_data victim_data 0 {vdd}");
    EXPECT_EQ(line_of(deck, "xvictim "), "xvictim v0 victim_data victim_clock vdd vdd 0 sg13g2_dllrq_1_heated trise=25");
    EXPECT_EQ(line_of(deck, "xreceiver_victim "),
              "xreceiver_victim victim_receiver_q victim_receiver_q_n receiver_clock 0 v12 vdd 0 sg13g2_dfrbp_1_heated trise=25");
    EXPECT_EQ(line_of(deck, "xreceiver_aggressor "),
              "xreceiver_aggressor aggressor_receiver_q aggressor_receiver_q_n 0 a12 vdd vdd 0 sg13g2_dfrbp_1");
}

TEST(Reference, PortWithoutARoleOrARoleWithoutAPortFails)
{
    const Config base = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(base);
    const Point point{"sg13g2_sdfbbp_1", "D", Polarity::held_low, 100.0, 900.0, 600.0, 125.0};

    Config config = base;
    config.victim_states["sg13g2_sdfbbp_1"].inputs.erase("SCE");
    EXPECT_NE(failure_of([&] { store_run(config, sources, "decks", point, "unused"); }).find("no net for its port SCE"), std::string::npos);

    config = base;
    config.victim_states["sg13g2_sdfbbp_1"].open.push_back("QX");
    EXPECT_NE(failure_of([&] { store_run(config, sources, "decks", point, "unused"); }).find("QX, which is no port"), std::string::npos);

    config = base;
    config.victim_states["sg13g2_sdfbbp_1"].open.push_back("SCD");
    EXPECT_NE(failure_of([&] { store_run(config, sources, "decks", point, "unused"); }).find("SCD of xvictim"), std::string::npos);

    config = base;
    config.receiver_state.open = {"Q_N"};
    EXPECT_NE(failure_of([&] { store_run(config, sources, "decks", point, "unused"); }).find("port Q"), std::string::npos);

    config = base;
    config.validation.reference_event_ns = 1.4;
    EXPECT_NE(failure_of([&] { store_run(config, sources, "decks", point, "unused"); }).find("no time after the victim's pulse"),
              std::string::npos);
}

// STORED STATE

TEST(StoredState, SourcesHoldTheirLevelAtTheEventAndTheEdgeMovesToTheLead)
{
    const Timeline history{2.5e-9, std::nullopt};
    const Timeline stored{2.5e-9, 200e-12};
    const Wave rising{{0, 2.5e-9, 2.75e-9}, {0, 0, 1.2}};
    const Wave falling{{0, 2.5e-9, 2.75e-9}, {1.2, 1.2, 0}};

    auto expect_times = [](const Wave& wave, const std::vector<double>& times) {
        ASSERT_EQ(wave.time.size(), times.size());
        for (std::size_t k = 0; k < times.size(); ++k)
            EXPECT_NEAR(wave.time[k], times[k], 1e-21) << k;
    };
    const Wave held_low = stored.placed(rising);
    expect_times(held_low, {0, 200e-12, 450e-12});
    EXPECT_EQ(held_low.volts, (std::vector<double>{0, 0, 1.2}));
    const Wave held_high = stored.placed(falling);
    expect_times(held_high, {0, 200e-12, 450e-12});
    EXPECT_EQ(held_high.volts, (std::vector<double>{1.2, 1.2, 0}));
    EXPECT_EQ(history.placed(falling).time, falling.time);

    // pulses over before the event leave their idle level, on either rail
    const Wave clock = pulse_wave(Level::low, {{1.6e-9, 1.9e-9, 30e-12}}, 1.2);
    EXPECT_EQ(source_value(stored.placed(clock), 1.2), "0");
    const Wave reset = pulse_wave(Level::high, {{0, 100e-12, 30e-12}}, 1.2);
    EXPECT_EQ(source_value(stored.placed(reset), 1.2), "{vdd}");
    EXPECT_EQ(source_value(history.placed(reset), 1.2), "pwl(0 0 1e-10 0 1.3e-10 1.2)");

    // a level met halfway up an edge is held there, and a step after the event keeps its place behind the edge
    const Wave steps{{0, 2.4e-9, 2.6e-9, 3e-9, 3.03e-9}, {0, 0, 1.2, 1.2, 0}};
    const Wave placed = stored.placed(steps);
    expect_times(placed, {0, 200e-12, 300e-12, 700e-12, 730e-12});
    ASSERT_EQ(placed.volts.size(), 5u);
    for (std::size_t k = 0; k < 5; ++k)
        EXPECT_NEAR(placed.volts[k], (std::vector<double>{0.6, 0.6, 1.2, 1.2, 0})[k], 1e-12) << k;

    EXPECT_THROW(level_at(Wave{{0, 1e-9}, {0}}, 0), std::invalid_argument);
}

// The aggressor's edge of each polarity starts at the lead in the point's deck, and at the event in its store
TEST(StoredState, AggressorEdgeOfBothPolaritiesAtTheLead)
{
    const Config config = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(config);
    for (Polarity polarity : {Polarity::held_low, Polarity::held_high}) {
        const Point point{"sg13g2_dfrbp_1", "D", polarity, 150.0, 900.0, 600.0, 125.0};
        const std::string store = store_run(config, sources, "decks", point, "unused").deck;
        const std::string deck = reference_run(config, sources, "decks", point, stores_of(config, sources, point), "unused").deck;
        if (polarity == Polarity::held_low) {
            EXPECT_EQ(line_of(store, "vaggressor "), "vaggressor aggressor_input 0 pwl(0 0 2.5e-09 0 2.75e-09 1.2)");
            EXPECT_EQ(line_of(deck, "vaggressor "), "vaggressor aggressor_input 0 pwl(0 0 2e-10 0 4.5e-10 1.2)");
            EXPECT_EQ(line_of(deck, "vvictim_data "), "vvictim_data victim_data 0 0");
        } else {
            EXPECT_EQ(line_of(store, "vaggressor "), "vaggressor aggressor_input 0 pwl(0 1.2 2.5e-09 1.2 2.75e-09 0)");
            EXPECT_EQ(line_of(deck, "vaggressor "), "vaggressor aggressor_input 0 pwl(0 1.2 2e-10 1.2 4.5e-10 0)");
            EXPECT_EQ(line_of(deck, "vvictim_data "), "vvictim_data victim_data 0 {vdd}");
        }
        EXPECT_EQ(line_of(deck, "vvictim_clock "), "vvictim_clock victim_clock 0 0");
    }
}

TEST(StoredState, NodesetKeepsInstanceNodesAndNamedNetsAndDropsSegmentNodes)
{
    for (const char* kept : {"xvictim.net3", "xreceiver_victim.clkpos", "xaggressor.net1", "victim_receiver_q", "victim_q_n",
                             "receiver_reset", "receiver_clock", "aggressor_receiver_q_n"})
        EXPECT_TRUE(state_node(kept)) << kept;
    for (const char* dropped : {"v0", "v6", "v12", "a0", "a12", "vdd", "0", "aggressor_input", "time", "vsupply#branch",
                                "n.xvictim.xn0.nsg13_lv_nmos#GP"})
        EXPECT_FALSE(state_node(dropped)) << dropped;

    // the deck's .nodeset lines of a point whose wire has another count of segments than its store's
    const Config config = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(config);
    const Point first{"sg13g2_dfrbp_1", "CLK", Polarity::held_high, 150.0, 900.0, 600.0, 25.0};
    const Point equal{"sg13g2_dfrbp_1", "CLK", Polarity::held_high, 150.0, 700.0, 700.0, 125.0};
    const std::string deck = reference_run(config, sources, "decks", equal, stores_of(config, sources, first), "unused").deck;
    EXPECT_NE(deck.find("\n.nodeset v(xvictim.net3)="), std::string::npos);
    EXPECT_NE(deck.find("\n.nodeset v(xreceiver_victim.net3)="), std::string::npos);
    EXPECT_NE(deck.find("\n.nodeset v(xreceiver_aggressor.net3)="), std::string::npos);
    EXPECT_NE(deck.find("\n.nodeset v(xaggressor.net1)="), std::string::npos);
    EXPECT_NE(deck.find("\n.nodeset v(victim_receiver_q)="), std::string::npos);
    EXPECT_NE(deck.find("\n.nodeset v(receiver_reset)="), std::string::npos);
    for (const char* segment : {"v0", "v6", "a6", "vdd", "aggressor_input"})
        EXPECT_EQ(deck.find(".nodeset v(" + std::string(segment) + ")="), std::string::npos) << segment;
}

TEST(StoredState, StoreMissingANodeOrOutOfRangeFails)
{
    const Config config = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(config);
    const Point point{"sg13g2_dfrbp_1", "D", Polarity::held_low, 150.0, 900.0, 600.0, 125.0};
    const spice::Run store = store_run(config, sources, "decks", point, "unused");
    spice::Outcome outcome;
    outcome.folder = "runs/store";
    for (const std::string& node : store.expected)
        outcome.values[node] = 0.6;
    outcome.values["v3"] = 0.0;
    EXPECT_EQ(stored_state(config, sources, point, outcome).nodes.size(), store.expected.size());
    EXPECT_EQ(stored_state(config, sources, point, outcome).nodes.count("v3"), 0u);

    spice::Outcome missing = outcome;
    missing.values.erase("xvictim.net3");
    EXPECT_NE(failure_of([&] { stored_state(config, sources, point, missing); }).find("runs/store of sg13g2_dfrbp_1 D held_low, aggressor "
                                                                                      "sg13g2_buf_8 prints no voltage of xvictim.net3"),
              std::string::npos);

    // just past either end of -VDD/2 to 3 VDD/2, and just inside
    spice::Outcome beyond = outcome;
    beyond.values["victim_receiver_q"] = 1.8001;
    EXPECT_NE(failure_of([&] { stored_state(config, sources, point, beyond); }).find("victim_receiver_q at 1.8001 V"), std::string::npos);
    beyond.values["victim_receiver_q"] = -0.6001;
    EXPECT_NE(failure_of([&] { stored_state(config, sources, point, beyond); }).find("victim_receiver_q at -0.6001 V"), std::string::npos);
    beyond.values["victim_receiver_q"] = -0.5999;
    EXPECT_NO_THROW(stored_state(config, sources, point, beyond));

    // a state that lost a node after it was read
    StoredState state = stored_state(config, sources, point, outcome);
    state.nodes.erase("xreceiver_victim.net3");
    EXPECT_NE(failure_of([&] { nodeset_lines(state, store.expected); }).find("holds no voltage of xreceiver_victim.net3"), std::string::npos);
}

TEST(StoredState, PointWithoutTheStoreOfItsGroupFailsBeforeAnyRun)
{
    const Config config = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(config);
    const Point low{"sg13g2_dfrbp_1", "D", Polarity::held_low, 150.0, 900.0, 600.0, 125.0};
    const Point high{"sg13g2_dfrbp_1", "D", Polarity::held_high, 150.0, 900.0, 600.0, 125.0};
    EXPECT_NE(failure_of([&] { reference_run(config, sources, "decks", high, {}, "unused"); }).find("no store run holds the state of "
                                                                                                    "sg13g2_dfrbp_1 D held_high"),
              std::string::npos);
    EXPECT_NE(failure_of([&] { reference_run(config, sources, "decks", high, stores_of(config, sources, low), "unused"); })
                  .find("no store run holds the state of sg13g2_dfrbp_1 D held_high"),
              std::string::npos);

    // another aggressor is another group
    Config other = config;
    other.cells.aggressor = "sg13g2_buf_4";
    EXPECT_NE(failure_of([&] { reference_run(other, sources, "decks", low, stores_of(config, sources, low), "unused"); })
                  .find("aggressor sg13g2_buf_4"),
              std::string::npos);
}

// A store run whose output is garbled or lacks its nodes stops the step before any point's deck is written
TEST(StoredState, GarbledOrEmptyStoreStopsTheStep)
{
    const Config config = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(config);
    const Point point{"sg13g2_dfrbp_1", "D", Polarity::held_low, 150.0, 900.0, 600.0, 125.0};
    for (const char* stand_in : {"tests/cases/ngspice_store_garbled.sh", "tests/cases/ngspice_prints_nothing.sh"}) {
        const fs::path step = fs::temp_directory_path() / ("aglitch_store_test_" + std::to_string(getpid()));
        fs::remove_all(step);
        setenv("AGLITCH_NGSPICE", stand_in, 1);
        const std::string message = failure_of([&] { run_references(sources, "decks", {{&config, point, step / "point_hot"}}, step, 1); });
        unsetenv("AGLITCH_NGSPICE");
        EXPECT_NE(message.find("sg13g2_dfrbp_1_D_held_low_sg13g2_buf_8_store failed"), std::string::npos) << message;
        EXPECT_NE(message.find(std::string(stand_in).find("garbled") != std::string::npos ? "no number" : "prints no value"),
                  std::string::npos)
            << message;
        EXPECT_FALSE(fs::exists(step / "point_hot")) << stand_in;
        fs::remove_all(step);
    }
}

// REFERENCE RUNS IN NGSPICE

// One short net each: the receiver stores Q equal to its D on every receiving pin and the victim settles before the
// event, from the state of each pin's store run
TEST(Reference, ReceiverHoldsItsStoredStateOnEveryPin)
{
    const Config config = load_config("config/aglitch.toml");
    const ReferenceSources sources = kit_sources(config);
    const fs::path folder = fs::temp_directory_path() / ("aglitch_receiver_state_" + std::to_string(getpid()));
    fs::remove_all(folder);
    std::vector<Point> points;
    std::vector<ReferencePoint> references;
    for (const std::string& pin : config.cells.receiver_pins)
        points.push_back({"sg13g2_dlhq_1", pin, Polarity::held_high, 300.0, 1000.0, 300.0, 125.0});
    for (const Point& point : points)
        references.push_back({&config, point, folder / point.pin});
    const StoredRunOutcomes done = run_references(sources, "decks", references, folder, 2);
    EXPECT_EQ(done.store_runs, 3);
    EXPECT_EQ(done.runs, 3);
    for (std::size_t k = 0; k < points.size(); ++k) {
        const double stored = points[k].pin == config.receiver_state.data ? config.kit.vdd : 0.0;
        EXPECT_NEAR(done.outcomes[k].values.at("stored_before"), stored, 1e-3) << points[k].pin;
        const Glitch glitch = reference_glitch(config, points[k], done.outcomes[k]);
        EXPECT_GT(glitch.peak, 0.1) << points[k].pin;
    }
    fs::remove_all(folder);
}

}
