#include <array>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "scratch.hpp"

#include "config/config.hpp"

namespace aglitch {

namespace {

const ScratchFolders scratch("config_test");

std::string project_text()
{
    std::ifstream stream("config/aglitch.toml");
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

// The project configuration with one line replaced, or with text added after it
std::filesystem::path changed(const std::string& name, const std::string& line, const std::string& replacement)
{
    std::string text = project_text();
    const std::size_t at = text.find(line + "\n");
    EXPECT_NE(at, std::string::npos) << "the project configuration has no line " << line;
    if (at != std::string::npos)
        text.replace(at, line.size(), replacement);
    const std::filesystem::path file = scratch(name) / "aglitch.toml";
    std::ofstream(file) << text;
    return file;
}

std::string failure(const std::filesystem::path& file)
{
    try {
        load_config(file);
    } catch (const ConfigError& error) {
        return error.what();
    }
    return "";
}

}

TEST(Config, ReadsTheProjectConfiguration)
{
    const Config config = load_config("config/aglitch.toml");
    EXPECT_EQ(config.kit.name, "ihp-sg13g2");
    EXPECT_EQ(config.cells.aggressor, "sg13g2_buf_8");
    EXPECT_EQ(config.cells.victims.size(), 5u);
    EXPECT_EQ(config.cells.receiver_pins, (std::vector<std::string>{"D", "CLK", "RESET_B"}));
    EXPECT_EQ(config.temperatures_c, (std::vector<double>{25, 50, 75, 100, 125}));
    EXPECT_DOUBLE_EQ(config.metal3.alpha_per_k, 3.5e-3);
    const std::vector<double> voltages = config.characterise.voltages(config.kit.vdd);
    EXPECT_NEAR(voltages.front(), -0.72, 1e-12);
    EXPECT_NEAR(voltages.back(), 1.92, 1e-12);
}

TEST(Config, HeldStatesOfTheLatches)
{
    const Config config = load_config("config/aglitch.toml");
    EXPECT_EQ(config.victim_state("sg13g2_dlhq_1").clock, "GATE");
    EXPECT_EQ(config.victim_state("sg13g2_dlhq_1").clock_idle, Level::low);
    EXPECT_EQ(config.victim_state("sg13g2_dllrq_1").clock, "GATE_N");
    EXPECT_EQ(config.victim_state("sg13g2_dllrq_1").clock_idle, Level::high);
    EXPECT_EQ(config.victim_state("sg13g2_dllrq_1").inputs.at("RESET_B"), Level::high);
    EXPECT_EQ(config.victim_state("sg13g2_sdfbbp_1").inputs.at("SCE"), Level::low);
    EXPECT_EQ(config.receiver_state.level("CLK"), Level::low);
    EXPECT_THROW(config.victim_state("sg13g2_inv_1"), ConfigError);
}

TEST(Config, MissingFileFails)
{
    EXPECT_THROW(load_config("tests/cases/no_such_config.toml"), ConfigError);
}

TEST(Config, GarbledFileFails)
{
    const std::filesystem::path file = scratch("garbled") / "aglitch.toml";
    std::ofstream(file) << "[kit\nname = ihp-sg13g2\n";
    EXPECT_THROW(load_config(file), ConfigError);
}

// UNKNOWN KEYS

TEST(Config, UnknownKeyIsNamed)
{
    const std::string message = failure(changed("unknown", "step_ps = 0.5", "step_ps = 0.5\nstep_size_ps = 0.25"));
    EXPECT_NE(message.find("[solver]"), std::string::npos) << message;
    EXPECT_NE(message.find("unknown key step_size_ps"), std::string::npos) << message;
}

TEST(Config, UnknownSectionIsNamed)
{
    const std::string message = failure(changed("section", "[grid]", "[grids]\nslew_ps = [20.0]\n\n[grid]"));
    EXPECT_NE(message.find("unknown key grids"), std::string::npos) << message;
}

TEST(Config, UnknownKeyOfANestedTableIsNamed)
{
    const std::string message = failure(changed("nested", "clock_idle = \"high\"", "clock_idle = \"high\"\nclock_edge = \"rise\""));
    EXPECT_NE(message.find("[victim_state.sg13g2_dllrq_1]"), std::string::npos) << message;
    EXPECT_NE(message.find("unknown key clock_edge"), std::string::npos) << message;
}

// STEPS AND COUNTS

TEST(Config, ZeroStepFails)
{
    const std::string message = failure(changed("zero_step", "step_ps = 0.5", "step_ps = 0.0"));
    EXPECT_NE(message.find("step_ps must be above 0"), std::string::npos) << message;
}

TEST(Config, NegativeStepFails)
{
    EXPECT_NE(failure(changed("negative_step", "step_ps = 0.5", "step_ps = -0.5")).find("step_ps must be above 0"), std::string::npos);
}

TEST(Config, SmallestPositiveStepIsRead)
{
    EXPECT_EQ(failure(changed("small_step", "reference_step_ps = 5.0", "reference_step_ps = 1.0e-3")), "");
}

TEST(Config, ZeroStepCountFails)
{
    const std::string message = failure(changed("zero_steps", "steps = 3000", "steps = 0"));
    EXPECT_NE(message.find("steps must be 1 or more"), std::string::npos) << message;
}

TEST(Config, OneStepCountPassesTheCountCheck)
{
    // One step of 0.5 ps ends before the event at 100 ps, which is a failure of its own
    const std::string message = failure(changed("one_step", "steps = 3000", "steps = 1"));
    EXPECT_EQ(message.find("steps must be 1 or more"), std::string::npos) << message;
    EXPECT_NE(message.find("event_ps must come before the last step"), std::string::npos) << message;
}

TEST(Config, FractionalCountFails)
{
    EXPECT_NE(failure(changed("fraction", "newton_iterations = 50", "newton_iterations = 50.5")).find("must be a whole number"),
              std::string::npos);
}

TEST(Config, ZeroPointsPerGroupFails)
{
    EXPECT_NE(failure(changed("no_points", "points_per_group = 4", "points_per_group = 0")).find("points_per_group must be 1 or more"),
              std::string::npos);
}

TEST(Config, NegativeVoltageStepFails)
{
    EXPECT_NE(failure(changed("voltage_step", "voltage_step_v = 0.06", "voltage_step_v = -0.06")).find("voltage_step_v must be above 0"),
              std::string::npos);
}

TEST(Config, ReferenceStopBeforeEventFails)
{
    EXPECT_NE(failure(changed("stop", "reference_stop_ns = 4.0", "reference_stop_ns = 2.0")).find("must come after"), std::string::npos);
}

TEST(Config, ReferenceLeadMustLeaveRoomBeforeTheEdge)
{
    EXPECT_NE(failure(changed("lead_short", "reference_lead_ps = 200.0", "reference_lead_ps = 10.0")).find("must leave more than 10 ps"),
              std::string::npos);
    EXPECT_EQ(failure(changed("lead_enough", "reference_lead_ps = 200.0", "reference_lead_ps = 10.5")), "");
    EXPECT_NE(failure(changed("lead_missing", "reference_lead_ps = 200.0", "")).find("reference_lead_ps"), std::string::npos);
}

// ROLES OF THE PINS

TEST(Config, VictimWithoutHeldStateFails)
{
    const std::string message = failure(changed("no_state", "[victim_state.sg13g2_dlhq_1]", "[victim_state.sg13g2_dlhq_2]"));
    EXPECT_NE(message.find("no [victim_state.sg13g2_dlhq_1]"), std::string::npos) << message;
}

TEST(Config, ReceiverOutputThatIsNotOpenFails)
{
    EXPECT_NE(failure(changed("receiver_output", "open = [\"Q\", \"Q_N\"]", "open = [\"Q_N\"]")).find("open must hold the output Q"),
              std::string::npos);
}

TEST(Config, LevelOtherThanLowOrHighFails)
{
    EXPECT_NE(failure(changed("level", "clock_idle = \"high\"", "clock_idle = \"open\"")).find("takes \"low\" or \"high\""), std::string::npos);
}

TEST(Config, TemperaturesThatDoNotRiseFail)
{
    EXPECT_NE(failure(changed("temperatures", "characterised_c = [25.0, 50.0, 75.0, 100.0, 125.0]",
                              "characterised_c = [25.0, 75.0, 50.0, 100.0, 125.0]"))
                  .find("must rise strictly"),
              std::string::npos);
}


// NOISE IMMUNITY

TEST(Config, StorageOtherThanFlopOrLatchFails)
{
    const std::string message = failure(changed("storage", "storage = \"latch\"\nnext_state = \"D\"\nclear = \"RESET_B\"",
                                                "storage = \"register\"\nnext_state = \"D\"\nclear = \"RESET_B\""));
    EXPECT_NE(message.find("[immunity.cells.sg13g2_dllrq_1] storage takes"), std::string::npos) << message;
}

TEST(Config, ClearPresetValueOutsideLibertysFails)
{
    const std::string message = failure(changed("clear_preset", "clear_preset_var1 = \"H\"", "clear_preset_var1 = \"Q\""));
    EXPECT_NE(message.find("take L, H, N, T or X, not Q"), std::string::npos) << message;
}

TEST(Config, ClearPresetValueAloneFails)
{
    const std::string message = failure(changed("clear_preset_alone", "clear_preset_var2 = \"L\"", ""));
    EXPECT_NE(message.find("go together"), std::string::npos) << message;
}

TEST(Config, WidthFactorsNotStartingAtOneFail)
{
    const std::string message =
        failure(changed("factors", "width_factors = [1.0, 1.1, 1.25, 1.5, 2.0, 3.0, 5.0, 10.0]", "width_factors = [1.05, 1.1, 1.25, 1.5, 2.0]"));
    EXPECT_NE(message.find("must start at 1"), std::string::npos) << message;
}

TEST(Config, NarrowestWidthJustBelowTheEdgeFails)
{
    EXPECT_EQ(failure(changed("narrowest_at_edge", "narrowest_ps = 10.0", "narrowest_ps = 10.0")), "");
    const std::string message = failure(changed("narrowest", "narrowest_ps = 10.0", "narrowest_ps = 9.99"));
    EXPECT_NE(message.find("narrowest_ps must be at least edge_ps"), std::string::npos) << message;
}

TEST(Config, DataChangeAfterTheGlitchFails)
{
    const std::string message = failure(changed("data_change", "data_change_ns = 0.6", "data_change_ns = 1.01"));
    EXPECT_NE(message.find("must come before glitch_start_ns"), std::string::npos) << message;
}

TEST(Config, PlaybackLeadReachingTheGlitchFails)
{
    EXPECT_EQ(failure(changed("lead_short", "playback_lead_ps = 100.0", "playback_lead_ps = 999.0")), "");
    const std::string message = failure(changed("lead", "playback_lead_ps = 100.0", "playback_lead_ps = 1000.0"));
    EXPECT_NE(message.find("playback_lead_ps must be shorter than glitch_start_ns"), std::string::npos) << message;
}

TEST(Config, VictimWithoutImmunityRolesFails)
{
    const std::string message =
        failure(changed("no_roles", "[immunity.cells.sg13g2_dlhq_1]\nstorage = \"latch\"\nnext_state = \"D\"\n", ""));
    EXPECT_NE(message.find("no [immunity.cells.sg13g2_dlhq_1]"), std::string::npos) << message;
}

// LIBERTY SLICE

TEST(Config, LibertySliceOfTheProjectConfiguration)
{
    const Config config = load_config("config/aglitch.toml");
    const LibertySettings& slice = config.liberty;
    EXPECT_EQ(slice.cells.size(), 8u);
    EXPECT_EQ(slice.cell_settings.size(), 8u);
    EXPECT_EQ(slice.cell_settings.at("sg13g2_dfrbp_1").storage, "ff");
    EXPECT_EQ(slice.cell_settings.at("sg13g2_dlhq_1").enable, "GATE");
    EXPECT_TRUE(slice.cell_settings.at("sg13g2_buf_8").storage.empty());
    EXPECT_DOUBLE_EQ(slice.arc_step_ps, 2.0);
    EXPECT_DOUBLE_EQ(slice.pin_step_ps, 10.0);

    // The share 0.35 of the way from 0.001 pF to 0.3 pF
    const std::vector<double> loads = slice.loads_pf("sg13g2_dfrbp_1");
    ASSERT_EQ(loads.size(), slice.load_shares.size());
    EXPECT_NEAR(loads.front(), 0.001, 1e-15);
    EXPECT_NEAR(loads.back(), 0.3, 1e-15);
    ASSERT_DOUBLE_EQ(slice.load_shares[3], 0.35);
    EXPECT_NEAR(loads[3], 0.10565, 1e-15);
    EXPECT_NEAR(slice.loads_pf("sg13g2_buf_8").back(), 2.4, 1e-15);
    EXPECT_THROW(slice.loads_pf("sg13g2_inv_2"), ConfigError);
}

TEST(Config, LibertyPointsOfTheProjectConfiguration)
{
    const LibertySettings& slice = load_config("config/aglitch.toml").liberty;
    ASSERT_EQ(slice.points.size(), 3u);
    const LibertyPoint& point = slice.points.at("dlhq_1_gate_to_q_rise");
    EXPECT_EQ(point.cell, "sg13g2_dlhq_1");
    EXPECT_EQ(point.related_pin, "GATE");
    EXPECT_EQ(point.pin, "Q");
    EXPECT_TRUE(point.rises);
    EXPECT_TRUE(point.when.empty());
    EXPECT_DOUBLE_EQ(point.slew_ps, 80.0);
    EXPECT_DOUBLE_EQ(point.load_ff, 4.7375);
    EXPECT_DOUBLE_EQ(slice.point_step_ps, 1.0);
    EXPECT_DOUBLE_EQ(slice.point_converged_ps, 0.05);
}

TEST(Config, LibertyPointOfACellOutsideTheSliceFails)
{
    EXPECT_EQ(failure(changed("point_cell", "cell = \"sg13g2_buf_8\"", "cell = \"sg13g2_buf_16\"")),
              "configuration [liberty.point.buf_8_a_to_x_rise] names the cell sg13g2_buf_16, which is not in [liberty] cells");
}

TEST(Config, LibertyPointEdgeOtherThanRiseOrFallFails)
{
    const std::string table = "[liberty.point.buf_8_a_to_x_rise]\ncell = \"sg13g2_buf_8\"\nrelated_pin = \"A\"\npin = \"X\"";
    EXPECT_EQ(failure(changed("point_edge", table + "\nedge = \"rise\"", table + "\nedge = \"rising\"")),
              "configuration [liberty.point.buf_8_a_to_x_rise] edge must be \"rise\" or \"fall\", the output's edge");
}

TEST(Config, LoadSharesNotStartingAtZeroFail)
{
    EXPECT_EQ(failure(changed("shares_start", "load_shares = [0.0, 0.05, 0.15, 0.35, 0.65, 1.0]",
                              "load_shares = [0.001, 0.05, 0.15, 0.35, 0.65, 1.0]")),
              "configuration [liberty] load_shares must run from 0, the smallest load, to 1, the cell's largest");
}

TEST(Config, LoadSharesNotEndingAtOneFail)
{
    EXPECT_EQ(failure(changed("shares_end", "load_shares = [0.0, 0.05, 0.15, 0.35, 0.65, 1.0]",
                              "load_shares = [0.0, 0.05, 0.15, 0.35, 0.65, 0.999]")),
              "configuration [liberty] load_shares must run from 0, the smallest load, to 1, the cell's largest");
    EXPECT_EQ(failure(changed("shares_past_end", "load_shares = [0.0, 0.05, 0.15, 0.35, 0.65, 1.0]",
                              "load_shares = [0.0, 0.05, 0.15, 0.35, 0.65, 1.001]")),
              "configuration [liberty] load_shares must run from 0, the smallest load, to 1, the cell's largest");
}

TEST(Config, LoadSharesThatDoNotRiseFail)
{
    EXPECT_EQ(failure(changed("shares_equal", "load_shares = [0.0, 0.05, 0.15, 0.35, 0.65, 1.0]",
                              "load_shares = [0.0, 0.05, 0.15, 0.15, 0.65, 1.0]")),
              "configuration [liberty] load_shares must rise strictly");
    EXPECT_EQ(failure(changed("shares_falling", "load_shares = [0.0, 0.05, 0.15, 0.35, 0.65, 1.0]",
                              "load_shares = [0.0, 0.05, 0.35, 0.15, 0.65, 1.0]")),
              "configuration [liberty] load_shares must rise strictly");
}

TEST(Config, SlewsThatDoNotRiseFail)
{
    EXPECT_EQ(failure(changed("slews_equal", "slews_ns = [0.0186, 0.08, 0.25, 0.6, 1.3, 2.5074]",
                              "slews_ns = [0.0186, 0.08, 0.25, 0.25, 1.3, 2.5074]")),
              "configuration [liberty] slews_ns must rise strictly");
    EXPECT_EQ(failure(changed("slews_falling", "slews_ns = [0.0186, 0.08, 0.25, 0.6, 1.3, 2.5074]",
                              "slews_ns = [0.0186, 0.08, 0.6, 0.25, 1.3, 2.5074]")),
              "configuration [liberty] slews_ns must rise strictly");
}

TEST(Config, SlewsStartingAtZeroFail)
{
    EXPECT_EQ(failure(changed("slews_zero", "slews_ns = [0.0186, 0.08, 0.25, 0.6, 1.3, 2.5074]",
                              "slews_ns = [0.0, 0.08, 0.25, 0.6, 1.3, 2.5074]")),
              "configuration [liberty] slews_ns must be above 0");
    EXPECT_EQ(failure(changed("slews_small", "slews_ns = [0.0186, 0.08, 0.25, 0.6, 1.3, 2.5074]",
                              "slews_ns = [1.0e-6, 0.08, 0.25, 0.6, 1.3, 2.5074]")),
              "");
}

TEST(Config, ConstraintSlewsThatDoNotRiseFail)
{
    EXPECT_EQ(failure(changed("constraint_equal", "constraint_slews_ns = [0.0186, 2.5074]",
                              "constraint_slews_ns = [0.0186, 0.0186]")),
              "configuration [liberty] constraint_slews_ns must rise strictly");
    EXPECT_EQ(failure(changed("constraint_falling", "constraint_slews_ns = [0.0186, 2.5074]",
                              "constraint_slews_ns = [2.5074, 0.0186]")),
              "configuration [liberty] constraint_slews_ns must rise strictly");
}

TEST(Config, ConstraintSlewsStartingAtZeroFail)
{
    EXPECT_EQ(failure(changed("constraint_zero", "constraint_slews_ns = [0.0186, 2.5074]",
                              "constraint_slews_ns = [0.0, 2.5074]")),
              "configuration [liberty] constraint_slews_ns must be above 0");
    EXPECT_EQ(failure(changed("constraint_small", "constraint_slews_ns = [0.0186, 2.5074]",
                              "constraint_slews_ns = [1.0e-6, 2.5074]")),
              "");
}

TEST(Config, LatestOffsetAtTheEarliestFails)
{
    EXPECT_EQ(failure(changed("offset_equal", "latest_offset_ns = 3.0", "latest_offset_ns = -2.0")),
              "configuration [liberty] latest_offset_ns must lie above earliest_offset_ns");
    EXPECT_EQ(failure(changed("offset_above", "latest_offset_ns = 3.0", "latest_offset_ns = -1.999")), "");
}

TEST(Config, WidestPulseAtTheNarrowestFails)
{
    EXPECT_EQ(failure(changed("pulse_equal", "widest_pulse_ns = 3.0", "widest_pulse_ns = 0.005")),
              "configuration [liberty] widest_pulse_ns must lie above narrowest_pulse_ns");
    EXPECT_EQ(failure(changed("pulse_above", "widest_pulse_ns = 3.0", "widest_pulse_ns = 0.0051")), "");
}

TEST(Config, LeakageWindowAsLongAsTheSettlingFails)
{
    EXPECT_EQ(failure(changed("leakage_equal", "leakage_window_ns = 50.0", "leakage_window_ns = 1000.0")),
              "configuration [liberty] leakage_window_ns must lie inside leakage_settle_ns");
    EXPECT_EQ(failure(changed("leakage_below", "leakage_window_ns = 50.0", "leakage_window_ns = 999.9")), "");
}

TEST(Config, NoProbesPerDeckFails)
{
    EXPECT_EQ(failure(changed("no_probes", "probes_per_deck = 1", "probes_per_deck = 0")),
              "configuration [liberty] probes_per_deck must be 1 or more, not 0");
    EXPECT_EQ(failure(changed("two_probes", "probes_per_deck = 1", "probes_per_deck = 2")), "");
}

TEST(Config, NoRefinementRoundsFail)
{
    EXPECT_EQ(failure(changed("no_rounds", "refinement_rounds = 3", "refinement_rounds = 0")),
              "configuration [liberty] refinement_rounds must be 1 or more, not 0");
    EXPECT_EQ(failure(changed("one_round", "refinement_rounds = 3", "refinement_rounds = 1")), "");
}

TEST(Config, LibertyTableOfACellOutsideTheSliceFails)
{
    EXPECT_EQ(failure(changed("outside_the_slice", "[liberty.cell.sg13g2_buf_8]",
                              "[liberty.cell.sg13g2_inv_2]\noutputs = { Y = \"!A\" }\nlargest_load_pf = 0.3\n\n"
                              "[liberty.cell.sg13g2_buf_8]")),
              "configuration [liberty.cell] names sg13g2_inv_2, which is not in [liberty] cells");
}

TEST(Config, SliceCellWithoutItsTableFails)
{
    EXPECT_EQ(failure(changed("no_table", "[liberty.cell.sg13g2_buf_8]\noutputs = { X = \"A\" }\nlargest_load_pf = 2.4", "")),
              "configuration has no [liberty.cell.sg13g2_buf_8] for the slice's cell sg13g2_buf_8");
}

TEST(Config, LargestLoadAtTheSmallestFails)
{
    const std::string table = "[liberty.cell.sg13g2_buf_8]\noutputs = { X = \"A\" }\n";
    EXPECT_EQ(failure(changed("largest_equal", table + "largest_load_pf = 2.4", table + "largest_load_pf = 0.001")),
              "configuration [liberty.cell.sg13g2_buf_8] largest_load_pf must lie above smallest_load_pf");
    EXPECT_EQ(failure(changed("largest_above", table + "largest_load_pf = 2.4", table + "largest_load_pf = 0.0011")), "");
}

TEST(Config, LibertyStorageOtherThanFfOrLatchFails)
{
    const std::string table = "[liberty.cell.sg13g2_dfrbp_1]\noutputs = { Q = \"IQ\", Q_N = \"IQN\" }\n";
    EXPECT_EQ(failure(changed("flop", table + "storage = \"ff\"", table + "storage = \"flop\"")),
              "configuration [liberty.cell.sg13g2_dfrbp_1] storage must be \"ff\" or \"latch\"");
}

TEST(Config, StorageKeysOfAnotherKindFail)
{
    const std::string buffer = "[liberty.cell.sg13g2_buf_8]\noutputs = { X = \"A\" }";
    EXPECT_EQ(failure(changed("buffer_next_state", buffer, buffer + "\nnext_state = \"A\"")),
              "configuration [liberty.cell.sg13g2_buf_8] next_state and clocked_on belong to a flop, whose storage is \"ff\"");
    EXPECT_EQ(failure(changed("buffer_clear", buffer, buffer + "\nclear = \"!A\"")),
              "configuration [liberty.cell.sg13g2_buf_8] clear and preset belong to a flop or latch");
    const std::string latch = "[liberty.cell.sg13g2_dlhq_1]\noutputs = { Q = \"IQ\" }";
    EXPECT_EQ(failure(changed("latch_clocked_on", latch, latch + "\nclocked_on = \"GATE\"")),
              "configuration [liberty.cell.sg13g2_dlhq_1] next_state and clocked_on belong to a flop, whose storage is \"ff\"");
    const std::string flop = "[liberty.cell.sg13g2_dfrbp_1]\noutputs = { Q = \"IQ\", Q_N = \"IQN\" }";
    EXPECT_EQ(failure(changed("flop_enable", flop, flop + "\nenable = \"CLK\"")),
              "configuration [liberty.cell.sg13g2_dfrbp_1] data_in and enable belong to a latch, whose storage is \"latch\"");
}

TEST(Config, FfWithoutClockFails)
{
    const std::string table =
        "[liberty.cell.sg13g2_dfrbp_1]\noutputs = { Q = \"IQ\", Q_N = \"IQN\" }\nstorage = \"ff\"\nnext_state = \"D\"\n";
    EXPECT_EQ(failure(changed("no_clock", table + "clocked_on = \"CLK\"", table)),
              "configuration [liberty.cell.sg13g2_dfrbp_1] a flop needs next_state and clocked_on");
}

TEST(Config, FfWithoutNextStateFails)
{
    const std::string table = "[liberty.cell.sg13g2_dfrbp_1]\noutputs = { Q = \"IQ\", Q_N = \"IQN\" }\nstorage = \"ff\"\n";
    EXPECT_EQ(failure(changed("no_next_state", table + "next_state = \"D\"", table)),
              "configuration [liberty.cell.sg13g2_dfrbp_1] a flop needs next_state and clocked_on");
}

TEST(Config, LatchWithoutEnableFails)
{
    const std::string table = "[liberty.cell.sg13g2_dlhq_1]\noutputs = { Q = \"IQ\" }\nstorage = \"latch\"\ndata_in = \"D\"\n";
    EXPECT_EQ(failure(changed("no_enable", table + "enable = \"GATE\"", table)),
              "configuration [liberty.cell.sg13g2_dlhq_1] a latch needs data_in and enable");
}

TEST(Config, LatchWithoutDataFails)
{
    const std::string table = "[liberty.cell.sg13g2_dlhq_1]\noutputs = { Q = \"IQ\" }\nstorage = \"latch\"\n";
    EXPECT_EQ(failure(changed("no_data", table + "data_in = \"D\"", table)),
              "configuration [liberty.cell.sg13g2_dlhq_1] a latch needs data_in and enable");
}

TEST(Config, LibertyCellWithoutOutputsFails)
{
    EXPECT_EQ(failure(changed("no_outputs", "[liberty.cell.sg13g2_buf_8]\noutputs = { X = \"A\" }", "[liberty.cell.sg13g2_buf_8]")),
              "configuration [liberty.cell.sg13g2_buf_8] has no outputs");
}

TEST(Config, LibertyOutputsThatAreNoTableFail)
{
    const std::string outputs = "outputs = { X = \"A\" }";
    EXPECT_EQ(failure(changed("outputs_text", outputs, "outputs = \"A\"")),
              "configuration [liberty.cell.sg13g2_buf_8] needs outputs as a table of pin = \"function\"");
    EXPECT_EQ(failure(changed("outputs_empty", outputs, "outputs = {}")),
              "configuration [liberty.cell.sg13g2_buf_8] needs outputs as a table of pin = \"function\"");
    EXPECT_EQ(failure(changed("outputs_number", outputs, "outputs = { X = 1 }")),
              "configuration [liberty.cell.sg13g2_buf_8] outputs.X must be a function as a string");
}

TEST(Config, UnknownKeyOfTheLibertySliceIsNamed)
{
    EXPECT_EQ(failure(changed("liberty_unknown", "probes_per_deck = 1", "probes_per_deck = 1\nprobes_per_run = 12")),
              "configuration [liberty] has the unknown key probes_per_run");
}

TEST(Config, UnknownKeyOfALibertyCellIsNamed)
{
    EXPECT_EQ(failure(changed("liberty_cell_unknown", "outputs = { X = \"A\" }", "outputs = { X = \"A\" }\nfunction = \"A\"")),
              "configuration [liberty.cell.sg13g2_buf_8] has the unknown key function");
}

// HEATING POINT

TEST(Config, HeatingPointOfTheProjectConfiguration)
{
    const Config config = load_config("config/aglitch.toml");
    ASSERT_TRUE(config.validation.heating_point.has_value());
    const HeatingPoint& point = *config.validation.heating_point;
    EXPECT_EQ(point.cell, "sg13g2_dfrbp_1");
    EXPECT_EQ(point.pin, "D");
    EXPECT_EQ(point.polarity, "held_low");
    EXPECT_DOUBLE_EQ(point.slew_ps, 116.849287309);
    EXPECT_DOUBLE_EQ(point.length_um, 952.467622978);
    EXPECT_DOUBLE_EQ(point.coupled_length_um, 481.535788759);
    EXPECT_DOUBLE_EQ(point.temperature_c, 121.799160817);
}

// Only --points heating needs the point, and it fails there
TEST(Config, ConfigurationWithoutTheHeatingPointLoads)
{
    std::string text = project_text();
    const std::size_t start = text.find("[validation.heating_point]");
    ASSERT_NE(start, std::string::npos);
    text.erase(start, text.find("\n\n", start) - start);
    const std::filesystem::path file = scratch("no_heating_point") / "aglitch.toml";
    std::ofstream(file) << text;
    EXPECT_FALSE(load_config(file).validation.heating_point.has_value());
}

TEST(Config, GarbledHeatingPointFails)
{
    const std::vector<std::array<std::string, 3>> cases = {
        {"slew_ps = 116.849287309", "slew_ps = \"116.8 ps\"", "slew_ps is not a number"},
        {"slew_ps = 116.849287309", "slew_ps = nan", "slew_ps must be above 0"},
        {"slew_ps = 116.849287309", "slew_ps = -116.849287309", "slew_ps must be above 0"},
        {"slew_ps = 116.849287309", "", "has no slew_ps"},
        {"slew_ps = 116.849287309", "slew_ps = [116.8, 952.4]", "slew_ps is not a number"},
        {"slew_ps = 116.849287309", "slew_ps = 400.01", "slew_ps = 400.010000 lies outside the slew grid"},
        {"length_um = 952.467622978", "length_um = 1000.01", "length_um = 1000.010000 lies outside the L grid"},
        {"coupled_length_um = 481.535788759", "coupled_length_um = 299.99", "lies outside the Lc grid"},
        {"length_um = 952.467622978\ncoupled_length_um = 481.535788759", "length_um = 700.0\ncoupled_length_um = 700.01",
         "coupled_length_um is above length_um"},
        {"temperature_c = 121.799160817", "temperature_c = 25.0", "temperature_c must lie above the ambient"},
        {"temperature_c = 121.799160817", "temperature_c = 125.01", "temperature_c must lie above the ambient"},
        {"temperature_c = 121.799160817", "temperature_c = 121.8\nslew = 100.0", "unknown key slew"},
        {"cell = \"sg13g2_dfrbp_1\"\npin = \"D\"", "cell = \"sg13g2_inv_1\"\npin = \"D\"", "cell = \"sg13g2_inv_1\" is no victim"},
        {"cell = \"sg13g2_dfrbp_1\"\npin = \"D\"", "cell = \"sg13g2_dfrbp_1\"\npin = \"Q\"", "pin = \"Q\" is no receiver pin"},
        {"polarity = \"held_low\"\nslew_ps = 116.849287309", "polarity = \"low\"\nslew_ps = 116.849287309",
         "polarity = \"low\" is no polarity"},
    };
    for (const auto& [line, replacement, message] : cases) {
        const std::string found = failure(changed("garbled_heating_point", line, replacement));
        EXPECT_NE(found.find("[validation.heating_point]"), std::string::npos) << replacement << ": " << found;
        EXPECT_NE(found.find(message), std::string::npos) << replacement << ": " << found;
    }

    // the limits themselves are points the bench could draw
    EXPECT_EQ(failure(changed("heating_point_at_125", "temperature_c = 121.799160817", "temperature_c = 125.0")), "");
    EXPECT_EQ(failure(changed("heating_point_at_400", "slew_ps = 116.849287309", "slew_ps = 400.0")), "");
    EXPECT_EQ(failure(changed("heating_point_lc_at_l", "length_um = 952.467622978\ncoupled_length_um = 481.535788759",
                              "length_um = 700.0\ncoupled_length_um = 700.0")),
              "");
}

// TIMED PATH

TEST(Config, TimedPathOfTheProject)
{
    const Config config = load_config("config/aglitch.toml");
    ASSERT_EQ(config.timed_path.nets.size(), 2u);
    EXPECT_EQ(config.timed_path.nets[0].length_um, 1000.0);
    EXPECT_EQ(config.timed_path.nets[0].coupled_length_um, 600.0);
    EXPECT_EQ(config.timed_path.nets[1].length_um, 700.0);
    EXPECT_EQ(config.timed_path.nets[1].coupled_length_um, 300.0);
    EXPECT_GT(config.timed_path.period_ns, 0.0);
}

TEST(Config, TimedPathMissingKeyIsNamed)
{
    const std::string message = failure(changed("timed_missing", "period_ns = 3.0", ""));
    EXPECT_NE(message.find("[timed_path] has no period_ns"), std::string::npos) << message;
}

TEST(Config, TimedPathGarbledKeyFails)
{
    const std::string word = failure(changed("timed_garbled", "period_ns = 3.0", "period_ns = \"three\""));
    EXPECT_NE(word.find("[timed_path] period_ns is not a number"), std::string::npos) << word;
    const std::string single = failure(changed("timed_single", "nets = [[1000.0, 600.0], [700.0, 300.0]]", "nets = [[1000.0], [700.0, 300.0]]"));
    EXPECT_NE(single.find("not [L, Lc]"), std::string::npos) << single;
    const std::string text = failure(changed("timed_text", "nets = [[1000.0, 600.0], [700.0, 300.0]]", "nets = [[1000.0, \"600\"]]"));
    EXPECT_NE(text.find("not a number above 0"), std::string::npos) << text;
}

TEST(Config, TimedPathCoupledLengthJustPastTheLineFails)
{
    EXPECT_EQ(failure(changed("timed_equal", "nets = [[1000.0, 600.0], [700.0, 300.0]]", "nets = [[1000.0, 1000.0]]")), "");
    const std::string message = failure(changed("timed_past", "nets = [[1000.0, 600.0], [700.0, 300.0]]", "nets = [[1000.0, 1000.001]]"));
    EXPECT_NE(message.find("Lc above L"), std::string::npos) << message;
}

TEST(Config, TimedPathStopJustBeforeTheThirdEdgeFails)
{
    // the third rising clock edge is at 2.5 periods, 7.5 ns
    EXPECT_EQ(failure(changed("timed_stop_after", "stop_ns = 9.0", "stop_ns = 7.501")), "");
    const std::string message = failure(changed("timed_stop_at", "stop_ns = 9.0", "stop_ns = 7.5"));
    EXPECT_NE(message.find("stop_ns must come after the third rising clock edge"), std::string::npos) << message;
}

// AGGRESSORS AND STUDY

TEST(Config, AggressorsAndStudyOfTheProject)
{
    const Config config = load_config("config/aglitch.toml");
    EXPECT_EQ(config.cells.aggressors, (std::vector<std::string>{"sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16"}));
    const StudySettings& study = config.study;
    EXPECT_EQ(study.aggressors, (std::map<std::string, std::string>{{"5X", "sg13g2_buf_4"}, {"10X", "sg13g2_buf_8"}, {"20X", "sg13g2_buf_16"}}));
    EXPECT_EQ(study.victims, (std::map<std::string, std::string>{{"1X", "sg13g2_dfrbp_1"}, {"2X", "sg13g2_dfrbp_2"}}));
    EXPECT_EQ(study.victims_absent, (std::map<std::string, std::string>{{"3X", "sg13g2_dfrbp_3"}}));
    EXPECT_EQ(study.check_cases, (std::vector<int>{1, 14}));
    ASSERT_EQ(study.trends.size(), 4u);
    for (std::size_t k = 0; k < study.trends.size(); ++k)
        EXPECT_EQ(study.trends[k].axis, study_axes()[k]);
    EXPECT_EQ(study.trends[0].chains, (std::vector<std::vector<int>>{{3, 2, 4}, {12, 13}}));
}

TEST(Config, GlitchAggressorOutsideTheAggressorsFails)
{
    const std::string message = failure(changed("aggressor_outside", "aggressors = [\"sg13g2_buf_4\", \"sg13g2_buf_8\", \"sg13g2_buf_16\"]",
                                                "aggressors = [\"sg13g2_buf_4\", \"sg13g2_buf_16\"]"));
    EXPECT_NE(message.find("[cells] aggressor = \"sg13g2_buf_8\" is no cell of aggressors"), std::string::npos) << message;
    const std::string twice = failure(changed("aggressor_twice", "aggressors = [\"sg13g2_buf_4\", \"sg13g2_buf_8\", \"sg13g2_buf_16\"]",
                                              "aggressors = [\"sg13g2_buf_4\", \"sg13g2_buf_8\", \"sg13g2_buf_4\"]"));
    EXPECT_NE(twice.find("aggressors names sg13g2_buf_4 twice"), std::string::npos) << twice;
}

TEST(Config, StudyCellsMustBeCharacterised)
{
    const std::string line = "aggressors = { 5X = \"sg13g2_buf_4\", 10X = \"sg13g2_buf_8\", 20X = \"sg13g2_buf_16\" }";
    const std::string aggressor = failure(changed("study_aggressor", line, "aggressors = { 5X = \"sg13g2_buf_2\", 10X = \"sg13g2_buf_8\" }"));
    EXPECT_NE(aggressor.find("[study] aggressors.5X = \"sg13g2_buf_2\" is no characterised aggressor"), std::string::npos) << aggressor;
    const std::string victim = failure(changed("study_victim", "victims = { 1X = \"sg13g2_dfrbp_1\", 2X = \"sg13g2_dfrbp_2\" }",
                                               "victims = { 1X = \"sg13g2_dfrbpq_1\", 2X = \"sg13g2_dfrbp_2\" }"));
    EXPECT_NE(victim.find("[study] victims.1X = \"sg13g2_dfrbpq_1\" is no victim"), std::string::npos) << victim;
}

TEST(Config, StudySizeThatIsNoSizeFails)
{
    for (const std::string size : {"X1", "1", "01X", "1.5X"}) {
        const std::string message = failure(changed("study_size", "victims = { 1X = \"sg13g2_dfrbp_1\", 2X = \"sg13g2_dfrbp_2\" }",
                                                    "victims = { \"" + size + "\" = \"sg13g2_dfrbp_1\", 2X = \"sg13g2_dfrbp_2\" }"));
        EXPECT_NE(message.find("names the size " + size + ", which is not a whole number followed by X"), std::string::npos) << message;
    }
}

TEST(Config, StudyVictimBothMappedAndAbsentFails)
{
    const std::string message = failure(changed("study_both", "victims_absent = { 3X = \"sg13g2_dfrbp_3\" }",
                                                "victims_absent = { 2X = \"sg13g2_dfrbp_3\" }"));
    EXPECT_NE(message.find("victims_absent names 2X, which victims maps to sg13g2_dfrbp_2"), std::string::npos) << message;
}

TEST(Config, StudySlewJustPastTheGridFails)
{
    // data_slew_ps of [timed_path] ends in the same words
    EXPECT_EQ(failure(changed("study_slew_edge", "\nslew_ps = 100.0", "\nslew_ps = 400.0")), "");
    const std::string message = failure(changed("study_slew_past", "\nslew_ps = 100.0", "\nslew_ps = 400.5"));
    EXPECT_NE(message.find("[study] slew_ps = 400.5"), std::string::npos) << message;
}

TEST(Config, StudyTrendMissingOrGarbledFails)
{
    const std::string missing = failure(changed("trend_missing", "victim_drive = [[1, 3]]", ""));
    EXPECT_NE(missing.find("[study.trends] has no victim_drive"), std::string::npos) << missing;
    const std::string single = failure(changed("trend_single", "victim_drive = [[1, 3]]", "victim_drive = [[1]]"));
    EXPECT_NE(single.find("victim_drive holds a chain that is not a list of two case numbers or more"), std::string::npos) << single;
    const std::string word = failure(changed("trend_word", "victim_drive = [[1, 3]]", "victim_drive = [[1, \"3\"]]"));
    EXPECT_NE(word.find("victim_drive holds a value that is not a whole number of 1 or more"), std::string::npos) << word;
    const std::string extra = failure(changed("trend_extra", "victim_drive = [[1, 3]]", "victim_drive = [[1, 3]]\nreceiver_drive = [[1, 3]]"));
    EXPECT_NE(extra.find("[study.trends] has the unknown key receiver_drive"), std::string::npos) << extra;
}

TEST(Config, StudyCheckCaseTwiceFails)
{
    const std::string message = failure(changed("check_twice", "check_cases = [1, 14]", "check_cases = [14, 14]"));
    EXPECT_NE(message.find("check_cases names case 14 twice"), std::string::npos) << message;
}

}
