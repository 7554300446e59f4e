#include <gtest/gtest.h>

#include "environment.hpp"
#include "failure.hpp"
#include "scratch.hpp"

#include "config/config.hpp"
#include "spice/batch.hpp"
#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::spice {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("batch_test");

const std::string stand_in = "tests/cases/ngspice_batch.sh";

std::vector<Iteration> glitches(int count)
{
    std::vector<Iteration> iterations;
    for (int k = 1; k <= count; ++k)
        iterations.push_back({"glitch=" + std::to_string(k), 3e-9});
    return iterations;
}

Run stand_in_run(const fs::path& step, int count)
{
    Run run;
    run.folder = step / "batch";
    run.deck = "* batch\n.option num_threads=1\n.end\n";
    run.iterations = glitches(count);
    for (int k = 1; k <= count; ++k)
        run.expected.push_back("final_q_low_" + std::to_string(k));
    return run;
}

// The message of a stand-in batch of count iterations with one fault
std::string stand_in_failure(const std::string& name, int count, const std::string& fault)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Variable ngspice("AGLITCH_NGSPICE", stand_in.c_str());
    const Variable iterations("AGLITCH_BATCH_ITERATIONS", std::to_string(count).c_str());
    const Variable planted("AGLITCH_BATCH_FAULT", fault.c_str());
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const fs::path step = scratch(name);
    return failure_of([&] { execute(kit, step, {stand_in_run(step, count)}, 1); });
}

std::string named(const std::string& name, int iteration, int count)
{
    return "the run " + (scratch(name) / "batch").string() + " failed: iteration " + std::to_string(iteration) + " of " +
           std::to_string(count) + " (glitch=" + std::to_string(iteration) + ")";
}

// A log of count whole iterations, as the stand-in prints them
std::string whole_log(int count, const std::string& third_tag = "")
{
    std::string log;
    for (int k = 1; k <= count; ++k) {
        log += "batch_begin " + std::to_string(k) + "\n";
        log += k == 3 && !third_tag.empty() ? third_tag + "\n" : "batch_tag " + std::to_string(k) + " glitch=" + std::to_string(k) + " last_time = 3e-09\n";
    }
    return log;
}

std::string whole_errors(int count)
{
    std::string errors;
    for (int k = 1; k <= count; ++k)
        errors += "batch_begin " + std::to_string(k) + "\n";
    return errors;
}

}

// STAND-IN BATCHES

TEST(Batch, ThirdIterationThatStopsShortIsRejectedByFolderAndIteration)
{
    const std::string message = stand_in_failure("short", 5, "short 3 1.25e-09");
    EXPECT_NE(message.find(named("short", 3, 5) + " stops at 1.25e-09 s, short of its stop time 3e-09 s"), std::string::npos) << message;
}

TEST(Batch, ThirdIterationWithoutItsTagIsRejectedByFolderAndIteration)
{
    const std::string message = stand_in_failure("untagged", 5, "untagged 3");
    EXPECT_NE(message.find(named("untagged", 3, 5) + " prints no tag"), std::string::npos) << message;
}

TEST(Batch, ErrorOnStandardErrorInsideOneIterationIsRejectedByIteration)
{
    const std::string message = stand_in_failure("error", 5, "error 3");
    EXPECT_NE(message.find(named("error", 3, 5) + " logs 'Error: no such vector q_low' on standard error"), std::string::npos) << message;
}

TEST(Batch, ErrorOnStandardOutputInsideOneIterationIsRejectedByIteration)
{
    const std::string message = stand_in_failure("printed", 5, "printed 2");
    EXPECT_NE(message.find(named("printed", 2, 5) + " logs 'Error: measure"), std::string::npos) << message;
    EXPECT_NE(message.find("on standard output"), std::string::npos) << message;
}

TEST(Batch, MissingBeginOnStandardErrorIsRejectedByIteration)
{
    const std::string message = stand_in_failure("unmarked", 4, "unmarked 4");
    EXPECT_NE(message.find(named("unmarked", 4, 4) + " prints no batch_begin on standard error"), std::string::npos) << message;
}

TEST(Batch, GarbledTimeIsRejectedByIteration)
{
    const std::string message = stand_in_failure("timeless", 4, "timeless 1");
    EXPECT_NE(message.find(named("timeless", 1, 4) + " prints the tag 'batch_tag 1 glitch=1 last_time = 3e-O9' without the last time point"),
              std::string::npos)
        << message;
}

TEST(Batch, WholeBatchesOfOneAndOfSeveralIterationsAreAccepted)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Variable ngspice("AGLITCH_NGSPICE", stand_in.c_str());
    const Variable planted("AGLITCH_BATCH_FAULT", "none");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    for (int count : {1, 6}) {
        const Variable iterations("AGLITCH_BATCH_ITERATIONS", std::to_string(count).c_str());
        const fs::path step = scratch("whole_" + std::to_string(count));
        const std::vector<Outcome> outcomes = execute(kit, step, {stand_in_run(step, count)}, 1);
        ASSERT_EQ(outcomes.size(), 1u);
        EXPECT_EQ(outcomes[0].values.at("final_q_low_" + std::to_string(count)), 1e-6);
    }
}

TEST(Batch, FewerIterationsThanTheRunListsAreRejected)
{
    const Variable pdk("PDK", "ihp-sg13g2");
    const Variable ngspice("AGLITCH_NGSPICE", stand_in.c_str());
    const Variable iterations("AGLITCH_BATCH_ITERATIONS", "3");
    const Variable planted("AGLITCH_BATCH_FAULT", "none");
    const Kit kit = Kit::from_environment("ihp-sg13g2");
    const fs::path step = scratch("fewer");
    spice::Run run = stand_in_run(step, 3);
    run.iterations = glitches(4);
    const std::string message = failure_of([&] { execute(kit, step, {run}, 1); });
    EXPECT_NE(message.find("iteration 4 of 4 (glitch=4) prints no batch_begin on standard output"), std::string::npos) << message;
}

// THE READER

TEST(BatchReader, LastTimeJustShortOfItsStopIsRejectedAndWithinRoundingAccepted)
{
    EXPECT_NO_THROW(check_batch(whole_log(4, "batch_tag 3 glitch=3 last_time = 2.9999999999985e-09"), whole_errors(4), glitches(4)));
    const std::string message =
        failure_of([] { check_batch(whole_log(4, "batch_tag 3 glitch=3 last_time = 2.999999999997e-09"), whole_errors(4), glitches(4)); });
    EXPECT_NE(message.find("iteration 3 of 4 (glitch=3) stops at 2.999999999997e-09 s, short of its stop time 3e-09 s"), std::string::npos)
        << message;
}

TEST(BatchReader, FirstFailingIterationIsNamedInEitherOrder)
{
    std::string log = "batch_begin 1\nbatch_tag 1 glitch=1 last_time = 3e-09\nbatch_begin 2\nbatch_tag 2 glitch=2 last_time = 1e-09\n"
                      "batch_begin 3\nbatch_tag 3 glitch=3 last_time = 3e-09\nbatch_begin 4\n";
    std::string message = failure_of([&] { check_batch(log, whole_errors(4), glitches(4)); });
    EXPECT_NE(message.find("iteration 2 of 4 (glitch=2) stops at 1e-09 s, short of its stop time 3e-09 s (and 1 more iterations fail)"),
              std::string::npos)
        << message;

    log = "batch_begin 1\nbatch_tag 1 glitch=1 last_time = 3e-09\nbatch_begin 2\nbatch_begin 3\nbatch_tag 3 glitch=3 last_time = 3e-09\n"
          "batch_begin 4\nbatch_tag 4 glitch=4 last_time = 1e-09\n";
    message = failure_of([&] { check_batch(log, whole_errors(4), glitches(4)); });
    EXPECT_NE(message.find("iteration 2 of 4 (glitch=2) prints no tag (and 1 more iterations fail)"), std::string::npos) << message;
}

TEST(BatchReader, TagOfAnotherStimulusIsRejected)
{
    const std::string message =
        failure_of([] { check_batch(whole_log(4, "batch_tag 3 glitch=4 last_time = 3e-09"), whole_errors(4), glitches(4)); });
    EXPECT_NE(message.find("iteration 3 of 4 (glitch=3) prints the stimulus 'glitch=4' in its tag"), std::string::npos) << message;
}

TEST(BatchReader, TagWhosePrintFailedRunsIntoTheNextBeginAndIsRejected)
{
    std::string log = whole_log(2);
    log += "batch_begin 3\nbatch_tag 3 glitch=3 batch_begin 4\nbatch_tag 4 glitch=4 last_time = 3e-09\n";
    const std::string message = failure_of([&] { check_batch(log, whole_errors(4), glitches(4)); });
    EXPECT_NE(message.find("iteration 3 of 4 (glitch=3) prints the tag 'batch_tag 3 glitch=3 batch_begin 4' without the last time point"),
              std::string::npos)
        << message;
}

TEST(BatchReader, IterationsOutOfOrderOrTwiceAreRejected)
{
    std::string log = "batch_begin 2\nbatch_tag 2 glitch=2 last_time = 3e-09\nbatch_begin 1\nbatch_tag 1 glitch=1 last_time = 3e-09\n";
    std::string message = failure_of([&] { check_batch(log, "batch_begin 1\nbatch_begin 2\n", glitches(2)); });
    EXPECT_NE(message.find("iteration 1 of 2 (glitch=1) begins on standard output after iteration 2"), std::string::npos) << message;

    log = whole_log(2) + "batch_tag 2 glitch=2 last_time = 3e-09\n";
    message = failure_of([&] { check_batch(log, whole_errors(2), glitches(2)); });
    EXPECT_NE(message.find("iteration 2 of 2 (glitch=2) prints its tag 2 times"), std::string::npos) << message;
}

TEST(BatchReader, ErrorBeforeTheFirstIterationIsRejected)
{
    const std::string message = failure_of([] { check_batch(whole_log(2), "Error: no such model\n" + whole_errors(2), glitches(2)); });
    EXPECT_NE(message.find("the batch of 2 iterations, before its first, logs 'Error: no such model' on standard error"), std::string::npos)
        << message;
}

TEST(BatchReader, EmptyLogIsRejectedAndEmptyBatchIsNoBatch)
{
    const std::string message = failure_of([] { check_batch("", "", glitches(3)); });
    EXPECT_NE(message.find("iteration 1 of 3 (glitch=1) prints no batch_begin on standard output"), std::string::npos) << message;
    EXPECT_NE(message.find("(and 2 more iterations fail)"), std::string::npos) << message;
    EXPECT_THROW(check_batch("", "", {}), std::logic_error);
}

TEST(BatchReader, OperatingPointIterationsNeedNoTime)
{
    const std::vector<Iteration> points = {{"voltage=0", 0}, {"voltage=0.6", 0}};
    const std::string log = "batch_begin 1\nbatch_tag 1 voltage=0\nbatch_begin 2\nbatch_tag 2 voltage=0.6\n";
    EXPECT_NO_THROW(check_batch(log, "batch_begin 1\nbatch_begin 2\n", points));
}

// NGSPICE

namespace {

// Four edges of the kit's inverter, each its own transient. The third may run with tolerances no step can meet and
// without an operating point, so that ngspice stops it at its first step.
Run inverter_batch(const Config& config, const Kit& kit, const fs::path& folder, bool third_fails)
{
    const std::string netlist = read_text(kit.cell_netlist, "cell netlist");
    std::string deck = "* four edges of an inverter in one run\n" +
                       header(kit, config.kit.corner_library, config.kit.corner, config.kit.ambient_c, config.kit.vdd) +
                       subcircuit(netlist, "sg13g2_inv_1") +
                       "\n.option num_threads=1\nvsupply vdd 0 {vdd}\nvin a 0 pwl(0 0 100p 0 110p 1.2)\nxinv y a vdd 0 sg13g2_inv_1\n"
                       "cload y 0 5f\n.control\nset numdgt=17\n";
    Run run;
    run.folder = folder;
    for (int k = 1; k <= 4; ++k) {
        const std::string index = std::to_string(k);
        const std::string words = "edge_ps=" + std::to_string(10 * k);
        deck += begin_lines(index);
        deck += "alter @vin[pwl] = [ 0 0 1e-10 0 " + number(1e-10 + k * 1e-11) + " 1.2 ]\n";
        if (k == 3 && third_fails)
            deck += "option reltol=1e-14 vntol=1e-30 abstol=1e-30 chgtol=1e-40\ntran 1p 1n 0 10p uic\n"
                    "option reltol=1e-3 vntol=1e-6 abstol=1e-12 chgtol=1e-14\n";
        else
            deck += "tran 1p 1n 0 10p\n";
        deck += "let y_end_" + index + " = v(y)[length(time)-1]\nprint y_end_" + index + "\n" + tag_lines(index, words, true) + "destroy all\n";
        run.iterations.push_back({words, 1e-9});
        run.expected.push_back("y_end_" + index);
    }
    run.deck = deck + "quit\n.endc\n.end\n";
    return run;
}

}

TEST(BatchNgspice, WholeBatchIsAcceptedAndThirdIterationThatStopsShortIsRejected)
{
    const Config config = load_config("config/aglitch.toml");
    const Variable pdk("PDK", config.kit.name.c_str());
    const Kit kit = Kit::from_environment(config.kit.name);
    const fs::path step = scratch("inverter");

    const std::vector<Outcome> outcomes = execute(kit, step, {inverter_batch(config, kit, step / "whole", false)}, 1);
    ASSERT_EQ(outcomes.size(), 1u);
    for (int k = 1; k <= 4; ++k)
        EXPECT_LT(std::abs(outcomes[0].values.at("y_end_" + std::to_string(k))), 1e-3) << k;

    const spice::Run failing = inverter_batch(config, kit, step / "third_fails", true);
    const std::string message = failure_of([&] { execute(kit, step, {failing}, 1); });
    EXPECT_NE(message.find("the run " + failing.folder.string() + " failed: iteration 3 of 4 (edge_ps=30) logs 'doAnalyses: TRAN:  Timestep too small"),
              std::string::npos)
        << message;
}

}
