#include "cli/commands.hpp"

#include <stdexcept>

namespace aglitch {

int run_characterise(const std::vector<std::string>&)
{
    throw std::runtime_error("characterise is not built yet");
}

}
