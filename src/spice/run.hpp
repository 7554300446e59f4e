#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/kit.hpp"

namespace aglitch::spice {

// One ngspice run: deck.sp in a folder of its own, with the kit's .spiceinit beside it
struct Run {
    std::filesystem::path folder;
    std::string deck;
    std::vector<std::string> expected;
};

struct Outcome {
    std::filesystem::path folder;
    std::string log;
    std::map<std::string, double> values;
};

// Writes each folder (deck.sp, .spiceinit) and lists them in manifest.txt under the step's folder
void write_runs(const Kit& kit, const std::filesystem::path& step_folder, const std::vector<Run>& runs);

// Runs every folder of the manifest with jobs workers, one ngspice each. Any failure names its folder and throws.
std::vector<Outcome> execute(const Kit& kit, const std::filesystem::path& step_folder, const std::vector<Run>& runs, int jobs);

// Lines "name = number" of a log
std::map<std::string, double> read_values(const std::string& log);

// Lines "tag x y ..." of a log, as rows of numbers; a row that does not parse is an error
std::vector<std::vector<double>> read_rows(const std::string& log, const std::string& tag);

int default_jobs();

}
