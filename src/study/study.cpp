#include "study/study.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <memory>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "characterise/tables.hpp"
#include "glitch/parallel.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::study {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> case_keys = {"aggressor", "victim", "length_um", "coupled_length_um", "crosstalk_cool_mv", "crosstalk_hot_mv",
                                            "ticn_mv"};

std::string whole(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

bool is_size(const std::string& size)
{
    return size.size() >= 2 && size.back() == 'X' && size.front() != '0' &&
           std::all_of(size.begin(), size.end() - 1, [](char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; });
}

// PAPER TABLE READER

class CaseReader {
public:
    CaseReader(const toml::table& table, std::string where) : table_(table), where_(std::move(where)) {}

    double number(const std::string& key) const
    {
        const auto value = node(key).value<double>();
        if (!value || !std::isfinite(*value))
            fail(key + " is not a number");
        return *value;
    }

    std::string size(const std::string& key) const
    {
        const toml::node& found = node(key);
        if (!found.is_string() || !is_size(*found.value<std::string>()))
            fail(key + " is not a driver size such as 10X");
        return *found.value<std::string>();
    }

    void only_known() const
    {
        for (const auto& [key, value] : table_)
            if (std::find(case_keys.begin(), case_keys.end(), std::string(key.str())) == case_keys.end())
                fail("has the unknown key " + std::string(key.str()));
    }

    [[noreturn]] void fail(const std::string& what) const { throw StudyError(where_ + " " + what); }

private:
    const toml::node& node(const std::string& key) const
    {
        const toml::node* found = table_.get(key);
        if (!found)
            fail("has no " + key);
        return *found;
    }

    const toml::table& table_;
    std::string where_;
};

// TRENDS

double axis_value(const PaperCase& item, const std::string& axis)
{
    if (axis == "coupled_length")
        return item.coupled_length_um;
    if (axis == "line_length")
        return item.length_um;
    if (axis == "victim_drive")
        return size_number(item.victim);
    if (axis == "aggressor_drive")
        return size_number(item.aggressor);
    throw StudyError("there is no trend axis " + axis);
}

std::string axis_words(const std::string& axis)
{
    std::string words = axis;
    std::replace(words.begin(), words.end(), '_', ' ');
    return words;
}

// What else differs between two cases, other than the axis
std::string also_differs(const PaperCase& from, const PaperCase& to, const std::string& axis)
{
    std::vector<std::string> parts;
    if (axis != "line_length" && from.length_um != to.length_um)
        parts.push_back("line length " + whole(from.length_um) + " to " + whole(to.length_um) + " µm");
    if (axis != "coupled_length" && from.coupled_length_um != to.coupled_length_um)
        parts.push_back("coupled length " + whole(from.coupled_length_um) + " to " + whole(to.coupled_length_um) + " µm");
    if (axis != "victim_drive" && from.victim != to.victim)
        parts.push_back("victim " + from.victim + " to " + to.victim);
    if (axis != "aggressor_drive" && from.aggressor != to.aggressor)
        parts.push_back("aggressor " + from.aggressor + " to " + to.aggressor);
    std::string text;
    for (std::size_t k = 0; k < parts.size(); ++k)
        text += (k == 0 ? "" : k + 1 == parts.size() ? " and " : ", ") + parts[k];
    return text;
}

}

// PAPER TABLE

PaperTable read_paper_table(const fs::path& file)
{
    const std::string where = "the paper table " + file.string();
    if (!fs::is_regular_file(file))
        throw StudyError(where + " does not exist");
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw StudyError("cannot read " + where + ": " + std::string(error.description()));
    }
    for (const auto& [key, value] : root)
        if (key.str() != "source" && key.str() != "cases" && key.str() != "cool_c" && key.str() != "hot_c" && key.str() != "vdd_v" &&
            key.str() != "case")
            throw StudyError(where + " has the unknown key " + std::string(key.str()));

    PaperTable paper;
    const auto source = root["source"].value<std::string>();
    if (!source || source->empty())
        throw StudyError(where + " names no source");
    paper.source = *source;
    const toml::node* count = root.get("cases");
    if (!count || !count->is_integer() || *count->value<std::int64_t>() < 1)
        throw StudyError(where + " gives no count of cases as a whole number");
    const auto cool = root["cool_c"].value<double>();
    const auto hot = root["hot_c"].value<double>();
    if (!cool || !hot || !(*hot > *cool))
        throw StudyError(where + " needs cool_c and hot_c as numbers, hot_c above cool_c");
    paper.cool_c = *cool;
    paper.hot_c = *hot;
    const auto vdd = root["vdd_v"].value<double>();
    if (!vdd || !(*vdd > 0))
        throw StudyError(where + " needs vdd_v as a number above 0");
    paper.vdd_v = *vdd;
    const toml::table* rows = root["case"].as_table();
    if (!rows)
        throw StudyError(where + " has no case table");

    const int cases = static_cast<int>(*count->value<std::int64_t>());
    for (const auto& [key, value] : *rows) {
        const std::string name(key.str());
        const bool numbered = !name.empty() && name.front() != '0' &&
                              std::all_of(name.begin(), name.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; });
        if (!numbered || name.size() > 4 || std::stoi(name) > cases)
            throw StudyError(where + " has case " + name + ", which is not one of the cases 1 to " + std::to_string(cases));
    }
    for (int number = 1; number <= cases; ++number) {
        const std::string name = "case " + std::to_string(number);
        const toml::table* row = rows->get_as<toml::table>(std::to_string(number));
        if (!row)
            throw StudyError(where + " has no " + name);
        const CaseReader read(*row, where + ", " + name + ",");
        read.only_known();
        PaperCase item;
        item.number = number;
        item.aggressor = read.size("aggressor");
        item.victim = read.size("victim");
        item.length_um = read.number("length_um");
        item.coupled_length_um = read.number("coupled_length_um");
        item.values.cool_mv = read.number("crosstalk_cool_mv");
        item.values.hot_mv = read.number("crosstalk_hot_mv");
        item.values.ticn_mv = read.number("ticn_mv");
        if (!(item.length_um > 0) || !(item.coupled_length_um > 0) || item.coupled_length_um > item.length_um)
            read.fail("needs lengths above 0 with coupled_length_um at most length_um");
        const double difference = item.values.hot_mv - item.values.cool_mv;
        if (std::abs(item.values.ticn_mv - difference) > printed_rounding_mv)
            read.fail("gives a TICN of " + whole(item.values.ticn_mv) + " mV, more than " + whole(printed_rounding_mv) +
                      " mV from its crosstalks' difference of " + whole(difference) + " mV");
        paper.cases.push_back(item);
    }
    return paper;
}

// CASES ON THE KIT

std::vector<StudyCase> map_cases(const StudySettings& study, const PaperTable& paper)
{
    std::vector<StudyCase> cases;
    for (const PaperCase& row : paper.cases) {
        const std::string name = "case " + std::to_string(row.number);
        StudyCase item;
        item.paper = row;
        const auto aggressor = study.aggressors.find(row.aggressor);
        if (aggressor == study.aggressors.end())
            throw StudyError(name + " has the aggressor size " + row.aggressor + ", which [study] aggressors does not map to a cell");
        const auto absent = study.victims_absent.find(row.victim);
        const auto victim = study.victims.find(row.victim);
        if (absent != study.victims_absent.end()) {
            item.reason = "the kit has no " + absent->second + ", the " + row.victim + " victim, and no other cell stands in for it";
        } else if (victim != study.victims.end()) {
            item.reproduced = true;
            item.aggressor_cell = aggressor->second;
            item.victim_cell = victim->second;
        } else {
            throw StudyError(name + " has the victim size " + row.victim + ", which [study] neither maps to a cell nor names absent");
        }
        cases.push_back(item);
    }
    return cases;
}

const StudyCase& find_case(const std::vector<StudyCase>& cases, int number)
{
    for (const StudyCase& item : cases)
        if (item.paper.number == number)
            return item;
    throw StudyError("the paper table has no case " + std::to_string(number));
}

std::vector<spice::NamedCell> mapped_cells(const StudySettings& study)
{
    std::vector<spice::NamedCell> cells;
    for (const auto& [size, cell] : study.aggressors)
        cells.push_back({cell, "aggressor " + size});
    for (const auto& [size, cell] : study.victims)
        cells.push_back({cell, "victim " + size});
    return cells;
}

void check_absent(const StudySettings& study, const std::vector<std::string>& cell_list)
{
    for (const auto& [size, cell] : study.victims_absent)
        if (std::find(cell_list.begin(), cell_list.end(), cell) != cell_list.end())
            throw StudyError("the kit's cell list holds " + cell + ", which [study] victims_absent names as the missing " + size + " victim");
}

Config config_for(const Config& config, const std::string& aggressor_cell)
{
    const std::vector<std::string>& aggressors = config.cells.aggressors;
    if (std::find(aggressors.begin(), aggressors.end(), aggressor_cell) == aggressors.end())
        throw StudyError(aggressor_cell + " is not among the characterised aggressors of [cells]");
    Config copy = config;
    copy.cells.aggressor = aggressor_cell;
    return copy;
}

glitch::Point case_point(const Config& config, const StudyCase& item, double temperature_c)
{
    if (!item.reproduced)
        throw StudyError("case " + std::to_string(item.paper.number) + " is not reproduced: " + item.reason);
    glitch::Point point;
    point.cell = item.victim_cell;
    point.pin = config.study.pin;
    point.polarity = glitch::polarity_from(config.study.polarity);
    point.slew_ps = config.study.slew_ps;
    point.length_um = item.paper.length_um;
    point.coupled_length_um = item.paper.coupled_length_um;
    point.temperature_c = temperature_c;
    return point;
}

// PREDICTIONS

void check_temperatures(const Config& config, const PaperTable& paper)
{
    if (paper.cool_c != config.kit.ambient_c)
        throw StudyError("the paper's cool temperature " + whole(paper.cool_c) + " C is not the ambient of [kit], " +
                         whole(config.kit.ambient_c) + " C, where the aggressor side stays");
    if (paper.hot_c > config.temperatures_c.back())
        throw StudyError("the paper's hot temperature " + whole(paper.hot_c) + " C lies above the characterised " +
                         whole(config.temperatures_c.back()) + " C");
}

std::map<int, Prediction> predict_cases(const Config& config, const fs::path& tables, const PaperTable& paper,
                                        const std::vector<StudyCase>& cases, int jobs)
{
    check_temperatures(config, paper);

    // one library for each aggressor that a reproduced case takes
    std::map<std::string, Config> configs;
    std::map<std::string, std::unique_ptr<glitch::CellLibrary>> libraries;
    std::vector<const StudyCase*> reproduced;
    for (const StudyCase& item : cases) {
        if (!item.reproduced)
            continue;
        reproduced.push_back(&item);
        if (configs.count(item.aggressor_cell))
            continue;
        const Config& own = configs.emplace(item.aggressor_cell, config_for(config, item.aggressor_cell)).first->second;
        glitch::require_tables(own, tables);
        libraries[item.aggressor_cell] = std::make_unique<glitch::CellLibrary>(own, tables);
    }

    std::vector<Prediction> predictions(reproduced.size());
    glitch::in_parallel(2 * reproduced.size(), jobs, [&](std::size_t k) {
        const StudyCase& item = *reproduced[k / 2];
        const bool hot = k % 2 == 1;
        const glitch::Point point = case_point(config, item, hot ? paper.hot_c : paper.cool_c);
        const glitch::Glitch glitch = glitch::predict(configs.at(item.aggressor_cell), *libraries.at(item.aggressor_cell), point).glitch;
        (hot ? predictions[k / 2].hot : predictions[k / 2].cool) = glitch;
    });

    std::map<int, Prediction> by_case;
    for (std::size_t k = 0; k < reproduced.size(); ++k)
        by_case[reproduced[k]->paper.number] = predictions[k];
    return by_case;
}

// TRENDS

int sign_of(double change) { return change > 0 ? 1 : change < 0 ? -1 : 0; }

Changes changes(const Values& from, const Values& to)
{
    return {to.cool_mv - from.cool_mv, to.hot_mv - from.hot_mv, to.ticn_mv - from.ticn_mv};
}

bool Trend::agrees(int quantity) const { return agreeing(quantity) == static_cast<int>(steps.size()); }

int Trend::agreeing(int quantity) const
{
    return static_cast<int>(std::count_if(steps.begin(), steps.end(), [&](const Step& step) { return step.agrees(quantity); }));
}

int size_number(const std::string& size)
{
    if (!is_size(size))
        throw StudyError(size + " is not a driver size such as 10X");
    return std::stoi(size.substr(0, size.size() - 1));
}

std::vector<Trend> trends(const StudySettings& study, const std::vector<StudyCase>& cases, const std::map<int, Values>& ours)
{
    std::vector<Trend> result;
    for (const StudyTrend& configured : study.trends) {
        const std::string& axis = configured.axis;
        const std::string where = "the " + axis_words(axis) + " trend";
        Trend trend{axis, {}};
        for (const std::vector<int>& chain : configured.chains) {
            for (std::size_t k = 0; k + 1 < chain.size(); ++k) {
                const StudyCase& from = find_case(cases, chain[k]);
                const StudyCase& to = find_case(cases, chain[k + 1]);
                const std::string step_name = "case " + std::to_string(chain[k]) + " to case " + std::to_string(chain[k + 1]);
                for (const StudyCase* item : {&from, &to})
                    if (!item->reproduced)
                        throw StudyError(where + " takes case " + std::to_string(item->paper.number) + ", which is not reproduced: " +
                                         item->reason);
                if (!(axis_value(to.paper, axis) > axis_value(from.paper, axis)))
                    throw StudyError(where + " steps from " + step_name + ", which does not rise in " + axis_words(axis));
                const bool aggressors_equal = from.paper.aggressor == to.paper.aggressor;
                const bool victims_equal = from.paper.victim == to.paper.victim;
                if ((axis != "aggressor_drive" && !aggressors_equal) || (axis != "victim_drive" && !victims_equal))
                    throw StudyError(where + " steps from " + step_name + ", whose drivers differ outside the trend");
                for (int number : {chain[k], chain[k + 1]})
                    if (!ours.count(number))
                        throw StudyError(where + " has no prediction of case " + std::to_string(number));

                Step step;
                step.from = chain[k];
                step.to = chain[k + 1];
                step.also = also_differs(from.paper, to.paper, axis);
                step.paper = changes(from.paper.values, to.paper.values);
                step.ours = changes(ours.at(step.from), ours.at(step.to));
                trend.steps.push_back(step);
            }
        }
        result.push_back(trend);
    }
    return result;
}

// NGSPICE CHECK

double spec_max_mv(const fs::path& limits, const std::string& name)
{
    const std::string where = "the limits file " + limits.string();
    if (!fs::is_regular_file(limits))
        throw StudyError(where + " does not exist");
    toml::table root;
    try {
        root = toml::parse_file(limits.string());
    } catch (const toml::parse_error& error) {
        throw StudyError("cannot read " + where + ": " + std::string(error.description()));
    }
    const toml::array* rows = root["spec"].as_array();
    if (!rows)
        throw StudyError(where + " holds no [[spec]] rows");
    for (const toml::node& node : *rows) {
        const toml::table* row = node.as_table();
        if (!row || row->get_as<std::string>("name") == nullptr || **row->get_as<std::string>("name") != name)
            continue;
        const auto unit = (*row)["unit"].value<std::string>();
        const auto most = (*row)["max"].value<double>();
        if (!unit || *unit != "mV")
            throw StudyError(where + " gives the [[spec]] row " + name + " in " + unit.value_or("no unit") + ", not mV");
        if (!most || !(*most > 0))
            throw StudyError(where + " gives the [[spec]] row " + name + " no max above 0");
        return *most;
    }
    throw StudyError(where + " holds no [[spec]] row " + name);
}

bool misses(const glitch::Comparison& comparison, double peak_bound_mv, double vticn_bound_mv)
{
    const double peak_mv = std::abs(comparison.peak_error()) * 1e3;
    const double vticn_mv = std::abs(comparison.vticn_error()) * 1e3;
    if (!std::isfinite(peak_mv) || !std::isfinite(vticn_mv))
        throw StudyError("a check figure of " + glitch::describe(comparison.point) + " is not a number");
    return peak_mv > peak_bound_mv || vticn_mv > vticn_bound_mv;
}

glitch::ComparisonRuns check_cases(const Config& config, const PaperTable& paper, const std::vector<StudyCase>& cases,
                                            const std::map<int, Prediction>& predictions, const CheckRequest& request)
{
    check_temperatures(config, paper);
    std::vector<const StudyCase*> checked;
    for (int number : config.study.check_cases) {
        const StudyCase& item = find_case(cases, number);
        if (!item.reproduced)
            throw StudyError("the check takes case " + std::to_string(number) + ", which is not reproduced: " + item.reason);
        if (!predictions.count(number))
            throw StudyError("the check has no prediction of case " + std::to_string(number));
        checked.push_back(&item);
    }

    std::vector<Config> configs;
    for (const StudyCase* item : checked)
        configs.push_back(config_for(config, item->aggressor_cell));
    std::vector<glitch::ReferencePoint> references;
    for (std::size_t k = 0; k < checked.size(); ++k) {
        const StudyCase& item = *checked[k];
        for (bool hot : {true, false}) {
            const glitch::Point point = case_point(config, item, hot ? paper.hot_c : paper.cool_c);
            const fs::path folder = request.runs / ("case_" + std::to_string(item.paper.number) + (hot ? "_hot" : "_cool"));
            references.push_back({&configs[k], point, folder});
        }
    }
    const glitch::StoredRunOutcomes done = glitch::run_references(request.sources, request.decks.string(), references, request.runs, request.jobs);
    const std::vector<spice::Outcome>& outcomes = done.outcomes;

    std::vector<glitch::Comparison> comparisons;
    for (std::size_t k = 0; k < checked.size(); ++k) {
        const StudyCase& item = *checked[k];
        const Prediction& prediction = predictions.at(item.paper.number);
        glitch::Comparison comparison;
        comparison.point = case_point(config, item, paper.hot_c);
        comparison.predicted_hot = prediction.hot;
        comparison.predicted_cold = prediction.cool;
        comparison.reference_hot = glitch::reference_glitch(configs[k], comparison.point, outcomes[2 * k]);
        comparison.reference_cold = glitch::reference_glitch(configs[k], case_point(config, item, paper.cool_c), outcomes[2 * k + 1]);
        comparisons.push_back(comparison);
    }
    return {comparisons, done.store_runs, done.runs};
}

}
