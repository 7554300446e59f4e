#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <unistd.h>

#include <gtest/gtest.h>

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

// The validation draw: fixed by its seed, clear of the grid, Lc within L, and the last interval of every axis reached
TEST_F(CharacterisedCells, DrawnPointsAreUnseenAndReachTheLastIntervals)
{
    const Config& config = *config_;
    for (Polarity polarity : {Polarity::held_low, Polarity::held_high}) {
        const std::vector<Point> points = draw_points(config, "sg13g2_dfrbp_1", "D", polarity);
        const std::vector<Point> again = draw_points(config, "sg13g2_dfrbp_1", "D", polarity);
        ASSERT_EQ(static_cast<int>(points.size()), config.validation.points_per_group);
        ASSERT_GE(points.size(), 12u);
        bool last_slew = false, last_length = false, last_coupled = false;
        for (std::size_t k = 0; k < points.size(); ++k) {
            const Point& point = points[k];
            EXPECT_EQ(point.slew_ps, again[k].slew_ps);
            EXPECT_LE(point.coupled_length_um, point.length_um);
            for (const auto& [value, grid] : {std::pair{point.slew_ps, config.grid.slew_ps}, std::pair{point.length_um, config.grid.length_um},
                                              std::pair{point.coupled_length_um, config.grid.coupled_length_um}}) {
                EXPECT_GE(value, grid.front());
                EXPECT_LE(value, grid.back());
                for (double node : grid)
                    EXPECT_GE(std::abs(value - node), 0.02 * node) << value << " lies near the grid value " << node;
            }
            last_slew |= point.slew_ps > config.grid.slew_ps[config.grid.slew_ps.size() - 2];
            last_length |= point.length_um > config.grid.length_um[config.grid.length_um.size() - 2];
            last_coupled |= point.coupled_length_um > config.grid.coupled_length_um[config.grid.coupled_length_um.size() - 2];
        }
        EXPECT_TRUE(last_slew && last_length && last_coupled);
    }
}

// Temperature is linear between the characterised tables
TEST_F(CharacterisedCells, HeldOutputBetweenTemperaturesIsLinear)
{
    const double middle_voltage = 0.6;
    const double cold = library_->held_output("sg13g2_dfrbp_1", Polarity::held_low, 25).current->at(middle_voltage).value;
    const double hot = library_->held_output("sg13g2_dfrbp_1", Polarity::held_low, 125).current->at(middle_voltage).value;
    const double between = library_->held_output("sg13g2_dfrbp_1", Polarity::held_low, 100).current->at(middle_voltage).value;
    EXPECT_NE(cold, hot);
    EXPECT_NEAR(between, cold + 0.75 * (hot - cold), 1e-9 * std::abs(hot));
    EXPECT_THROW(library_->held_output("sg13g2_dfrbp_1", Polarity::held_low, 126), solver::RangeError);
    EXPECT_THROW(library_->held_output("sg13g2_dfrbp_1", Polarity::held_low, 24), solver::RangeError);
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

TEST_F(CharacterisedCells, MissingTablesOfAConfiguredCellFail)
{
    Config config = *config_;
    config.cells.victims.push_back("sg13g2_dfrbp_2");
    EXPECT_ANY_THROW(CellLibrary(config, *tables_));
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

}
