#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "glitch/model.hpp"
#include "glitch/reference.hpp"
#include "glitch/validation.hpp"
#include "spice/cell_check.hpp"

namespace aglitch::study {

class StudyError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// PAPER TABLE

// The crosstalk at the cool and hot temperature and the TICN, in mV
struct Values {
    double cool_mv = 0;
    double hot_mv = 0;
    double ticn_mv = 0;
};

// One row of the paper's Table 4 as printed, its driver sizes such as 10X and 1X
struct PaperCase {
    int number = 0;
    std::string aggressor;
    std::string victim;
    double length_um = 0;
    double coupled_length_um = 0;
    Values values;
};

// The paper's crosstalk columns are at cool_c and hot_c, and its supply is vdd_v
struct PaperTable {
    std::string source;
    double cool_c = 0;
    double hot_c = 0;
    double vdd_v = 0;
    std::vector<PaperCase> cases;
};

// A printed TICN may lie this far from the difference of the printed crosstalks, since each is rounded to 1 mV alone
constexpr double printed_rounding_mv = 1.0;

// Cases 1 to the count that the file gives, in order. A case that is missing, extra or garbled fails naming it.
PaperTable read_paper_table(const std::filesystem::path& file);

// CASES ON THE KIT

struct StudyCase {
    PaperCase paper;
    bool reproduced = false;
    std::string aggressor_cell;
    std::string victim_cell;
    std::string reason;
};

// Every case by the sizes of [study]. A case whose victim size the kit lacks is not reproduced and keeps no cell. A
// size that [study] neither maps nor names absent fails naming its case.
std::vector<StudyCase> map_cases(const StudySettings& study, const PaperTable& paper);

const StudyCase& find_case(const std::vector<StudyCase>& cases, int number);

// Every kit cell that [study] maps a size to, named by its role and size
std::vector<spice::NamedCell> mapped_cells(const StudySettings& study);

// Fails naming the cell when the kit's cell list holds a cell that [study] names absent
void check_absent(const StudySettings& study, const std::vector<std::string>& cell_list);

// The glitch model and the reference deck take their aggressor from [cells] aggressor, so a case runs on a copy of the
// configuration that names its own
Config config_for(const Config& config, const std::string& aggressor_cell);

glitch::Point case_point(const Config& config, const StudyCase& item, double temperature_c);

// PREDICTIONS

struct Prediction {
    glitch::Glitch cool;
    glitch::Glitch hot;

    Values values() const { return {cool.peak * 1e3, hot.peak * 1e3, (hot.peak - cool.peak) * 1e3}; }
};

// Fails unless the paper's cool temperature is the ambient, where the aggressor side stays, and its hot one lies in
// the characterised range
void check_temperatures(const Config& config, const PaperTable& paper);

// Every reproduced case at the paper's cool and hot temperature, by case number
std::map<int, Prediction> predict_cases(const Config& config, const std::filesystem::path& tables, const PaperTable& paper,
                                        const std::vector<StudyCase>& cases, int jobs);

// TRENDS

// Crosstalk at the cool and at the hot temperature, and TICN
constexpr int quantities = 3;
using Changes = std::array<double, quantities>;

// -1, 0 or +1
int sign_of(double change);

Changes changes(const Values& from, const Values& to);

// One step of a chain, from the lower case along the axis to the higher
struct Step {
    int from = 0;
    int to = 0;
    std::string also;
    Changes paper{};
    Changes ours{};

    bool agrees(int quantity) const { return sign_of(paper[quantity]) == sign_of(ours[quantity]); }
};

struct Trend {
    std::string axis;
    std::vector<Step> steps;

    bool agrees(int quantity) const;
    int agreeing(int quantity) const;
};

// The size number of 10X
int size_number(const std::string& size);

// The configured chains, each checked to rise along its axis between reproduced cases with the drivers equal that the
// axis does not vary. What else differs between the two cases of a step is named in its also.
std::vector<Trend> trends(const StudySettings& study, const std::vector<StudyCase>& cases, const std::map<int, Values>& ours);

// NGSPICE CHECK

// The largest value of the [[spec]] row of that name in the limits file, which must be in mV
double spec_max_mv(const std::filesystem::path& limits, const std::string& name);

// A check case misses where its peak error at either temperature or its V_TICN error lies past its bound
bool misses(const glitch::Comparison& comparison, double peak_bound_mv, double vticn_bound_mv);

struct CheckRequest {
    std::filesystem::path runs;
    std::filesystem::path decks;
    glitch::ReferenceSources sources;
    int jobs = 1;
};

// The configured check cases in ngspice at the paper's cool and hot temperature, beside their predictions
glitch::ComparisonRuns check_cases(const Config& config, const PaperTable& paper, const std::vector<StudyCase>& cases,
                                            const std::map<int, Prediction>& predictions, const CheckRequest& request);

}
