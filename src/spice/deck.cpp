#include "spice/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "spice/kit.hpp"

namespace aglitch::spice {

namespace {

bool field_name(const std::string& name)
{
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name.front())))
        return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return false;
    return true;
}

}

std::string fill(const std::string& text, const std::map<std::string, std::string>& values)
{
    std::string result;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        const std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            result += text.substr(position);
            break;
        }
        const std::size_t close = text.find("}}", open + 2);
        if (close == std::string::npos)
            throw SpiceError("the deck opens a field with {{ that it never closes");
        const std::string name = text.substr(open + 2, close - open - 2);
        if (!field_name(name))
            throw SpiceError("the deck holds {{" + name + "}}, which is not a field name");
        const auto value = values.find(name);
        if (value == values.end())
            throw SpiceError("the deck field {{" + name + "}} is not filled");
        result += text.substr(position, open - position) + value->second;
        used.insert(name);
        position = close + 2;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw SpiceError("the value " + name + " fills no field of the deck");
    return result;
}

std::string read_template(const std::filesystem::path& decks_folder, const std::string& name)
{
    const std::filesystem::path file = decks_folder / name;
    if (!std::filesystem::is_regular_file(file))
        throw SpiceError("there is no deck template " + file.string());
    return read_text(file, "deck template");
}

std::string number(double value)
{
    if (!std::isfinite(value))
        throw SpiceError("a deck cannot take the value " + std::to_string(value));
    if (value == 0)
        return "0";
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::vector<std::string> words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

std::string trimmed(const std::string& text)
{
    const std::size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

}
