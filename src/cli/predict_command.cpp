#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include <boost/program_options.hpp>

#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "glitch/glitch_tables.hpp"
#include "spice/run.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;

// One slice of each table: peak, V_TICN and width over L and Lc at one slew, hot
std::string slice(const Config& config, const glitch::GlitchTable& table, double slew, double temperature)
{
    std::ostringstream text;
    text << "## " << table.cell << " " << table.pin << " " << glitch::name_of(table.polarity) << "\n\n"
         << "Slew " << fixed(slew, 0) << " ps at " << fixed(temperature, 0) << " C. Each cell gives peak (mV), V_TICN (mV) and width (ps).\n\n"
         << "| L (um) |";
    for (double coupled : config.grid.coupled_length_um)
        text << " Lc " << fixed(coupled, 0) << " |";
    text << "\n|---|";
    for (std::size_t k = 0; k < config.grid.coupled_length_um.size(); ++k)
        text << "---|";
    text << "\n";
    for (double length : config.grid.length_um) {
        text << "| " << fixed(length, 0) << " |";
        for (double coupled : config.grid.coupled_length_um) {
            const glitch::TableEntry* found = nullptr;
            for (const glitch::TableEntry& entry : table.entries)
                if (entry.point.slew_ps == slew && entry.point.length_um == length && entry.point.coupled_length_um == coupled &&
                    entry.point.temperature_c == temperature)
                    found = &entry;
            if (found)
                text << " " << fixed(found->glitch.peak * 1e3, 1) << ", " << fixed(found->vticn * 1e3, 2) << ", "
                     << fixed(found->glitch.width * 1e12, 1) << " |";
            else
                text << " |";
        }
        text << "\n";
    }
    return text.str() + "\n";
}

// The receiver's inputs other than the receiving pin, and the Q it stores, which equals its D
std::string receiver_states(const Config& config)
{
    const ReceiverState& state = config.receiver_state;
    std::ostringstream text;
    text << "| receiving pin of " << config.cells.receiver << " | other inputs | stored Q |\n|---|---|---|\n";
    for (const std::string& pin : config.cells.receiver_pins) {
        std::string others;
        for (const auto& [other_pin, level] : state.levels)
            if (other_pin != pin)
                others += (others.empty() ? "" : ", ") + other_pin + " " + name_of(level);
        const std::string stored =
            pin == state.data ? "the held level of the victim, which is its D" : name_of(state.level(state.data)) + ", equal to D";
        text << "| " << pin << " | " << others << " | " << stored << " |\n";
    }
    return text.str();
}

}

int run_predict(const std::vector<std::string>& arguments)
{
    options::options_description described("aglitch predict");
    described.add_options()("help", "this text")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("tables", options::value<std::string>()->default_value("build/characterise"), "characterised tables")
        ("out", options::value<std::string>()->default_value("build/glitch"), "folder of the glitch tables")
        ("report", options::value<std::string>()->default_value("reports/glitch_slice.md"), "short report with one slice of each table")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "solver threads");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;

    const Config config = load_config(values["config"].as<std::string>());
    const glitch::CellLibrary library(config, values["tables"].as<std::string>());
    const std::vector<glitch::GlitchTable> tables = glitch::glitch_tables(config, library, values["jobs"].as<int>());

    const fs::path out = values["out"].as<std::string>();
    for (const glitch::GlitchTable& table : tables)
        glitch::write_table(out / (table.cell + "_" + table.pin + "_" + glitch::name_of(table.polarity) + ".tsv"), table);

    std::string command = "aglitch predict";
    for (const std::string& argument : arguments)
        command += " " + argument;
    const double slew = config.grid.slew_ps[config.grid.slew_ps.size() / 2];
    std::ostringstream text;
    text << "# Glitch table slices\n\n"
         << "We write one glitch table for each victim cell, receiver pin and polarity under " << out.generic_string()
         << ". The tables are bulk results and are not committed, so this note keeps one slice of each.\n\n"
         << "The victim and its receiver are heated together, and the aggressor and its receiver stay at ambient. The receiver stores "
            "Q equal to its D, so a glitch across the clock threshold captures the value already stored. Its state for each "
            "receiving pin is given below.\n\n"
         << receiver_states(config) << "\n";
    for (const glitch::GlitchTable& table : tables)
        text << slice(config, table, slew, config.temperatures_c.back());
    text << "Generated by `aglitch predict` in the run `" << command << "`.\n";
    const fs::path report = values["report"].as<std::string>();
    const fs::path partial = report.string() + ".partial";
    std::ofstream(partial) << text.str();
    fs::rename(partial, report);

    std::size_t entries = 0;
    for (const glitch::GlitchTable& table : tables)
        entries += table.entries.size();
    std::cerr << "predict: " << tables.size() << " tables, " << entries << " points\n";
    return 0;
}

}
