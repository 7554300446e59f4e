#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "liberty/characterise.hpp"
#include "liberty/reader.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

namespace aglitch::liberty {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("liberty_pulse_test");

// The project's configuration on a grid of two slews and two loads, one constraint slew and one refinement round, so
// that a run with the stand-in ngspice stays short
fs::path small_config(const fs::path& folder)
{
    std::string text = text_of("config/aglitch.toml");
    const std::vector<std::pair<std::string, std::string>> keys = {
        {"slews_ns", "[0.0186, 2.5074]"}, {"load_shares", "[0.0, 1.0]"}, {"constraint_slews_ns", "[0.0186]"},
        {"refinement_rounds", "1"},       {"grid", "\"" + (folder / "grid.toml").string() + "\""}};
    for (const auto& [key, value] : keys) {
        const std::regex line("\n" + key + " = [^\n]*\n");
        EXPECT_TRUE(std::regex_search(text, line)) << key;
        text = std::regex_replace(text, line, "\n" + key + " = " + value + "\n");
    }
    const fs::path file = folder / "aglitch.toml";
    std::ofstream(file) << text;
    return file;
}

// The least high pulse of GATE of sg13g2_dlhq_1 in a slice written with a stand-in cell that works from the given limit
// when it stores 1. Storing 0 works from a limit far below, so that the table is the width of storing 1.
double pulse_of_run(const fs::path& folder, double limit_ps, bool refine)
{
    const std::string command = "env PDK=ihp-sg13g2 AGLITCH_NGSPICE=tests/cases/ngspice_pulse_limit.py 'AGLITCH_PULSE_LIMITS_PS=D&!GATE=" +
                                std::to_string(limit_ps) + ";!D&!GATE=50' " + AGLITCH_BINARY + " liberty" + (refine ? " --refine" : "") +
                                " --config " + (folder / "aglitch.toml").string() + " --cells sg13g2_dlhq_1 --out " +
                                (folder / "slice.lib").string() + " --summary " + (folder / "summary.md").string() + " --runs " +
                                (folder / "runs").string() + " --jobs 2 > " + (folder / "stdout.txt").string() + " 2> " +
                                (folder / "stderr.txt").string();
    const int status = std::system(command.c_str());
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << text_of(folder / "stderr.txt");
    const Library library = read_library_file(folder / "slice.lib");
    for (const TimingArc& arc : library.cells.at(0).timing)
        if (arc.pin == "GATE" && arc.timing_type == "min_pulse_width" && arc.rise_constraint)
            return arc.rise_constraint->values.at(0).at(0) * 1e12;
    ADD_FAILURE() << "the slice has no high pulse of GATE";
    return 0;
}

}

// A pulse works when the output settles at the rail that the function gives after it, so the search ends on the least
// width from which the stand-in cell works, within the resolution of 1 ps, and never short of it. A run from the grid
// file starts one resolution below the value there, which stands for a cell that works from exactly that width or from
// just short of it, and widens for one that needs just past it or far more.
TEST(LibertyPulse, LeastWidthThatWorksOnJustShortJustPastAndFarPastTheGridValue)
{
    const fs::path folder = scratch("limits");
    small_config(folder);
    const double refined = pulse_of_run(folder, 100.0, true);
    EXPECT_GE(refined, 100.0);
    EXPECT_LE(refined, 101.0);

    EXPECT_NEAR(pulse_of_run(folder, refined, false), refined, 1e-6);
    EXPECT_NEAR(pulse_of_run(folder, refined - 0.01, false), refined, 1e-6);
    const double just_past = pulse_of_run(folder, refined + 0.01, false);
    EXPECT_GE(just_past, refined + 0.01);
    EXPECT_LE(just_past, refined + 1.01);
    const double far_past = pulse_of_run(folder, 112.5, false);
    EXPECT_GE(far_past, 112.5);
    EXPECT_LE(far_past, 113.5);
}

}
