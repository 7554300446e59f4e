#include "spice/kit.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "spice/deck.hpp"

namespace aglitch::spice {

namespace fs = std::filesystem;

namespace {

const std::set<std::string> mos_subcircuits = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"};

std::vector<std::string> lines(const std::string& text)
{
    std::vector<std::string> result;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        result.push_back(line);
    }
    return result;
}

// Statements with their + continuation lines joined
std::vector<std::string> statements(const std::string& text)
{
    std::vector<std::string> result;
    for (const std::string& line : lines(text)) {
        const std::size_t first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line[first] == '+' && !result.empty()) {
            const std::size_t rest = line.find_first_not_of(" \t", first + 1);
            if (rest != std::string::npos)
                result.back() += " " + line.substr(rest);
        } else {
            result.push_back(line);
        }
    }
    return result;
}

bool blank_or_comment(const std::string& statement)
{
    const std::size_t first = statement.find_first_not_of(" \t");
    return first == std::string::npos || statement[first] == '*';
}

std::string right_trimmed(const std::string& statement)
{
    return statement.substr(0, statement.find_last_not_of(" \t") + 1);
}

bool is_parameter(const std::string& word) { return word.find('=') != std::string::npos; }

Device device_of(const std::string& statement)
{
    const std::vector<std::string> tokens = words(statement);
    Device device;
    device.line = statement;
    device.name = tokens.front();
    std::size_t model = tokens.size();
    for (std::size_t k = 1; k < tokens.size(); ++k)
        if (!is_parameter(tokens[k]))
            model = k;
    if (model == tokens.size() || model < 2)
        throw SpiceError("cannot read the device line: " + statement);
    device.model = tokens[model];
    device.nodes.assign(tokens.begin() + 1, tokens.begin() + static_cast<long>(model));
    return device;
}

std::string subckt_name(const std::string& statement)
{
    const std::vector<std::string> tokens = words(statement);
    if (tokens.size() < 2 || lower(tokens[0]) != ".subckt")
        return "";
    return tokens[1];
}

bool ends(const std::string& statement)
{
    const std::vector<std::string> tokens = words(statement);
    return !tokens.empty() && lower(tokens[0]) == ".ends";
}

std::string heated_copy(const std::string& subcircuit_text, const std::string& cell)
{
    std::string text;
    for (const std::string& statement : statements(subcircuit_text)) {
        if (blank_or_comment(statement)) {
            text += statement + "\n";
            continue;
        }
        if (ends(statement)) {
            text += ".ends " + cell + "_heated\n";
            continue;
        }
        const std::string name = subckt_name(statement);
        if (!name.empty()) {
            const std::size_t at = statement.find(name);
            text += right_trimmed(statement.substr(0, at) + name + "_heated" + statement.substr(at + name.size())) + " trise=0\n";
            continue;
        }
        const Device device = device_of(statement);
        if (std::toupper(static_cast<unsigned char>(device.name.front())) != 'X' || !mos_subcircuits.count(lower(device.model)))
            throw SpiceError("cannot heat " + cell + ": its line '" + statement + "' is not a MOS subcircuit of the kit");
        if (lower(statement).find("trise=") != std::string::npos)
            throw SpiceError("cannot heat " + cell + ": its line '" + statement + "' sets trise already");
        text += right_trimmed(statement) + " trise={trise}\n";
    }
    return text;
}

fs::path existing(const fs::path& path, const std::string& kit, const std::string& what)
{
    if (!fs::exists(path))
        throw SpiceError("the kit " + kit + " has no " + what + " " + path.string());
    return path;
}

}

Kit Kit::from_environment(const std::string& configured_name)
{
    const char* pdk = std::getenv("PDK");
    if (!pdk || !*pdk)
        throw SpiceError("PDK is not set; export PDK=" + configured_name);
    if (configured_name != pdk)
        throw SpiceError(std::string("PDK is ") + pdk + ", but the configuration names the kit " + configured_name + "; export PDK=" +
                         configured_name);
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw SpiceError("PDK_ROOT is not set; export PDK_ROOT as the folder that holds the kit " + configured_name);

    Kit kit;
    kit.name = pdk;
    kit.root = fs::absolute(fs::path(root) / pdk).lexically_normal();
    if (!fs::is_directory(kit.root))
        throw SpiceError(std::string("there is no kit ") + pdk + " under PDK_ROOT " + root);
    kit.spiceinit = existing(kit.root / "libs.tech/ngspice/.spiceinit", kit.name, "ngspice start-up file");
    kit.models = existing(kit.root / "libs.tech/ngspice/models", kit.name, "model folder");
    kit.cell_netlist = existing(kit.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", kit.name, "cell netlist");
    kit.cell_list = existing(kit.root / "libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist", kit.name, "cell list");
    kit.liberty_folder = existing(kit.root / "libs.ref/sg13g2_stdcell/lib", kit.name, "Liberty folder");
    return kit;
}

std::string header(const Kit& kit, const std::string& corner_library, const std::string& corner, double ambient_c, double vdd)
{
    const fs::path library = existing(kit.models / corner_library, kit.name, "corner library");
    return ".lib " + library.string() + " " + corner + "\n.temp " + number(ambient_c) + "\n.param vdd=" + number(vdd) + "\n";
}

std::string subcircuit(const std::string& netlist, const std::string& cell)
{
    std::string text;
    int found = 0;
    bool inside = false;
    for (const std::string& line : lines(netlist)) {
        if (!inside && lower(subckt_name(line)) == lower(cell)) {
            inside = true;
            ++found;
        }
        if (inside) {
            text += line + "\n";
            if (ends(line))
                inside = false;
        }
    }
    if (found == 0)
        throw SpiceError("the cell netlist has no subcircuit " + cell);
    if (found > 1)
        throw SpiceError("the cell netlist defines " + cell + " more than once");
    if (inside)
        throw SpiceError("the subcircuit " + cell + " has no .ends");
    return text;
}

std::string heated_netlist(const std::string& netlist, const std::vector<std::string>& cells)
{
    std::vector<std::string> distinct;
    for (const std::string& cell : cells)
        if (std::find(distinct.begin(), distinct.end(), cell) == distinct.end())
            distinct.push_back(cell);

    std::string text;
    for (const std::string& cell : distinct) {
        const std::string plain = subcircuit(netlist, cell);
        text += plain + heated_copy(plain, cell);
    }
    return text;
}

std::vector<std::string> ports(const std::string& subcircuit_text)
{
    for (const std::string& statement : statements(subcircuit_text)) {
        if (subckt_name(statement).empty())
            continue;
        const std::vector<std::string> tokens = words(statement);
        std::vector<std::string> result;
        for (std::size_t k = 2; k < tokens.size(); ++k)
            if (!is_parameter(tokens[k]) && lower(tokens[k]) != "params:")
                result.push_back(tokens[k]);
        return result;
    }
    throw SpiceError("the text holds no .subckt line");
}

std::vector<Device> devices(const std::string& subcircuit_text)
{
    std::vector<Device> result;
    for (const std::string& statement : statements(subcircuit_text)) {
        if (blank_or_comment(statement) || ends(statement) || !subckt_name(statement).empty())
            continue;
        result.push_back(device_of(statement));
    }
    return result;
}

std::vector<std::string> internal_nodes(const std::string& subcircuit_text)
{
    std::set<std::string> known;
    for (const std::string& port : ports(subcircuit_text))
        known.insert(lower(port));
    std::vector<std::string> result;
    for (const Device& device : devices(subcircuit_text))
        for (const std::string& node : device.nodes)
            if (known.insert(lower(node)).second)
                result.push_back(node);
    return result;
}

std::string read_text(const fs::path& file, const std::string& what)
{
    std::ifstream stream(file);
    if (!stream)
        throw SpiceError("cannot read the " + what + " " + file.string());
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

}
