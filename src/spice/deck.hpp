#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace aglitch::spice {

// Fills {{name}} fields. A field left unfilled, or a value that no field takes, is an error.
std::string fill(const std::string& text, const std::map<std::string, std::string>& values);

std::string read_template(const std::filesystem::path& decks_folder, const std::string& name);

std::string number(double value);

std::vector<std::string> words(const std::string& line);
std::string lower(std::string text);

// Without its leading and trailing blanks
std::string trimmed(const std::string& text);

}
