#include "cli/config.hpp"

#include <cmath>
#include <toml++/toml.hpp>

namespace aglitch {

namespace {

const toml::table& section(const toml::table& root, const std::string& path)
{
    const toml::node* node = root.at_path(path).node();
    if (!node || !node->is_table())
        throw ConfigError("configuration has no section [" + path + "]");
    return *node->as_table();
}

double number(const toml::table& table, const std::string& section_name, const std::string& key)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw ConfigError("configuration [" + section_name + "] has no " + key);
    if (auto value = node->value<double>())
        return *value;
    throw ConfigError("configuration [" + section_name + "] " + key + " is not a number");
}

std::string text(const toml::table& table, const std::string& section_name, const std::string& key)
{
    const toml::node* node = table.get(key);
    if (!node || !node->is_string())
        throw ConfigError("configuration [" + section_name + "] needs " + key + " as a string");
    return *node->value<std::string>();
}

std::vector<double> numbers(const toml::table& table, const std::string& section_name, const std::string& key)
{
    const toml::array* array = table.get_as<toml::array>(key);
    if (!array || array->empty())
        throw ConfigError("configuration [" + section_name + "] needs " + key + " as a list of numbers");
    std::vector<double> values;
    for (const toml::node& element : *array) {
        auto value = element.value<double>();
        if (!value)
            throw ConfigError("configuration [" + section_name + "] " + key + " holds a value that is not a number");
        values.push_back(*value);
    }
    return values;
}

std::vector<std::string> texts(const toml::table& table, const std::string& section_name, const std::string& key)
{
    const toml::array* array = table.get_as<toml::array>(key);
    if (!array || array->empty())
        throw ConfigError("configuration [" + section_name + "] needs " + key + " as a list of strings");
    std::vector<std::string> values;
    for (const toml::node& element : *array) {
        if (!element.is_string())
            throw ConfigError("configuration [" + section_name + "] " + key + " holds a value that is not a string");
        values.push_back(*element.value<std::string>());
    }
    return values;
}

PaperGeometry paper(const toml::table& root, const std::string& path)
{
    const toml::table& table = section(root, path);
    PaperGeometry geometry;
    geometry.width_nm = number(table, path, "width_nm");
    geometry.spacing_nm = number(table, path, "spacing_nm");
    geometry.thickness_nm = number(table, path, "thickness_nm");
    geometry.height_nm = number(table, path, "height_nm");
    geometry.dielectric_constant = number(table, path, "dielectric_constant");
    geometry.resistivity_ohm_nm = number(table, path, "resistivity_ohm_nm");
    return geometry;
}

void ascending(const std::vector<double>& values, const std::string& what)
{
    for (std::size_t index = 1; index < values.size(); ++index)
        if (!(values[index] > values[index - 1]))
            throw ConfigError("configuration " + what + " must rise strictly");
}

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

Config load_config(const std::filesystem::path& file)
{
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw ConfigError("cannot read configuration " + file.string() + ": " + std::string(error.description()));
    }

    Config config;
    config.file = file;

    const toml::table& kit = section(root, "kit");
    config.kit.name = text(kit, "kit", "name");
    config.kit.corner_library = text(kit, "kit", "corner_library");
    config.kit.corner = text(kit, "kit", "corner");
    config.kit.vdd = number(kit, "kit", "vdd");
    config.kit.ambient_c = number(kit, "kit", "ambient_c");

    const toml::table& cells = section(root, "cells");
    config.cells.design_victims = texts(cells, "cells", "design_victims");
    config.cells.victims = texts(cells, "cells", "victims");
    config.cells.polarities = texts(cells, "cells", "polarities");
    config.cells.aggressor = text(cells, "cells", "aggressor");
    config.cells.aggressor_internal_node = text(cells, "cells", "aggressor_internal_node");
    config.cells.receiver = text(cells, "cells", "receiver");
    config.cells.receiver_pins = texts(cells, "cells", "receiver_pins");
    for (const std::string& polarity : config.cells.polarities)
        if (polarity != "held_low" && polarity != "held_high")
            throw ConfigError("configuration [cells] polarities takes held_low and held_high, not " + polarity);

    config.temperatures_c = numbers(section(root, "temperatures"), "temperatures", "characterised_c");
    ascending(config.temperatures_c, "[temperatures] characterised_c");

    const toml::table& characterise = section(root, "characterise");
    config.characterise.low_share = number(characterise, "characterise", "low_share");
    config.characterise.high_share = number(characterise, "characterise", "high_share");
    config.characterise.voltage_step_v = number(characterise, "characterise", "voltage_step_v");
    config.characterise.ac_frequency_hz = number(characterise, "characterise", "ac_frequency_hz");
    config.characterise.state_settle_ns = number(characterise, "characterise", "state_settle_ns");
    config.characterise.held_rail_share = number(characterise, "characterise", "held_rail_share");
    config.characterise.voltages(config.kit.vdd);

    const toml::table& grid = section(root, "grid");
    config.grid.slew_ps = numbers(grid, "grid", "slew_ps");
    config.grid.length_um = numbers(grid, "grid", "length_um");
    config.grid.coupled_length_um = numbers(grid, "grid", "coupled_length_um");
    ascending(config.grid.slew_ps, "[grid] slew_ps");
    ascending(config.grid.length_um, "[grid] length_um");
    ascending(config.grid.coupled_length_um, "[grid] coupled_length_um");

    const toml::table& solver = section(root, "solver");
    config.solver.step_ps = number(solver, "solver", "step_ps");
    config.solver.steps = static_cast<long>(number(solver, "solver", "steps"));
    config.solver.event_ps = number(solver, "solver", "event_ps");
    config.solver.newton_iterations = static_cast<int>(number(solver, "solver", "newton_iterations"));
    config.solver.voltage_tolerance_v = number(solver, "solver", "voltage_tolerance_v");
    config.solver.current_tolerance_a = number(solver, "solver", "current_tolerance_a");
    config.solver.sections = static_cast<int>(number(solver, "solver", "sections"));

    const toml::table& validation = section(root, "validation");
    config.validation.seed = static_cast<unsigned>(number(validation, "validation", "seed"));
    config.validation.points_per_polarity = static_cast<int>(number(validation, "validation", "points_per_polarity"));
    config.validation.grid_margin_share = number(validation, "validation", "grid_margin_share");
    config.validation.reference_event_ns = number(validation, "validation", "reference_event_ns");
    config.validation.reference_stop_ns = number(validation, "validation", "reference_stop_ns");
    config.validation.reference_step_ps = number(validation, "validation", "reference_step_ps");
    const toml::array* fixed = validation.get_as<toml::array>("fixed_points");
    if (!fixed || fixed->empty())
        throw ConfigError("configuration [validation] needs fixed_points as a list of [slew, L, Lc]");
    for (const toml::node& entry : *fixed) {
        const toml::array* triple = entry.as_array();
        if (!triple || triple->size() != 3)
            throw ConfigError("configuration [validation] fixed_points holds an entry that is not [slew, L, Lc]");
        std::array<double, 3> point{};
        for (std::size_t k = 0; k < 3; ++k) {
            auto value = (*triple)[k].value<double>();
            if (!value)
                throw ConfigError("configuration [validation] fixed_points holds a value that is not a number");
            point[k] = *value;
        }
        if (point[2] > point[1])
            throw ConfigError("configuration [validation] fixed_points has Lc above L");
        config.validation.fixed_points.push_back(point);
    }

    const toml::table& metal = section(root, "metal3");
    config.metal3.width_um = number(metal, "metal3", "width_um");
    config.metal3.spacing_um = number(metal, "metal3", "spacing_um");
    config.metal3.thickness_um = number(metal, "metal3", "thickness_um");
    config.metal3.height_um = number(metal, "metal3", "height_um");
    config.metal3.dielectric_constant = number(metal, "metal3", "dielectric_constant");
    config.metal3.sheet_resistance_ohm = number(metal, "metal3", "sheet_resistance_ohm");
    config.metal3.alpha_per_k = number(metal, "metal3", "alpha_per_k");
    config.metal3.reference_temperature_k = number(metal, "metal3", "reference_temperature_k");
    const toml::table& sources = section(root, "metal3.sources");
    for (const auto& [key, value] : sources)
        if (value.is_string())
            config.metal3.sources[std::string(key.str())] = *value.value<std::string>();
    for (const char* key : {"width_um", "spacing_um", "thickness_um", "height_um", "dielectric_constant",
                            "sheet_resistance_ohm", "alpha_per_k", "reference_temperature_k"})
        if (!config.metal3.sources.count(key))
            throw ConfigError(std::string("configuration [metal3.sources] names no source for ") + key);

    config.paper_global = paper(root, "paper.global");
    config.paper_local = paper(root, "paper.local");
    return config;
}

}
