#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <boost/program_options.hpp>

#include "config/config.hpp"
#include "glitch/reference.hpp"

namespace aglitch {

// Reads the command's options; false when --help was asked for and printed. A --jobs below 1 fails.
bool parse_options(const std::vector<std::string>& arguments, const boost::program_options::options_description& described,
                   boost::program_options::variables_map& values);

// Items of a comma-separated option, empty ones dropped
std::vector<std::string> split_list(const std::string& text);

// The corner's header from --header, or else the kit's, and the cells' netlist from --netlist, or else the kit's
glitch::ReferenceSources corner_sources(const Config& config, const boost::program_options::variables_map& values);

// The same at another corner of the kit's corner library, such as the Liberty slice's
glitch::ReferenceSources corner_sources(const Config& config, const boost::program_options::variables_map& values, const std::string& corner,
                                        double temperature_c, double vdd);

// A number with a fixed count of decimals, for reports
std::string fixed(double value, int decimals);

// "at commit abc1234", with "with uncommitted changes" where tracked files differ, or "outside a git checkout"
std::string checkout_commit();

// Writes beside the file and renames, so that a failed write leaves no partial report
void write_atomically(const std::filesystem::path& file, const std::string& text);

}
