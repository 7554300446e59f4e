#include "cli/options.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>

namespace aglitch {

bool parse_options(const std::vector<std::string>& arguments, const boost::program_options::options_description& described,
                   boost::program_options::variables_map& values)
{
    namespace options = boost::program_options;
    options::store(options::command_line_parser(arguments).options(described).run(), values);
    options::notify(values);
    if (values.count("help")) {
        std::cout << described;
        return false;
    }
    return true;
}

std::string fixed(double value, int decimals)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

void write_atomically(const std::filesystem::path& file, const std::string& text)
{
    if (file.has_parent_path())
        std::filesystem::create_directories(file.parent_path());
    const std::filesystem::path partial = file.string() + ".partial";
    std::ofstream stream(partial);
    stream << text;
    stream.close();
    if (!stream)
        throw std::runtime_error("cannot write " + partial.string());
    std::filesystem::rename(partial, file);
}

}
