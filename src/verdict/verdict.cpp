#include "verdict/verdict.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "immunity/search.hpp"
#include "spice/kit.hpp"

namespace aglitch::verdict {

namespace fs = std::filesystem;

namespace {

// A curve that no glitch of that width can cross, and one that does not reach the glitch's width
const double unbounded = std::numeric_limits<double>::infinity();
const double unknown = std::numeric_limits<double>::quiet_NaN();

Level held_level(glitch::Polarity polarity) { return polarity == glitch::Polarity::held_low ? Level::low : Level::high; }

std::string level_words(glitch::Polarity polarity) { return polarity == glitch::Polarity::held_low ? "held low" : "held high"; }

std::string table_file_name(const Group& group) { return group.cell + "_" + group.pin + "_" + glitch::name_of(group.polarity) + ".tsv"; }

std::string fixed(double value, int decimals)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(decimals) << value;
    return text.str();
}

std::string trimmed(const std::string& text)
{
    const std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

// The entries of one Markdown table row, without the outer bars
std::vector<std::string> row_entries(const std::string& line)
{
    std::string body = trimmed(line);
    if (!body.empty() && body.front() == '|')
        body.erase(0, 1);
    if (!body.empty() && body.back() == '|')
        body.pop_back();
    std::vector<std::string> entries;
    std::stringstream stream(body);
    std::string entry;
    while (std::getline(stream, entry, '|'))
        entries.push_back(trimmed(entry));
    return entries;
}

// "slew 200 ps, L 1000 um, Lc 800 um"
std::string where(double slew_ps, double length_um, double coupled_length_um)
{
    std::ostringstream text;
    text << "slew " << slew_ps << " ps, L " << length_um << " um, Lc " << coupled_length_um << " um";
    return text.str();
}

// CURVES

immunity::ImmunityLibrary read_curves(const Config& config, const fs::path& folder, double temperature_c)
{
    const std::string& cell = config.cells.receiver;
    const fs::path file = folder / (immunity::library_name(cell, config.kit.vdd, temperature_c) + ".lib");
    if (!fs::is_regular_file(file))
        throw std::runtime_error("there is no noise immunity file " + file.string());
    immunity::ImmunityLibrary library = immunity::read_library(spice::read_text(file, "noise immunity file"), file.string());
    if (library.cell != cell || library.temperature_c != temperature_c || std::abs(library.vdd - config.kit.vdd) > 1e-9)
        throw std::runtime_error(file.string() + " holds " + library.cell + " at " + fixed(library.temperature_c, 0) + " C and " +
                                 fixed(library.vdd, 2) + " V, not " + cell + " at " + fixed(temperature_c, 0) + " C");

    for (const std::string& pin : config.cells.receiver_pins)
        for (const std::string& polarity : config.cells.polarities) {
            const Level held = held_level(glitch::polarity_from(polarity));
            const auto row = std::find_if(library.rows.begin(), library.rows.end(),
                                          [&](const immunity::WrittenRow& candidate) { return candidate.pin == pin && candidate.held == held; });
            const std::string named = pin + " held " + name_of(held);
            if (row == library.rows.end())
                throw std::runtime_error(file.string() + " has no noise immunity row for " + named);
            if (row->kind == immunity::WrittenRow::Kind::left_out)
                throw std::runtime_error(file.string() + " leaves out " + named + " (" + row->note + "), so no point of that pin and level can be judged");
            if (row->kind == immunity::WrittenRow::Kind::curve)
                for (double height : row->heights_v)
                    if (!(height > 0) || height > config.kit.vdd)
                        throw std::runtime_error(file.string() + ": a height of " + named + " lies outside 0 to VDD, " + fixed(height, 4) + " V");
        }
    return library;
}

// ACCURACY REPORT

std::map<std::string, double> read_accuracy(const fs::path& file, const std::vector<Group>& groups)
{
    std::ifstream stream(file);
    if (!stream)
        throw std::runtime_error("there is no accuracy report " + file.string());
    std::vector<std::string> lines;
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    const std::string title = "Each cell, receiver pin and polarity";
    const auto at = [&](std::size_t index) { return file.string() + " line " + std::to_string(index + 1); };

    std::size_t index = 0;
    while (index < lines.size() && trimmed(lines[index]) != "## " + title)
        ++index;
    if (index == lines.size())
        throw std::runtime_error(file.string() + " has no section \"" + title + "\"");
    for (++index; index < lines.size(); ++index)
        if (trimmed(lines[index]).rfind('|', 0) == 0 || trimmed(lines[index]).rfind("## ", 0) == 0)
            break;
    if (index == lines.size() || trimmed(lines[index]).rfind('|', 0) != 0)
        throw std::runtime_error(file.string() + ": the section \"" + title + "\" holds no table");

    // HEADER
    const std::vector<std::string> header = row_entries(lines[index]);
    auto column = [&](const std::string& name) {
        const auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end())
            throw std::runtime_error(at(index) + ": the table \"" + title + "\" has no column \"" + name + "\"");
        return static_cast<std::size_t>(found - header.begin());
    };
    const std::size_t cell_column = column("cell");
    const std::size_t pin_column = column("pin");
    const std::size_t polarity_column = column("polarity");
    const std::size_t error_column = column("worst peak error (mV)");
    ++index;
    if (index == lines.size() || trimmed(lines[index]).rfind("|---", 0) != 0)
        throw std::runtime_error(at(index) + ": the table \"" + title + "\" has no separator line under its header");
    ++index;

    // ROWS
    std::map<std::string, double> errors;
    for (; index < lines.size() && trimmed(lines[index]).rfind('|', 0) == 0; ++index) {
        const std::vector<std::string> entries = row_entries(lines[index]);
        const std::string named = entries.size() > std::max({cell_column, pin_column, polarity_column})
                                      ? entries[cell_column] + " " + entries[pin_column] + " " + entries[polarity_column]
                                      : trimmed(lines[index]);
        if (entries.size() != header.size())
            throw std::runtime_error(at(index) + ": the row of " + named + " has " + std::to_string(entries.size()) + " entries, not " +
                                     std::to_string(header.size()));
        const std::string& word = entries[error_column];
        char* end = nullptr;
        const double value = std::strtod(word.c_str(), &end);
        if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value))
            throw std::runtime_error(at(index) + ": the row of " + named + " gives \"" + word + "\" as its worst peak error");
        if (!errors.emplace(named, value * 1e-3).second)
            throw std::runtime_error(at(index) + ": the row of " + named + " is given twice");
    }

    // GROUPS THAT MISS A BOUND
    std::set<std::string> missed;
    bool judged = false;
    for (; index < lines.size() && trimmed(lines[index]).rfind("## ", 0) != 0; ++index) {
        const std::string line = trimmed(lines[index]);
        if (line == "Every group lies within every bound.")
            judged = true;
        if (line == "These groups miss a bound:") {
            judged = true;
            for (++index; index < lines.size() && trimmed(lines[index]).empty(); ++index) {
            }
            for (; index < lines.size() && trimmed(lines[index]).rfind("- ", 0) == 0; ++index)
                missed.insert(trimmed(lines[index]).substr(2));
            --index;
        }
    }
    if (!judged)
        throw std::runtime_error(file.string() + ": the section \"" + title + "\" does not say which groups lie within the bounds");

    std::map<std::string, double> wanted;
    for (const Group& group : groups) {
        const std::string named = describe(group);
        const auto found = errors.find(named);
        if (found == errors.end())
            throw std::runtime_error(file.string() + " has no row for " + named + " in its table \"" + title + "\"");
        if (missed.count(named))
            throw std::runtime_error(file.string() + " lists " + named + " as missing a bound, so its glitch table makes no claim and has no verdict");
        wanted[named] = found->second;
    }
    return wanted;
}

// GLITCH TABLES

glitch::GlitchTable read_group_table(const Config& config, const fs::path& folder, const Group& group, double cold_c, double hot_c)
{
    const fs::path file = folder / table_file_name(group);
    const glitch::GlitchTable written = glitch::read_table(file);
    if (written.cell != group.cell || written.pin != group.pin || written.polarity != group.polarity)
        throw std::runtime_error(file.string() + " holds the table of " + written.cell + " " + written.pin + " " +
                                 glitch::name_of(written.polarity) + ", not of " + describe(group));

    glitch::GlitchTable table;
    table.cell = group.cell;
    table.pin = group.pin;
    table.polarity = group.polarity;
    std::size_t kept = 0;
    for (const glitch::TableEntry& entry : written.entries)
        if (entry.point.temperature_c == cold_c || entry.point.temperature_c == hot_c)
            ++kept;
    for (double temperature : {cold_c, hot_c})
        for (double slew : config.grid.slew_ps)
            for (double length : config.grid.length_um)
                for (double coupled : config.grid.coupled_length_um) {
                    if (coupled > length)
                        continue;
                    const auto found = std::find_if(written.entries.begin(), written.entries.end(), [&](const glitch::TableEntry& entry) {
                        return entry.point.temperature_c == temperature && entry.point.slew_ps == slew && entry.point.length_um == length &&
                               entry.point.coupled_length_um == coupled;
                    });
                    if (found == written.entries.end())
                        throw std::runtime_error(file.string() + " has no point at " + where(slew, length, coupled) + ", " + fixed(temperature, 0) +
                                                 " C, which the grid of " + config.file.string() + " holds");
                    table.entries.push_back(*found);
                }
    if (kept != table.entries.size())
        throw std::runtime_error(file.string() + " holds " + std::to_string(kept - table.entries.size()) + " points at " + fixed(cold_c, 0) +
                                 " or " + fixed(hot_c, 0) + " C that the grid of " + config.file.string() + " does not, so it was made on another grid");
    return table;
}

// JUDGING ONE TEMPERATURE

struct Side {
    double curve_v = 0;
    bool judged = true;
    bool above = false;
    bool within_band = false;
};

// Heights between the curve's widths are linear in width, as in the playback of the curves
Side judge_side(const Curve& curve, const glitch::Glitch& glitch, double band_v)
{
    if (curve.immune || glitch.width < curve.widths_s.front())
        return {unbounded, true, false, false};
    if (glitch.width > curve.widths_s.back())
        return {unknown, false, false, false};
    std::vector<immunity::CurvePoint> points;
    for (std::size_t k = 0; k < curve.widths_s.size(); ++k)
        points.push_back({curve.widths_s[k], curve.heights_v[k], curve.heights_v[k], true, {}});
    const double height = immunity::height_at(points, glitch.width);
    return {height, true, glitch.peak > height, std::abs(glitch.peak - height) <= band_v};
}

bool hot_within_band(const Judged& point)
{
    return std::isfinite(point.curve_hot_v) && std::abs(point.hot.peak - point.curve_hot_v) <= point.band_v;
}

// How far a point lies outside the band on its side of each curve, the nearer of the two
double clearance(const Judged& point)
{
    const double cold = std::abs(point.cold.peak - point.curve_cold_v);
    const double hot = std::abs(point.hot.peak - point.curve_hot_v);
    return std::min(cold, hot) - point.band_v;
}

// Points ordered by key, the least first, taking the cells in turn: the least point of each cell, the cells ordered by
// it, then the second of each, and so on. Ties keep the given order.
template <typename Key>
std::vector<const Judged*> in_turn(const std::vector<const Judged*>& points, Key key, const std::vector<std::string>& cells)
{
    std::vector<std::vector<const Judged*>> by_cell;
    for (const std::string& cell : cells) {
        std::vector<const Judged*> own;
        for (const Judged* point : points)
            if (point->group.cell == cell)
                own.push_back(point);
        std::stable_sort(own.begin(), own.end(), [&](const Judged* a, const Judged* b) { return key(*a) < key(*b); });
        if (!own.empty())
            by_cell.push_back(own);
    }
    std::stable_sort(by_cell.begin(), by_cell.end(),
                     [&](const std::vector<const Judged*>& a, const std::vector<const Judged*>& b) { return key(*a.front()) < key(*b.front()); });
    std::vector<const Judged*> ordered;
    for (std::size_t rank = 0; ordered.size() < points.size(); ++rank)
        for (const std::vector<const Judged*>& own : by_cell)
            if (rank < own.size())
                ordered.push_back(own[rank]);
    return ordered;
}

ChosenPoint chosen_from(const Judged& point)
{
    return {point.group, point.slew_ps, point.length_um, point.coupled_length_um, point.verdict, point.marginal};
}

std::string toml_number(double value)
{
    std::ostringstream text;
    text << std::setprecision(12) << value;
    std::string written = text.str();
    if (written.find_first_of(".e") == std::string::npos)
        written += ".0";
    return written;
}

// The pins and polarities of the receiver, in the configuration's order
std::vector<std::pair<std::string, glitch::Polarity>> receiver_rows(const Config& config)
{
    std::vector<std::pair<std::string, glitch::Polarity>> rows;
    for (const std::string& pin : config.cells.receiver_pins)
        for (const std::string& polarity : config.cells.polarities)
            rows.emplace_back(pin, glitch::polarity_from(polarity));
    return rows;
}

bool immune_at_both(const Inputs& inputs, const std::string& pin, glitch::Polarity polarity)
{
    const Group any{inputs.config.cells.victims.front(), pin, polarity};
    return inputs.curve(any, inputs.cold_c).immune && inputs.curve(any, inputs.hot_c).immune;
}

}

// NAMES

std::string name_of(Class verdict)
{
    switch (verdict) {
    case Class::safe:
        return "safe";
    case Class::hot_only:
        return "hot_only";
    case Class::both:
        return "both";
    case Class::immune:
        return "immune";
    case Class::cold_only:
        return "cold_only";
    case Class::not_judged:
        return "not_judged";
    }
    throw std::logic_error("a verdict class without a name");
}

Class class_from(const std::string& name)
{
    for (Class verdict : {Class::safe, Class::hot_only, Class::both, Class::immune, Class::cold_only, Class::not_judged})
        if (name_of(verdict) == name)
            return verdict;
    throw std::invalid_argument("unknown verdict class " + name + "; it is safe, hot_only, both, immune, cold_only or not_judged");
}

std::string describe(const Group& group) { return group.cell + " " + group.pin + " " + glitch::name_of(group.polarity); }

// INPUTS

std::vector<Group> Inputs::groups() const
{
    std::vector<Group> list;
    for (const std::string& cell : config.cells.victims)
        for (const auto& [pin, polarity] : receiver_rows(config))
            list.push_back({cell, pin, polarity});
    return list;
}

const glitch::TableEntry& Inputs::entry(const Group& group, double slew_ps, double length_um, double coupled_length_um, double temperature_c) const
{
    for (const glitch::GlitchTable& table : tables) {
        if (table.cell != group.cell || table.pin != group.pin || table.polarity != group.polarity)
            continue;
        for (const glitch::TableEntry& entry : table.entries)
            if (entry.point.slew_ps == slew_ps && entry.point.length_um == length_um && entry.point.coupled_length_um == coupled_length_um &&
                entry.point.temperature_c == temperature_c)
                return entry;
        throw std::runtime_error("the glitch table of " + describe(group) + " has no point at " + where(slew_ps, length_um, coupled_length_um) +
                                 ", " + fixed(temperature_c, 0) + " C");
    }
    throw std::runtime_error("there is no glitch table of " + describe(group));
}

Curve Inputs::curve(const Group& group, double temperature_c) const
{
    if (temperature_c != cold_c && temperature_c != hot_c)
        throw std::invalid_argument("the verdict has curves at " + fixed(cold_c, 0) + " and " + fixed(hot_c, 0) + " C, not at " +
                                    fixed(temperature_c, 0) + " C");
    const immunity::ImmunityLibrary& library = temperature_c == cold_c ? cold_curves : hot_curves;
    const Level held = held_level(group.polarity);
    for (const immunity::WrittenRow& row : library.rows) {
        if (row.pin != group.pin || row.held != held)
            continue;
        if (row.kind == immunity::WrittenRow::Kind::left_out)
            throw std::runtime_error("the noise immunity curve of " + library.cell + " " + group.pin + " held " + name_of(held) + " at " +
                                     fixed(temperature_c, 0) + " C is left out: " + row.note);
        Curve curve;
        curve.immune = row.kind == immunity::WrittenRow::Kind::immune;
        curve.reason = row.note;
        curve.widths_s = row.widths_s;
        curve.heights_v = row.heights_v;
        if (!curve.immune && (curve.widths_s.size() < 2 || curve.widths_s.size() != curve.heights_v.size()))
            throw std::runtime_error("the noise immunity curve of " + library.cell + " " + group.pin + " held " + name_of(held) + " at " +
                                     fixed(temperature_c, 0) + " C has " + std::to_string(curve.widths_s.size()) + " widths and " +
                                     std::to_string(curve.heights_v.size()) + " heights");
        return curve;
    }
    throw std::runtime_error("there is no noise immunity row of " + library.cell + " " + group.pin + " held " + name_of(held) + " at " +
                             fixed(temperature_c, 0) + " C");
}

double Inputs::band_v(const Group& group) const
{
    const auto found = worst_peak_error_v.find(describe(group));
    if (found == worst_peak_error_v.end())
        throw std::runtime_error("there is no worst peak error of " + describe(group));
    return bracket_v + std::abs(found->second);
}

Inputs read_inputs(const Config& config, const Files& files)
{
    Inputs inputs;
    inputs.config = config;
    inputs.cold_c = config.kit.ambient_c;
    inputs.hot_c = config.temperatures_c.back();
    for (double temperature : {inputs.cold_c, inputs.hot_c})
        if (std::find(config.immunity.temperatures_c.begin(), config.immunity.temperatures_c.end(), temperature) ==
            config.immunity.temperatures_c.end())
            throw std::runtime_error("the verdict needs noise immunity curves at " + fixed(temperature, 0) + " C, which [immunity] temperatures_c of " +
                                     config.file.string() + " does not hold");
    inputs.bracket_v = config.immunity.height_bracket_share * config.kit.vdd;

    inputs.cold_curves = read_curves(config, files.immunity, inputs.cold_c);
    inputs.hot_curves = read_curves(config, files.immunity, inputs.hot_c);
    inputs.worst_peak_error_v = read_accuracy(files.accuracy, inputs.groups());
    for (const Group& group : inputs.groups())
        inputs.tables.push_back(read_group_table(config, files.glitch_tables, group, inputs.cold_c, inputs.hot_c));
    return inputs;
}

// JUDGING

Judged judge(const Inputs& inputs, const Group& group, double slew_ps, double length_um, double coupled_length_um)
{
    Judged judged;
    judged.group = group;
    judged.slew_ps = slew_ps;
    judged.length_um = length_um;
    judged.coupled_length_um = coupled_length_um;
    judged.cold = inputs.entry(group, slew_ps, length_um, coupled_length_um, inputs.cold_c).glitch;
    judged.hot = inputs.entry(group, slew_ps, length_um, coupled_length_um, inputs.hot_c).glitch;
    judged.band_v = inputs.band_v(group);

    // A glitch towards or past its own rail is not the upset that a curve describes
    for (const auto& [measured, temperature] : {std::pair{judged.cold, inputs.cold_c}, std::pair{judged.hot, inputs.hot_c}})
        if (!(measured.peak > 0))
            throw std::runtime_error("the glitch of " + describe(group) + " at " + where(slew_ps, length_um, coupled_length_um) + ", " +
                                     fixed(temperature, 0) + " C runs away from the other rail, peak " + fixed(measured.peak * 1e3, 2) +
                                     " mV, and no curve judges it");

    const Curve cold_curve = inputs.curve(group, inputs.cold_c);
    const Curve hot_curve = inputs.curve(group, inputs.hot_c);
    if (cold_curve.immune && hot_curve.immune) {
        judged.curve_cold_v = judged.curve_hot_v = unbounded;
        judged.verdict = Class::immune;
        return judged;
    }

    const Side cold = judge_side(cold_curve, judged.cold, judged.band_v);
    const Side hot = judge_side(hot_curve, judged.hot, judged.band_v);
    judged.curve_cold_v = cold.curve_v;
    judged.curve_hot_v = hot.curve_v;
    if (!cold.judged || !hot.judged) {
        judged.wider_than_curve = true;
        judged.verdict = Class::not_judged;
        return judged;
    }
    judged.above_cold = cold.above;
    judged.above_hot = hot.above;
    judged.marginal = cold.within_band || hot.within_band;
    if (cold.above)
        judged.verdict = hot.above ? Class::both : Class::cold_only;
    else
        judged.verdict = hot.above ? Class::hot_only : Class::safe;
    return judged;
}

std::vector<Judged> judge_all(const Inputs& inputs)
{
    std::vector<Judged> judged;
    const GridSettings& grid = inputs.config.grid;
    for (const Group& group : inputs.groups())
        for (double slew : grid.slew_ps)
            for (double length : grid.length_um)
                for (double coupled : grid.coupled_length_um)
                    if (coupled <= length)
                        judged.push_back(judge(inputs, group, slew, length, coupled));
    return judged;
}

double largest_safe_coupled_length(const std::vector<Judged>& judged, const Group& group, double slew_ps, double length_um)
{
    std::vector<const Judged*> run;
    for (const Judged& point : judged)
        if (point.group.cell == group.cell && point.group.pin == group.pin && point.group.polarity == group.polarity && point.slew_ps == slew_ps &&
            point.length_um == length_um)
            run.push_back(&point);
    if (run.empty())
        throw std::runtime_error("no judged point of " + describe(group) + " at slew " + fixed(slew_ps, 0) + " ps and L " + fixed(length_um, 0) + " um");
    std::stable_sort(run.begin(), run.end(), [](const Judged* a, const Judged* b) { return a->coupled_length_um < b->coupled_length_um; });
    double largest = 0;
    for (const Judged* point : run) {
        if (point->verdict == Class::not_judged || point->above_hot)
            break;
        largest = point->coupled_length_um;
    }
    return largest;
}

// REPORT

std::string report(const Inputs& inputs, const std::vector<Judged>& judged, const std::string& run)
{
    const Config& config = inputs.config;
    const std::string cold = fixed(inputs.cold_c, 0) + " C";
    const std::string hot = fixed(inputs.hot_c, 0) + " C";
    const std::string receiver = config.cells.receiver;
    const GridSettings& grid = config.grid;
    std::ostringstream text;

    text << "# Hot-corner verdict\n\n"
         << "We judge every point of the glitch tables against the noise immunity curves of the receiver, " << receiver
         << ". At each point the glitch predicted at the receiver pin at " << cold << ", its peak and its width at half height, is compared "
         << "with the curve of that pin and held level at " << cold << ", and the glitch at " << hot << " with the curve at " << hot
         << ". The victim side is heated as in the glitch tables. A peak above the curve's height at the glitch's width upsets the "
            "receiver. Between the curve's widths the height is linear in width, as in the playback of the curves. The peak of a glitch "
            "table is the departure from the held rail towards the other rail, and a curve of a pin held low or high gives the height of "
            "a rising or falling glitch, so both are compared as magnitudes.\n\n"
         << "| class | meaning |\n|---|---|\n"
         << "| safe | below the curve at both temperatures |\n"
         << "| hot only | below at " << cold << " and above at " << hot << ", the failure that V_TICN describes |\n"
         << "| both | above the curve at both temperatures |\n"
         << "| cold only | above at " << cold << " and below at " << hot << ", counted as a class of its own |\n"
         << "| immune | the pin and held level are written immune in both noise immunity files |\n\n"
         << "A glitch narrower than a curve's first width is below it at any height, since no full-rail glitch that narrow upsets the "
            "receiver. A glitch wider than a curve's last width is not judged and takes no class, since the curve falls with width and "
            "its last height would be optimistic there. Such points are counted apart.\n\n"
         << "A point is marginal where its peak lies within the band of the curve at either temperature, above or below it. The band is "
            "the bisection bracket of the curve heights, "
         << fixed(inputs.bracket_v * 1e3, 1) << " mV (" << fixed(config.immunity.height_bracket_share * 100, 1)
         << " % of VDD), plus the magnitude of the worst peak error of the point's victim cell, receiver pin and polarity in the committed "
            "accuracy report, \"Glitch accuracy against ngspice\". A marginal point keeps its class and is also counted as marginal.\n\n"
         << "The curve of the D pin is the one the noise immunity file holds. Its bisection counts an upset in any alignment of the "
            "capturing edge and either stored value, so it is already the lowest over them.\n\n";

    // COUNTS
    text << "## Counts\n\n"
         << "Each victim cell, receiver pin and polarity has " << judged.size() / std::max<std::size_t>(1, inputs.groups().size())
         << " points, every slew, L and Lc <= L of the grid.\n\n"
         << "| cell | pin | polarity | band (mV) | safe | hot only | hot only outside the band | both | cold only | immune | marginal | "
            "wider than the curve |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    std::map<std::pair<std::string, glitch::Polarity>, std::vector<const Judged*>> outside;
    int total_hot_only = 0;
    int total_outside = 0;
    int total_cold_only = 0;
    int total_wider = 0;
    for (const Group& group : inputs.groups()) {
        std::map<Class, int> counts;
        int marginal = 0;
        int hot_outside = 0;
        for (const Judged& point : judged) {
            if (point.group.cell != group.cell || point.group.pin != group.pin || point.group.polarity != group.polarity)
                continue;
            ++counts[point.verdict];
            marginal += point.marginal ? 1 : 0;
            if (point.verdict == Class::hot_only && !point.marginal) {
                ++hot_outside;
                outside[{group.pin, group.polarity}].push_back(&point);
            }
        }
        total_hot_only += counts[Class::hot_only];
        total_outside += hot_outside;
        total_cold_only += counts[Class::cold_only];
        total_wider += counts[Class::not_judged];
        text << "| " << group.cell << " | " << group.pin << " | " << glitch::name_of(group.polarity) << " | " << fixed(inputs.band_v(group) * 1e3, 2)
             << " | " << counts[Class::safe] << " | " << counts[Class::hot_only] << " | " << hot_outside << " | " << counts[Class::both] << " | "
             << counts[Class::cold_only] << " | " << counts[Class::immune] << " | " << marginal << " | " << counts[Class::not_judged] << " |\n";
    }
    text << "\nOver all tables there are " << total_hot_only << " hot-only points, " << total_outside << " of them outside the band, "
         << total_cold_only << " cold-only points and " << total_wider << " points wider than a curve.\n\n";

    // HOT-ONLY POINTS
    text << "## Hot-only points by receiver pin and polarity\n\n";
    const std::string ranges = "slew " + fixed(grid.slew_ps.front(), 0) + " to " + fixed(grid.slew_ps.back(), 0) + " ps, L " +
                               fixed(grid.length_um.front(), 0) + " to " + fixed(grid.length_um.back(), 0) + " um and Lc " +
                               fixed(grid.coupled_length_um.front(), 0) + " um to L, on all " + std::to_string(config.cells.victims.size()) +
                               " victim cells";
    std::vector<const Judged*> listed;
    for (const auto& [pin, polarity] : receiver_rows(config)) {
        const std::string named = pin + " " + level_words(polarity);
        const auto found = outside.find({pin, polarity});
        if (immune_at_both(inputs, pin, polarity)) {
            const Group any{config.cells.victims.front(), pin, polarity};
            text << "- " << named << " is written immune in both noise immunity files (" << inputs.curve(any, inputs.cold_c).reason
                 << "), so it has no hot-only point anywhere in the tables' ranges.\n";
        } else if (found == outside.end()) {
            text << "- " << named << " has no hot-only point outside the band anywhere in the tables' ranges, " << ranges << ".\n";
        } else {
            text << "- " << named << " has " << found->second.size() << " hot-only points outside the band, listed below.\n";
            listed.insert(listed.end(), found->second.begin(), found->second.end());
        }
    }
    text << "\n";
    if (!listed.empty()) {
        text << "| cell | pin | polarity | slew (ps) | L (um) | Lc (um) | " << cold << " peak / curve (mV) | " << cold << " width (ps) | " << hot
             << " peak / curve (mV) | " << hot << " width (ps) | band (mV) |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
        for (const Judged* point : listed)
            text << "| " << point->group.cell << " | " << point->group.pin << " | " << glitch::name_of(point->group.polarity) << " | "
                 << fixed(point->slew_ps, 0) << " | " << fixed(point->length_um, 0) << " | " << fixed(point->coupled_length_um, 0) << " | "
                 << fixed(point->cold.peak * 1e3, 1) << " / " << fixed(point->curve_cold_v * 1e3, 1) << " | " << fixed(point->cold.width * 1e12, 1)
                 << " | " << fixed(point->hot.peak * 1e3, 1) << " / " << fixed(point->curve_hot_v * 1e3, 1) << " | "
                 << fixed(point->hot.width * 1e12, 1) << " | " << fixed(point->band_v * 1e3, 2) << " |\n";
        text << "\n";
    }

    // NEAREST APPROACH
    text << "## Nearest approach to each curve\n\n"
         << "For each receiver pin and polarity with a curve, the judged point whose peak lies nearest below each curve, with the "
            "margin that its peak would have to rise to reach it. A point above a curve has a negative margin.\n\n"
         << "| pin | polarity | curve | cell | slew (ps) | L (um) | Lc (um) | peak (mV) | width (ps) | curve there (mV) | margin (mV) | "
            "band (mV) |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& [pin, polarity] : receiver_rows(config)) {
        if (immune_at_both(inputs, pin, polarity))
            continue;
        for (const bool at_hot : {false, true}) {
            const Judged* nearest = nullptr;
            auto margin = [&](const Judged& point) { return at_hot ? point.curve_hot_v - point.hot.peak : point.curve_cold_v - point.cold.peak; };
            for (const Judged& point : judged)
                if (point.group.pin == pin && point.group.polarity == polarity && point.verdict != Class::not_judged &&
                    std::isfinite(margin(point)) && (!nearest || margin(point) < margin(*nearest)))
                    nearest = &point;
            if (!nearest) {
                text << "| " << pin << " | " << glitch::name_of(polarity) << " | " << (at_hot ? hot : cold)
                     << " | no judged point lies within the curve's widths | | | | | | | | |\n";
                continue;
            }
            const glitch::Glitch& measured = at_hot ? nearest->hot : nearest->cold;
            text << "| " << pin << " | " << glitch::name_of(polarity) << " | " << (at_hot ? hot : cold) << " | " << nearest->group.cell << " | "
                 << fixed(nearest->slew_ps, 0) << " | " << fixed(nearest->length_um, 0) << " | " << fixed(nearest->coupled_length_um, 0) << " | "
                 << fixed(measured.peak * 1e3, 1) << " | " << fixed(measured.width * 1e12, 1) << " | "
                 << fixed((at_hot ? nearest->curve_hot_v : nearest->curve_cold_v) * 1e3, 1) << " | " << fixed(margin(*nearest) * 1e3, 1) << " | "
                 << fixed(nearest->band_v * 1e3, 2) << " |\n";
        }
    }
    text << "\n";

    // LARGEST SAFE COUPLED LENGTH
    text << "## Largest coupled length safe at " << hot << "\n\n"
         << "For each L and slew, the largest Lc on the grid whose point, and every shorter Lc of the same L and slew, lies below the "
         << hot << " curve. An entry is one length where it holds for every slew, and otherwise a length for each slew, ";
    for (std::size_t k = 0; k < grid.slew_ps.size(); ++k)
        text << fixed(grid.slew_ps[k], 0) << (k + 1 < grid.slew_ps.size() ? "/" : " ps in turn");
    text << ". \"none\" means that the shortest Lc, " << fixed(grid.coupled_length_um.front(), 0)
         << " um, is already above the curve. A star marks an Lc whose point lies within the band of the " << hot
         << " curve. A point wider than the curve ends the run as an upset would, since it is not judged. Lc never exceeds L, so "
         << "the largest possible entry is the smaller of L and " << fixed(grid.coupled_length_um.back(), 0) << " um.\n\n";
    for (const auto& [pin, polarity] : receiver_rows(config)) {
        if (immune_at_both(inputs, pin, polarity)) {
            text << "### " << pin << " " << glitch::name_of(polarity) << "\n\nImmune, so every Lc up to L is safe.\n\n";
            continue;
        }
        text << "### " << pin << " " << glitch::name_of(polarity) << "\n\nLargest safe Lc in um.\n\n| cell |";
        for (double length : grid.length_um)
            text << " L " << fixed(length, 0) << " um |";
        text << "\n|---|";
        for (std::size_t k = 0; k < grid.length_um.size(); ++k)
            text << "---|";
        text << "\n";
        for (const std::string& cell : config.cells.victims) {
            const Group group{cell, pin, polarity};
            text << "| " << cell << " |";
            for (double length : grid.length_um) {
                std::vector<std::string> entries;
                for (double slew : grid.slew_ps) {
                    const double largest = largest_safe_coupled_length(judged, group, slew, length);
                    if (largest == 0) {
                        entries.push_back("none");
                        continue;
                    }
                    bool starred = false;
                    for (const Judged& point : judged)
                        if (point.group.cell == cell && point.group.pin == pin && point.group.polarity == polarity && point.slew_ps == slew &&
                            point.length_um == length && point.coupled_length_um == largest)
                            starred = hot_within_band(point);
                    entries.push_back(fixed(largest, 0) + (starred ? "*" : ""));
                }
                std::string entry = entries.front();
                if (std::any_of(entries.begin(), entries.end(), [&](const std::string& other) { return other != entries.front(); })) {
                    entry.clear();
                    for (std::size_t k = 0; k < entries.size(); ++k)
                        entry += (k ? "/" : "") + entries[k];
                }
                text << " " << entry << " |";
            }
            text << "\n";
        }
        text << "\n";
    }

    text << "## Run\n\nGenerated by `aglitch verdict` in the run " << run << ".\n";
    return text.str();
}

// CHECK POINTS

std::vector<ChosenPoint> choose_points(const Inputs& inputs, const std::vector<Judged>& judged)
{
    const Config& config = inputs.config;
    const std::size_t places = static_cast<std::size_t>(config.verdict.points_per_list);
    std::vector<ChosenPoint> chosen;
    for (const auto& [pin, polarity] : receiver_rows(config)) {
        if (immune_at_both(inputs, pin, polarity))
            continue;
        std::vector<const Judged*> hot_only;
        std::vector<const Judged*> safe;
        std::vector<const Judged*> both;
        for (const Judged& point : judged) {
            if (point.group.pin != pin || point.group.polarity != polarity || point.marginal)
                continue;
            if (point.verdict == Class::hot_only)
                hot_only.push_back(&point);
            if (point.verdict == Class::safe)
                safe.push_back(&point);
            if (point.verdict == Class::both)
                both.push_back(&point);
        }

        // Hot-only points first, then safe points nearest below the hot curve and both points nearest above the cold curve
        std::vector<ChosenPoint> list;
        for (const Judged* point : in_turn(hot_only, [](const Judged& point) { return -clearance(point); }, config.cells.victims))
            if (list.size() + 2 < places)
                list.push_back(chosen_from(*point));
        const std::vector<const Judged*> nearest_safe =
            in_turn(safe, [](const Judged& point) { return point.curve_hot_v - point.hot.peak; }, config.cells.victims);
        const std::vector<const Judged*> nearest_both =
            in_turn(both, [](const Judged& point) { return point.cold.peak - point.curve_cold_v; }, config.cells.victims);
        std::size_t next_safe = 0;
        std::size_t next_both = 0;
        while (list.size() < places && (next_safe < nearest_safe.size() || next_both < nearest_both.size())) {
            if (next_safe < nearest_safe.size())
                list.push_back(chosen_from(*nearest_safe[next_safe++]));
            if (list.size() < places && next_both < nearest_both.size())
                list.push_back(chosen_from(*nearest_both[next_both++]));
        }
        chosen.insert(chosen.end(), list.begin(), list.end());
    }
    return chosen;
}

std::string points_file(const Inputs& inputs, const std::vector<Judged>& judged, const std::vector<ChosenPoint>& points, const std::string& run)
{
    const Config& config = inputs.config;
    const int places = config.verdict.points_per_list;
    const std::string cold = fixed(inputs.cold_c, 0) + " C";
    const std::string hot = fixed(inputs.hot_c, 0) + " C";
    std::ostringstream text;
    text << "# Generated by `aglitch verdict --choose-points` in the run " << run << ". Do not edit; run the command again.\n"
         << "#\n"
         << "# The transistor-level check of the hot-corner verdict runs each point below at " << cold << " and " << hot
         << ". For each receiver pin and\n"
         << "# polarity of " << config.cells.receiver << " that has a curve, the list holds at most " << places
         << " points ([verdict] points_per_list) from all victim cells.\n"
         << "# Hot-only points outside the band come first, up to " << places - 2
         << ", the clearest first, where clearance is the smaller distance of the peaks\n"
         << "# from the two curves less the band. Then come the safe point nearest below the " << hot
         << " curve and the both point nearest above\n"
         << "# the " << cold << " curve, the points next to the hot-only boundary, and the places left go to the next nearest safe and\n"
         << "# both points in turn. Each class is taken from the cells in turn, the nearest point of each cell first. Marginal,\n"
         << "# cold-only and not judged points are never chosen. Ties keep the order of the tables. Nothing is drawn at random.\n";
    for (const auto& [pin, polarity] : receiver_rows(config)) {
        const std::string named = pin + " " + glitch::name_of(polarity);
        if (immune_at_both(inputs, pin, polarity)) {
            text << "\n# " << named << " is written immune in both noise immunity files and has no list.\n";
            continue;
        }
        std::map<Class, int> outside;
        for (const Judged& point : judged)
            if (point.group.pin == pin && point.group.polarity == polarity && !point.marginal)
                ++outside[point.verdict];
        std::map<Class, int> listed;
        for (const ChosenPoint& point : points)
            if (point.group.pin == pin && point.group.polarity == polarity)
                ++listed[point.verdict];
        text << "\n# " << named << ": " << outside[Class::hot_only] << " hot-only, " << outside[Class::safe] << " safe and " << outside[Class::both]
             << " both points lie outside the band. The list holds " << listed[Class::hot_only] << " hot only, " << listed[Class::safe]
             << " safe and " << listed[Class::both] << " both.\n";
        if (outside[Class::hot_only] == 0)
            text << "# It has no hot-only point outside the band anywhere in the tables' ranges, so the list holds the nearest safe and both points.\n";
        if (outside[Class::both] == 0)
            text << "# No point of the tables lies above both curves outside the band, so the list holds no both point.\n";
        for (const ChosenPoint& point : points) {
            if (point.group.pin != pin || point.group.polarity != polarity)
                continue;
            text << "[[point]]\n"
                 << "cell = \"" << point.group.cell << "\"\n"
                 << "pin = \"" << point.group.pin << "\"\n"
                 << "polarity = \"" << glitch::name_of(point.group.polarity) << "\"\n"
                 << "slew_ps = " << toml_number(point.slew_ps) << "\n"
                 << "length_um = " << toml_number(point.length_um) << "\n"
                 << "coupled_length_um = " << toml_number(point.coupled_length_um) << "\n"
                 << "class = \"" << name_of(point.verdict) << "\"\n"
                 << "marginal = " << (point.marginal ? "true" : "false") << "\n";
        }
    }
    return text.str();
}

std::vector<ChosenPoint> read_points(const fs::path& file)
{
    if (!fs::is_regular_file(file))
        throw std::runtime_error("there is no file of check points " + file.string());
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error("cannot read " + file.string() + ": " + std::string(error.description()));
    }
    for (const auto& [key, value] : root)
        if (key.str() != "point")
            throw std::runtime_error(file.string() + " has the unknown key " + std::string(key.str()));
    const toml::array* list = root.get_as<toml::array>("point");
    if (!list || list->empty())
        throw std::runtime_error(file.string() + " holds no [[point]]");

    std::vector<ChosenPoint> points;
    for (std::size_t k = 0; k < list->size(); ++k) {
        const std::string at = file.string() + " point " + std::to_string(k + 1);
        const toml::table* table = (*list)[k].as_table();
        if (!table)
            throw std::runtime_error(at + " is not a table");
        const std::set<std::string> keys = {"cell", "pin", "polarity", "slew_ps", "length_um", "coupled_length_um", "class", "marginal"};
        for (const auto& [key, value] : *table)
            if (!keys.count(std::string(key.str())))
                throw std::runtime_error(at + " has the unknown key " + std::string(key.str()));
        auto text = [&](const char* key) {
            const auto value = table->get_as<std::string>(key);
            if (!value || value->get().empty())
                throw std::runtime_error(at + " needs " + key + " as a string");
            return value->get();
        };
        auto number = [&](const char* key) {
            const toml::node* node = table->get(key);
            const auto value = node ? node->value<double>() : std::nullopt;
            if (!value || !(*value > 0) || !std::isfinite(*value))
                throw std::runtime_error(at + " needs " + key + " as a number above 0");
            return *value;
        };
        ChosenPoint point;
        point.group.cell = text("cell");
        point.group.pin = text("pin");
        try {
            point.group.polarity = glitch::polarity_from(text("polarity"));
            point.verdict = class_from(text("class"));
        } catch (const std::invalid_argument& error) {
            throw std::runtime_error(at + ": " + error.what());
        }
        point.slew_ps = number("slew_ps");
        point.length_um = number("length_um");
        point.coupled_length_um = number("coupled_length_um");
        const auto marginal = table->get_as<bool>("marginal");
        if (!marginal)
            throw std::runtime_error(at + " needs marginal as true or false");
        point.marginal = marginal->get();
        if (point.coupled_length_um > point.length_um)
            throw std::runtime_error(at + " has Lc above L");
        points.push_back(point);
    }
    return points;
}

}
