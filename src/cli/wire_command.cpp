#include "cli/commands.hpp"

#include <stdexcept>

namespace aglitch {

int run_wire(const std::vector<std::string>&)
{
    throw std::runtime_error("wire is not built yet");
}

}
