#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "scratch.hpp"
#include "text_of.hpp"

namespace aglitch {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("liberty_failure_test");

struct Command {
    int status = -1;
    std::string errors;
};

Command liberty_command(const std::string& environment, const fs::path& folder)
{
    const fs::path errors = folder / "stderr.txt";
    const std::string command = "env " + environment + " " + AGLITCH_BINARY + " liberty --cells sg13g2_buf_8 --out " +
                                (folder / "slice.lib").string() + " --summary " + (folder / "summary.md").string() + " --runs " +
                                (folder / "runs").string() + " --jobs 1 > " + (folder / "stdout.txt").string() + " 2> " +
                                errors.string();
    const int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text_of(errors)};
}

void expect_nothing_written(const fs::path& folder)
{
    EXPECT_FALSE(fs::exists(folder / "slice.lib"));
    EXPECT_FALSE(fs::exists(folder / "summary.md"));
    for (const fs::directory_entry& entry : fs::recursive_directory_iterator(folder))
        EXPECT_NE(entry.path().extension(), ".lib") << entry.path();
}

// The stand-in ngspice fails the first run; the message names its folder, which holds the deck, and the reason
void expect_run_fails(const std::string& script, const std::string& reason)
{
    const fs::path folder = scratch(script);
    const Command command = liberty_command("PDK=ihp-sg13g2 AGLITCH_NGSPICE=tests/cases/" + script, folder);
    EXPECT_NE(command.status, 0);

    const std::string start = "the run " + (folder / "runs").string() + "/";
    const std::size_t at = command.errors.find(start);
    ASSERT_NE(at, std::string::npos) << command.errors;
    const std::size_t end = command.errors.find(" failed", at);
    ASSERT_NE(end, std::string::npos) << command.errors;
    const fs::path run = command.errors.substr(at + 8, end - at - 8);
    EXPECT_TRUE(fs::is_regular_file(run / "deck.sp")) << run;
    EXPECT_NE(command.errors.find(reason, end), std::string::npos) << command.errors;
    expect_nothing_written(folder);
}

}

TEST(LibertyCommand, NgspiceThatPrintsNothingFails) { expect_run_fails("ngspice_prints_nothing.sh", "prints no value"); }

TEST(LibertyCommand, NgspiceThatPrintsAGarbledValueFails) { expect_run_fails("ngspice_prints_garbled.sh", "no number"); }

TEST(LibertyCommand, NgspiceThatExitsWith1Fails) { expect_run_fails("ngspice_exits_with_1.sh", "exited with status 1"); }

TEST(LibertyCommand, OtherKitFails)
{
    const fs::path folder = scratch("nokit");
    const Command command = liberty_command("PDK=nokit AGLITCH_NGSPICE=tests/cases/ngspice_exits_with_1.sh", folder);
    EXPECT_NE(command.status, 0);
    EXPECT_NE(command.errors.find("PDK is nokit, but the configuration names the kit ihp-sg13g2"), std::string::npos) << command.errors;
    EXPECT_FALSE(fs::exists(folder / "runs"));
    expect_nothing_written(folder);
}

}
