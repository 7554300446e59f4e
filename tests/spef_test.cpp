#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "failure.hpp"
#include "scratch.hpp"
#include "text_of.hpp"

#include "config/config.hpp"
#include "wire/network.hpp"
#include "wire/spef.hpp"

namespace aglitch {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("spef_test");

const std::string sample_file = "sta/coupled_net_1000_600.spef";
const std::string sample_command = "aglitch spef --length-um 1000 --coupled-um 600 --temperature-c 125";

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

// The 1-based number of the first line equal to wanted, or 0
int line_number(const std::vector<std::string>& lines, const std::string& wanted, int after = 0)
{
    for (std::size_t index = after; index < lines.size(); ++index)
        if (lines[index] == wanted)
            return static_cast<int>(index) + 1;
    return 0;
}

std::string read_failure(const std::string& text)
{
    return failure_of([&] { wire::read_spef(text, "net.spef"); });
}

bool near_relative(double value, double expected, double share)
{
    return std::abs(value - expected) <= share * std::abs(expected);
}

class Spef : public ::testing::Test {
protected:
    Config config = load_config("config/aglitch.toml");

    wire::CoupledNet net(double length_um, double coupled_um, double victim_c, double aggressor_c) const
    {
        wire::NetRequest request;
        request.length_um = length_um;
        request.coupled_length_um = coupled_um;
        request.victim_temperature_c = victim_c;
        request.aggressor_temperature_c = aggressor_c;
        request.sections = config.solver.sections;
        return wire::coupled_net(config.metal3, request);
    }

    std::string first_path() const { return wire::spef_text(net(1000, 600, 125, 125), wire::SpefNames(), "test"); }
};

// Two lines of one section each, with values that need all ten digits
wire::CoupledNet two_node_net()
{
    wire::CoupledNet net;
    net.length_um = 10;
    net.coupled_length_um = 10;
    net.victim = {125, {"v0", "v1"}};
    net.aggressor = {25, {"a0", "a1"}};
    net.resistors = {{"v1", "v0", "v1", 0, 125, 4.321987654321}, {"a1", "a0", "a1", 0, 25, 3.198765432109}};
    net.capacitors = {{"gv0", "v0", "0", 1.234567890123e-16}, {"gv1", "v1", "0", 9.876543210987e-17},
                      {"ga0", "a0", "0", 1.111111111111e-16}, {"ga1", "a1", "0", 2.222222222222e-16},
                      {"c1", "v1", "a1", 3.863141592653e-16}};
    return net;
}

}

// ROUND TRIP

TEST_F(Spef, TwoNodeNetReadsBackToTheLastDigit)
{
    const wire::CoupledNet net = two_node_net();
    const wire::Spef spef = wire::read_spef(wire::spef_text(net, wire::SpefNames(), "test"), "net.spef");
    EXPECT_EQ(spef.generated_by, "test");
    ASSERT_EQ(spef.nets.size(), 2u);

    // Ten significant digits are written, so a read value is within half a unit of the tenth
    const double last_digit = 5e-10;
    const wire::SpefNet& victim = spef.net("victim");
    const wire::SpefNet& aggressor = spef.net("aggressor");
    ASSERT_EQ(victim.resistors.size(), 1u);
    ASSERT_EQ(aggressor.resistors.size(), 1u);
    EXPECT_EQ(victim.resistors[0].a, "launch:Q");
    EXPECT_EQ(victim.resistors[0].b, "capture:D");
    EXPECT_TRUE(near_relative(victim.resistors[0].value, 4.321987654321, last_digit)) << victim.resistors[0].value;
    EXPECT_FALSE(near_relative(victim.resistors[0].value, 4.321987654321, last_digit / 100));
    EXPECT_TRUE(near_relative(aggressor.resistors[0].value, 3.198765432109, last_digit)) << aggressor.resistors[0].value;

    const std::map<std::pair<std::string, std::string>, double> victim_caps = {
        {{"launch:Q", ""}, 0.1234567890123}, {{"capture:D", ""}, 0.09876543210987}, {{"capture:D", "aggressor_receiver:D"}, 0.3863141592653}};
    const std::map<std::pair<std::string, std::string>, double> aggressor_caps = {
        {{"aggressor_driver:X", ""}, 0.1111111111111}, {{"aggressor_receiver:D", ""}, 0.2222222222222},
        {{"aggressor_receiver:D", "capture:D"}, 0.3863141592653}};
    for (const auto& [read, wanted] : {std::pair{&victim, &victim_caps}, std::pair{&aggressor, &aggressor_caps}}) {
        ASSERT_EQ(read->capacitors.size(), wanted->size()) << read->name;
        for (const wire::SpefElement& capacitor : read->capacitors) {
            const auto expected = wanted->find({capacitor.a, capacitor.b});
            ASSERT_NE(expected, wanted->end()) << capacitor.a << " " << capacitor.b;
            EXPECT_TRUE(near_relative(capacitor.value, expected->second, last_digit)) << capacitor.a << " " << capacitor.value;
        }
    }
    EXPECT_TRUE(near_relative(victim.total_ff, 0.1234567890123 + 0.09876543210987 + 0.3863141592653, last_digit));
}

TEST_F(Spef, FirstLinesNameTheCommand)
{
    const std::vector<std::string> lines = lines_of(wire::spef_text(two_node_net(), wire::SpefNames(), sample_command));
    ASSERT_GE(lines.size(), 3u);
    EXPECT_EQ(lines[0], "// Generated by " + sample_command + ". Do not edit this file; run the command again instead.");
    EXPECT_EQ(lines[1].rfind("// ", 0), 0u) << lines[1];
    EXPECT_EQ(lines[2], "*SPEF \"IEEE 1481-1998\"");
    EXPECT_EQ(line_number(lines, "*DATE \"generated\""), 5);
}

// STRICT READER

TEST_F(Spef, FirstPathReads)
{
    const wire::Spef spef = wire::read_spef(first_path(), "net.spef");
    EXPECT_EQ(spef.nets.size(), 2u);
    EXPECT_EQ(spef.header.at("*C_UNIT"), "1 FF");
    EXPECT_EQ(spef.net("victim").connections.size(), 2u);
    EXPECT_EQ(failure_of([&] { spef.net("clk"); }), "the SPEF has no *D_NET section for net clk");
}

// The coupling capacitor at the receivers turned into a ground capacitor of the same value on either side, so that
// the net's total still holds
TEST_F(Spef, CouplingOnOneSideOnlyFails)
{
    const std::vector<std::string> lines = lines_of(first_path());
    const int victim_line = line_number(lines, "20 *4:D *6:D 3.861543104");
    const int aggressor_line = line_number(lines, "20 *6:D *4:D 3.861543104");
    ASSERT_GT(victim_line, 0);
    ASSERT_GT(aggressor_line, victim_line);

    std::vector<std::string> only_victim = lines;
    only_victim[aggressor_line - 1] = "20 *6:D 3.861543104";
    EXPECT_EQ(read_failure(joined(only_victim)), "net.spef line " + std::to_string(victim_line)
                                                    + ": the coupling capacitor between capture:D and aggressor_receiver:D is "
                                                      "written in net victim and not in net aggressor");

    std::vector<std::string> only_aggressor = lines;
    only_aggressor[victim_line - 1] = "20 *4:D 3.861543104";
    EXPECT_EQ(read_failure(joined(only_aggressor)), "net.spef line " + std::to_string(aggressor_line)
                                                       + ": the coupling capacitor between aggressor_receiver:D and capture:D is "
                                                         "written in net aggressor and not in net victim");
}

TEST_F(Spef, CouplingOfTwoValuesFails)
{
    std::vector<std::string> lines = lines_of(first_path());
    const int victim_line = line_number(lines, "20 *4:D *6:D 3.861543104");
    ASSERT_GT(victim_line, 0);
    lines[victim_line - 1] = "20 *4:D *6:D 3.861543105";
    EXPECT_EQ(read_failure(joined(lines)), "net.spef line " + std::to_string(victim_line)
                                              + ": the coupling capacitance between capture:D and aggressor_receiver:D "
                                                "differs between net victim and net aggressor");
}

TEST_F(Spef, CouplingToNetWithoutSectionFails)
{
    std::vector<std::string> lines = lines_of(first_path());
    const int second = line_number(lines, "*D_NET *2 73.11030038");
    ASSERT_GT(second, 0);
    lines.resize(second - 2);
    const std::string failure = read_failure(joined(lines));
    EXPECT_NE(failure.find("coupling capacitor from net victim to aggressor:6, which is in no *D_NET section"), std::string::npos)
        << failure;
}

TEST_F(Spef, GarbledValueFailsWithItsLine)
{
    const std::vector<std::string> lines = lines_of(first_path());
    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"1 *3:Q *1:1 39.41006667", "1 *3:Q *1:1 39.41OO6667"},
        {"2 *1:1 1.784785542", "2 *1:1 1.78478.5542"},
        {"14 *1:6 *2:6 3.861543104", "14 *1:6 *2:6 nan"},
        {"*D_NET *2 73.11030038", "*D_NET *2 73.1103e"},
        {"*C_UNIT 1 FF", "*C_UNIT 1x FF"},
    };
    for (const auto& [good, bad] : garbled) {
        std::vector<std::string> changed = lines;
        const int number = line_number(changed, good);
        ASSERT_GT(number, 0) << good;
        changed[number - 1] = bad;
        const std::string failure = read_failure(joined(changed));
        EXPECT_EQ(failure.rfind("net.spef line " + std::to_string(number) + ": \"", 0), 0u) << bad << ": " << failure;
        EXPECT_NE(failure.find("is not a number"), std::string::npos) << bad << ": " << failure;
    }
}

TEST_F(Spef, MissingOrDoubledHeaderAttributeFails)
{
    const std::vector<std::string> lines = lines_of(first_path());
    const int name_map = line_number(lines, "*NAME_MAP");
    for (const std::string attribute : {"*SPEF", "*DATE", "*DESIGN_FLOW", "*DELIMITER", "*C_UNIT", "*L_UNIT"}) {
        std::vector<std::string> changed;
        for (const std::string& line : lines)
            if (line.rfind(attribute + " ", 0) != 0)
                changed.push_back(line);
        ASSERT_EQ(changed.size() + 1, lines.size()) << attribute;
        EXPECT_EQ(read_failure(joined(changed)), "net.spef line " + std::to_string(name_map - 1) + ": the header has no " + attribute);
    }

    std::vector<std::string> doubled = lines;
    const int divider = line_number(lines, "*DIVIDER /");
    ASSERT_GT(divider, 0);
    doubled.insert(doubled.begin() + divider, "*DIVIDER /");
    EXPECT_EQ(read_failure(joined(doubled)), "net.spef line " + std::to_string(divider + 1) + ": *DIVIDER is given twice, first at line "
                                                 + std::to_string(divider));
}

TEST_F(Spef, MissingNetSectionFails)
{
    std::vector<std::string> lines = lines_of(first_path());
    const int first = line_number(lines, "*D_NET *1 73.11030038");
    ASSERT_GT(first, 0);
    lines.resize(first - 2);
    EXPECT_EQ(read_failure(joined(lines)), "net.spef line " + std::to_string(first - 2) + ": the file has no *D_NET section");
}

TEST_F(Spef, UnknownSectionFails)
{
    std::vector<std::string> lines = lines_of(first_path());
    const int first = line_number(lines, "*D_NET *1 73.11030038");
    ASSERT_GT(first, 0);
    lines.insert(lines.begin() + first - 1, "*PORTS");
    EXPECT_EQ(read_failure(joined(lines)), "net.spef line " + std::to_string(first) + ": unknown section or keyword *PORTS");
}

TEST_F(Spef, NetWithoutEndFails)
{
    std::vector<std::string> lines = lines_of(first_path());
    ASSERT_EQ(lines.back(), "*END");
    lines.pop_back();
    const int second = line_number(lines, "*D_NET *2 73.11030038");
    EXPECT_EQ(read_failure(joined(lines)), "net.spef line " + std::to_string(second) + ": the *D_NET section of aggressor has no *END");
}

TEST_F(Spef, FileWithoutCommandLineFails)
{
    std::vector<std::string> lines = lines_of(first_path());
    lines.erase(lines.begin());
    EXPECT_EQ(read_failure(joined(lines)), "net.spef line 1: the file does not begin with the comment naming the command that generated it");
    EXPECT_EQ(read_failure(""), "net.spef line 1: the file is empty");
}

// The total of a net is held to its capacitors within a millionth
TEST_F(Spef, TotalJustPastItsCapacitorsFails)
{
    const std::vector<std::string> lines = lines_of(first_path());
    const int first = line_number(lines, "*D_NET *1 73.11030038");
    ASSERT_GT(first, 0);
    std::vector<std::string> inside = lines;
    inside[first - 1] = "*D_NET *1 73.11036618";
    EXPECT_EQ(read_failure(joined(inside)), "no failure");
    std::vector<std::string> past = lines;
    past[first - 1] = "*D_NET *1 73.1103808";
    EXPECT_EQ(read_failure(joined(past)), "net.spef line " + std::to_string(first)
                                             + ": net victim gives a total of 73.1103808 fF, and its capacitors add up to 73.11030038 fF");
}

TEST_F(Spef, NodeOffTheDriverPathFails)
{
    std::vector<std::string> lines = lines_of(first_path());
    const int resistor = line_number(lines, "7 *1:6 *1:7 59.1151");
    ASSERT_GT(resistor, 0);
    lines[resistor - 1] = "7 *1:5 *1:6 59.1151";
    const std::string failure = read_failure(joined(lines));
    EXPECT_NE(failure.find("has no path of resistors to its driver launch:Q"), std::string::npos) << failure;
}

// HAND CALCULATION
// Per-unit-length values of the wire model note: Cg 26.77 aF/um, Cc 77.23 aF/um and R 0.440 ohm/um at T0 = 300 K,
// with alphaR 3500 ppm/K. L = 1000 um and Lc = 600 um at 125 C.

TEST_F(Spef, FirstPathTotalsAgreeWithHandCalculation)
{
    const double hand_ohm = 0.440 * 1000 * (1 + 3500e-6 * ((125 + 273.15) - 300));
    const double hand_ground_ff = 26.77e-3 * 1000;
    const double hand_coupling_ff = 77.23e-3 * 600;
    EXPECT_NEAR(hand_ohm, 591.2, 0.05);

    // One percent rejects a doubled value and a swap of Cg and Cc
    auto agrees = [](double value, double hand) { return near_relative(value, hand, 0.01); };
    EXPECT_FALSE(agrees(2 * hand_ohm, hand_ohm));
    EXPECT_FALSE(agrees(hand_ground_ff / 2, hand_ground_ff));
    EXPECT_FALSE(agrees(77.23e-3 * 1000, hand_ground_ff));
    EXPECT_FALSE(agrees(26.77e-3 * 600, hand_coupling_ff));

    const wire::Spef spef = wire::read_spef(first_path(), "net.spef");
    for (const std::string name : {"victim", "aggressor"}) {
        const wire::SpefNet& net = spef.net(name);
        EXPECT_TRUE(agrees(net.resistance_ohm(), hand_ohm)) << name << " " << net.resistance_ohm() << " ohm";
        EXPECT_TRUE(agrees(net.ground_ff(), hand_ground_ff)) << name << " " << net.ground_ff() << " fF";
        EXPECT_TRUE(agrees(net.coupling_ff(), hand_coupling_ff)) << name << " " << net.coupling_ff() << " fF";
        EXPECT_TRUE(agrees(net.total_ff, hand_ground_ff + hand_coupling_ff)) << name << " " << net.total_ff << " fF";
    }
}

// NODE BY NODE AGAINST THE REFERENCE DECK
// Each resistor of the deck is r(1 + tc1(T - tnom)) at T = ambient + dtemp, with tnom at T0, worked out here from the
// fields of its line.

TEST_F(Spef, NetworkEqualsReferenceDeckNodeByNode)
{
    const double tnom_c = config.metal3.reference_temperature_k - 273.15;
    const double ambient_c = config.kit.ambient_c;
    const std::vector<std::tuple<double, double, double, double>> cases = {
        {1000, 600, 125, 125}, {700, 300, 125, 125}, {1000, 600, 125, 25}, {500, 500, 25, 25}};
    for (const auto& [length, coupled, victim_c, aggressor_c] : cases) {
        SCOPED_TRACE("L " + std::to_string(length) + " Lc " + std::to_string(coupled) + " at " + std::to_string(victim_c) + " and "
                     + std::to_string(aggressor_c) + " C");
        const wire::CoupledNet built = net(length, coupled, victim_c, aggressor_c);
        const std::string deck = wire::spice_elements(built, config.metal3.alpha_per_k, ambient_c, "rwire");
        const wire::Spef spef = wire::read_spef(wire::spef_text(built, wire::SpefNames(), "test"), "net.spef");

        // Deck nodes v0 to vN and a0 to aN, named as in the SPEF
        int last = 0;
        for (const std::string& line : lines_of(deck)) {
            std::istringstream words(line);
            std::string name, a, b;
            words >> name >> a >> b;
            for (const std::string& node : {a, b})
                if (node != "0")
                    last = std::max(last, std::stoi(node.substr(1)));
        }
        ASSERT_GE(last, 1);
        auto spef_node = [&](const std::string& node) {
            const int index = std::stoi(node.substr(1));
            const bool victim = node[0] == 'v';
            if (index == 0)
                return std::string(victim ? "launch:Q" : "aggressor_driver:X");
            if (index == last)
                return std::string(victim ? "capture:D" : "aggressor_receiver:D");
            return std::string(victim ? "victim:" : "aggressor:") + std::to_string(index);
        };
        auto net_of = [&](const std::string& node) { return node[0] == 'v' ? "victim" : "aggressor"; };

        // Deck elements
        std::map<std::string, std::map<std::pair<std::string, std::string>, double>> ground, coupling, resistors;
        for (const std::string& line : lines_of(deck)) {
            std::istringstream words(line);
            std::string name, a, b, model;
            words >> name >> a >> b;
            if (name[0] == 'C') {
                double farad = 0;
                words >> farad;
                ASSERT_FALSE(words.fail()) << line;
                if (b == "0") {
                    ground[net_of(a)][{spef_node(a), ""}] += farad * 1e15;
                } else {
                    coupling[net_of(a)][{spef_node(a), spef_node(b)}] += farad * 1e15;
                    coupling[net_of(b)][{spef_node(b), spef_node(a)}] += farad * 1e15;
                }
            } else if (name[0] == 'R') {
                std::map<std::string, double> fields;
                words >> model;
                for (std::string field; words >> field;)
                    fields[field.substr(0, field.find('='))] = std::stod(field.substr(field.find('=') + 1));
                ASSERT_EQ(fields.size(), 3u) << line;
                const double temperature_c = ambient_c + fields.at("dtemp");
                EXPECT_DOUBLE_EQ(temperature_c, a[0] == 'v' ? victim_c : aggressor_c) << line;
                const double ohm = fields.at("r") * (1 + fields.at("tc1") * (temperature_c - tnom_c));
                resistors[net_of(a)][{spef_node(a), spef_node(b)}] += ohm;
            } else {
                ADD_FAILURE() << "unexpected deck line " << line;
            }
        }

        // SPEF elements, each matched to one of the deck
        for (const std::string name : {"victim", "aggressor"}) {
            const wire::SpefNet& read = spef.net(name);
            std::size_t ground_count = 0, coupling_count = 0;
            for (const wire::SpefElement& capacitor : read.capacitors) {
                auto& deck_side = capacitor.b.empty() ? ground[name] : coupling[name];
                ++(capacitor.b.empty() ? ground_count : coupling_count);
                const auto found = deck_side.find({capacitor.a, capacitor.b});
                ASSERT_NE(found, deck_side.end()) << name << " capacitor " << capacitor.a << " " << capacitor.b;
                EXPECT_TRUE(near_relative(capacitor.value, found->second, 1e-9))
                    << name << " " << capacitor.a << " " << capacitor.b << ": " << capacitor.value << " fF, deck " << found->second;
            }
            EXPECT_EQ(ground_count, ground[name].size()) << name;
            EXPECT_EQ(coupling_count, coupling[name].size()) << name;
            EXPECT_EQ(ground_count, static_cast<std::size_t>(last + 1)) << name;

            ASSERT_EQ(read.resistors.size(), resistors[name].size()) << name;
            for (const wire::SpefElement& resistor : read.resistors) {
                const auto found = resistors[name].find({resistor.a, resistor.b});
                ASSERT_NE(found, resistors[name].end()) << name << " resistor " << resistor.a << " " << resistor.b;
                EXPECT_TRUE(near_relative(resistor.value, found->second, 1e-9))
                    << name << " " << resistor.a << " " << resistor.b << ": " << resistor.value << " ohm, deck " << found->second;
            }
        }
    }
}

// COMMAND

namespace {

struct Command {
    int status = -1;
    std::string errors;
};

Command spef_command(const fs::path& folder, const std::string& arguments)
{
    const std::string command = std::string(AGLITCH_BINARY) + " spef " + arguments + " > " + (folder / "stdout.txt").string() + " 2> "
                                + (folder / "stderr.txt").string();
    const int status = std::system(command.c_str());
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, text_of(folder / "stderr.txt")};
}

}

TEST_F(Spef, CommandWritesTheFirstPath)
{
    const fs::path folder = scratch("command");
    const fs::path written = folder / "written" / "net.spef";
    const Command command = spef_command(folder, "--length-um 1000 --coupled-um 600 --output " + written.string());
    ASSERT_EQ(command.status, 0) << command.errors;
    const wire::Spef spef = wire::read_spef(text_of(written), written.string());
    EXPECT_EQ(spef.generated_by, sample_command);
    EXPECT_NEAR(spef.net("victim").resistance_ohm(), 591.15, 0.01);
    EXPECT_EQ(text_of(written), wire::spef_text(net(1000, 600, 125, 125), wire::SpefNames(), sample_command));
}

TEST_F(Spef, CommandAtAnotherTemperature)
{
    const fs::path folder = scratch("cool");
    const fs::path written = folder / "written" / "net.spef";
    const Command command = spef_command(folder, "--length-um 1000 --coupled-um 600 --temperature-c 25 --output " + written.string());
    ASSERT_EQ(command.status, 0) << command.errors;
    const wire::Spef spef = wire::read_spef(text_of(written), written.string());
    EXPECT_EQ(spef.generated_by, "aglitch spef --length-um 1000 --coupled-um 600 --temperature-c 25");
    EXPECT_NEAR(spef.net("victim").resistance_ohm(), 437.2, 0.05);
    EXPECT_NEAR(spef.net("aggressor").resistance_ohm(), 437.2, 0.05);
}

TEST_F(Spef, CommandHelpNeedsNoOtherOption)
{
    const fs::path folder = scratch("help");
    const Command command = spef_command(folder, "--help");
    EXPECT_EQ(command.status, 0) << command.errors;
    const std::string help = text_of(folder / "stdout.txt");
    for (const std::string option : {"--length-um", "--coupled-um", "--temperature-c arg (=125)", "--output"})
        EXPECT_NE(help.find(option), std::string::npos) << option << " in " << help;
}

TEST_F(Spef, CommandFailsBeforeWriting)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"--coupled-um 600 --output WRITTEN", "--length-um is required"},
        {"--length-um 1000 --output WRITTEN", "--coupled-um is required"},
        {"--length-um 1000 --coupled-um 600", "--output is required"},
        {"--length-um 700 --coupled-um 800 --output WRITTEN", "coupled length 800 um exceeds line length 700 um"},
        {"--length-um 700 --coupled-um 700.001 --output WRITTEN", "coupled length 700.001 um exceeds line length 700 um"},
        {"--length-um 1000x --coupled-um 600 --output WRITTEN", "length-um"},
        {"--length-um 1000 --coupled-um six --output WRITTEN", "coupled-um"},
        {"--length-um 1000 --coupled-um nan --output WRITTEN", "coupled length must be positive"},
        {"--length-um 1000 --coupled-um 600 --temperature-c hot --output WRITTEN", "temperature-c"},
        {"--length-um 1000 --coupled-um 600 --temperature-c inf --output WRITTEN", "--temperature-c takes a temperature"},
    };
    int index = 0;
    for (const auto& [arguments, named] : cases) {
        const fs::path folder = scratch("refused_" + std::to_string(++index));
        std::string filled = arguments;
        if (const auto at = filled.find("WRITTEN"); at != std::string::npos)
            filled.replace(at, 7, (folder / "written" / "net.spef").string());
        const Command command = spef_command(folder, filled);
        EXPECT_EQ(command.status, 1) << arguments;
        EXPECT_NE(command.errors.find(named), std::string::npos) << arguments << ": " << command.errors;
        EXPECT_FALSE(fs::exists(folder / "written")) << arguments;
    }

    // Just inside the limit, a fully coupled line, the command writes
    const fs::path folder = scratch("fully_coupled");
    const Command command = spef_command(folder, "--length-um 700 --coupled-um 700 --output " + (folder / "net.spef").string());
    EXPECT_EQ(command.status, 0) << command.errors;
    EXPECT_NO_THROW(wire::read_spef(text_of(folder / "net.spef"), "net.spef"));
}

// COMMITTED SAMPLE

TEST_F(Spef, CommittedSampleReads)
{
    ASSERT_TRUE(fs::is_regular_file(sample_file)) << sample_file << " is missing from the checkout";
    const wire::Spef spef = wire::read_spef(text_of(sample_file), sample_file);
    EXPECT_EQ(spef.generated_by, sample_command);
}

}
