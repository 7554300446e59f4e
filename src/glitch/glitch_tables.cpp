#include "glitch/glitch_tables.hpp"
#include "glitch/parallel.hpp"

#include <atomic>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace aglitch::glitch {

std::vector<GlitchTable> glitch_tables(const Config& config, const CellLibrary& library, int jobs)
{
    std::vector<GlitchTable> tables;
    std::vector<std::pair<std::size_t, Point>> work;
    for (const std::string& cell : config.cells.victims)
        for (const std::string& pin : config.cells.receiver_pins)
            for (const std::string& polarity : config.cells.polarities) {
                GlitchTable table;
                table.cell = cell;
                table.pin = pin;
                table.polarity = polarity_from(polarity);
                tables.push_back(table);
                for (double temperature : config.temperatures_c)
                    for (double slew : config.grid.slew_ps)
                        for (double length : config.grid.length_um)
                            for (double coupled : config.grid.coupled_length_um) {
                                if (coupled > length)
                                    continue;
                                Point point{cell, pin, table.polarity, slew, length, coupled, temperature};
                                work.emplace_back(tables.size() - 1, point);
                            }
            }

    // solver points on threads
    std::vector<TableEntry> results(work.size());
    std::atomic<std::size_t> done{0};
    try {
        in_parallel(work.size(), jobs, [&](std::size_t k) {
            results[k].point = work[k].second;
            results[k].glitch = predict(config, library, work[k].second).glitch;
            const std::size_t finished = ++done;
            if (finished % 100 == 0 || finished == work.size())
                std::cerr << "predict: " + std::to_string(finished) + " points done, " + std::to_string(work.size() - finished) + " left\n";
        });
    } catch (const std::exception& error) {
        throw std::runtime_error(std::string("no glitch table is written: ") + error.what());
    }

    // V_TICN against the ambient entry of the same point
    const double ambient = config.kit.ambient_c;
    std::map<std::tuple<std::size_t, double, double, double>, double> ambient_peak;
    for (std::size_t k = 0; k < work.size(); ++k) {
        const Point& point = work[k].second;
        if (point.temperature_c == ambient)
            ambient_peak[{work[k].first, point.slew_ps, point.length_um, point.coupled_length_um}] = results[k].glitch.peak;
    }
    for (std::size_t k = 0; k < work.size(); ++k) {
        const Point& point = work[k].second;
        auto found = ambient_peak.find({work[k].first, point.slew_ps, point.length_um, point.coupled_length_um});
        if (found == ambient_peak.end())
            throw std::runtime_error("no ambient entry for " + describe(point));
        results[k].vticn = results[k].glitch.peak - found->second;
        tables[work[k].first].entries.push_back(results[k]);
    }
    return tables;
}

void write_table(const std::filesystem::path& file, const GlitchTable& table)
{
    std::filesystem::create_directories(file.parent_path());
    const std::filesystem::path partial = file.string() + ".partial";
    {
        std::ofstream stream(partial);
        stream << "# aglitch glitch table\n# cell = " << table.cell << "\n# pin = " << table.pin << "\n# polarity = " << name_of(table.polarity)
               << "\ntemperature_c\tslew_ps\tlength_um\tcoupled_length_um\tpeak_v\twidth_ps\tvticn_v\n";
        stream << std::setprecision(8);
        for (const TableEntry& entry : table.entries)
            stream << entry.point.temperature_c << "\t" << entry.point.slew_ps << "\t" << entry.point.length_um << "\t"
                   << entry.point.coupled_length_um << "\t" << entry.glitch.peak << "\t" << entry.glitch.width * 1e12 << "\t" << entry.vticn
                   << "\n";
        if (!stream)
            throw std::runtime_error("cannot write " + partial.string());
    }
    std::filesystem::rename(partial, file);
}

GlitchTable read_table(const std::filesystem::path& file)
{
    std::ifstream stream(file);
    if (!stream)
        throw std::runtime_error("there is no glitch table " + file.string());
    const std::string columns = "temperature_c\tslew_ps\tlength_um\tcoupled_length_um\tpeak_v\twidth_ps\tvticn_v";
    auto fail = [&](int line, const std::string& what) -> void {
        throw std::runtime_error(file.string() + " line " + std::to_string(line) + ": " + what);
    };

    // HEADER
    GlitchTable table;
    std::string line;
    int number = 0;
    auto header = [&](const std::string& expected) {
        ++number;
        if (!std::getline(stream, line))
            fail(number, "the table ends before its header does");
        if (line.compare(0, expected.size(), expected) != 0)
            fail(number, "expected \"" + expected + "\" but read \"" + line + "\"");
        return line.substr(expected.size());
    };
    header("# aglitch glitch table");
    table.cell = header("# cell = ");
    table.pin = header("# pin = ");
    const std::string polarity = header("# polarity = ");
    try {
        table.polarity = polarity_from(polarity);
    } catch (const std::invalid_argument& error) {
        fail(number, error.what());
    }
    if (table.cell.empty() || table.pin.empty())
        fail(number, "the header names no cell or no pin");
    if (!header(columns).empty())
        fail(number, "the column names do not match those of a glitch table");

    // POINTS
    std::set<std::tuple<double, double, double, double>> seen;
    while (std::getline(stream, line)) {
        ++number;
        std::vector<double> values;
        std::stringstream fields(line);
        std::string field;
        while (std::getline(fields, field, '\t')) {
            char* end = nullptr;
            const double value = std::strtod(field.c_str(), &end);
            if (field.empty() || end != field.c_str() + field.size() || !std::isfinite(value))
                fail(number, "\"" + field + "\" is not a number");
            values.push_back(value);
        }
        if (values.size() != 7)
            fail(number, "the line holds " + std::to_string(values.size()) + " values, not 7");
        TableEntry entry;
        entry.point = {table.cell, table.pin, table.polarity, values[1], values[2], values[3], values[0]};
        entry.glitch.peak = values[4];
        entry.glitch.width = values[5] * 1e-12;
        entry.vticn = values[6];
        if (!(entry.glitch.width > 0))
            fail(number, "the width must lie above 0");
        if (!seen.insert({values[0], values[1], values[2], values[3]}).second)
            fail(number, "the point " + describe(entry.point) + " is given twice");
        table.entries.push_back(entry);
    }
    if (table.entries.empty())
        throw std::runtime_error(file.string() + ": the glitch table holds no point");
    return table;
}

}
