#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <tuple>

#include <gtest/gtest.h>

#include "failure.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

#include "config/config.hpp"
#include "spice/cell_check.hpp"
#include "spice/kit.hpp"
#include "study/study.hpp"

namespace aglitch::study {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("study_test");
const fs::path paper_file = "tests/cases/table4_paper.toml";

// The committed paper table with one text replaced, written to a scratch folder
fs::path changed_paper(const std::string& name, const std::string& from, const std::string& to)
{
    std::string text = text_of(paper_file);
    const std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << "the paper table has no text " << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    const fs::path file = scratch(name) / "table4_paper.toml";
    std::ofstream(file) << text;
    return file;
}

std::string paper_failure(const fs::path& file)
{
    return failure_of([&] { read_paper_table(file); });
}

// The block of one case, from its header to the blank line after it
std::string case_block(int number)
{
    const std::string text = text_of(paper_file);
    const std::size_t start = text.find("[case." + std::to_string(number) + "]\n");
    const std::size_t end = text.find("\n\n", start);
    return text.substr(start, end == std::string::npos ? std::string::npos : end + 2 - start);
}

// Two reproduced cases a step apart on one axis, with the paper's values of each
PaperCase paper_case(int number, double coupled_length_um, Values values)
{
    PaperCase item;
    item.number = number;
    item.aggressor = "10X";
    item.victim = "2X";
    item.length_um = 1000;
    item.coupled_length_um = coupled_length_um;
    item.values = values;
    return item;
}

StudyCase reproduced(const PaperCase& paper)
{
    StudyCase item;
    item.paper = paper;
    item.reproduced = true;
    item.aggressor_cell = "sg13g2_buf_8";
    item.victim_cell = "sg13g2_dfrbp_2";
    return item;
}

StudySettings one_trend(const std::string& axis, std::vector<std::vector<int>> chains)
{
    StudySettings study;
    study.trends.push_back({axis, std::move(chains)});
    return study;
}

}

// PAPER TABLE

TEST(PaperTable, ReadsTheFourteenCasesAsPrinted)
{
    const PaperTable paper = read_paper_table(paper_file);
    EXPECT_NE(paper.source.find("Table 4 of \"Reducing thermally induced interconnect coupling noise in nanometer CMOS technologies\""),
              std::string::npos);
    EXPECT_EQ(paper.cool_c, 25.0);
    EXPECT_EQ(paper.hot_c, 125.0);
    ASSERT_EQ(paper.cases.size(), 14u);
    for (std::size_t k = 0; k < paper.cases.size(); ++k)
        EXPECT_EQ(paper.cases[k].number, static_cast<int>(k + 1));
    const PaperCase& first = paper.cases.front();
    EXPECT_EQ(first.aggressor, "10X");
    EXPECT_EQ(first.victim, "1X");
    EXPECT_EQ(first.length_um, 1000.0);
    EXPECT_EQ(first.coupled_length_um, 600.0);
    EXPECT_EQ(first.values.cool_mv, 571.0);
    EXPECT_EQ(first.values.hot_mv, 636.0);
    EXPECT_EQ(first.values.ticn_mv, 65.0);
    const PaperCase& last = paper.cases.back();
    EXPECT_EQ(last.aggressor, "5X");
    EXPECT_EQ(last.victim, "2X");
    EXPECT_EQ(last.length_um, 700.0);
    EXPECT_EQ(last.coupled_length_um, 500.0);
    EXPECT_EQ(last.values.ticn_mv, 83.0);
}

TEST(PaperTable, MissingRowFailsWithItsName)
{
    const fs::path file = changed_paper("missing_row", case_block(7), "");
    EXPECT_NE(paper_failure(file).find("has no case 7"), std::string::npos) << paper_failure(file);
    const fs::path last = changed_paper("missing_last", case_block(14), "");
    EXPECT_NE(paper_failure(last).find("has no case 14"), std::string::npos) << paper_failure(last);
}

TEST(PaperTable, GarbledRowFailsWithItsName)
{
    const std::vector<std::tuple<std::string, std::string, std::string, std::string>> cases = {
        {"text_value", case_block(3), "crosstalk_hot_mv = 578\n", "case 3, crosstalk_hot_mv is not a number"},
        {"no_value", case_block(12), "ticn_mv = 67\n", "case 12, has no ticn_mv"},
        {"no_size", case_block(9), "victim = \"3X\"\n", "case 9, victim is not a driver size such as 10X"},
        {"stray_key", case_block(4), "ticn_mv = 77\n", "case 4, has the unknown key"},
        {"coupled_past_line", case_block(13), "coupled_length_um = 500\n", "case 13, needs lengths above 0"},
    };
    const std::map<std::string, std::string> replacements = {
        {"text_value", "crosstalk_hot_mv = \"578\"\n"},
        {"no_value", ""},
        {"no_size", "victim = \"3\"\n"},
        {"stray_key", "ticn_mv = 77\nmitigated_mv = 544\n"},
        {"coupled_past_line", "coupled_length_um = 700.5\n"},
    };
    for (const auto& [name, block, line, expected] : cases) {
        SCOPED_TRACE(name);
        std::string garbled = block;
        const std::size_t at = garbled.find(line);
        ASSERT_NE(at, std::string::npos) << line;
        garbled.replace(at, line.size(), replacements.at(name));
        const std::string message = paper_failure(changed_paper(name, block, garbled));
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    }
}

TEST(PaperTable, CaseBeyondTheCountFailsWithItsName)
{
    const fs::path file = changed_paper("extra_row", case_block(14), case_block(14) + "\n" + [] {
        std::string block = case_block(14);
        block.replace(block.find("[case.14]"), 9, "[case.15]");
        return block;
    }());
    EXPECT_NE(paper_failure(file).find("has case 15, which is not one of the cases 1 to 14"), std::string::npos) << paper_failure(file);
}

// Each printed value is rounded to 1 mV, so the TICN may lie 1 mV from the crosstalks' difference and no further
TEST(PaperTable, TicnJustPastItsRoundingFromTheCrosstalksFails)
{
    // case 2 prints 527, 603 and 76
    EXPECT_EQ(paper_failure(changed_paper("ticn_at", "ticn_mv = 76\n", "ticn_mv = 77\n")), "no failure");
    EXPECT_EQ(paper_failure(changed_paper("ticn_below", "ticn_mv = 76\n", "ticn_mv = 75\n")), "no failure");
    for (const std::string past : {"77.01", "74.99"}) {
        const std::string message = paper_failure(changed_paper("ticn_past", "ticn_mv = 76\n", "ticn_mv = " + past + "\n"));
        EXPECT_NE(message.find("case 2, gives a TICN of " + past + " mV, more than 1 mV from its crosstalks' difference of 76 mV"),
                  std::string::npos)
            << message;
    }
}

TEST(PaperTable, MissingOrGarbledFileFails)
{
    EXPECT_NE(paper_failure("tests/cases/no_such_table.toml").find("does not exist"), std::string::npos);
    const fs::path garbled = scratch("garbled") / "table4_paper.toml";
    std::ofstream(garbled) << "[case.1\naggressor = 10X\n";
    EXPECT_NE(paper_failure(garbled).find("cannot read the paper table"), std::string::npos) << paper_failure(garbled);
    const fs::path source = changed_paper("no_source", "source = ", "origin = ");
    EXPECT_NE(paper_failure(source).find("has the unknown key origin"), std::string::npos) << paper_failure(source);
    const fs::path count = changed_paper("no_count", "cases = 14\n", "cases = \"14\"\n");
    EXPECT_NE(paper_failure(count).find("gives no count of cases"), std::string::npos) << paper_failure(count);
    const fs::path supply = changed_paper("no_supply", "vdd_v = 0.8\n", "");
    EXPECT_NE(paper_failure(supply).find("needs vdd_v as a number above 0"), std::string::npos) << paper_failure(supply);
}

// CASES ON THE KIT

TEST(StudyCases, ThreeXCasesAreNeverMapped)
{
    const Config config = load_config("config/aglitch.toml");
    const std::vector<StudyCase> cases = map_cases(config.study, read_paper_table(paper_file));
    ASSERT_EQ(cases.size(), 14u);
    std::set<int> kept;
    for (const StudyCase& item : cases) {
        SCOPED_TRACE("case " + std::to_string(item.paper.number));
        if (item.paper.victim == "3X") {
            EXPECT_FALSE(item.reproduced);
            EXPECT_EQ(item.aggressor_cell, "");
            EXPECT_EQ(item.victim_cell, "");
            EXPECT_NE(item.reason.find("the kit has no sg13g2_dfrbp_3"), std::string::npos) << item.reason;
            EXPECT_NE(failure_of([&] { case_point(config, item, 125.0); }).find("is not reproduced"), std::string::npos);
        } else {
            EXPECT_TRUE(item.reproduced);
            kept.insert(item.paper.number);
        }
    }
    EXPECT_EQ(kept, (std::set<int>{1, 2, 3, 4, 12, 13, 14}));
    EXPECT_EQ(find_case(cases, 14).aggressor_cell, "sg13g2_buf_4");
    EXPECT_EQ(find_case(cases, 1).victim_cell, "sg13g2_dfrbp_1");

    // a trend or a check case that takes a 3X case fails before any run
    StudySettings study = config.study;
    study.trends = {{"coupled_length", {{9, 10}}}};
    const std::string trend = failure_of([&] { trends(study, cases, {}); });
    EXPECT_NE(trend.find("the coupled length trend takes case 9, which is not reproduced"), std::string::npos) << trend;
    Config checked = config;
    checked.study.check_cases = {5};
    const std::string check = failure_of([&] { check_cases(checked, read_paper_table(paper_file), cases, {}, CheckRequest{}); });
    EXPECT_NE(check.find("the check takes case 5, which is not reproduced"), std::string::npos) << check;
}

TEST(StudyCases, SizeNeitherMappedNorAbsentFailsNamingTheCase)
{
    const Config config = load_config("config/aglitch.toml");
    const PaperTable paper = read_paper_table(paper_file);
    StudySettings study = config.study;
    study.victims_absent.clear();
    EXPECT_NE(failure_of([&] { map_cases(study, paper); }).find("case 5 has the victim size 3X, which [study] neither maps"), std::string::npos);
    study = config.study;
    study.aggressors.erase("5X");
    EXPECT_NE(failure_of([&] { map_cases(study, paper); }).find("case 14 has the aggressor size 5X"), std::string::npos);
}

TEST(StudyCases, AbsentCellThatTheKitHoldsFails)
{
    const Config config = load_config("config/aglitch.toml");
    EXPECT_NO_THROW(check_absent(config.study, {"sg13g2_dfrbp_1", "sg13g2_dfrbp_2"}));
    const std::string message = failure_of([&] { check_absent(config.study, {"sg13g2_dfrbp_1", "sg13g2_dfrbp_3"}); });
    EXPECT_NE(message.find("the kit's cell list holds sg13g2_dfrbp_3"), std::string::npos) << message;
}

TEST(StudyCases, KitHoldsEveryMappedCellAndNoAbsentOne)
{
    const char* pdk = std::getenv("PDK");
    const Config config = load_config("config/aglitch.toml");
    ASSERT_TRUE(pdk && std::string(pdk) == config.kit.name) << "this test needs PDK=ihp-sg13g2 and the kit under PDK_ROOT";
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    EXPECT_NO_THROW(spice::check_cells(kit.root, mapped_cells(config.study)));
    EXPECT_NO_THROW(check_absent(config.study, spice::cell_list(kit.root)));
    const std::string missing = failure_of([&] { spice::check_cells(kit.root, {{"sg13g2_buf_3", "aggressor"}}); });
    EXPECT_NE(missing.find("sg13g2_buf_3 is not in"), std::string::npos) << missing;
}

TEST(StudyCases, CaseConfigurationTakesItsOwnAggressor)
{
    const Config config = load_config("config/aglitch.toml");
    EXPECT_EQ(config_for(config, "sg13g2_buf_16").cells.aggressor, "sg13g2_buf_16");
    EXPECT_EQ(config.cells.aggressor, "sg13g2_buf_8");
    EXPECT_NE(failure_of([&] { config_for(config, "sg13g2_buf_2"); }).find("sg13g2_buf_2 is not among the characterised aggressors"),
              std::string::npos);
}

TEST(StudyCases, TemperaturesOutsideTheTablesFail)
{
    const Config config = load_config("config/aglitch.toml");
    PaperTable paper = read_paper_table(paper_file);
    EXPECT_NO_THROW(check_temperatures(config, paper));
    paper.cool_c = 27.0;
    EXPECT_NE(failure_of([&] { check_temperatures(config, paper); }).find("is not the ambient"), std::string::npos);
    paper.cool_c = 25.0;
    paper.hot_c = 125.5;
    EXPECT_NE(failure_of([&] { check_temperatures(config, paper); }).find("lies above the characterised 125 C"), std::string::npos);
}

// TRENDS

TEST(Trends, SignOfAChange)
{
    EXPECT_EQ(sign_of(0.1), 1);
    EXPECT_EQ(sign_of(-0.1), -1);
    EXPECT_EQ(sign_of(0.0), 0);
}

// Unequal values in both orders, for the paper and for ours
TEST(Trends, StepAgreesWhereBothChangesHaveOneSign)
{
    const Values low{500, 570, 70};
    const Values high{520, 600, 80};
    const std::vector<StudyCase> cases = {reproduced(paper_case(1, 600, low)), reproduced(paper_case(2, 700, high))};
    const StudySettings study = one_trend("coupled_length", {{1, 2}});

    const Trend rising = trends(study, cases, {{1, {300, 330, 30}}, {2, {310, 345, 35}}}).front();
    ASSERT_EQ(rising.steps.size(), 1u);
    EXPECT_EQ(rising.steps[0].paper, (Changes{20, 30, 10}));
    EXPECT_EQ(rising.steps[0].ours, (Changes{10, 15, 5}));
    for (int quantity = 0; quantity < quantities; ++quantity)
        EXPECT_TRUE(rising.agrees(quantity)) << quantity;

    const Trend falling = trends(study, cases, {{1, {310, 345, 35}}, {2, {300, 330, 30}}}).front();
    for (int quantity = 0; quantity < quantities; ++quantity)
        EXPECT_FALSE(falling.agrees(quantity)) << quantity;

    // the paper falling and ours falling agree
    const std::vector<StudyCase> reversed = {reproduced(paper_case(1, 600, high)), reproduced(paper_case(2, 700, low))};
    const Trend both = trends(study, reversed, {{1, {310, 345, 35}}, {2, {300, 330, 30}}}).front();
    for (int quantity = 0; quantity < quantities; ++quantity)
        EXPECT_TRUE(both.agrees(quantity)) << quantity;

    // one quantity each way: crosstalk at the hot temperature falls in ours only
    const Trend mixed = trends(study, cases, {{1, {300, 330, 30}}, {2, {310, 329.9, 35}}}).front();
    EXPECT_TRUE(mixed.agrees(0));
    EXPECT_FALSE(mixed.agrees(1));
    EXPECT_TRUE(mixed.agrees(2));

    // no change against a change disagrees
    const Trend flat = trends(study, cases, {{1, {300, 330, 30}}, {2, {300, 345, 30}}}).front();
    EXPECT_FALSE(flat.agrees(0));
    EXPECT_TRUE(flat.agrees(1));
    EXPECT_FALSE(flat.agrees(2));
}

TEST(Trends, ATrendAgreesOnlyWhereEveryStepAgrees)
{
    const std::vector<StudyCase> cases = {reproduced(paper_case(1, 600, {500, 570, 70})), reproduced(paper_case(2, 700, {520, 600, 80})),
                                          reproduced(paper_case(3, 800, {540, 630, 90}))};
    const StudySettings study = one_trend("coupled_length", {{1, 2, 3}});
    const Trend trend = trends(study, cases, {{1, {300, 330, 30}}, {2, {310, 345, 35}}, {3, {305, 350, 45}}}).front();
    ASSERT_EQ(trend.steps.size(), 2u);
    EXPECT_EQ(trend.steps[0].from, 1);
    EXPECT_EQ(trend.steps[1].to, 3);
    EXPECT_FALSE(trend.agrees(0));
    EXPECT_EQ(trend.agreeing(0), 1);
    EXPECT_TRUE(trend.agrees(1));
    EXPECT_EQ(trend.agreeing(1), 2);
}

TEST(Trends, ChainThatDoesNotRiseOrChangesADriverFails)
{
    std::vector<StudyCase> cases = {reproduced(paper_case(1, 600, {500, 570, 70})), reproduced(paper_case(2, 700, {520, 600, 80}))};
    const std::map<int, Values> ours = {{1, {300, 330, 30}}, {2, {310, 345, 35}}};
    const std::string falling = failure_of([&] { trends(one_trend("coupled_length", {{2, 1}}), cases, ours); });
    EXPECT_NE(falling.find("the coupled length trend steps from case 2 to case 1, which does not rise in coupled length"), std::string::npos)
        << falling;
    const std::string flat = failure_of([&] { trends(one_trend("line_length", {{1, 2}}), cases, ours); });
    EXPECT_NE(flat.find("which does not rise in line length"), std::string::npos) << flat;

    cases[1].paper.victim = "1X";
    const std::string driver = failure_of([&] { trends(one_trend("coupled_length", {{1, 2}}), cases, ours); });
    EXPECT_NE(driver.find("whose drivers differ outside the trend"), std::string::npos) << driver;
    const std::string victim = failure_of([&] { trends(one_trend("victim_drive", {{2, 1}}), cases, ours); });
    EXPECT_EQ(victim, "no failure");
    const std::string unknown = failure_of([&] { trends(one_trend("coupled_length", {{1, 4}}), cases, ours); });
    EXPECT_NE(unknown.find("has no case 4"), std::string::npos) << unknown;
}

TEST(Trends, StepNamesWhatElseDiffers)
{
    const Config config = load_config("config/aglitch.toml");
    const std::vector<StudyCase> cases = map_cases(config.study, read_paper_table(paper_file));
    std::map<int, Values> ours;
    for (const StudyCase& item : cases)
        if (item.reproduced)
            ours[item.paper.number] = item.paper.values;
    const std::vector<Trend> found = trends(config.study, cases, ours);
    ASSERT_EQ(found.size(), 4u);
    EXPECT_EQ(found[1].axis, "line_length");
    ASSERT_EQ(found[1].steps.size(), 1u);
    EXPECT_EQ(found[1].steps[0].also, "coupled length 500 to 600 µm");
    EXPECT_EQ(found[0].steps.size(), 3u);
    for (const Step& step : found[0].steps)
        EXPECT_EQ(step.also, "");
    // the paper's values against themselves agree everywhere
    for (const Trend& trend : found)
        for (int quantity = 0; quantity < quantities; ++quantity)
            EXPECT_TRUE(trend.agrees(quantity)) << trend.axis;
}

// CHECK

namespace {

// A check case whose model lies the given errors from ngspice, in mV at the hot and cool temperature
glitch::Comparison checked(double hot_error_mv, double cool_error_mv)
{
    glitch::Comparison comparison;
    comparison.point = {"sg13g2_dfrbp_2", "D", glitch::Polarity::held_low, 100.0, 700.0, 500.0, 125.0};
    comparison.reference_cold.peak = 0.2748;
    comparison.reference_hot.peak = 0.3179;
    comparison.predicted_cold.peak = comparison.reference_cold.peak + cool_error_mv * 1e-3;
    comparison.predicted_hot.peak = comparison.reference_hot.peak + hot_error_mv * 1e-3;
    return comparison;
}

}

TEST(StudyCheck, PeakOrVticnJustPastItsBoundMisses)
{
    EXPECT_FALSE(misses(checked(19.99, 5.0), 20.0, 15.0));
    EXPECT_TRUE(misses(checked(20.01, 5.01), 20.0, 15.0));
    // the larger peak error of the two temperatures, either one, of either sign
    EXPECT_TRUE(misses(checked(1.0, -20.01), 20.0, 15.0));
    EXPECT_TRUE(misses(checked(-20.01, 1.0), 20.0, 15.0));
    EXPECT_FALSE(misses(checked(-19.99, -10.0), 20.0, 15.0));
    // V_TICN error is the hot error less the cool one
    EXPECT_FALSE(misses(checked(7.49, -7.49), 20.0, 15.0));
    EXPECT_TRUE(misses(checked(7.51, -7.51), 20.0, 15.0));
    EXPECT_TRUE(misses(checked(-7.51, 7.51), 20.0, 15.0));
    glitch::Comparison broken = checked(1.0, 1.0);
    broken.predicted_hot.peak = std::nan("");
    EXPECT_NE(failure_of([&] { misses(broken, 20.0, 15.0); }).find("is not a number"), std::string::npos);
}

// LIMITS

TEST(StudyLimits, BoundIsTheMaxOfItsSpecRowInMillivolts)
{
    const fs::path folder = scratch("limits");
    const fs::path file = folder / "limits.toml";
    std::ofstream(file) << "[[spec]]\nname = \"peak_error\"\nmax = 20\nunit = \"mV\"\n\n"
                           "[[spec]]\nname = \"width_error\"\nmax = 1\n\n"
                           "[[spec]]\nname = \"resistance\"\nmax = 591.25\nunit = \"Ohm\"\n";
    EXPECT_EQ(spec_max_mv(file, "peak_error"), 20.0);
    EXPECT_NE(failure_of([&] { spec_max_mv(file, "vticn_error"); }).find("holds no [[spec]] row vticn_error"), std::string::npos);
    EXPECT_NE(failure_of([&] { spec_max_mv(file, "width_error"); }).find("in no unit, not mV"), std::string::npos);
    EXPECT_NE(failure_of([&] { spec_max_mv(file, "resistance"); }).find("in Ohm, not mV"), std::string::npos);
    EXPECT_NE(failure_of([&] { spec_max_mv(folder / "none.toml", "peak_error"); }).find("does not exist"), std::string::npos);

    // the study's own rows are read from the locked limits
    const Config config = load_config("config/aglitch.toml");
    EXPECT_GT(spec_max_mv(config.study.limits, config.study.peak_limit), 0.0);
    EXPECT_GT(spec_max_mv(config.study.limits, config.study.vticn_limit), 0.0);
}

}
