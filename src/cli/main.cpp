#include <exception>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cli/commands.hpp"

namespace {

void usage(std::ostream& stream)
{
    stream << "usage: aglitch COMMAND [options]\n"
              "  wire          Metal3 per-unit-length values and the recomputed Table 2\n"
              "  characterise  held output, aggressor stages and receiver pin tables from ngspice\n"
              "  predict       glitch tables from the characterised cells\n"
              "  validate      unseen points against ngspice at transistor level\n"
              "  immunity      noise immunity curves of the data, clock, clear and preset pins\n"
              "  playback      the written noise immunity curves against ngspice\n"
              "  liberty       the hot-corner Liberty slice from ngspice\n"
              "  spef          the coupled net as SPEF for OpenSTA\n"
              "  verdict       every glitch table point against the receiver's curves at 25 and 125 C\n"
              "Each command takes --help.\n";
}

}

int main(int count, char** values)
{
    const std::map<std::string, std::function<int(const std::vector<std::string>&)>> commands = {
        {"wire", aglitch::run_wire},
        {"characterise", aglitch::run_characterise},
        {"predict", aglitch::run_predict},
        {"validate", aglitch::run_validate},
        {"immunity", aglitch::run_immunity},
        {"playback", aglitch::run_playback},
        {"liberty", aglitch::run_liberty},
        {"spef", aglitch::run_spef},
        {"verdict", aglitch::run_verdict},
    };
    if (count < 2) {
        usage(std::cerr);
        return 2;
    }
    const std::string name = values[1];
    if (name == "--help" || name == "-h") {
        usage(std::cout);
        return 0;
    }
    auto command = commands.find(name);
    if (command == commands.end()) {
        std::cerr << "aglitch: unknown command " << name << "\n";
        usage(std::cerr);
        return 2;
    }
    try {
        return command->second(std::vector<std::string>(values + 2, values + count));
    } catch (const std::exception& error) {
        std::cerr << "aglitch " << name << ": " << error.what() << "\n";
        return 1;
    }
}
