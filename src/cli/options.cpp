#include "cli/options.hpp"

#include <iostream>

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

}
