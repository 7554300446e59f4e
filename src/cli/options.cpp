#include "cli/options.hpp"

#include "characterise/characterise.hpp"
#include "spice/kit.hpp"

#include <array>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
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

    // Every command reads its options here first, so a bad count stops it before any run folder or thread exists
    if (values.count("jobs")) {
        const int jobs = values["jobs"].as<int>();
        if (jobs < 1)
            throw std::invalid_argument("--jobs takes 1 or more, not " + std::to_string(jobs));
    }
    return true;
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

glitch::ReferenceSources corner_sources(const Config& config, const boost::program_options::variables_map& values)
{
    return corner_sources(config, values, config.kit.corner, config.kit.ambient_c, config.kit.vdd);
}

glitch::ReferenceSources corner_sources(const Config& config, const boost::program_options::variables_map& values, const std::string& corner,
                                        double temperature_c, double vdd)
{
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    glitch::ReferenceSources sources;
    if (values.count("header")) {
        sources.header = characterise::source_text(values["header"].as<std::string>(), "models header");
        sources.described = "the models header given by --header";
    } else {
        sources.header = spice::header(kit, config.kit.corner_library, corner, temperature_c, vdd);
        sources.described = "the kit's " + corner + " section of " + config.kit.corner_library;
    }
    if (values.count("netlist")) {
        sources.netlist = characterise::source_text(values["netlist"].as<std::string>(), "cell netlist");
        sources.described += " and the cell netlist given by --netlist";
    } else {
        sources.netlist = spice::read_text(kit.cell_netlist, "cell netlist");
        sources.described += " and the kit's SPICE netlist of the cells";
    }
    return sources;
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

std::string checkout_commit()
{
    auto output = [](const std::string& command) {
        std::string text;
        if (FILE* pipe = popen(command.c_str(), "r")) {
            std::array<char, 256> buffer{};
            while (fgets(buffer.data(), buffer.size(), pipe))
                text += buffer.data();
            if (pclose(pipe) != 0)
                return std::string();
        }
        return text;
    };
    std::string commit = output("git rev-parse --short HEAD 2>/dev/null");
    while (!commit.empty() && (commit.back() == '\n' || commit.back() == '\r'))
        commit.pop_back();
    if (commit.empty())
        return "outside a git checkout";
    const bool changed = !output("git status --porcelain --untracked-files=no 2>/dev/null").empty();
    return "at commit " + commit + (changed ? " with uncommitted changes" : "");
}

}
