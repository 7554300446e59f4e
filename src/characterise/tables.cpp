#include "characterise/tables.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace aglitch::characterise {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> header_keys = {"kind", "cell", "label", "temperature_c", "vdd", "run"};
const std::string curve_columns = "voltage_v\tcurrent_a\tcharge_c";
const std::string surface_columns = "input_voltage_v\toutput_voltage_v\tcurrent_a\tinput_charge_c\toutput_charge_c";

// Shortest text that reads back as the same double
std::string exact(double value)
{
    if (!std::isfinite(value))
        throw TableError("a table cannot hold the value " + std::to_string(value));
    char text[32];
    const auto result = std::to_chars(text, text + sizeof text, value);
    return std::string(text, result.ptr);
}

std::string header_text(const std::string& kind, const std::string& cell, const std::string& label, double temperature_c, double vdd,
                        const std::string& run)
{
    for (const std::string& value : {kind, cell, label, run})
        if (value.empty() || value.find('\n') != std::string::npos)
            throw TableError("a table header cannot hold the value '" + value + "'");
    return "# kind = " + kind + "\n# cell = " + cell + "\n# label = " + label + "\n# temperature_c = " + exact(temperature_c) +
           "\n# vdd = " + exact(vdd) + "\n# run = " + run + "\n";
}

void write_text(const fs::path& file, const std::string& text)
{
    if (file.has_parent_path())
        fs::create_directories(file.parent_path());
    const fs::path partial = file.string() + ".partial";
    {
        std::ofstream stream(partial, std::ios::trunc);
        stream << text;
        if (!stream.flush())
            throw TableError("cannot write the table " + file.string());
    }
    fs::rename(partial, file);
}

// READING

struct TableText {
    std::map<std::string, std::string> header;
    std::vector<std::vector<double>> rows;
};

class Reader {
public:
    explicit Reader(const fs::path& file) : file_(file) {}

    [[noreturn]] void fail(const std::string& what) const { throw TableError("the table " + file_.string() + " " + what); }
    [[noreturn]] void fail(int line, const std::string& what) const
    {
        throw TableError("the table " + file_.string() + " line " + std::to_string(line) + " " + what);
    }

    double number(const std::string& text, int line) const
    {
        double value = 0;
        const char* end = text.data() + text.size();
        const auto result = std::from_chars(text.data(), end, value);
        if (text.empty() || result.ec != std::errc() || result.ptr != end || !std::isfinite(value))
            fail(line, "holds '" + text + "', which is not a number");
        return value;
    }

    TableText read(const std::string& columns) const
    {
        std::ifstream stream(file_);
        if (!stream)
            fail("cannot be read (is it missing?)");
        TableText table;
        std::string text;
        int line = 0;
        bool columns_seen = false;
        std::size_t fields = 0;
        for (std::size_t k = 0; k < columns.size(); ++k)
            fields += columns[k] == '\t';
        ++fields;

        while (std::getline(stream, text)) {
            ++line;
            if (!text.empty() && text.back() == '\r')
                text.pop_back();
            if (text.empty())
                continue;
            if (!columns_seen && text[0] == '#') {
                const std::size_t equals = text.find(" = ");
                if (text.compare(0, 2, "# ") != 0 || equals == std::string::npos)
                    fail(line, "is not a header line '# key = value'");
                const std::string key = text.substr(2, equals - 2);
                const std::string value = text.substr(equals + 3);
                if (std::find(header_keys.begin(), header_keys.end(), key) == header_keys.end())
                    fail(line, "names the unknown header key " + key);
                if (value.empty())
                    fail(line, "gives " + key + " no value");
                if (!table.header.emplace(key, value).second)
                    fail(line, "gives " + key + " a second time");
                continue;
            }
            if (!columns_seen) {
                if (text != columns)
                    fail(line, "is not the column header '" + columns + "'");
                columns_seen = true;
                continue;
            }
            std::vector<double> row;
            std::istringstream words(text);
            std::string word;
            while (std::getline(words, word, '\t'))
                row.push_back(number(word, line));
            if (row.size() != fields)
                fail(line, "holds " + std::to_string(row.size()) + " fields, not " + std::to_string(fields));
            table.rows.push_back(row);
        }
        for (const std::string& key : header_keys)
            if (!table.header.count(key))
                fail("has no header line for " + key);
        if (!columns_seen)
            fail("has no column header");
        if (table.rows.size() < 2)
            fail("holds fewer than two rows");
        return table;
    }

    double header_number(const TableText& table, const std::string& key) const
    {
        double value = 0;
        const std::string& text = table.header.at(key);
        const auto result = std::from_chars(text.data(), text.data() + text.size(), value);
        if (result.ec != std::errc() || result.ptr != text.data() + text.size() || !std::isfinite(value))
            fail("gives " + key + " the value '" + text + "', which is not a number");
        return value;
    }

private:
    fs::path file_;
};

}

// CURVES

void write_curve(const fs::path& file, const Curve& curve)
{
    const std::size_t count = curve.voltage.size();
    if (count < 2 || curve.current.size() != count || curve.charge.size() != count)
        throw TableError("the curve for " + file.string() + " does not hold one current and one charge for each of two or more voltages");
    std::string text = header_text(curve.kind, curve.cell, curve.label, curve.temperature_c, curve.vdd, curve.run) + curve_columns + "\n";
    for (std::size_t k = 0; k < count; ++k)
        text += exact(curve.voltage[k]) + "\t" + exact(curve.current[k]) + "\t" + exact(curve.charge[k]) + "\n";
    write_text(file, text);
}

Curve read_curve(const fs::path& file)
{
    const Reader reader(file);
    const TableText table = reader.read(curve_columns);
    Curve curve;
    curve.kind = table.header.at("kind");
    if (curve.kind != "held_output" && curve.kind != "receiver_pin")
        reader.fail("is of kind " + curve.kind + ", not held_output or receiver_pin");
    curve.cell = table.header.at("cell");
    curve.label = table.header.at("label");
    curve.temperature_c = reader.header_number(table, "temperature_c");
    curve.vdd = reader.header_number(table, "vdd");
    curve.run = table.header.at("run");
    for (const std::vector<double>& row : table.rows) {
        if (!curve.voltage.empty() && !(row[0] > curve.voltage.back()))
            reader.fail("has voltages that do not rise");
        curve.voltage.push_back(row[0]);
        curve.current.push_back(row[1]);
        curve.charge.push_back(row[2]);
    }
    return curve;
}

// SURFACES

void write_surface(const fs::path& file, const Surface& surface)
{
    const std::size_t count = surface.input_voltage.size() * surface.output_voltage.size();
    if (surface.input_voltage.size() < 2 || surface.output_voltage.size() < 2 || surface.current.size() != count ||
        surface.input_charge.size() != count || surface.output_charge.size() != count)
        throw TableError("the surface for " + file.string() + " does not hold a value for each point of its grid");
    std::string text =
        header_text("stage", surface.cell, surface.stage, surface.temperature_c, surface.vdd, surface.run) + surface_columns + "\n";
    for (std::size_t input = 0; input < surface.input_voltage.size(); ++input)
        for (std::size_t output = 0; output < surface.output_voltage.size(); ++output) {
            const std::size_t k = surface.index(input, output);
            text += exact(surface.input_voltage[input]) + "\t" + exact(surface.output_voltage[output]) + "\t" + exact(surface.current[k]) +
                    "\t" + exact(surface.input_charge[k]) + "\t" + exact(surface.output_charge[k]) + "\n";
        }
    write_text(file, text);
}

Surface read_surface(const fs::path& file)
{
    const Reader reader(file);
    const TableText table = reader.read(surface_columns);
    if (table.header.at("kind") != "stage")
        reader.fail("is of kind " + table.header.at("kind") + ", not stage");
    Surface surface;
    surface.cell = table.header.at("cell");
    surface.stage = table.header.at("label");
    surface.temperature_c = reader.header_number(table, "temperature_c");
    surface.vdd = reader.header_number(table, "vdd");
    surface.run = table.header.at("run");

    // the output voltages of the first input voltage set the grid
    for (const std::vector<double>& row : table.rows) {
        if (row[0] != table.rows.front()[0])
            break;
        if (!surface.output_voltage.empty() && !(row[1] > surface.output_voltage.back()))
            reader.fail("has output voltages that do not rise");
        surface.output_voltage.push_back(row[1]);
    }
    const std::size_t columns = surface.output_voltage.size();
    if (columns < 2 || table.rows.size() % columns != 0)
        reader.fail("does not hold a whole grid of input by output voltage");
    for (std::size_t k = 0; k < table.rows.size(); ++k) {
        const std::vector<double>& row = table.rows[k];
        const std::size_t output = k % columns;
        if (output == 0) {
            if (!surface.input_voltage.empty() && !(row[0] > surface.input_voltage.back()))
                reader.fail("has input voltages that do not rise");
            surface.input_voltage.push_back(row[0]);
        }
        if (row[0] != surface.input_voltage.back() || row[1] != surface.output_voltage[output])
            reader.fail("row " + std::to_string(k + 1) + " is off the grid of input by output voltage");
        surface.current.push_back(row[2]);
        surface.input_charge.push_back(row[3]);
        surface.output_charge.push_back(row[4]);
    }
    if (surface.input_voltage.size() < 2)
        reader.fail("holds fewer than two input voltages");
    return surface;
}

// FILES

std::string temperature_label(double temperature_c)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", temperature_c);
    std::string label;
    for (const char* c = text; *c; ++c)
        label += *c == '.' ? 'p' : *c == '-' ? 'm' : *c;
    return label + "C";
}

fs::path held_output_file(const fs::path& folder, const std::string& cell, const std::string& polarity, double temperature_c)
{
    return folder / cell / ("held_output_" + polarity + "_" + temperature_label(temperature_c) + ".tsv");
}

fs::path receiver_pin_file(const fs::path& folder, const std::string& cell, const std::string& pin, double temperature_c)
{
    return folder / cell / ("receiver_pin_" + pin + "_" + temperature_label(temperature_c) + ".tsv");
}

fs::path stage_file(const fs::path& folder, const std::string& cell, const std::string& stage)
{
    return folder / cell / ("stage_" + stage + ".tsv");
}

}
