#include "glitch/glitch_tables.hpp"
#include "glitch/parallel.hpp"

#include <atomic>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>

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

}
