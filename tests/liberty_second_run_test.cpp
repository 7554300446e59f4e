#include <cmath>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "failure.hpp"
#include "scratch.hpp"

#include "liberty/reader.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch {

namespace {

const ScratchFolders scratch("liberty_second_run_test");

const std::string slice_file = "liberty/sg13g2_aglitch_slow_1p08V_125C.lib";
const double vdd = 1.08;
const double slew_s = 18.6e-12;
const double pushout_share = 0.1;
const double final_share = 0.1;

// Our bound on a constraint is 3 ps. The bisection keeps the passing end of a 1 ps bracket at a 20 ps time step, and
// our deck finds the same pass point at steps of 1, 2, 5 and 10 ps, and at 20 ps one up to 1.4 ps earlier. So 3 ps
// beyond a committed value must pass and 3 ps short of it must fail.
const double bound_s = 3e-12;

// The constraint of D rising against the rising edge of CLK of sg13g2_dfrbp_1 at the first index point
double first_point(const liberty::Library& library, const std::string& timing_type)
{
    for (const liberty::Cell& cell : library.cells) {
        if (cell.name != "sg13g2_dfrbp_1")
            continue;
        const liberty::TimingArc* found = nullptr;
        for (const liberty::TimingArc& arc : cell.timing)
            if (arc.pin == "D" && arc.related_pin == "CLK" && arc.timing_type == timing_type) {
                if (found)
                    throw std::runtime_error("sg13g2_dfrbp_1 has more than one " + timing_type + " arc of D to CLK");
                found = &arc;
            }
        if (!found || !found->rise_constraint)
            throw std::runtime_error("sg13g2_dfrbp_1 has no " + timing_type + " rise_constraint of D to CLK");
        const liberty::Table& table = *found->rise_constraint;
        if (table.index_1.empty() || table.index_2.empty() || table.values.empty() || table.values[0].empty())
            throw std::runtime_error("the " + timing_type + " rise_constraint of D has no first point");
        if (std::abs(table.index_1[0] - slew_s) > 0.05e-12 || std::abs(table.index_2[0] - slew_s) > 0.05e-12)
            throw std::runtime_error("the " + timing_type + " rise_constraint of D does not start at slews of 18.6 ps");
        return table.values[0][0];
    }
    throw std::runtime_error("the library has no cell sg13g2_dfrbp_1");
}

double first_point(const std::filesystem::path& file, const std::string& timing_type)
{
    const liberty::Library library = liberty::read_library_file(file);
    const liberty::Header& header = library.header;
    if (std::abs(header.nom_voltage - vdd) > 1e-9 || std::abs(header.nom_temperature - 125) > 1e-9)
        throw std::runtime_error(file.string() + " is not at 1.08 V and 125 C");
    if (header.input_threshold_pct_rise != 50 || header.output_threshold_pct_rise != 50 || header.output_threshold_pct_fall != 50 ||
        header.slew_lower_threshold_pct_rise != 20 || header.slew_upper_threshold_pct_rise != 80)
        throw std::runtime_error(file.string() + " does not measure at 50 % and 20 to 80 %");
    return first_point(library, timing_type);
}

// One copy of the flop after the measured edge
struct Copy {
    double stored_v = 0;
    double delay_s = 0;
    double final_v = 0;
};

struct SecondRun {
    Copy reference;
    Copy committed;
    Copy short_copy;
};

bool meets(const Copy& copy, const Copy& reference, bool rises)
{
    const double rail = rises ? vdd : 0.0;
    return copy.delay_s <= (1 + pushout_share) * reference.delay_s && std::abs(copy.final_v - rail) <= final_share * vdd;
}

std::string described(const std::string& name, const Copy& copy)
{
    std::ostringstream text;
    text << name << ": delay " << copy.delay_s * 1e12 << " ps, final Q " << copy.final_v << " V";
    return text.str();
}

// Setup moves D from low to high ahead of the edge and expects Q high. Hold stores Q high, moves D low 3 ns ahead
// of the edge and back high after it, and expects Q low.
SecondRun run_second(const std::string& kind, double committed_s, const std::filesystem::path& folder)
{
    const spice::Kit kit = spice::Kit::from_environment("ihp-sg13g2");
    const bool setup = kind == "setup";
    const double edge_s = 5e-9;
    const double reference_s = 3e-9;
    auto first = [&](double offset_s) { return setup ? edge_s - offset_s : edge_s - reference_s; };
    auto second = [&](double offset_s) { return setup ? 20e-9 : edge_s + offset_s; };
    const double short_s = committed_s - bound_s;
    const double beyond_s = committed_s + bound_s;

    spice::Run run;
    run.folder = folder / kind;
    run.deck = spice::fill(spice::read_text("tests/cases/liberty_constraint_second_run.sp", "second-run deck"),
                           {{"kind", kind},
                            {"slew", spice::number(slew_s)},
                            {"corner_library", (kit.models / "cornerMOSlv.lib").string()},
                            {"netlist", kit.cell_netlist.string()},
                            {"stored", setup ? "0" : "1"},
                            {"reference_first", spice::number(first(reference_s))},
                            {"reference_second", spice::number(second(reference_s))},
                            {"committed_first", spice::number(first(beyond_s))},
                            {"committed_second", spice::number(second(beyond_s))},
                            {"short_first", spice::number(first(short_s))},
                            {"short_second", spice::number(second(short_s))}});
    for (const char* name : {"reference", "committed", "short"})
        for (const char* measure : {"q_stored_", "delay_", "q_final_"})
            run.expected.push_back(measure + std::string(name));
    const spice::Outcome outcome = spice::execute(kit, folder, {run}, 1).front();

    auto copy = [&](const std::string& name) {
        return Copy{outcome.values.at("q_stored_" + name), outcome.values.at("delay_" + name), outcome.values.at("q_final_" + name)};
    };
    return {copy("reference"), copy("committed"), copy("short")};
}

void check_second_run(const std::string& kind, const std::string& timing_type)
{
    const double committed_s = first_point(slice_file, timing_type);
    const SecondRun run = run_second(kind, committed_s, scratch(kind));
    const bool setup = kind == "setup";
    const double stored_v = setup ? 0.0 : vdd;

    for (const Copy* copy : {&run.reference, &run.committed, &run.short_copy})
        ASSERT_NEAR(copy->stored_v, stored_v, final_share * vdd) << "the first clock pulse does not store Q " << (setup ? "low" : "high");
    ASSERT_TRUE(meets(run.reference, run.reference, setup)) << described("reference", run.reference);

    const std::string values = described("reference", run.reference) + "; " + described("committed", run.committed) + "; " +
                               described("short", run.short_copy);
    EXPECT_TRUE(meets(run.committed, run.reference, setup))
        << kind << " " << bound_s * 1e12 << " ps beyond the committed " << committed_s * 1e12 << " ps fails; " << values;
    EXPECT_FALSE(meets(run.short_copy, run.reference, setup))
        << kind << " " << bound_s * 1e12 << " ps short of the committed " << committed_s * 1e12 << " ps still passes; " << values;
    std::cout << "LibertySecondRun " << kind << " " << committed_s * 1e12 << " ps; " << values << "\n";
}

}

// SETUP AND HOLD OF THE SLICE
// Each runs one deck of our own at a 1 ps step, where the characterisation takes 20 ps. The copy named committed
// sits 3 ps beyond the committed value.

TEST(LibertySecondRun, SetupWithinThreePicosecondsOfOurOwnDeck)
{
    check_second_run("setup", "setup_rising");
}

TEST(LibertySecondRun, HoldWithinThreePicosecondsOfOurOwnDeck)
{
    check_second_run("hold", "hold_rising");
}

// JUDGEMENT AND INPUTS

TEST(LibertySecondRun, PushoutJustPastTenPercentFails)
{
    const Copy reference{0, 250e-12, vdd};
    EXPECT_TRUE(meets({0, 274.9e-12, vdd}, reference, true));
    EXPECT_FALSE(meets({0, 275.1e-12, vdd}, reference, true));
}

TEST(LibertySecondRun, FinalLevelJustPastTenPercentFails)
{
    const Copy reference{vdd, 250e-12, 0};
    EXPECT_TRUE(meets({vdd, 260e-12, 0.107}, reference, false));
    EXPECT_FALSE(meets({vdd, 260e-12, 0.109}, reference, false));
    EXPECT_TRUE(meets({0, 260e-12, vdd - 0.107}, {0, 250e-12, vdd}, true));
    EXPECT_FALSE(meets({0, 260e-12, vdd - 0.109}, {0, 250e-12, vdd}, true));
}

TEST(LibertySecondRun, MissingSliceFails)
{
    const std::filesystem::path missing = scratch("missing") / "sg13g2_aglitch_slow_1p08V_125C.lib";
    EXPECT_NE(failure_of([&] { first_point(missing, "setup_rising"); }), "no failure");
}

TEST(LibertySecondRun, SliceWithoutTheTableFails)
{
    liberty::TimingArc arc;
    arc.pin = "D";
    arc.related_pin = "CLK";
    arc.timing_type = "setup_rising";
    liberty::Cell cell;
    cell.name = "sg13g2_dfrbp_1";
    cell.timing = {arc};
    liberty::Library library;
    library.cells = {cell};
    EXPECT_NE(failure_of([&] { first_point(library, "setup_rising"); }).find("no setup_rising rise_constraint"), std::string::npos);
    EXPECT_NE(failure_of([&] { first_point(library, "hold_rising"); }).find("no hold_rising rise_constraint"), std::string::npos);

    library.cells[0].timing[0].rise_constraint = liberty::Table{{slew_s, 500e-12}, {slew_s, 500e-12}, {{200e-12, 210e-12}, {220e-12, 230e-12}}};
    EXPECT_DOUBLE_EQ(first_point(library, "setup_rising"), 200e-12);
    library.cells[0].timing[0].rise_constraint->index_2[0] = 500e-12;
    EXPECT_NE(failure_of([&] { first_point(library, "setup_rising"); }), "no failure");

    library.cells[0].name = "sg13g2_dfrbp_2";
    EXPECT_NE(failure_of([&] { first_point(library, "setup_rising"); }).find("no cell sg13g2_dfrbp_1"), std::string::npos);
}

}
