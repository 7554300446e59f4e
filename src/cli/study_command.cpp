#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

#include <boost/program_options.hpp>

#include "cli/commands.hpp"
#include "cli/options.hpp"
#include "config/config.hpp"
#include "spice/cell_check.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"
#include "study/study.hpp"

namespace aglitch {

namespace {

namespace options = boost::program_options;
namespace fs = std::filesystem;

std::string listed(const std::vector<std::string>& items)
{
    std::string text;
    for (std::size_t k = 0; k < items.size(); ++k)
        text += (k == 0 ? "" : k + 1 == items.size() ? " and " : ", ") + items[k];
    return text;
}

std::string signed_mv(double value, int decimals)
{
    const std::string text = fixed(value, decimals);
    return value > 0 ? "+" + text : text;
}

std::string temperature(double value) { return fixed(value, 0) + " °C"; }

std::vector<std::string> quantity_names(const study::PaperTable& paper)
{
    return {"crosstalk at " + temperature(paper.cool_c), "crosstalk at " + temperature(paper.hot_c), "TICN"};
}

// Case numbers, a run of consecutive ones written as its ends
std::string numbers_text(const std::vector<int>& numbers)
{
    const bool consecutive = numbers.size() > 2 && numbers.back() - numbers.front() + 1 == static_cast<int>(numbers.size());
    if (consecutive)
        return std::to_string(numbers.front()) + " to " + std::to_string(numbers.back());
    std::vector<std::string> words;
    for (int number : numbers)
        words.push_back(std::to_string(number));
    return listed(words);
}

// DESIGN

// Sizes in rising order, 5X before 10X
std::vector<std::pair<std::string, std::string>> by_size(const std::map<std::string, std::string>& cells)
{
    std::vector<std::pair<std::string, std::string>> sorted(cells.begin(), cells.end());
    std::sort(sorted.begin(), sorted.end(),
              [](const auto& a, const auto& b) { return study::size_number(a.first) < study::size_number(b.first); });
    return sorted;
}

std::string design(const Config& config, const study::PaperTable& paper, const std::vector<study::StudyCase>& cases)
{
    const StudySettings& study = config.study;
    std::ostringstream text;
    text << "## Design\n\n"
         << "The paper's driver sizes map to kit cells as below. The victim drives the " << study.pin << " pin of " << config.cells.receiver
         << ", and the aggressor drives the " << config.cells.aggressor_receiver_pin << " pin of another " << config.cells.receiver
         << ". Every mapped cell is in the kit's cell list, its SPICE netlist and its six Liberty files, which the command checks at every "
            "run as `aglitch wire` checks its cells.\n\n"
         << "| role | paper size | kit cell |\n|---|---|---|\n";
    for (const auto& [size, cell] : by_size(study.aggressors))
        text << "| aggressor | " << size << " | " << cell << " |\n";
    for (const auto& [size, cell] : by_size(study.victims))
        text << "| victim | " << size << " | " << cell << " |\n";
    for (const auto& [size, cell] : by_size(study.victims_absent))
        text << "| victim | " << size << " | none, the kit has no " << cell << " |\n";

    std::vector<int> missing;
    std::vector<std::string> reasons;
    for (const study::StudyCase& item : cases)
        if (!item.reproduced) {
            missing.push_back(item.paper.number);
            if (std::find(reasons.begin(), reasons.end(), item.reason) == reasons.end())
                reasons.push_back(item.reason);
        }
    std::vector<std::string> unused;
    for (const auto& [size, cell] : by_size(study.aggressors))
        if (std::none_of(cases.begin(), cases.end(), [&](const study::StudyCase& item) { return item.reproduced && item.paper.aggressor == size; }))
            unused.push_back(size + " (" + cell + ")");

    text << "\n- The victim is held " << (study.polarity == "held_low" ? "low and the aggressor line rises, the positive glitch of the paper's figure 1"
                                                                      : "high and the aggressor line falls, the negative glitch of the paper's figure 2")
         << ". The paper drives its aggressor line with an inverter and we with a buffer, so our aggressor input takes the opposite edge "
            "to the paper's.\n"
         << "- The paper measures V_xtalk at the input of a six-stage inverter chain. We take the glitch peak at " << study.pin << " of "
         << config.cells.receiver << ", since " << study.pin_reason
         << ". What we compare is therefore the disturbance at the input of the receiver's first gate, not an upset of the receiver.\n"
         << "- The aggressor input slew is " << fixed(study.slew_ps, 0) << " ps (20 to 80 %), since " << study.slew_reason << ".\n"
         << "- The victim driver, its line and its receiver are at " << temperature(paper.cool_c) << " and at " << temperature(paper.hot_c)
         << ", and the aggressor side stays at " << temperature(config.kit.ambient_c)
         << ", as in the glitch tables. TICN is the peak at the hot temperature less the peak at the cool one.\n"
         << "- The paper runs 22 nm predictive models at " << fixed(paper.vdd_v, 1) << " V on its global line. We run the kit's cells at "
         << fixed(config.kit.vdd, 1) << " V on Metal3. The magnitudes therefore differ, and we compare only the sign of each trend.\n";
    if (!missing.empty())
        text << "- Cases " << numbers_text(missing) << " are not reproduced, because " << listed(reasons)
             << ". The kit's cell list confirms the missing cell.\n";
    if (!unused.empty())
        text << "- The aggressor " << listed(unused) << " appears in no reproduced case. Its stage tables are characterised all the same.\n";
    return text.str() + "\n";
}

// CASES

std::string case_rows(const Config& config, const study::PaperTable& paper_table, const std::vector<study::StudyCase>& cases,
                      const std::map<int, study::Prediction>& predictions)
{
    const std::string cool = temperature(paper_table.cool_c);
    const std::string hot = temperature(paper_table.hot_c);
    std::ostringstream text;
    text << "## Cases\n\n"
         << "Crosstalk and TICN in mV, the paper's at " << fixed(paper_table.vdd_v, 1) << " V beside ours at " << fixed(config.kit.vdd, 1)
         << " V.\n\n"
         << "| case | agg./vic. | L/Lc (µm) | kit cells | paper " << cool << " | paper " << hot << " | paper TICN | ours " << cool << " | ours "
         << hot << " | ours TICN |\n"
         << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const study::StudyCase& item : cases) {
        const study::PaperCase& paper = item.paper;
        text << "| " << paper.number << " | " << paper.aggressor << "/" << paper.victim << " | " << fixed(paper.length_um, 0) << "/"
             << fixed(paper.coupled_length_um, 0) << " | ";
        if (item.reproduced) {
            const study::Values ours = predictions.at(paper.number).values();
            text << item.aggressor_cell << ", " << item.victim_cell << " | ";
            text << fixed(paper.values.cool_mv, 0) << " | " << fixed(paper.values.hot_mv, 0) << " | " << fixed(paper.values.ticn_mv, 0) << " | "
                 << fixed(ours.cool_mv, 1) << " | " << fixed(ours.hot_mv, 1) << " | " << fixed(ours.ticn_mv, 1) << " |\n";
        } else {
            text << "not reproduced | " << fixed(paper.values.cool_mv, 0) << " | " << fixed(paper.values.hot_mv, 0) << " | "
                 << fixed(paper.values.ticn_mv, 0) << " | | | |\n";
        }
    }
    return text.str() + "\n";
}

// TRENDS

std::string chains_of(const study::Trend& trend)
{
    std::vector<std::string> chains;
    std::string chain;
    int last = 0;
    for (const study::Step& step : trend.steps) {
        if (chain.empty() || step.from != last) {
            if (!chain.empty())
                chains.push_back(chain);
            chain = std::to_string(step.from);
        }
        chain += " to " + std::to_string(step.to);
        last = step.to;
    }
    if (!chain.empty())
        chains.push_back(chain);
    return listed(chains);
}

std::string axis_words(const std::string& axis)
{
    std::string words = axis;
    std::replace(words.begin(), words.end(), '_', ' ');
    return words;
}

std::string trend_rows(const study::PaperTable& paper, const std::vector<study::Trend>& trends)
{
    const std::vector<std::string> names = quantity_names(paper);
    std::ostringstream text;
    text << "## Trends\n\n"
         << "Each trend is made by the cases named, each step rising along its axis with the drivers equal that the trend does not vary. "
            "A trend's sign agrees where the paper's change and ours have the same sign at every step.\n\n"
         << "| trend | cases | " << names[0] << " | " << names[1] << " | " << names[2] << " |\n|---|---|---|---|---|\n";
    for (const study::Trend& trend : trends) {
        text << "| " << axis_words(trend.axis) << " | " << chains_of(trend) << " |";
        for (int quantity = 0; quantity < study::quantities; ++quantity) {
            if (trend.agrees(quantity))
                text << " agrees |";
            else if (trend.steps.size() == 1)
                text << " differs |";
            else
                text << " differs in " << trend.steps.size() - trend.agreeing(quantity) << " of " << trend.steps.size() << " steps |";
        }
        text << "\n";
    }

    text << "\nThe change at each step, the paper's and ours, in mV.\n\n"
         << "| trend | step | also differs | " << names[0] << " | " << names[1] << " | " << names[2] << " |\n"
         << "|---|---|---|---|---|---|\n";
    for (const study::Trend& trend : trends)
        for (const study::Step& step : trend.steps) {
            text << "| " << axis_words(trend.axis) << " | " << step.from << " to " << step.to << " | " << (step.also.empty() ? "nothing" : step.also)
                 << " |";
            for (int quantity = 0; quantity < study::quantities; ++quantity)
                text << " " << signed_mv(step.paper[quantity], 0) << " / " << signed_mv(step.ours[quantity], 1)
                     << (step.agrees(quantity) ? "" : ", differs") << " |";
            text << "\n";
        }
    return text.str() + "\n";
}

// NGSPICE CHECK

struct CheckResult {
    bool run = false;
    double peak_bound_mv = 0;
    double vticn_bound_mv = 0;
    std::vector<glitch::Comparison> comparisons;
    int store_runs = 0;
    int reference_runs = 0;
    std::string limits;
    std::string sources;

    bool misses(const glitch::Comparison& comparison) const { return study::misses(comparison, peak_bound_mv, vticn_bound_mv); }

    bool passed() const
    {
        return std::none_of(comparisons.begin(), comparisons.end(), [&](const glitch::Comparison& c) { return misses(c); });
    }
};

std::string check_rows(const Config& config, const study::PaperTable& paper, const std::vector<study::StudyCase>& cases, const CheckResult& check)
{
    std::ostringstream text;
    text << "## Second simulation in ngspice\n\n";
    if (!check.run) {
        text << "This run did not run the check. `aglitch study --check` runs cases " << numbers_text(config.study.check_cases)
             << " in ngspice.\n\n";
        return text.str();
    }
    text << "`aglitch study --check` runs cases " << numbers_text(config.study.check_cases)
         << " at transistor level on the glitch bench's reference deck, with the aggressor cell of each case, at both temperatures. "
            "The bounds are the glitch bounds of the accuracy report, read from the [[spec]] rows "
         << config.study.peak_limit << " and " << config.study.vticn_limit << " of " << check.limits << ": " << fixed(check.peak_bound_mv, 0)
         << " mV on the peak at each temperature and " << fixed(check.vticn_bound_mv, 0) << " mV on V_TICN.\n\n"
         << "| case | kit cells | peak at " << temperature(paper.cool_c) << ", ngspice / model (mV) | peak at " << temperature(paper.hot_c)
         << ", ngspice / model (mV) | V_TICN, ngspice / model (mV) | worst peak error (mV) | V_TICN error (mV) |\n|---|---|---|---|---|---|---|\n";
    for (std::size_t k = 0; k < check.comparisons.size(); ++k) {
        const glitch::Comparison& c = check.comparisons[k];
        const study::StudyCase& item = study::find_case(cases, config.study.check_cases[k]);
        text << "| " << item.paper.number << " | " << item.aggressor_cell << ", " << item.victim_cell << " | " << fixed(c.reference_cold.peak * 1e3, 1)
             << " / " << fixed(c.predicted_cold.peak * 1e3, 1) << " | " << fixed(c.reference_hot.peak * 1e3, 1) << " / "
             << fixed(c.predicted_hot.peak * 1e3, 1) << " | " << fixed(c.reference_vticn() * 1e3, 2) << " / " << fixed(c.predicted_vticn() * 1e3, 2)
             << " | " << signed_mv(c.peak_error() * 1e3, 2) << " | " << signed_mv(c.vticn_error() * 1e3, 2) << " |\n";
    }
    if (check.passed()) {
        text << "\n" << (check.comparisons.size() == 2 ? "Both cases lie" : "Every case lies") << " within both bounds.\n\n";
    } else {
        std::vector<std::string> missed;
        for (std::size_t k = 0; k < check.comparisons.size(); ++k)
            if (check.misses(check.comparisons[k]))
                missed.push_back(std::to_string(config.study.check_cases[k]));
        text << "\nCase " << listed(missed) << " misses a bound.\n\n";
    }
    text << "The reference decks take " << check.sources << ". ngspice ran " << check.store_runs << (check.store_runs == 1 ? " store run" : " store runs")
         << " and " << check.reference_runs << " reference runs.\n\n";
    return text.str();
}

}

int run_study(const std::vector<std::string>& arguments)
{
    options::options_description described("aglitch study");
    described.add_options()("help", "this text")
        ("config", options::value<std::string>()->default_value("config/aglitch.toml"), "configuration")
        ("tables", options::value<std::string>()->default_value("build/characterise"), "characterised tables")
        ("report", options::value<std::string>()->default_value("reports/table4.md"), "report to write")
        ("check", "run the configured check cases in ngspice as well, against the glitch bounds of the locked limits")
        ("runs", options::value<std::string>()->default_value("build/runs/study"), "run folders of the check")
        ("decks", options::value<std::string>()->default_value("decks"), "deck templates")
        ("header", options::value<std::string>(), "models header of the corner for the check (default: the kit's, built here)")
        ("netlist", options::value<std::string>(), "SPICE netlist of the cells for the check (default: the kit's)")
        ("jobs", options::value<int>()->default_value(spice::default_jobs()), "solver threads and ngspice runs at once");
    options::variables_map values;
    if (!parse_options(arguments, described, values))
        return 0;
    const bool checking = values.count("check") > 0;

    // PAPER, CASES AND KIT CELLS, BEFORE ANYTHING IS WRITTEN
    const Config config = load_config(values["config"].as<std::string>());
    const study::PaperTable paper = study::read_paper_table(config.study.paper_table);
    const std::vector<study::StudyCase> cases = study::map_cases(config.study, paper);
    study::check_temperatures(config, paper);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    spice::check_cells(kit.root, study::mapped_cells(config.study));
    study::check_absent(config.study, spice::cell_list(kit.root));

    CheckResult check;
    if (checking) {
        check.limits = config.study.limits;
        check.peak_bound_mv = study::spec_max_mv(config.study.limits, config.study.peak_limit);
        check.vticn_bound_mv = study::spec_max_mv(config.study.limits, config.study.vticn_limit);
        spice::ngspice_binary();
    }

    // PREDICTIONS AND TRENDS
    const int jobs = values["jobs"].as<int>();
    const std::map<int, study::Prediction> predictions = study::predict_cases(config, values["tables"].as<std::string>(), paper, cases, jobs);
    std::map<int, study::Values> ours;
    for (const auto& [number, prediction] : predictions)
        ours[number] = prediction.values();
    const std::vector<study::Trend> trends = study::trends(config.study, cases, ours);

    // CHECK
    if (checking) {
        study::CheckRequest request;
        request.runs = values["runs"].as<std::string>();
        request.decks = values["decks"].as<std::string>();
        request.sources = corner_sources(config, values);
        request.jobs = jobs;
        check.sources = request.sources.described;
        const glitch::ComparisonRuns compared = study::check_cases(config, paper, cases, predictions, request);
        check.comparisons = compared.comparisons;
        check.store_runs = compared.store_runs;
        check.reference_runs = compared.reference_runs;
        check.run = true;
    }

    // REPORT
    std::string command = "aglitch study";
    for (const std::string& argument : arguments)
        command += " " + argument;
    std::ostringstream text;
    text << "# Table 4 of the reference paper on SG13G2\n\n"
         << "This note is generated by `aglitch study`. We predict the cases of " << paper.source
         << ", with our solver on the characterised tables. The values are for comparison only and pass nothing.\n\n"
         << design(config, paper, cases) << case_rows(config, paper, cases, predictions) << trend_rows(paper, trends) << check_rows(config, paper, cases, check)
         << "## Run\n\nGenerated by `aglitch study` in the run `" << command << "`, from the tables in " << values["tables"].as<std::string>()
         << " and the paper's values in " << config.study.paper_table << ".\n";
    write_atomically(values["report"].as<std::string>(), text.str());

    // FIGURES
    for (const auto& [number, values_of] : ours)
        std::cerr << "case " << number << ": " << fixed(values_of.cool_mv, 1) << " mV at " << temperature(paper.cool_c) << ", "
                  << fixed(values_of.hot_mv, 1) << " mV at " << temperature(paper.hot_c) << ", TICN " << fixed(values_of.ticn_mv, 1) << " mV\n";
    if (!checking)
        return 0;
    double peak = 0;
    double vticn = 0;
    for (const glitch::Comparison& comparison : check.comparisons) {
        peak = std::max(peak, std::abs(comparison.peak_error()) * 1e3);
        vticn = std::max(vticn, std::abs(comparison.vticn_error()) * 1e3);
    }
    std::cout << "study_peak_error_mv = " << peak << "\n" << "study_vticn_error_mv = " << vticn << "\n";
    if (!check.passed()) {
        std::cerr << "aglitch study: a check case misses the glitch bounds, as " << values["report"].as<std::string>() << " shows\n";
        return 1;
    }
    return 0;
}

}
