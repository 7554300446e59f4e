#pragma once

#include <exception>
#include <functional>
#include <string>

namespace aglitch {

// The message of what the action throws, or "no failure"
inline std::string failure_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no failure";
}

}
