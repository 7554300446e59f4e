#include "liberty/header.hpp"
#include "liberty/statement.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <charconv>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <utility>
#include <vector>

#include <boost/spirit/home/x3.hpp>

namespace aglitch::liberty {

namespace x3 = boost::spirit::x3;

namespace {

using Iterator = std::string::const_iterator;

// GRAMMAR
x3::rule<class identifier_rule, std::string> const identifier = "identifier";
x3::rule<class quoted_rule, std::string> const quoted = "quoted string";
x3::rule<class token_rule, std::string> const token = "token";

auto const continuation = x3::lit('\\') >> *x3::blank >> x3::eol;
auto const comment = x3::lit("/*") >> *(x3::char_ - "*/") >> "*/";
auto const skipper = x3::space | comment | continuation;

auto const identifier_def = x3::lexeme[(x3::alpha | x3::char_('_')) >> *(x3::alnum | x3::char_("_."))];
auto const quoted_def = x3::lexeme['"' >> x3::raw[*(continuation | ('\\' >> x3::char_) | ~x3::char_("\"\r\n"))] >> '"'];
auto const token_def = x3::lexeme[+(x3::char_ - x3::space - x3::char_(";:,(){}\"\\") - "/*")];

BOOST_SPIRIT_DEFINE(identifier, quoted, token)

auto const number = -x3::char_("+-") >> ((+x3::digit >> -('.' >> *x3::digit)) | ('.' >> +x3::digit))
    >> -(x3::char_("eE") >> -x3::char_("+-") >> +x3::digit);

using Kind = StatementKind;

// A quoted string without its line continuations
std::string joined(const std::string& raw)
{
    std::string text;
    for (std::size_t at = 0; at < raw.size(); ++at) {
        if (raw[at] == '\\') {
            std::size_t next = at + 1;
            while (next < raw.size() && (raw[next] == ' ' || raw[next] == '\t'))
                ++next;
            if (next < raw.size() && (raw[next] == '\n' || raw[next] == '\r')) {
                if (raw[next] == '\r' && next + 1 < raw.size() && raw[next + 1] == '\n')
                    ++next;
                at = next;
                continue;
            }
        }
        text += raw[at];
    }
    return text;
}

std::string shortest(double value)
{
    std::array<char, 64> buffer{};
    const auto result = std::to_chars(buffer.data(), buffer.data() + buffer.size(), value);
    return std::string(buffer.data(), result.ptr);
}

// The size of a unit such as "1ns" or "10mV" in its base unit, exactly as the decimal it names
std::optional<double> scale_of(const std::string& text, const std::string& base)
{
    x3::symbols<int> multipliers;
    multipliers.add("100", 2)("10", 1)("1", 0);
    x3::symbols<int> prefixes;
    prefixes.add("f", -15)("p", -12)("n", -9)("u", -6)("m", -3)("k", 3)("M", 6);

    int multiplier = 0;
    int prefix = 0;
    auto const take_multiplier = [&](auto& context) { multiplier = x3::_attr(context); };
    auto const take_prefix = [&](auto& context) { prefix = x3::_attr(context); };
    auto at = text.begin();
    if (!x3::parse(at, text.end(), multipliers[take_multiplier] >> -prefixes[take_prefix] >> x3::lit(base) >> x3::eoi))
        return std::nullopt;
    return number_of("1e" + std::to_string(multiplier + prefix));
}

double scale(const std::string& name, const std::string& text, const std::string& base)
{
    if (const auto value = scale_of(text, base))
        return *value;
    throw std::runtime_error(name + " \"" + text + "\" is not a unit of " + base);
}

bool plain(const std::string& name)
{
    return !name.empty()
        && std::all_of(name.begin(), name.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.'; });
}

std::string written(const std::string& name)
{
    return plain(name) ? name : "\"" + name + "\"";
}

// READER
class Reader {
public:
    Reader(const std::string& text, const std::string& source, bool whole = false)
        : text_(text), source_(source), line_at_(text.begin()), whole_(whole)
    {
    }

    // The library group with its statements up to the first cell, or with all of them when whole
    Statement library()
    {
        Iterator at = text_.begin();
        skip(at);
        if (at == text_.end())
            throw std::runtime_error(source_ + ": no library group");

        const Iterator start = at;
        Statement library;
        if (!head(at, library) || library.kind != Kind::group || library.name != "library")
            fail(start, "the file does not begin with a library group: " + shown(start));
        if (library.arguments.size() != 1)
            fail(start, "the library group needs one name");

        body(at, library, true);
        if (!stopped_) {
            skip(at);
            if (at != text_.end())
                fail(at, "text after the library group closes: " + shown(at));
        }
        return library;
    }

    [[noreturn]] void fail(int line, const std::string& what) const
    {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + what);
    }

private:
    void skip(Iterator& at) const { x3::parse(at, text_.end(), *skipper); }

    // One statement up to its semicolon, or up to the brace that opens a group, with the lines of it and its values
    bool head(Iterator& at, Statement& statement)
    {
        const Iterator start = at;
        Value value;
        Iterator value_at = at;
        Iterator statement_value_at = at;
        std::vector<Iterator> argument_at;

        // Where a value begins, past the blanks and continuations before it
        auto const begun = [&](auto& context) {
            Iterator first = x3::_where(context).begin();
            skip(first);
            return first;
        };
        auto const take_quoted = [&](auto& context) {
            value = {true, joined(x3::_attr(context)), 0};
            value_at = begun(context);
        };
        auto const take_token = [&](auto& context) {
            value = {false, x3::_attr(context), 0};
            value_at = begun(context);
        };
        auto const take_name = [&](auto& context) { statement.name = x3::_attr(context); };
        auto const set_value = [&](auto&) {
            statement.value = value;
            statement_value_at = value_at;
        };
        auto const add_argument = [&](auto&) {
            statement.arguments.push_back(value);
            argument_at.push_back(value_at);
        };
        auto const simple = [&](auto&) { statement.kind = Kind::simple; };
        auto const complex = [&](auto&) { statement.kind = Kind::complex; };
        auto const group = [&](auto&) { statement.kind = Kind::group; };

        auto const any_value = quoted[take_quoted] | token[take_token];
        auto const grammar = identifier[take_name]
            >> ((':' >> any_value[set_value] >> x3::lit(';')[simple])
                | ('(' >> -(any_value[add_argument] % ',') >> ')' >> (x3::lit(';')[complex] | x3::lit('{')[group])));
        if (!x3::phrase_parse(at, text_.end(), grammar, skipper, x3::skip_flag::dont_post_skip))
            return false;

        // Lines are counted in the order of the text
        statement.line = line_of(start);
        if (statement.kind == Kind::simple)
            statement.value.line = line_of(statement_value_at);
        for (std::size_t k = 0; k < statement.arguments.size(); ++k)
            statement.arguments[k].line = line_of(argument_at[k]);
        return true;
    }

    void body(Iterator& at, Statement& group, bool library_level)
    {
        for (;;) {
            skip(at);
            if (at == text_.end())
                fail(group.line, "the " + group.name + " group is not closed");
            if (*at == '}') {
                ++at;
                return;
            }

            const Iterator start = at;
            Statement member;
            if (!head(at, member))
                fail(start, "cannot read " + shown(start));

            if (member.kind == Kind::group && member.name == "cell") {
                if (library_level && !whole_) {
                    stopped_ = true;
                    return;
                }
                if (!library_level)
                    fail(group.line, "the " + group.name + " group is not closed before the cell group of line "
                            + std::to_string(member.line));
            }
            if (member.kind == Kind::group)
                body(at, member, false);
            group.members.push_back(std::move(member));
        }
    }

    // Counted on from the last line asked for, since statements are met in order
    int line_of(Iterator at)
    {
        if (at < line_at_) {
            line_at_ = text_.begin();
            line_ = 1;
        }
        line_ += static_cast<int>(std::count(line_at_, at, '\n'));
        line_at_ = at;
        return line_;
    }

    [[noreturn]] void fail(Iterator at, const std::string& what)
    {
        fail(line_of(at), what);
    }

    // The rest of the line from a position, for messages
    std::string shown(Iterator at) const
    {
        std::string line(at, std::find(at, text_.end(), '\n'));
        while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back())))
            line.pop_back();
        return "\"" + line + "\"";
    }

    const std::string& text_;
    std::string source_;
    Iterator line_at_;
    int line_ = 1;
    bool whole_ = false;
    bool stopped_ = false;
};

// ATTRIBUTES
class Attributes {
public:
    Attributes(const Reader& reader, const Statement& group) : reader_(reader), group_(group) {}

    const Statement& only(const std::string& name, Kind kind) const
    {
        const Statement* first = nullptr;
        for (const Statement& member : group_.members) {
            if (member.name != name)
                continue;
            if (first)
                reader_.fail(member.line, name + " is given twice, first at line " + std::to_string(first->line));
            first = &member;
        }
        if (!first)
            reader_.fail(group_.line, "the " + group_.name + " group has no " + name);

        if (first->kind != kind) {
            const char* wanted = kind == Kind::simple ? "a simple attribute" : kind == Kind::complex ? "a complex attribute" : "a group";
            reader_.fail(first->line, name + " is not " + wanted);
        }
        return *first;
    }

    double number(const std::string& name) const
    {
        const Statement& statement = only(name, Kind::simple);
        const auto value = statement.value.quoted ? std::nullopt : number_of(statement.value.text);
        if (!value)
            reader_.fail(statement.line, name + " is not a number: " + statement.value.text);
        return *value;
    }

    std::string text(const std::string& name) const { return only(name, Kind::simple).value.text; }

    std::string unit(const std::string& name, const std::string& base) const
    {
        const Statement& statement = only(name, Kind::simple);
        if (!scale_of(statement.value.text, base))
            reader_.fail(statement.line, name + " \"" + statement.value.text + "\" is not a unit of " + base);
        return statement.value.text;
    }

private:
    const Reader& reader_;
    const Statement& group_;
};

}

// HEADER
double Header::time_unit_s() const
{
    return scale("time_unit", time_unit, "s");
}

double Header::voltage_unit_v() const
{
    return scale("voltage_unit", voltage_unit, "V");
}

double Header::current_unit_a() const
{
    return scale("current_unit", current_unit, "A");
}

double Header::leakage_unit_w() const
{
    return scale("leakage_power_unit", leakage_power_unit, "W");
}

double Header::resistance_unit_ohm() const
{
    return scale("pulling_resistance_unit", pulling_resistance_unit, "ohm");
}

double Header::capacitance_unit_f() const
{
    std::string scale_name = capacitive_load_scale;
    std::transform(scale_name.begin(), scale_name.end(), scale_name.begin(), [](unsigned char c) { return std::tolower(c); });
    if (scale_name != "pf" && scale_name != "ff")
        throw std::runtime_error("capacitive_load_unit scale \"" + capacitive_load_scale + "\" is neither pf nor ff");

    // Rounded once from the decimal, since 10 * 1e-15 is not the double nearest 1e-14
    std::string digits = shortest(capacitive_load_value);
    int exponent = scale_name == "pf" ? -12 : -15;
    if (const std::size_t at = digits.find('e'); at != std::string::npos) {
        exponent += std::stoi(digits.substr(at + 1));
        digits.erase(at);
    }
    if (const auto value = number_of(digits + "e" + std::to_string(exponent)))
        return *value;
    throw std::runtime_error("capacitive_load_unit value " + shortest(capacitive_load_value) + " is not a number");
}

void Header::check() const
{
    const std::string where = source + ": ";
    try {
        time_unit_s();
        voltage_unit_v();
        current_unit_a();
        leakage_unit_w();
        resistance_unit_ohm();
        capacitance_unit_f();
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + error.what());
    }
    if (!(capacitive_load_value > 0))
        throw std::runtime_error(where + "capacitive_load_unit value " + shortest(capacitive_load_value) + " is not above 0");

    if (default_operating_conditions != operating_conditions.name)
        throw std::runtime_error(where + "default_operating_conditions names " + default_operating_conditions
            + ", but the operating_conditions group is " + operating_conditions.name);

    const std::vector<std::pair<const char*, double>> thresholds = {
        {"input_threshold_pct_rise", input_threshold_pct_rise},
        {"input_threshold_pct_fall", input_threshold_pct_fall},
        {"output_threshold_pct_rise", output_threshold_pct_rise},
        {"output_threshold_pct_fall", output_threshold_pct_fall},
        {"slew_lower_threshold_pct_rise", slew_lower_threshold_pct_rise},
        {"slew_lower_threshold_pct_fall", slew_lower_threshold_pct_fall},
        {"slew_upper_threshold_pct_rise", slew_upper_threshold_pct_rise},
        {"slew_upper_threshold_pct_fall", slew_upper_threshold_pct_fall},
    };
    for (const auto& [name, value] : thresholds)
        if (!(value >= 0 && value <= 100))
            throw std::runtime_error(where + name + " is " + shortest(value) + ", outside 0 to 100");
    if (!(slew_lower_threshold_pct_rise < slew_upper_threshold_pct_rise))
        throw std::runtime_error(where + "slew_lower_threshold_pct_rise " + shortest(slew_lower_threshold_pct_rise)
            + " is not below slew_upper_threshold_pct_rise " + shortest(slew_upper_threshold_pct_rise));
    if (!(slew_lower_threshold_pct_fall < slew_upper_threshold_pct_fall))
        throw std::runtime_error(where + "slew_lower_threshold_pct_fall " + shortest(slew_lower_threshold_pct_fall)
            + " is not below slew_upper_threshold_pct_fall " + shortest(slew_upper_threshold_pct_fall));

    if (!(slew_derate_from_library > 0 && slew_derate_from_library <= 1))
        throw std::runtime_error(where + "slew_derate_from_library is " + shortest(slew_derate_from_library)
            + ", outside 0 (excluded) to 1");
    if (!(nom_voltage > 0))
        throw std::runtime_error(where + "nom_voltage " + shortest(nom_voltage) + " is not above 0");
    if (!(operating_conditions.voltage > 0))
        throw std::runtime_error(where + "the operating_conditions voltage " + shortest(operating_conditions.voltage)
            + " is not above 0");
}

std::string Header::text() const
{
    std::ostringstream text;
    text << "  capacitive_load_unit (" << shortest(capacitive_load_value) << "," << capacitive_load_scale << ");\n"
         << "  current_unit : \"" << current_unit << "\";\n"
         << "  leakage_power_unit : \"" << leakage_power_unit << "\";\n"
         << "  pulling_resistance_unit : \"" << pulling_resistance_unit << "\";\n"
         << "  time_unit : \"" << time_unit << "\";\n"
         << "  voltage_unit : \"" << voltage_unit << "\";\n"
         << "  input_threshold_pct_fall : " << shortest(input_threshold_pct_fall) << ";\n"
         << "  input_threshold_pct_rise : " << shortest(input_threshold_pct_rise) << ";\n"
         << "  nom_process : " << shortest(nom_process) << ";\n"
         << "  nom_temperature : " << shortest(nom_temperature) << ";\n"
         << "  nom_voltage : " << shortest(nom_voltage) << ";\n"
         << "  output_threshold_pct_fall : " << shortest(output_threshold_pct_fall) << ";\n"
         << "  output_threshold_pct_rise : " << shortest(output_threshold_pct_rise) << ";\n"
         << "  slew_derate_from_library : " << shortest(slew_derate_from_library) << ";\n"
         << "  slew_lower_threshold_pct_fall : " << shortest(slew_lower_threshold_pct_fall) << ";\n"
         << "  slew_lower_threshold_pct_rise : " << shortest(slew_lower_threshold_pct_rise) << ";\n"
         << "  slew_upper_threshold_pct_fall : " << shortest(slew_upper_threshold_pct_fall) << ";\n"
         << "  slew_upper_threshold_pct_rise : " << shortest(slew_upper_threshold_pct_rise) << ";\n"
         << "  operating_conditions (" << written(operating_conditions.name) << ") {\n"
         << "    process : " << shortest(operating_conditions.process) << ";\n"
         << "    temperature : " << shortest(operating_conditions.temperature) << ";\n"
         << "    voltage : " << shortest(operating_conditions.voltage) << ";\n"
         << "  }\n"
         << "  default_operating_conditions : " << written(default_operating_conditions) << ";\n";
    return text.str();
}

// READING
Header read_header(const std::string& text, const std::string& source)
{
    Reader reader(text, source);
    const Statement library = reader.library();
    const Attributes attributes(reader, library);

    Header header;
    header.source = source;
    header.library = library.arguments.front().text;

    // Units
    header.time_unit = attributes.unit("time_unit", "s");
    header.voltage_unit = attributes.unit("voltage_unit", "V");
    header.current_unit = attributes.unit("current_unit", "A");
    header.leakage_power_unit = attributes.unit("leakage_power_unit", "W");
    header.pulling_resistance_unit = attributes.unit("pulling_resistance_unit", "ohm");

    const Statement& load = attributes.only("capacitive_load_unit", Kind::complex);
    const bool two = load.arguments.size() == 2;
    double load_value = 0;
    if (two && !load.arguments[0].quoted)
        if (const auto value = number_of(load.arguments[0].text))
            load_value = *value;
    std::string load_scale = two ? load.arguments[1].text : "";
    std::transform(load_scale.begin(), load_scale.end(), load_scale.begin(), [](unsigned char c) { return std::tolower(c); });
    if (!(load_value > 0) || (load_scale != "pf" && load_scale != "ff"))
        reader.fail(load.line, "capacitive_load_unit is not of the form (value, pf) or (value, ff) with a value above 0");
    header.capacitive_load_value = load_value;
    header.capacitive_load_scale = load.arguments[1].text;

    // Thresholds
    header.input_threshold_pct_rise = attributes.number("input_threshold_pct_rise");
    header.input_threshold_pct_fall = attributes.number("input_threshold_pct_fall");
    header.output_threshold_pct_rise = attributes.number("output_threshold_pct_rise");
    header.output_threshold_pct_fall = attributes.number("output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = attributes.number("slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = attributes.number("slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = attributes.number("slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = attributes.number("slew_upper_threshold_pct_fall");
    header.slew_derate_from_library = attributes.number("slew_derate_from_library");

    // Operating point
    header.nom_process = attributes.number("nom_process");
    header.nom_voltage = attributes.number("nom_voltage");
    header.nom_temperature = attributes.number("nom_temperature");

    const Statement& conditions = attributes.only("operating_conditions", Kind::group);
    if (conditions.arguments.size() != 1)
        reader.fail(conditions.line, "operating_conditions needs one name");
    const Attributes members(reader, conditions);
    header.operating_conditions.name = conditions.arguments.front().text;
    header.operating_conditions.process = members.number("process");
    header.operating_conditions.voltage = members.number("voltage");
    header.operating_conditions.temperature = members.number("temperature");
    header.default_operating_conditions = attributes.text("default_operating_conditions");

    header.check();
    return header;
}

Statement read_statements(const std::string& text, const std::string& source)
{
    return Reader(text, source, true).library();
}

std::optional<double> number_of(const std::string& text)
{
    auto at = text.begin();
    if (!x3::parse(at, text.end(), number >> x3::eoi))
        return std::nullopt;

    const char* first = text.data();
    if (*first == '+')
        ++first;
    double value = 0;
    const auto result = std::from_chars(first, text.data() + text.size(), value);
    if (result.ec != std::errc() || result.ptr != text.data() + text.size())
        return std::nullopt;
    return value;
}

std::string liberty_text(const std::filesystem::path& file)
{
    std::ifstream stream(file, std::ios::binary);
    if (!stream)
        throw std::runtime_error("cannot open the Liberty file " + file.string());
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad())
        throw std::runtime_error("cannot read the Liberty file " + file.string());
    return text.str();
}

Header read_header_file(const std::filesystem::path& file) { return read_header(liberty_text(file), file.string()); }

}
