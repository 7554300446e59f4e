#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "failure.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

#include "cli/options.hpp"

namespace aglitch {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("cli_test");

struct Command {
    int status = -1;
    std::string output;
    std::string errors;
};

// One aglitch command with a stand-in ngspice that leaves a mark if it is ever started. Every path the command may
// write lies under folder/written, given by WRITTEN in the arguments.
Command aglitch_command(const fs::path& folder, const std::string& arguments)
{
    std::string filled = arguments;
    for (std::size_t at = filled.find("WRITTEN"); at != std::string::npos; at = filled.find("WRITTEN"))
        filled.replace(at, 7, (folder / "written").string());
    const std::string command = "env PDK=ihp-sg13g2 AGLITCH_NGSPICE=tests/cases/ngspice_must_not_run.sh AGLITCH_NGSPICE_MARK=" +
                                (folder / "ngspice_ran").string() + " " + AGLITCH_BINARY + " " + filled + " > " +
                                (folder / "stdout.txt").string() + " 2> " + (folder / "stderr.txt").string();
    const int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text_of(folder / "stdout.txt"), text_of(folder / "stderr.txt")};
}

// The command fails on --jobs 0 and on --jobs -1, names the option, starts no ngspice and writes nothing
void expect_jobs_refused(const std::string& name, const std::string& arguments)
{
    for (const std::string jobs : {"0", "-1"}) {
        const fs::path folder = scratch(name + "_jobs_" + jobs);
        const Command command = aglitch_command(folder, arguments + " --jobs " + jobs);
        EXPECT_EQ(command.status, 1) << name << " --jobs " << jobs;
        EXPECT_NE(command.errors.find("--jobs takes 1 or more, not " + jobs), std::string::npos) << name << ": " << command.errors;
        EXPECT_FALSE(fs::exists(folder / "written")) << name << " --jobs " << jobs << " wrote under its output folders";
        EXPECT_FALSE(fs::exists(folder / "ngspice_ran")) << name << " --jobs " << jobs << " started ngspice";
    }
}

std::set<std::string> listed_commands()
{
    const fs::path folder = scratch("usage");
    std::system((std::string(AGLITCH_BINARY) + " --help > " + (folder / "usage.txt").string()).c_str());
    std::istringstream lines(text_of(folder / "usage.txt"));
    std::set<std::string> names;
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind("  ", 0) == 0) {
            std::istringstream words(line);
            std::string name;
            words >> name;
            names.insert(name);
        }
    return names;
}

}

// JOBS

TEST(Jobs, OneIsAcceptedAndBelowOneFailsWhereEveryCommandReadsItsOptions)
{
    namespace options = boost::program_options;
    options::options_description described("test");
    described.add_options()("help", "this text")("jobs", options::value<int>()->default_value(4), "runs at once");

    options::variables_map one;
    EXPECT_TRUE(parse_options({"--jobs", "1"}, described, one));
    EXPECT_EQ(one["jobs"].as<int>(), 1);
    options::variables_map two;
    EXPECT_TRUE(parse_options({"--jobs=2"}, described, two));
    EXPECT_EQ(two["jobs"].as<int>(), 2);

    for (const std::string jobs : {"0", "-1"}) {
        options::variables_map values;
        EXPECT_EQ(failure_of([&] { parse_options({"--jobs", jobs}, described, values); }), "--jobs takes 1 or more, not " + jobs);
    }
    options::variables_map equals;
    EXPECT_EQ(failure_of([&] { parse_options({"--jobs=0"}, described, equals); }), "--jobs takes 1 or more, not 0");
}

// A command added later with --jobs must join the tests below
TEST(Jobs, EveryCommandWithJobsIsTested)
{
    const std::set<std::string> tested = {"characterise", "predict", "validate", "immunity", "playback", "liberty", "study"};
    const std::set<std::string> listed = listed_commands();
    ASSERT_TRUE(listed.count("wire")) << "the usage lists no commands";
    for (const std::string& name : listed) {
        const fs::path folder = scratch("help_" + name);
        std::system((std::string(AGLITCH_BINARY) + " " + name + " --help > " + (folder / "help.txt").string()).c_str());
        const bool takes_jobs = text_of(folder / "help.txt").find("--jobs") != std::string::npos;
        EXPECT_EQ(takes_jobs, tested.count(name) > 0) << name;
    }
}

TEST(Jobs, CharacteriseRefusesBelowOne)
{
    expect_jobs_refused("characterise", "characterise --out WRITTEN/out --runs WRITTEN/runs");
    expect_jobs_refused("heating_check", "characterise --heating-check --runs WRITTEN/runs");
}

TEST(Jobs, PredictRefusesBelowOne)
{
    expect_jobs_refused("predict", "predict --out WRITTEN/out --report WRITTEN/slice.md");
}

TEST(Jobs, ValidateRefusesBelowOne)
{
    for (const std::string points : {"drawn", "fixed", "heating"})
        expect_jobs_refused("validate_" + points,
                            "validate --points " + points + " --runs WRITTEN/runs --report WRITTEN/report.md");
}

TEST(Jobs, ImmunityRefusesBelowOne)
{
    expect_jobs_refused("immunity", "immunity --cells sg13g2_dfrbp_1 --rows CLK_held_low --temperatures 125 --out WRITTEN/out "
                                    "--report WRITTEN/report.md --runs WRITTEN/runs");
}

TEST(Jobs, PlaybackRefusesBelowOne)
{
    expect_jobs_refused("playback", "playback --cells sg13g2_dfrbp_1 --runs WRITTEN/runs --report WRITTEN/report.md");
}

TEST(Jobs, LibertyRefusesBelowOne)
{
    expect_jobs_refused("liberty", "liberty --cells sg13g2_buf_8 --out WRITTEN/slice.lib --summary WRITTEN/summary.md --runs WRITTEN/runs");
}

TEST(LibertyPoints, MissingSliceFailsBeforeAnyRun)
{
    const fs::path folder = scratch("liberty_points_missing");
    const Command command = aglitch_command(folder, "liberty --points --out WRITTEN/missing.lib --report WRITTEN/points.md --runs WRITTEN/runs");
    EXPECT_EQ(command.status, 1);
    EXPECT_NE(command.errors.find("missing.lib"), std::string::npos) << command.errors;
    EXPECT_EQ(command.output, "");
    EXPECT_FALSE(fs::exists(folder / "ngspice_ran"));
    EXPECT_FALSE(fs::exists(folder / "written/points.md"));
}

TEST(LibertyPoints, CellsOptionIsRefused)
{
    const fs::path folder = scratch("liberty_points_cells");
    const Command command =
        aglitch_command(folder, "liberty --points --cells sg13g2_buf_8 --report WRITTEN/points.md --runs WRITTEN/runs");
    EXPECT_EQ(command.status, 1);
    EXPECT_NE(command.errors.find("--cells has no use with --points"), std::string::npos) << command.errors;
    EXPECT_FALSE(fs::exists(folder / "ngspice_ran"));
    EXPECT_FALSE(fs::exists(folder / "written"));
}

TEST(Jobs, StudyRefusesBelowOne)
{
    for (const std::string mode : {"", "--check "})
        expect_jobs_refused(mode.empty() ? "study" : "study_check", "study " + mode + "--report WRITTEN/table4.md --runs WRITTEN/runs");
}

// HEATING POINT

// Without [validation.heating_point] the mode fails before any run, and the other modes still read the file
TEST(HeatingPoint, ConfigurationWithoutThePointFailsBeforeAnyRun)
{
    std::string text = text_of("config/aglitch.toml");
    const std::size_t start = text.find("[validation.heating_point]");
    ASSERT_NE(start, std::string::npos);
    const std::size_t end = text.find("\n\n", start);
    ASSERT_NE(end, std::string::npos);
    text.erase(start, end - start);
    const fs::path config = scratch("no_heating_point_config") / "aglitch.toml";
    std::ofstream(config) << text;

    const fs::path folder = scratch("no_heating_point");
    const Command command = aglitch_command(folder, "validate --points heating --config " + config.string() +
                                                        " --runs WRITTEN/runs --report WRITTEN/report.md --jobs 1");
    EXPECT_EQ(command.status, 1);
    EXPECT_NE(command.errors.find("has no [validation.heating_point]"), std::string::npos) << command.errors;
    EXPECT_EQ(command.output, "");
    EXPECT_FALSE(fs::exists(folder / "written"));
    EXPECT_FALSE(fs::exists(folder / "ngspice_ran"));
}

TEST(HeatingPoint, UnknownPointSetFails)
{
    const fs::path folder = scratch("hot_points");
    const Command command = aglitch_command(folder, "validate --points hot --runs WRITTEN/runs --report WRITTEN/report.md");
    EXPECT_EQ(command.status, 1);
    EXPECT_NE(command.errors.find("--points takes drawn, fixed or heating, not hot"), std::string::npos) << command.errors;
    EXPECT_FALSE(fs::exists(folder / "written"));
}

// TIMED PATH

TEST(Jobs, TimedPathRefusesBelowOne)
{
    expect_jobs_refused("timed_path", "spef --timed-path --runs WRITTEN/runs --report WRITTEN/report.md");
}

namespace {

// The timed-path bench with stand-ins for ngspice or OpenSTA given as environment settings
Command timed_path_command(const fs::path& folder, const std::string& environment)
{
    const std::string command = "env PDK=ihp-sg13g2 " + environment + " " + AGLITCH_BINARY + " spef --timed-path --runs " +
                                (folder / "written/runs").string() + " --report " + (folder / "written/report.md").string() + " > " +
                                (folder / "stdout.txt").string() + " 2> " + (folder / "stderr.txt").string();
    const int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text_of(folder / "stdout.txt"), text_of(folder / "stderr.txt")};
}

}

TEST(TimedPath, NgspiceWithoutItsMeasuresFailsWithNoFigures)
{
    const fs::path folder = scratch("timed_path_ngspice");
    const Command command = timed_path_command(folder, "AGLITCH_NGSPICE=tests/cases/ngspice_prints_nothing.sh");
    EXPECT_EQ(command.status, 1);
    EXPECT_NE(command.errors.find("prints no value arrival_rise"), std::string::npos) << command.errors;
    EXPECT_EQ(command.output, "");
    EXPECT_FALSE(fs::exists(folder / "written/report.md"));
}

TEST(TimedPath, OpenStaWarningFailsBeforeAnyNgspiceRun)
{
    const fs::path folder = scratch("timed_path_sta");
    const fs::path sta = folder / "sta";
    std::ofstream(sta) << "#!/bin/sh\necho 'Warning 1554: coupled_net.spef line 31, pin launch:Q not found.'\n";
    fs::permissions(sta, fs::perms::owner_all);
    const Command command = timed_path_command(folder, "AGLITCH_STA=" + sta.string() + " AGLITCH_NGSPICE=tests/cases/ngspice_must_not_run.sh "
                                                       "AGLITCH_NGSPICE_MARK=" + (folder / "ngspice_ran").string());
    EXPECT_EQ(command.status, 1);
    EXPECT_NE(command.errors.find("warning or an error in"), std::string::npos) << command.errors;
    EXPECT_EQ(command.output, "");
    EXPECT_FALSE(fs::exists(folder / "ngspice_ran"));
    EXPECT_FALSE(fs::exists(folder / "written/report.md"));
}

}
