#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include <gtest/gtest.h>

namespace {

namespace fs = std::filesystem;

std::string output_of(const std::string& command)
{
    std::string text;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return "popen failed";
    std::array<char, 4096> buffer;
    while (std::fgets(buffer.data(), buffer.size(), pipe))
        text += buffer.data();
    const int status = pclose(pipe);
    if (status != 0)
        text += "\n(exit status " + std::to_string(status) + ")";
    return text;
}

}

// signoff plants a fault in a copy of the project and its build folder. A copied CMake tree would still compile
// the original sources, so each fault configures a fresh tree under a relative path.
TEST(FaultBuild, PatchedSourceChangesTheCopiedBinary)
{
    const fs::path place = fs::temp_directory_path() / ("aglitch_fault_build_" + std::to_string(getpid()));
    fs::remove_all(place);
    const fs::path copy = place / "aglitch";
    fs::create_directories(copy);
    for (const char* part : {"CMakeLists.txt", "src", "bench", "tests/faults", "tests/cases/trivial_usage.patch"}) {
        fs::create_directories((copy / part).parent_path());
        fs::copy(part, copy / part, fs::copy_options::recursive);
    }
    // the original build folder comes along, as in signoff's copy
    fs::create_directories(copy / "build/bin");
    fs::copy_file(AGLITCH_BINARY, copy / "build/bin/aglitch");

    const std::string before = output_of(std::string(AGLITCH_BINARY) + " --help");
    ASSERT_EQ(before.find("patched"), std::string::npos) << before;

    const std::string patched = output_of("cd " + copy.string() + " && patch -p1 --batch -i tests/cases/trivial_usage.patch");
    ASSERT_EQ(patched.find("exit status"), std::string::npos) << patched;
    const std::string built = output_of("cd " + copy.string() + " && bash tests/faults/build.sh");
    ASSERT_EQ(built.find("exit status"), std::string::npos) << built;

    const std::string after = output_of((copy / "build/bin/aglitch").string() + " --help");
    EXPECT_NE(after.find("usage: aglitch COMMAND [options], patched"), std::string::npos) << after;
    EXPECT_EQ(output_of(std::string(AGLITCH_BINARY) + " --help"), before);
    fs::remove_all(place);
}
