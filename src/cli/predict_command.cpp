#include "cli/commands.hpp"

#include <stdexcept>

namespace aglitch {

int run_predict(const std::vector<std::string>&)
{
    throw std::runtime_error("predict is not built yet");
}

}
