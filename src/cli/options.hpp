#pragma once

#include <string>
#include <vector>

#include <boost/program_options.hpp>

namespace aglitch {

// Reads the command's options; false when --help was asked for and printed
bool parse_options(const std::vector<std::string>& arguments, const boost::program_options::options_description& described,
                   boost::program_options::variables_map& values);

}
