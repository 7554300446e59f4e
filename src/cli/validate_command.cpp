#include "cli/commands.hpp"

#include <stdexcept>

namespace aglitch {

int run_validate(const std::vector<std::string>&)
{
    throw std::runtime_error("validate is not built yet");
}

}
