#include <fstream>

#include <gtest/gtest.h>

#include "scratch.hpp"

#include "config/config.hpp"
#include "immunity/playback.hpp"
#include "spice/kit.hpp"

namespace aglitch::immunity {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("immunity_playback_test");

std::string failure_of_playback(const fs::path& liberty)
{
    PlaybackRequest request;
    request.config = load_config("config/aglitch.toml");
    const spice::Kit kit = spice::Kit::from_environment(request.config.kit.name);
    request.sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
    request.decks = "decks";
    request.liberty = liberty;
    request.runs = scratch("runs");
    request.cells = {"sg13g2_dfrbp_1"};
    request.temperatures_c.assign(1, 125.0);
    try {
        play_back_files(request);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// The committed file of sg13g2_dfrbp_1 at 125 C with one line changed
fs::path changed_file(const std::string& name, const std::string& line, const std::string& replacement)
{
    std::ifstream stream("liberty/immunity/sg13g2_dfrbp_1_tt_1p20V_125C.lib");
    std::string text((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
    const std::size_t at = text.find(line);
    EXPECT_NE(at, std::string::npos) << "the committed file has no line " << line;
    if (at != std::string::npos)
        text.replace(at, line.size(), replacement);
    const fs::path folder = scratch(name);
    std::ofstream(folder / "sg13g2_dfrbp_1_tt_1p20V_125C.lib") << text;
    return folder;
}

}

TEST(ImmunityPlaybackFiles, MissingFileFailsBeforeAnyRun)
{
    const std::string message = failure_of_playback(scratch("empty"));
    EXPECT_NE(message.find("there is no noise immunity file"), std::string::npos) << message;
    EXPECT_TRUE(fs::is_empty(scratch("runs")));
}

TEST(ImmunityPlaybackFiles, RowWithNoCurveFailsBeforeAnyRun)
{
    const fs::path folder = changed_file("no_reset_curve", "noise_immunity_high (noise_width_8)", "noise_immunity_other (noise_width_8)");
    const std::string message = failure_of_playback(folder);
    EXPECT_NE(message.find("has no curve for sg13g2_dfrbp_1"), std::string::npos) << message;
}

TEST(ImmunityPlaybackFiles, ImmunePinNotStatedFailsBeforeAnyRun)
{
    const fs::path folder = changed_file("no_immune_reset", "/* noise_immunity_low immune:", "/* noise_immunity_low:");
    const std::string message = failure_of_playback(folder);
    EXPECT_NE(message.find("does not state RESET_B held low as immune"), std::string::npos) << message;
}

}
