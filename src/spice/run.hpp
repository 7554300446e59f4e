#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/batch.hpp"
#include "spice/kit.hpp"

namespace aglitch::spice {

// One ngspice run: deck.sp in a folder of its own, with the kit's .spiceinit beside it.
// Two passes share a folder by their stems, as state.sp runs before deck.sp for a held output.
struct Run {
    std::filesystem::path folder;
    std::string deck;
    std::vector<std::string> expected;
    std::map<std::string, std::size_t> expected_rows;
    std::string stem = "deck";
    // A batch of several analyses in one process, each judged by its tag; empty for a run of one analysis
    std::vector<Iteration> iterations;
};

struct Outcome {
    std::filesystem::path folder;
    std::string log;
    std::map<std::string, double> values;
    std::map<std::string, std::vector<std::vector<double>>> rows;
};

// Writes each folder (deck.sp, .spiceinit) and lists them in manifest.txt under the step's folder
void write_runs(const Kit& kit, const std::filesystem::path& step_folder, const std::vector<Run>& runs);

// Writes the runs, then runs every deck of the manifest with jobs workers, one ngspice each.
// Any failure names its folder and throws.
std::vector<Outcome> execute(const Kit& kit, const std::filesystem::path& step_folder, const std::vector<Run>& runs, int jobs);

// A word that is a whole finite number, as ngspice prints one
bool parse_number(const std::string& word, double& value);

// Lines "name = number" of a log
std::map<std::string, double> read_values(const std::string& log);

// Lines "tag x y ..." of a log, as rows of numbers; a row that does not parse is an error
std::vector<std::vector<double>> read_rows(const std::string& log, const std::string& tag);

// A limit on ngspice runs at once over every execute of the process, for steps that run side by side; 0 is none
void share_runs_at_once(int count);

int default_jobs();

// ngspice, or the program that AGLITCH_NGSPICE names in its place
std::filesystem::path ngspice_binary();

}
