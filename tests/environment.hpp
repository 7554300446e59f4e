#pragma once

#include <cstdlib>
#include <string>

namespace aglitch {

// Sets or clears one environment variable for the length of a test
class Variable {
public:
    Variable(const std::string& name, const char* value) : name_(name)
    {
        if (const char* old = std::getenv(name.c_str())) {
            had_ = true;
            old_ = old;
        }
        if (value)
            setenv(name.c_str(), value, 1);
        else
            unsetenv(name.c_str());
    }
    ~Variable()
    {
        if (had_)
            setenv(name_.c_str(), old_.c_str(), 1);
        else
            unsetenv(name_.c_str());
    }

private:
    std::string name_;
    bool had_ = false;
    std::string old_;
};

}
