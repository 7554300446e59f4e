#include "config/config.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <toml++/toml.hpp>

namespace aglitch {

namespace {

// One table of the file. Every key it holds must be read, so a misspelt or stray key is an error that names it.
class Section {
public:
    Section(const toml::table& table, std::string path) : table_(table), path_(std::move(path)) {}

    const std::string& path() const { return path_; }

    const toml::node& node(const std::string& key)
    {
        read_.insert(key);
        const toml::node* found = table_.get(key);
        if (!found)
            fail("has no " + key);
        return *found;
    }

    bool has(const std::string& key) const { return table_.contains(key); }

    double number(const std::string& key)
    {
        if (auto value = node(key).value<double>())
            return *value;
        fail(key + " is not a number");
    }

    double positive(const std::string& key)
    {
        const double value = number(key);
        if (!(value > 0) || !std::isfinite(value))
            fail(key + " must be above 0, not " + std::to_string(value));
        return value;
    }

    long count(const std::string& key)
    {
        const toml::node& found = node(key);
        if (!found.is_integer())
            fail(key + " must be a whole number");
        const long value = static_cast<long>(*found.value<std::int64_t>());
        if (value < 1)
            fail(key + " must be 1 or more, not " + std::to_string(value));
        return value;
    }

    std::string text(const std::string& key)
    {
        const toml::node& found = node(key);
        if (!found.is_string() || found.value<std::string>()->empty())
            fail("needs " + key + " as a string");
        return *found.value<std::string>();
    }

    Level level(const std::string& key) { return level_of(text(key), key); }

    std::vector<double> numbers(const std::string& key)
    {
        const toml::array* array = node(key).as_array();
        if (!array || array->empty())
            fail("needs " + key + " as a list of numbers");
        std::vector<double> values;
        for (const toml::node& element : *array) {
            auto value = element.value<double>();
            if (!value)
                fail(key + " holds a value that is not a number");
            values.push_back(*value);
        }
        return values;
    }

    std::vector<std::string> texts(const std::string& key)
    {
        const toml::array* array = node(key).as_array();
        if (!array || array->empty())
            fail("needs " + key + " as a list of strings");
        std::vector<std::string> values;
        for (const toml::node& element : *array) {
            if (!element.is_string())
                fail(key + " holds a value that is not a string");
            values.push_back(*element.value<std::string>());
        }
        return values;
    }

    // A table of pin = "low" or "high"
    std::map<std::string, Level> levels(const std::string& key)
    {
        const toml::table* table = node(key).as_table();
        if (!table)
            fail("needs " + key + " as a table of pin = \"low\" or \"high\"");
        std::map<std::string, Level> values;
        for (const auto& [pin, value] : *table) {
            if (!value.is_string())
                fail(key + "." + std::string(pin.str()) + " must be \"low\" or \"high\"");
            values[std::string(pin.str())] = level_of(*value.value<std::string>(), key + "." + std::string(pin.str()));
        }
        return values;
    }

    // A table of name = "text", none empty
    std::map<std::string, std::string> named_texts(const std::string& key)
    {
        const toml::table* table = node(key).as_table();
        if (!table || table->empty())
            fail("needs " + key + " as a table of name = \"text\"");
        std::map<std::string, std::string> values;
        for (const auto& [name, value] : *table) {
            if (!value.is_string() || value.value<std::string>()->empty())
                fail(key + "." + std::string(name.str()) + " must be a string");
            values[std::string(name.str())] = *value.value<std::string>();
        }
        return values;
    }

    // A list of whole numbers of 1 or more
    std::vector<int> counts(const std::string& key)
    {
        const toml::array* array = node(key).as_array();
        if (!array || array->empty())
            fail("needs " + key + " as a list of whole numbers");
        return counts_of(*array, key);
    }

    std::vector<int> counts_of(const toml::array& array, const std::string& key) const
    {
        std::vector<int> values;
        for (const toml::node& element : array) {
            if (!element.is_integer() || *element.value<std::int64_t>() < 1)
                fail(key + " holds a value that is not a whole number of 1 or more");
            values.push_back(static_cast<int>(*element.value<std::int64_t>()));
        }
        return values;
    }

    Section section(const std::string& key)
    {
        const toml::table* table = node(key).as_table();
        if (!table)
            fail(key + " is not a table");
        return Section(*table, path_.empty() ? key : path_ + "." + key);
    }

    std::vector<std::string> keys() const
    {
        std::vector<std::string> names;
        for (const auto& [key, value] : table_)
            names.push_back(std::string(key.str()));
        return names;
    }

    // Every key left unread is unknown
    void finish() const
    {
        for (const auto& [key, value] : table_)
            if (!read_.count(std::string(key.str())))
                throw ConfigError("configuration [" + path_ + "] has the unknown key " + std::string(key.str()));
    }

    [[noreturn]] void fail(const std::string& what) const { throw ConfigError("configuration [" + path_ + "] " + what); }

private:
    Level level_of(const std::string& word, const std::string& key) const
    {
        if (word == "low")
            return Level::low;
        if (word == "high")
            return Level::high;
        fail(key + " takes \"low\" or \"high\", not \"" + word + "\"");
    }

    const toml::table& table_;
    std::string path_;
    std::set<std::string> read_;
};

void ascending(const Section& section, const std::vector<double>& values, const std::string& key)
{
    for (std::size_t index = 1; index < values.size(); ++index)
        if (!(values[index] > values[index - 1]))
            section.fail(key + " must rise strictly");
}

void distinct(const Section& section, const std::vector<std::string>& values, const std::string& key)
{
    std::set<std::string> seen;
    for (const std::string& value : values)
        if (!seen.insert(value).second)
            section.fail(key + " names " + value + " twice");
}

PaperGeometry paper(Section table)
{
    PaperGeometry geometry;
    geometry.width_nm = table.positive("width_nm");
    geometry.spacing_nm = table.positive("spacing_nm");
    geometry.thickness_nm = table.positive("thickness_nm");
    geometry.height_nm = table.positive("height_nm");
    geometry.dielectric_constant = table.positive("dielectric_constant");
    geometry.resistivity_ohm_nm = table.positive("resistivity_ohm_nm");
    table.finish();
    return geometry;
}

VictimState victim_state(Section table)
{
    VictimState state;
    state.output = table.text("output");
    state.data = table.text("data");
    state.clock = table.text("clock");
    state.clock_idle = table.level("clock_idle");
    state.inputs = table.has("inputs") ? table.levels("inputs") : std::map<std::string, Level>{};
    state.open = table.has("open") ? table.texts("open") : std::vector<std::string>{};
    std::set<std::string> pins = {state.output, state.data, state.clock};
    for (const auto& [pin, level] : state.inputs)
        if (!pins.insert(pin).second)
            table.fail("inputs names " + pin + ", which has a role already");
    for (const std::string& pin : state.open)
        if (!pins.insert(pin).second)
            table.fail("open names " + pin + ", which has a role already");
    table.finish();
    return state;
}

void within(const Section& section, double value, const std::vector<double>& range, const std::string& key, const std::string& what)
{
    if (value < range.front() || value > range.back())
        section.fail(key + " = " + std::to_string(value) + " lies outside " + what + ", " + std::to_string(range.front()) + " to " +
                     std::to_string(range.back()));
}

void named_in(const Section& section, const std::string& name, const std::vector<std::string>& names, const std::string& key,
              const std::string& what)
{
    if (std::find(names.begin(), names.end(), name) == names.end())
        section.fail(key + " = \"" + name + "\" is no " + what);
}

// The point must be one that the glitch bench could draw, so that its V_TICN is judged as the bench judges it
HeatingPoint heating_point(Section table, const Config& config)
{
    HeatingPoint point;
    point.cell = table.text("cell");
    point.pin = table.text("pin");
    point.polarity = table.text("polarity");
    point.slew_ps = table.positive("slew_ps");
    point.length_um = table.positive("length_um");
    point.coupled_length_um = table.positive("coupled_length_um");
    point.temperature_c = table.positive("temperature_c");
    table.finish();

    named_in(table, point.cell, config.cells.victims, "cell", "victim of [cells]");
    named_in(table, point.pin, config.cells.receiver_pins, "pin", "receiver pin of [cells]");
    named_in(table, point.polarity, config.cells.polarities, "polarity", "polarity of [cells]");
    within(table, point.slew_ps, config.grid.slew_ps, "slew_ps", "the slew grid");
    within(table, point.length_um, config.grid.length_um, "length_um", "the L grid");
    within(table, point.coupled_length_um, config.grid.coupled_length_um, "coupled_length_um", "the Lc grid");
    if (point.coupled_length_um > point.length_um)
        table.fail("coupled_length_um is above length_um");
    if (!(point.temperature_c > config.kit.ambient_c) || point.temperature_c > config.temperatures_c.back())
        table.fail("temperature_c must lie above the ambient of [kit] and at most at the last characterised temperature, not " +
                   std::to_string(point.temperature_c));
    return point;
}

ReceiverState receiver_state(Section table)
{
    ReceiverState state;
    state.output = table.text("output");
    state.data = table.text("data");
    state.clock = table.text("clock");
    state.reset = table.text("reset");
    state.levels = table.levels("levels");
    state.open = table.texts("open");
    for (const std::string& pin : {state.data, state.clock, state.reset})
        if (!state.levels.count(pin))
            table.fail("levels gives no level for " + pin);
    if (std::find(state.open.begin(), state.open.end(), state.output) == state.open.end())
        table.fail("open must hold the output " + state.output + ", which no source drives");
    table.finish();
    return state;
}

// A paper size such as 10X: a whole number without leading zero, then X
void size_name(const Section& section, const std::string& size, const std::string& key)
{
    const bool digits = std::all_of(size.begin(), size.end() - (size.empty() ? 0 : 1),
                                    [](char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; });
    if (size.size() < 2 || size.back() != 'X' || size.front() == '0' || !digits)
        section.fail(key + " names the size " + size + ", which is not a whole number followed by X");
}

StudySettings study(Section table, const Config& config)
{
    StudySettings study;
    study.paper_table = table.text("paper_table");
    study.aggressors = table.named_texts("aggressors");
    study.victims = table.named_texts("victims");
    study.victims_absent = table.has("victims_absent") ? table.named_texts("victims_absent") : std::map<std::string, std::string>{};
    study.pin = table.text("pin");
    study.pin_reason = table.text("pin_reason");
    study.polarity = table.text("polarity");
    study.slew_ps = table.positive("slew_ps");
    study.slew_reason = table.text("slew_reason");
    study.check_cases = table.counts("check_cases");
    study.limits = table.text("limits");
    study.peak_limit = table.text("peak_limit");
    study.vticn_limit = table.text("vticn_limit");
    Section trends = table.section("trends");
    for (const std::string& axis : study_axes()) {
        const toml::array* chains = trends.node(axis).as_array();
        if (!chains || chains->empty())
            trends.fail("needs " + axis + " as a list of chains of case numbers");
        StudyTrend trend{axis, {}};
        for (const toml::node& chain : *chains) {
            const toml::array* cases = chain.as_array();
            if (!cases || cases->size() < 2)
                trends.fail(axis + " holds a chain that is not a list of two case numbers or more");
            trend.chains.push_back(trends.counts_of(*cases, axis));
        }
        study.trends.push_back(trend);
    }
    trends.finish();
    table.finish();

    for (const auto& [size, cell] : study.aggressors) {
        size_name(table, size, "aggressors");
        named_in(table, cell, config.cells.aggressors, "aggressors." + size, "characterised aggressor of [cells]");
    }
    for (const auto& [size, cell] : study.victims) {
        size_name(table, size, "victims");
        named_in(table, cell, config.cells.victims, "victims." + size, "victim of [cells]");
    }
    for (const auto& [size, cell] : study.victims_absent) {
        size_name(table, size, "victims_absent");
        if (study.victims.count(size))
            table.fail("victims_absent names " + size + ", which victims maps to " + study.victims.at(size));
    }
    named_in(table, study.pin, config.cells.receiver_pins, "pin", "receiver pin of [cells]");
    named_in(table, study.polarity, config.cells.polarities, "polarity", "polarity of [cells]");
    within(table, study.slew_ps, config.grid.slew_ps, "slew_ps", "the slew grid");
    std::set<int> checked;
    for (int number : study.check_cases)
        if (!checked.insert(number).second)
            table.fail("check_cases names case " + std::to_string(number) + " twice");
    return study;
}

ImmunityCell immunity_cell(Section table, const VictimState& state)
{
    ImmunityCell cell;
    cell.storage = table.text("storage");
    if (cell.storage != "flop" && cell.storage != "latch")
        table.fail("storage takes \"flop\" or \"latch\", not \"" + cell.storage + "\"");
    cell.next_state = table.text("next_state");
    cell.clear = table.has("clear") ? table.text("clear") : "";
    cell.preset = table.has("preset") ? table.text("preset") : "";
    cell.clear_preset_var1 = table.has("clear_preset_var1") ? table.text("clear_preset_var1") : "";
    cell.clear_preset_var2 = table.has("clear_preset_var2") ? table.text("clear_preset_var2") : "";
    if (table.has("no_curve")) {
        const toml::table* reasons = table.node("no_curve").as_table();
        if (!reasons)
            table.fail("needs no_curve as a table of pin = \"reason\"");
        for (const auto& [pin, reason] : *reasons) {
            if (!reason.is_string() || reason.value<std::string>()->empty())
                table.fail("no_curve." + std::string(pin.str()) + " needs a reason as a string");
            cell.no_curve[std::string(pin.str())] = *reason.value<std::string>();
        }
    }
    for (const std::string& pin : {cell.clear, cell.preset})
        if (!pin.empty() && !state.inputs.count(pin))
            table.fail(pin + " needs its inactive level among the inputs of its [victim_state]");
    if (!cell.clear.empty() && cell.clear == cell.preset)
        table.fail("clear and preset name the same pin " + cell.clear);
    for (const std::string& value : {cell.clear_preset_var1, cell.clear_preset_var2})
        if (!value.empty() && value != "L" && value != "H" && value != "N" && value != "T" && value != "X")
            table.fail("clear_preset_var1 and clear_preset_var2 take L, H, N, T or X, not " + value);
    if (cell.clear_preset_var1.empty() != cell.clear_preset_var2.empty())
        table.fail("clear_preset_var1 and clear_preset_var2 go together");
    if ((cell.clear.empty() || cell.preset.empty()) && !(cell.clear_preset_var1.empty() && cell.clear_preset_var2.empty()))
        table.fail("clear_preset_var1 and clear_preset_var2 need both a clear and a preset pin");
    for (const auto& [pin, reason] : cell.no_curve)
        if (pin == state.data || pin == state.clock || pin == cell.clear || pin == cell.preset)
            table.fail("no_curve names " + pin + ", which has a curve by its role");
    table.finish();
    return cell;
}

}

std::string name_of(Level level) { return level == Level::low ? "low" : "high"; }

Level other(Level level) { return level == Level::low ? Level::high : Level::low; }

Level ReceiverState::level(const std::string& pin) const
{
    auto found = levels.find(pin);
    if (found == levels.end())
        throw ConfigError("configuration [receiver_state] gives no level for the pin " + pin);
    return found->second;
}

const VictimState& Config::victim_state(const std::string& cell) const
{
    auto found = victim_states.find(cell);
    if (found == victim_states.end())
        throw ConfigError("configuration has no [victim_state." + cell + "]");
    return found->second;
}

const std::vector<std::string>& study_axes()
{
    static const std::vector<std::string> axes = {"coupled_length", "line_length", "victim_drive", "aggressor_drive"};
    return axes;
}

const ImmunityCell& ImmunitySettings::cell(const std::string& name) const
{
    auto found = cells.find(name);
    if (found == cells.end())
        throw ConfigError("configuration has no [immunity.cells." + name + "]");
    return found->second;
}

std::vector<double> CharacteriseSettings::voltages(double vdd) const
{
    const double low = low_share * vdd;
    const double high = high_share * vdd;
    const long count = std::lround((high - low) / voltage_step_v);
    if (count < 2 || std::abs(low + count * voltage_step_v - high) > 1e-9)
        throw ConfigError("configuration [characterise] voltage_step_v must divide the span -0.6 VDD to 1.6 VDD");
    std::vector<double> values;
    for (long index = 0; index <= count; ++index)
        values.push_back(low + index * voltage_step_v);
    return values;
}

std::vector<double> LibertySettings::loads_pf(const std::string& cell) const
{
    const auto found = cell_settings.find(cell);
    if (found == cell_settings.end())
        throw ConfigError("configuration has no [liberty.cell." + cell + "]");
    std::vector<double> loads;
    for (double share : load_shares)
        loads.push_back(smallest_load_pf + share * (found->second.largest_load_pf - smallest_load_pf));
    return loads;
}

Config load_config(const std::filesystem::path& file)
{
    toml::table root_table;
    try {
        root_table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw ConfigError("cannot read configuration " + file.string() + ": " + std::string(error.description()));
    }
    Section root(root_table, "");
    const auto top = [&](const std::string& key) {
        if (!root.has(key))
            throw ConfigError("configuration has no section [" + key + "]");
        return root.section(key);
    };

    Config config;
    config.file = file;

    // KIT
    Section kit = top("kit");
    config.kit.name = kit.text("name");
    config.kit.corner_library = kit.text("corner_library");
    config.kit.corner = kit.text("corner");
    config.kit.vdd = kit.positive("vdd");
    config.kit.ambient_c = kit.number("ambient_c");
    kit.finish();

    // CELLS
    Section cells = top("cells");
    config.cells.victims = cells.texts("victims");
    config.cells.polarities = cells.texts("polarities");
    config.cells.aggressor = cells.text("aggressor");
    config.cells.aggressors = cells.texts("aggressors");
    config.cells.aggressor_internal_node = cells.text("aggressor_internal_node");
    config.cells.receiver = cells.text("receiver");
    config.cells.receiver_pins = cells.texts("receiver_pins");
    config.cells.aggressor_receiver_pin = cells.text("aggressor_receiver_pin");
    distinct(cells, config.cells.victims, "victims");
    distinct(cells, config.cells.polarities, "polarities");
    distinct(cells, config.cells.receiver_pins, "receiver_pins");
    distinct(cells, config.cells.aggressors, "aggressors");
    named_in(cells, config.cells.aggressor, config.cells.aggressors, "aggressor", "cell of aggressors");
    for (const std::string& polarity : config.cells.polarities)
        if (polarity != "held_low" && polarity != "held_high")
            cells.fail("polarities takes held_low and held_high, not " + polarity);
    cells.finish();

    // HELD STATES
    Section victims = top("victim_state");
    for (const std::string& cell : victims.keys())
        config.victim_states[cell] = victim_state(victims.section(cell));
    victims.finish();
    for (const std::string& cell : config.cells.victims)
        if (!config.victim_states.count(cell))
            throw ConfigError("configuration has no [victim_state." + cell + "] for the victim " + cell);
    for (const auto& [cell, state] : config.victim_states)
        if (std::find(config.cells.victims.begin(), config.cells.victims.end(), cell) == config.cells.victims.end())
            throw ConfigError("configuration [victim_state." + cell + "] belongs to no configured victim");

    config.receiver_state = receiver_state(top("receiver_state"));
    for (const std::string& pin : config.cells.receiver_pins)
        config.receiver_state.level(pin);
    config.receiver_state.level(config.cells.aggressor_receiver_pin);

    // TEMPERATURES
    Section temperatures = top("temperatures");
    config.temperatures_c = temperatures.numbers("characterised_c");
    ascending(temperatures, config.temperatures_c, "characterised_c");
    temperatures.finish();
    if (config.temperatures_c.front() != config.kit.ambient_c)
        throw ConfigError("configuration [temperatures] characterised_c must start at the ambient of [kit]");

    // CHARACTERISATION
    Section characterise = top("characterise");
    config.characterise.low_share = characterise.number("low_share");
    config.characterise.high_share = characterise.number("high_share");
    config.characterise.voltage_step_v = characterise.positive("voltage_step_v");
    config.characterise.ac_frequency_hz = characterise.positive("ac_frequency_hz");
    config.characterise.state_settle_ns = characterise.positive("state_settle_ns");
    config.characterise.held_rail_share = characterise.positive("held_rail_share");
    characterise.finish();
    config.characterise.voltages(config.kit.vdd);

    // GRID
    Section grid = top("grid");
    config.grid.slew_ps = grid.numbers("slew_ps");
    config.grid.length_um = grid.numbers("length_um");
    config.grid.coupled_length_um = grid.numbers("coupled_length_um");
    ascending(grid, config.grid.slew_ps, "slew_ps");
    ascending(grid, config.grid.length_um, "length_um");
    ascending(grid, config.grid.coupled_length_um, "coupled_length_um");
    for (const auto* axis : {&config.grid.slew_ps, &config.grid.length_um, &config.grid.coupled_length_um})
        if (axis->size() < 2 || !(axis->front() > 0))
            grid.fail("needs at least two values above 0 on each axis");
    grid.finish();

    // SOLVER
    Section solver = top("solver");
    config.solver.step_ps = solver.positive("step_ps");
    config.solver.steps = solver.count("steps");
    config.solver.event_ps = solver.positive("event_ps");
    config.solver.newton_iterations = static_cast<int>(solver.count("newton_iterations"));
    config.solver.voltage_tolerance_v = solver.positive("voltage_tolerance_v");
    config.solver.current_tolerance_a = solver.positive("current_tolerance_a");
    config.solver.sections = static_cast<int>(solver.count("sections"));
    if (!(config.solver.event_ps < config.solver.step_ps * static_cast<double>(config.solver.steps)))
        solver.fail("event_ps must come before the last step");
    solver.finish();

    // VALIDATION
    Section validation = top("validation");
    config.validation.seed = static_cast<unsigned>(validation.count("seed"));
    config.validation.points_per_group = static_cast<int>(validation.count("points_per_group"));
    config.validation.grid_margin_share = validation.positive("grid_margin_share");
    config.validation.reference_event_ns = validation.positive("reference_event_ns");
    config.validation.reference_stop_ns = validation.positive("reference_stop_ns");
    config.validation.reference_step_ps = validation.positive("reference_step_ps");
    config.validation.reference_lead_ps = validation.positive("reference_lead_ps");
    if (!(config.validation.reference_stop_ns > config.validation.reference_event_ns))
        validation.fail("reference_stop_ns must come after reference_event_ns");
    if (!(config.validation.reference_lead_ps > reference_before_ps))
        validation.fail("reference_lead_ps must leave more than " + std::to_string(static_cast<int>(reference_before_ps)) +
                        " ps before the aggressor's edge, where the settled levels are measured");
    const toml::array* fixed = validation.node("fixed_points").as_array();
    if (!fixed || fixed->empty())
        validation.fail("needs fixed_points as a list of [slew, L, Lc]");
    for (const toml::node& entry : *fixed) {
        const toml::array* triple = entry.as_array();
        if (!triple || triple->size() != 3)
            validation.fail("fixed_points holds an entry that is not [slew, L, Lc]");
        std::array<double, 3> point{};
        for (std::size_t k = 0; k < 3; ++k) {
            auto value = (*triple)[k].value<double>();
            if (!value || !(*value > 0))
                validation.fail("fixed_points holds a value that is not a number above 0");
            point[k] = *value;
        }
        if (point[2] > point[1])
            validation.fail("fixed_points has Lc above L");
        config.validation.fixed_points.push_back(point);
    }
    if (validation.has("heating_point"))
        config.validation.heating_point = heating_point(validation.section("heating_point"), config);
    validation.finish();

    // NOISE IMMUNITY
    Section immunity = top("immunity");
    ImmunitySettings& settings = config.immunity;
    settings.temperatures_c = immunity.numbers("temperatures_c");
    ascending(immunity, settings.temperatures_c, "temperatures_c");
    if (settings.temperatures_c.front() != config.kit.ambient_c)
        immunity.fail("temperatures_c must start at the ambient of [kit]");
    settings.edge_ps = immunity.positive("edge_ps");
    settings.state_start_ns = immunity.positive("state_start_ns");
    settings.state_pulse_ns = immunity.positive("state_pulse_ns");
    settings.data_change_ns = immunity.positive("data_change_ns");
    settings.glitch_start_ns = immunity.positive("glitch_start_ns");
    settings.settle_ns = immunity.positive("settle_ns");
    settings.step_ps = immunity.positive("step_ps");
    settings.playback_lead_ps = immunity.positive("playback_lead_ps");
    settings.playback_quiet_ps = immunity.positive("playback_quiet_ps");
    settings.upset_share = immunity.positive("upset_share");
    settings.height_bracket_share = immunity.positive("height_bracket_share");
    settings.width_bracket_share = immunity.positive("width_bracket_share");
    settings.narrowest_ps = immunity.positive("narrowest_ps");
    settings.widest_ps = immunity.positive("widest_ps");
    settings.width_factors = immunity.numbers("width_factors");
    settings.margin_share = immunity.positive("margin_share");
    settings.alignments = static_cast<int>(immunity.count("alignments"));
    settings.setup_glitch_ps = immunity.positive("setup_glitch_ps");
    settings.setup_search_ps = immunity.positive("setup_search_ps");
    settings.setup_bracket_ps = immunity.positive("setup_bracket_ps");
    settings.splits = static_cast<int>(immunity.count("splits"));
    settings.bisection_steps = static_cast<int>(immunity.count("bisection_steps"));
    ascending(immunity, settings.width_factors, "width_factors");
    if (settings.width_factors.front() != 1.0)
        immunity.fail("width_factors must start at 1, the narrowest upsetting width");
    if (settings.narrowest_ps < settings.edge_ps)
        immunity.fail("narrowest_ps must be at least edge_ps, since the width is taken at half height");
    if (!(settings.widest_ps > settings.narrowest_ps))
        immunity.fail("widest_ps must lie above narrowest_ps");
    if (!(settings.state_start_ns + settings.state_pulse_ns < settings.data_change_ns &&
          settings.data_change_ns < settings.glitch_start_ns))
        immunity.fail("the state pulse must end before data_change_ns, which must come before glitch_start_ns");
    if (!(settings.playback_lead_ps < settings.glitch_start_ns * 1e3))
        immunity.fail("playback_lead_ps must be shorter than glitch_start_ns");
    if (settings.alignments < 2)
        immunity.fail("alignments must be 2 or more, so that both ends of the setup window are taken");
    Section immunity_cells = immunity.section("cells");
    for (const std::string& cell : immunity_cells.keys()) {
        if (!config.victim_states.count(cell))
            immunity_cells.fail("names " + cell + ", which is no configured victim");
        settings.cells[cell] = immunity_cell(immunity_cells.section(cell), config.victim_states.at(cell));
    }
    immunity_cells.finish();
    for (const std::string& cell : config.cells.victims)
        if (!settings.cells.count(cell))
            throw ConfigError("configuration has no [immunity.cells." + cell + "] for the victim " + cell);
    immunity.finish();

    // HOT-CORNER VERDICT
    Section verdict = top("verdict");
    config.verdict.points_per_list = static_cast<int>(verdict.count("points_per_list"));
    if (config.verdict.points_per_list < 3)
        verdict.fail("points_per_list must be 3 or more, one safe, one both and at least one hot-only point");
    verdict.finish();

    // TRANSISTOR-LEVEL CHECK OF THE VERDICT
    Section check = top("verdict_check");
    Section check_states = check.section("states");
    for (const std::string& row : check_states.keys()) {
        std::vector<std::string> names = check_states.texts(row);
        for (std::size_t k = 0; k < names.size(); ++k)
            if (std::find(names.begin(), names.begin() + k, names[k]) != names.begin() + k)
                check_states.fail(row + " names the state " + names[k] + " twice");
        config.verdict_check.states[row] = names;
    }
    check_states.finish();
    if (check.has("widths_ps")) {
        Section widths = check.section("widths_ps");
        for (const std::string& row : widths.keys()) {
            const std::vector<double> bounds = widths.numbers(row);
            if (bounds.size() != 2 || !(bounds[0] >= 0) || !(bounds[1] > bounds[0]))
                widths.fail(row + " must be two widths, the narrowest at 0 or more and the widest above it");
            if (!config.verdict_check.states.count(row))
                widths.fail("names " + row + ", which has no states in [verdict_check.states]");
            config.verdict_check.widths_ps[row] = {bounds[0], bounds[1]};
        }
        widths.finish();
    }
    check.finish();

    // LIBERTY SLICE
    Section liberty = top("liberty");
    LibertySettings& slice = config.liberty;
    slice.library = liberty.text("library");
    slice.output = liberty.text("output");
    slice.grid = liberty.text("grid");
    slice.kit_liberty = liberty.text("kit_liberty");
    slice.corner = liberty.text("corner");
    slice.vdd = liberty.positive("vdd");
    slice.temperature_c = liberty.number("temperature_c");
    slice.cells = liberty.texts("cells");
    distinct(liberty, slice.cells, "cells");
    slice.slews_ns = liberty.numbers("slews_ns");
    ascending(liberty, slice.slews_ns, "slews_ns");
    slice.smallest_load_pf = liberty.positive("smallest_load_pf");
    slice.load_shares = liberty.numbers("load_shares");
    ascending(liberty, slice.load_shares, "load_shares");
    if (slice.load_shares.front() != 0 || slice.load_shares.back() != 1)
        liberty.fail("load_shares must run from 0, the smallest load, to 1, the cell's largest");
    slice.constraint_slews_ns = liberty.numbers("constraint_slews_ns");
    ascending(liberty, slice.constraint_slews_ns, "constraint_slews_ns");
    if (!(slice.slews_ns.front() > 0))
        liberty.fail("slews_ns must be above 0");
    if (!(slice.constraint_slews_ns.front() > 0))
        liberty.fail("constraint_slews_ns must be above 0");
    slice.preparation_slew_ns = liberty.positive("preparation_slew_ns");
    slice.settle_ns = liberty.positive("settle_ns");
    slice.judge_ns = liberty.positive("judge_ns");
    slice.settle_at_largest_load_ns = liberty.positive("settle_at_largest_load_ns");
    slice.arc_step_ps = liberty.positive("arc_step_ps");
    slice.arc_step_at_largest_load_ps = liberty.positive("arc_step_at_largest_load_ps");
    slice.pin_step_ps = liberty.positive("pin_step_ps");
    slice.constraint_step_ps = liberty.positive("constraint_step_ps");
    slice.refinement_share = liberty.positive("refinement_share");
    slice.refinement_floor_ps = liberty.positive("refinement_floor_ps");
    slice.refinement_rounds = static_cast<int>(liberty.count("refinement_rounds"));
    slice.pushout_share = liberty.positive("pushout_share");
    slice.glitch_share = liberty.positive("glitch_share");
    slice.earliest_offset_ns = liberty.number("earliest_offset_ns");
    slice.latest_offset_ns = liberty.number("latest_offset_ns");
    if (!(slice.latest_offset_ns > slice.earliest_offset_ns))
        liberty.fail("latest_offset_ns must lie above earliest_offset_ns");
    slice.narrowest_pulse_ns = liberty.positive("narrowest_pulse_ns");
    slice.widest_pulse_ns = liberty.positive("widest_pulse_ns");
    if (!(slice.widest_pulse_ns > slice.narrowest_pulse_ns))
        liberty.fail("widest_pulse_ns must lie above narrowest_pulse_ns");
    slice.neighbour_window_ps = liberty.positive("neighbour_window_ps");
    slice.neighbour_slew_share = liberty.positive("neighbour_slew_share");
    slice.window_expansions = static_cast<int>(liberty.count("window_expansions"));
    slice.resolution_ps = liberty.positive("resolution_ps");
    slice.bisection_steps = static_cast<int>(liberty.count("bisection_steps"));
    slice.capacitance_slew_ns = liberty.positive("capacitance_slew_ns");
    slice.leakage_settle_ns = liberty.positive("leakage_settle_ns");
    slice.leakage_window_ns = liberty.positive("leakage_window_ns");
    slice.leakage_step_ns = liberty.positive("leakage_step_ns");
    if (!(slice.leakage_window_ns < slice.leakage_settle_ns))
        liberty.fail("leakage_window_ns must lie inside leakage_settle_ns");
    slice.probes_per_deck = static_cast<int>(liberty.count("probes_per_deck"));
    slice.point_step_ps = liberty.positive("point_step_ps");
    slice.point_converged_ps = liberty.positive("point_converged_ps");
    Section slice_cells = liberty.section("cell");
    for (const std::string& cell : slice_cells.keys()) {
        if (std::find(slice.cells.begin(), slice.cells.end(), cell) == slice.cells.end())
            slice_cells.fail("names " + cell + ", which is not in [liberty] cells");
        Section table = slice_cells.section(cell);
        LibertyCellSettings& settings = slice.cell_settings[cell];
        const toml::node& outputs = table.node("outputs");
        if (!outputs.as_table() || outputs.as_table()->empty())
            table.fail("needs outputs as a table of pin = \"function\"");
        for (const auto& [pin, function] : *outputs.as_table()) {
            if (!function.is_string())
                table.fail("outputs." + std::string(pin.str()) + " must be a function as a string");
            settings.outputs[std::string(pin.str())] = *function.value<std::string>();
        }
        auto optional = [&](const char* key) { return table.has(key) ? table.text(key) : std::string(); };
        settings.storage = optional("storage");
        settings.next_state = optional("next_state");
        settings.clocked_on = optional("clocked_on");
        settings.data_in = optional("data_in");
        settings.enable = optional("enable");
        settings.clear = optional("clear");
        settings.preset = optional("preset");
        settings.clear_preset_var1 = optional("clear_preset_var1");
        settings.clear_preset_var2 = optional("clear_preset_var2");
        if (table.has("nextstate_types")) {
            const toml::table* types = table.node("nextstate_types").as_table();
            if (!types)
                table.fail("needs nextstate_types as a table of pin = \"type\"");
            for (const auto& [pin, type] : *types) {
                if (!type.is_string())
                    table.fail("nextstate_types." + std::string(pin.str()) + " must be a string");
                settings.nextstate_types[std::string(pin.str())] = *type.value<std::string>();
            }
        }
        settings.largest_load_pf = table.positive("largest_load_pf");
        if (!(settings.largest_load_pf > slice.smallest_load_pf))
            table.fail("largest_load_pf must lie above smallest_load_pf");
        if (settings.storage == "ff" && (settings.next_state.empty() || settings.clocked_on.empty()))
            table.fail("a flop needs next_state and clocked_on");
        if (settings.storage == "latch" && (settings.data_in.empty() || settings.enable.empty()))
            table.fail("a latch needs data_in and enable");
        if (!settings.storage.empty() && settings.storage != "ff" && settings.storage != "latch")
            table.fail("storage must be \"ff\" or \"latch\"");
        if (settings.storage != "ff" && !(settings.next_state.empty() && settings.clocked_on.empty()))
            table.fail("next_state and clocked_on belong to a flop, whose storage is \"ff\"");
        if (settings.storage != "latch" && !(settings.data_in.empty() && settings.enable.empty()))
            table.fail("data_in and enable belong to a latch, whose storage is \"latch\"");
        if (settings.storage.empty() && !(settings.clear.empty() && settings.preset.empty()))
            table.fail("clear and preset belong to a flop or latch");
        table.finish();
    }
    slice_cells.finish();
    if (liberty.has("point")) {
        Section points = liberty.section("point");
        for (const std::string& name : points.keys()) {
            Section table = points.section(name);
            LibertyPoint& point = slice.points[name];
            point.cell = table.text("cell");
            if (std::find(slice.cells.begin(), slice.cells.end(), point.cell) == slice.cells.end())
                table.fail("names the cell " + point.cell + ", which is not in [liberty] cells");
            point.related_pin = table.text("related_pin");
            point.pin = table.text("pin");
            const std::string edge = table.text("edge");
            if (edge != "rise" && edge != "fall")
                table.fail("edge must be \"rise\" or \"fall\", the output's edge");
            point.rises = edge == "rise";
            point.when = table.has("when") ? table.text("when") : std::string();
            point.slew_ps = table.positive("slew_ps");
            point.load_ff = table.positive("load_ff");
            table.finish();
        }
        points.finish();
    }
    if (liberty.has("left_out")) {
        Section left_out = liberty.section("left_out");
        for (const std::string& key : left_out.keys())
            slice.left_out[key] = left_out.text(key);
        left_out.finish();
    }
    for (const std::string& cell : slice.cells)
        if (!slice.cell_settings.count(cell))
            throw ConfigError("configuration has no [liberty.cell." + cell + "] for the slice's cell " + cell);
    liberty.finish();

    // TIMED PATH
    Section timed = top("timed_path");
    TimedPathSettings& path = config.timed_path;
    const toml::array* nets = timed.node("nets").as_array();
    if (!nets || nets->empty())
        timed.fail("needs nets as a list of [L, Lc] in um");
    for (const toml::node& entry : *nets) {
        const toml::array* pair = entry.as_array();
        if (!pair || pair->size() != 2)
            timed.fail("nets holds an entry that is not [L, Lc]");
        auto length = (*pair)[0].value<double>();
        auto coupled = (*pair)[1].value<double>();
        if (!length || !coupled || !(*length > 0) || !(*coupled > 0) || !std::isfinite(*length) || !std::isfinite(*coupled))
            timed.fail("nets holds a value that is not a number above 0");
        if (*coupled > *length)
            timed.fail("nets has Lc above L");
        for (const TimedPathNet& known : path.nets)
            if (known.length_um == *length && known.coupled_length_um == *coupled)
                timed.fail("nets names one net twice");
        path.nets.push_back({*length, *coupled});
    }
    path.period_ns = timed.positive("period_ns");
    path.clock_slew_ps = timed.positive("clock_slew_ps");
    path.data_slew_ps = timed.positive("data_slew_ps");
    path.step_ps = timed.positive("step_ps");
    path.stop_ns = timed.positive("stop_ns");
    for (double slew_ps : {path.clock_slew_ps, path.data_slew_ps})
        if (!(slew_ps * 1e-3 < path.period_ns / 4))
            timed.fail("clock_slew_ps and data_slew_ps must lie below a quarter of period_ns");
    if (!(path.stop_ns > 2.5 * path.period_ns))
        timed.fail("stop_ns must come after the third rising clock edge, at 2.5 periods");
    if (!(path.step_ps * 1e-3 < path.period_ns / 100))
        timed.fail("step_ps must lie below a hundredth of period_ns");
    timed.finish();

    // STUDY
    config.study = study(top("study"), config);

    // METAL3
    Section metal = top("metal3");
    config.metal3.width_um = metal.positive("width_um");
    config.metal3.spacing_um = metal.positive("spacing_um");
    config.metal3.thickness_um = metal.positive("thickness_um");
    config.metal3.height_um = metal.positive("height_um");
    config.metal3.dielectric_constant = metal.positive("dielectric_constant");
    config.metal3.sheet_resistance_ohm = metal.positive("sheet_resistance_ohm");
    config.metal3.alpha_per_k = metal.number("alpha_per_k");
    config.metal3.reference_temperature_k = metal.positive("reference_temperature_k");
    Section sources = metal.section("sources");
    for (const char* key : {"width_um", "spacing_um", "thickness_um", "height_um", "dielectric_constant", "sheet_resistance_ohm",
                            "alpha_per_k", "reference_temperature_k"}) {
        if (!sources.has(key))
            sources.fail(std::string("names no source for ") + key);
        config.metal3.sources[key] = sources.text(key);
    }
    sources.finish();
    metal.finish();

    // REFERENCE PAPER
    Section paper_tables = top("paper");
    config.paper_global = paper(paper_tables.section("global"));
    config.paper_local = paper(paper_tables.section("local"));
    paper_tables.finish();

    root.finish();
    return config;
}

}
