#include <gtest/gtest.h>

#include "scratch.hpp"

#include "config/config.hpp"
#include "immunity/liberty.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch {

namespace {

const ScratchFolders scratch("immunity_second_run_test");

}

// One committed height of the clock held low at 125 C against a deck of its own, with a 2 ps step where the
// characterisation takes 50 ps, in the state that upsets first there
TEST(ImmunitySecondRun, CommittedClockHeightHoldsOnePercentBelowAndUpsetsOnePercentAbove)
{
    const Config config = load_config("config/aglitch.toml");
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const std::string file = "liberty/immunity/sg13g2_dfrbp_1_tt_1p20V_125C.lib";
    const immunity::ImmunityLibrary library = immunity::read_library(spice::read_text(file, "noise immunity file"), file);
    const immunity::WrittenRow* clock = nullptr;
    for (const immunity::WrittenRow& row : library.rows)
        if (row.pin == "CLK" && row.held == Level::low && row.kind == immunity::WrittenRow::Kind::curve)
            clock = &row;
    ASSERT_NE(clock, nullptr) << file << " has no curve for CLK held low";
    ASSERT_EQ(clock->widths_s.size(), 8u);

    // The fifth grid width, 3 w0, lies where the curve is flat enough that 1 % exceeds the 6 mV bracket
    const double width = clock->widths_s[5];
    const double height = clock->heights_v[5];
    const std::string netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    const std::string deck = spice::read_text("tests/cases/immunity_clock_second_run.sp", "second-run deck");
    std::vector<spice::Run> runs;
    const std::filesystem::path step = scratch("runs");
    for (const auto& [name, share] : {std::pair<std::string, double>{"below", 0.99}, {"above", 1.01}}) {
        spice::Run run;
        run.folder = step / name;
        run.deck = spice::fill(deck, {{"header", spice::header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd)},
                                      {"cells", spice::heated_netlist(netlist, {"sg13g2_dfrbp_1"})},
                                      {"width", spice::number(width)},
                                      {"height", spice::number(height * share)}});
        run.expected = {"q_stored", "excursion", "q_final"};
        runs.push_back(run);
    }
    const std::vector<spice::Outcome> outcomes = spice::execute(kit, step, runs, 2);

    const double vdd = config.kit.vdd;
    for (const spice::Outcome& outcome : outcomes)
        EXPECT_NEAR(outcome.values.at("q_stored"), vdd, 0.01 * vdd) << outcome.folder << " does not store Q high";
    const bool upset_below = outcomes[0].values.at("excursion") > 0.1 * vdd || outcomes[0].values.at("q_final") < vdd / 2;
    const bool upset_above = outcomes[1].values.at("excursion") > 0.1 * vdd || outcomes[1].values.at("q_final") < vdd / 2;
    EXPECT_FALSE(upset_below) << "a glitch of " << height * 0.99 << " V, " << width * 1e12 << " ps upsets Q: excursion "
                              << outcomes[0].values.at("excursion") << " V";
    EXPECT_TRUE(upset_above) << "a glitch of " << height * 1.01 << " V, " << width * 1e12 << " ps leaves Q: excursion "
                             << outcomes[1].values.at("excursion") << " V";
}

}
