#pragma once

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace aglitch {

// The whole text of a file, or "" where it cannot be read
inline std::string text_of(const std::filesystem::path& file)
{
    std::ifstream stream(file);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

}
