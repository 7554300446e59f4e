#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <thread>
#include <unistd.h>

#include <gtest/gtest.h>

#include "environment.hpp"
#include "scratch.hpp"

#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::spice {

namespace {

namespace fs = std::filesystem;

std::string failure_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const SpiceError& error) {
        return error.what();
    }
    return "no failure";
}

const ScratchFolders scratch("spice_test");

const std::string two_cells = R"(* two cells
.subckt inv_a Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ends
.subckt buf_a X A VDD VSS
XN0 mid A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 mid A VDD VDD sg13_lv_pmos w=0.64u
+ l=0.13u
XN1 X mid VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 X mid VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ends
)";

const char* divider = R"(* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 2k
.control
set num_threads=1
op
let current = -1*i(v1)
print current
echo "row_b $&v(b) $&current"
.endc
.end
)";

}

// DECK FIELDS

TEST(Fill, FillsFieldsAndLeavesSpiceBracesAlone)
{
    EXPECT_EQ(fill("* {{title}}\nv1 a 0 {vdd}\n", {{"title", "held low"}}), "* held low\nv1 a 0 {vdd}\n");
}

TEST(Fill, UnfilledFieldFails)
{
    const std::string message = failure_of([] { fill("* {{title}} at {{temperature}} C\n", {{"title", "held low"}}); });
    EXPECT_NE(message.find("{{temperature}} is not filled"), std::string::npos) << message;
}

TEST(Fill, UnusedValueFails)
{
    const std::string message = failure_of([] { fill("* {{title}}\n", {{"title", "held low"}, {"trise", "100"}}); });
    EXPECT_NE(message.find("trise fills no field"), std::string::npos) << message;
}

TEST(Number, WritesShortValues)
{
    EXPECT_EQ(number(0.6000000000000001), "0.6");
    EXPECT_EQ(number(-0.72), "-0.72");
    EXPECT_EQ(number(100.0), "100");
    EXPECT_THROW(number(std::nan("")), SpiceError);
}

// NGSPICE OUTPUT

TEST(ReadValues, ReadsMeasAndPrintLines)
{
    const std::string log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                            "state_net1          =  1.199998e+00\n"
                            "receiver_highest    =  1.5e-01 at=  3.2e-09\n"
                            " Reference value :  1.62000e+00\rcurrent = -2.91267E-09\n";
    const std::map<std::string, double> values = read_values(log);
    ASSERT_EQ(values.size(), 3u);
    EXPECT_DOUBLE_EQ(values.at("state_net1"), 1.199998);
    EXPECT_DOUBLE_EQ(values.at("receiver_highest"), 0.15);
    EXPECT_DOUBLE_EQ(values.at("current"), -2.91267e-9);
}

TEST(ReadValues, ReadsALongNameThatRunsIntoItsEquals)
{
    const std::map<std::string, double> values = read_values("excursion_clock_high=  2.110446e-06 at=  1.001000e-09\n");
    ASSERT_EQ(values.size(), 1u);
    EXPECT_DOUBLE_EQ(values.at("excursion_clock_high"), 2.110446e-6);
    EXPECT_THROW(read_values("excursion_clock_high=  2.1x0446e-06\n"), SpiceError);
}

TEST(ReadValues, GarbledValueFails)
{
    EXPECT_THROW(read_values("state_net1 = 1.19x9e+00\n"), SpiceError);
    EXPECT_THROW(read_values("state_net1 = nan\n"), SpiceError);
    EXPECT_THROW(read_values("state_net1 = 1.2\nstate_net1 = 1.3\n"), SpiceError);
}

TEST(ReadRows, ReadsTaggedRows)
{
    const std::string log = "No. of Data Rows : 45\n"
                            "current_row -0.72 -0.000627471\n"
                            " Reference value :  1.62000e+00\rcurrent_row 1.66533E-16 -2.91267E-09\n"
                            "capacitance_row 0 -2.91267E-09 1.7473E-15\n";
    const std::vector<std::vector<double>> rows = read_rows(log, "current_row");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_DOUBLE_EQ(rows[0][0], -0.72);
    EXPECT_DOUBLE_EQ(rows[1][1], -2.91267e-9);
    EXPECT_EQ(read_rows(log, "capacitance_row").size(), 1u);
    EXPECT_TRUE(read_rows(log, "other_row").empty());
}

TEST(ReadRows, GarbledRowFails)
{
    EXPECT_THROW(read_rows("current_row 0.6 2.4e-4x\n", "current_row"), SpiceError);
    EXPECT_THROW(read_rows("current_row 0.6 inf\n", "current_row"), SpiceError);
    EXPECT_THROW(read_rows("current_row\n", "current_row"), SpiceError);
    EXPECT_THROW(read_rows("current_row 0.6 2.4e-4\ncurrent_row 0.66\n", "current_row"), SpiceError);
}

// NETLISTS

TEST(Netlist, HeatedCopyTakesTriseOnEveryDevice)
{
    const std::string text = heated_netlist(two_cells, {"buf_a", "buf_a"});
    EXPECT_EQ(text.find(subcircuit(two_cells, "buf_a")), 0u);
    EXPECT_EQ(text.find(".subckt buf_a X A VDD VSS\n", 1), std::string::npos);
    EXPECT_NE(text.find(".subckt buf_a_heated X A VDD VSS trise=0\n"), std::string::npos);
    EXPECT_NE(text.find("XP0 mid A VDD VDD sg13_lv_pmos w=0.64u l=0.13u trise={trise}\n"), std::string::npos);

    const std::string heated = text.substr(text.find(".subckt buf_a_heated"));
    EXPECT_EQ(heated.substr(heated.size() - std::string(".ends buf_a_heated\n").size()), ".ends buf_a_heated\n");
    const std::vector<Device> found = devices(heated);
    ASSERT_EQ(found.size(), 4u);
    for (const Device& device : found) {
        const std::string end = " trise={trise}";
        EXPECT_EQ(device.line.compare(device.line.size() - end.size(), end.size(), end), 0) << device.line;
    }
}

TEST(Netlist, InternalNodesAreTheNetsThatAreNoPorts)
{
    EXPECT_EQ(internal_nodes(subcircuit(two_cells, "buf_a")), std::vector<std::string>{"mid"});
    EXPECT_TRUE(internal_nodes(subcircuit(two_cells, "inv_a")).empty());
    EXPECT_EQ(ports(subcircuit(two_cells, "buf_a")), (std::vector<std::string>{"X", "A", "VDD", "VSS"}));
}

TEST(Netlist, MissingCellFails)
{
    EXPECT_THROW(subcircuit(two_cells, "sg13g2_dfrbp_1"), SpiceError);
}

TEST(Netlist, DeviceThatIsNoMosFails)
{
    const std::string netlist = ".subckt rc A B\nR1 A B 1k\n.ends\n";
    EXPECT_THROW(heated_netlist(netlist, {"rc"}), SpiceError);
}

// KIT

TEST(Kit, UnsetPdkFails)
{
    const Variable pdk("PDK", nullptr);
    EXPECT_EQ(failure_of([] { Kit::from_environment("ihp-sg13g2"); }), "PDK is not set; export PDK=ihp-sg13g2");
}

TEST(Kit, OtherKitFails)
{
    const Variable pdk("PDK", "nokit");
    const std::string message = failure_of([] { Kit::from_environment("ihp-sg13g2"); });
    EXPECT_NE(message.find("PDK is nokit, but the configuration names the kit ihp-sg13g2"), std::string::npos) << message;
}

TEST(Kit, MissingKitFolderFails)
{
    const Variable pdk("PDK", "nokit");
    const std::string message = failure_of([] { Kit::from_environment("nokit"); });
    EXPECT_NE(message.find("there is no kit nokit under PDK_ROOT"), std::string::npos) << message;
}

TEST(Kit, HeaderNamesTheCornerWithWholePaths)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    EXPECT_TRUE(kit.models.is_absolute());
    EXPECT_EQ(header(kit, "cornerMOSlv.lib", "mos_tt", 25.0, 1.2),
              ".lib " + (kit.models / "cornerMOSlv.lib").string() + " mos_tt\n.temp 25\n.param vdd=1.2\n");
    EXPECT_THROW(header(kit, "cornerNONE.lib", "mos_tt", 25.0, 1.2), SpiceError);
}

// RUNS

TEST(Execute, RunsNgspiceInFoldersOfTheirOwn)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const fs::path step = scratch("runs");
    spice::Run run;
    run.folder = step / "divider";
    run.deck = divider;
    run.expected = {"current"};
    run.expected_rows = {{"row_b", 1}};
    const std::vector<Outcome> outcomes = execute(kit, step, {run}, 1);
    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_NEAR(outcomes[0].values.at("current"), 0.4e-3, 1e-9);
    EXPECT_NEAR(outcomes[0].rows.at("row_b")[0][0], 0.8, 1e-6);
    EXPECT_TRUE(fs::is_regular_file(step / "divider/.spiceinit"));
    EXPECT_TRUE(fs::is_regular_file(step / "divider/deck.log"));
    std::ifstream manifest(step / "manifest.txt");
    std::string line;
    std::getline(manifest, line);
    EXPECT_EQ(line, "divider/deck.sp");
}

TEST(Execute, StandInFailuresNameTheFolder)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const fs::path step = scratch("stand_in");
    spice::Run run;
    run.folder = step / "held";
    run.deck = divider;
    run.expected = {"state_net1"};
    run.expected_rows = {{"current_row", 1}};
    const std::map<std::string, std::string> cases = {{"ngspice_exits_with_1.sh", "failed: ngspice exited with status 1"},
                                                      {"ngspice_prints_nothing.sh", "failed: deck.log prints no value state_net1"},
                                                      {"ngspice_prints_garbled.sh", "failed: deck.log is garbled"}};
    for (const auto& [script, expected] : cases) {
        const Variable ngspice("AGLITCH_NGSPICE", ("tests/cases/" + script).c_str());
        const std::string message = failure_of([&] { execute(kit, step, {run}, 1); });
        EXPECT_NE(message.find("the run " + run.folder.string() + " " + expected), std::string::npos) << message;
    }
}

TEST(Execute, NoteOnStandardErrorLeavesTheRowsWhole)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const fs::path step = scratch("note_inside_a_row");
    spice::Run run;
    run.folder = step / "held";
    run.deck = divider;
    run.expected = {"state_net1"};
    run.expected_rows = {{"current_row", 1}};
    const Variable ngspice("AGLITCH_NGSPICE", "tests/cases/ngspice_note_inside_a_row.sh");
    const std::vector<Outcome> outcomes = execute(kit, step, {run}, 1);
    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_EQ(outcomes[0].rows.at("current_row"), (std::vector<std::vector<double>>{{0.6, 2.4e-4}}));
    EXPECT_TRUE(fs::is_regular_file(run.folder / "deck.err"));
}

TEST(Execute, ErrorOnStandardErrorFails)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const fs::path step = scratch("error_on_stderr");
    spice::Run run;
    run.folder = step / "divider";
    run.deck = "* divider\n.option num_threads=1\nv1 a 0 1\nr1 a b 1k\nx1 b 0 nosuch\n.control\nop\n.endc\n.end\n";
    const std::string message = failure_of([&] { execute(kit, step, {run}, 1); });
    EXPECT_NE(message.find("deck.err says 'Error"), std::string::npos) << message;
}

TEST(Execute, MissingNgspiceFails)
{
    const Variable ngspice("AGLITCH_NGSPICE", "tests/cases/no_such_ngspice");
    EXPECT_THROW(ngspice_binary(), SpiceError);
}

TEST(Execute, DeckWithMoreThreadsFails)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const fs::path step = scratch("threads");
    spice::Run run;
    run.folder = step / "divider";
    run.deck = "* divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n";
    const std::string message = failure_of([&] { write_runs(kit, step, {run}); });
    EXPECT_NE(message.find("num_threads=1"), std::string::npos) << message;
}

// RUNS AT ONCE OVER SEVERAL EXECUTES

namespace {

// Leaves the process without a limit, however a test ends
struct NoLimitAfterwards {
    ~NoLimitAfterwards() { share_runs_at_once(0); }
};

struct Overlap {
    bool seen = false;
    std::size_t runs = 0;
    std::string failures;
};

// Two executes of one run each, from two threads, with the stand-in that marks the runs in a folder of its own
Overlap two_executes_at_once(const Kit& kit, const std::string& name, int limit)
{
    share_runs_at_once(limit);
    const fs::path marks = scratch(name + "_marks");
    const Variable folder("AGLITCH_RUNS_AT_ONCE", marks.c_str());
    const Variable ngspice("AGLITCH_NGSPICE", "tests/cases/ngspice_counts_runs_at_once.sh");

    std::vector<std::string> failures(2);
    std::vector<std::thread> threads;
    for (std::size_t side = 0; side < 2; ++side) {
        const fs::path step = scratch(name + "_step" + std::to_string(side));
        threads.emplace_back([&kit, &failures, step, side] {
            spice::Run run;
            run.folder = step / "divider";
            run.deck = divider;
            run.expected = {"runs_at_once_mark"};
            failures[side] = failure_of([&] {
                const std::vector<Outcome> outcomes = execute(kit, step, {run}, 1);
                if (outcomes.size() != 1 || outcomes[0].values.at("runs_at_once_mark") != 1)
                    throw SpiceError("the stand-in printed no mark");
            });
        });
    }
    for (std::thread& thread : threads)
        thread.join();

    Overlap overlap;
    overlap.seen = fs::exists(marks / "overlap");
    std::ifstream runs(marks / "runs");
    std::string line;
    while (std::getline(runs, line))
        ++overlap.runs;
    for (const std::string& failure : failures)
        if (failure != "no failure")
            overlap.failures += failure + "\n";
    return overlap;
}

}

TEST(SpiceRunsAtOnce, LimitOfOneKeepsTwoExecutesApart)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const NoLimitAfterwards reset;

    const Overlap one = two_executes_at_once(kit, "limit_1", 1);
    EXPECT_EQ(one.failures, "");
    EXPECT_EQ(one.runs, 2u);
    EXPECT_FALSE(one.seen);

    const Overlap two = two_executes_at_once(kit, "limit_2", 2);
    EXPECT_EQ(two.failures, "");
    EXPECT_EQ(two.runs, 2u);
    EXPECT_TRUE(two.seen);

    const Overlap none = two_executes_at_once(kit, "no_limit", 0);
    EXPECT_EQ(none.failures, "");
    EXPECT_EQ(none.runs, 2u);
    EXPECT_TRUE(none.seen);
}

TEST(SpiceRunsAtOnce, NegativeLimitFails)
{
    const NoLimitAfterwards reset;
    EXPECT_EQ(failure_of([] { share_runs_at_once(-1); }), "runs at once must be 0 (no limit) or more, not -1");
}

}
