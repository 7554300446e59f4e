#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cli/commands.hpp"
#include "config/config.hpp"
#include "wire/geometry.hpp"
#include "wire/network.hpp"

namespace aglitch {

namespace {

namespace fs = std::filesystem;

// Sets or clears a variable for one test and puts the old value back
class EnvironmentVariable {
public:
    explicit EnvironmentVariable(std::string name) : name_(std::move(name))
    {
        if (const char* value = std::getenv(name_.c_str()))
            saved_ = value;
    }
    ~EnvironmentVariable()
    {
        if (saved_)
            setenv(name_.c_str(), saved_->c_str(), 1);
        else
            unsetenv(name_.c_str());
    }
    void set(const std::string& value) { setenv(name_.c_str(), value.c_str(), 1); }
    void clear() { unsetenv(name_.c_str()); }

private:
    std::string name_;
    std::optional<std::string> saved_;
};

class CapturedOutput {
public:
    CapturedOutput() : saved_(std::cout.rdbuf(text_.rdbuf())) {}
    ~CapturedOutput() { std::cout.rdbuf(saved_); }
    std::string text() const { return text_.str(); }

private:
    std::ostringstream text_;
    std::streambuf* saved_;
};

fs::path fresh_folder(const std::string& name)
{
    const fs::path folder = fs::temp_directory_path() / ("aglitch_wire_test_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

bool kit_installed()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && fs::exists(fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
}

std::string failure_of(const std::vector<std::string>& arguments)
{
    try {
        run_wire(arguments);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

double field(const std::string& line, const std::string& key)
{
    const auto start = line.find(key + "=");
    if (start == std::string::npos)
        return std::nan("");
    return std::stod(line.substr(start + key.size() + 1));
}

double sum_reference_ohm(const wire::CoupledNet& net, char side)
{
    double total = 0;
    for (const wire::Resistor& resistor : net.resistors)
        if (resistor.name[0] == side)
            total += resistor.reference_ohm;
    return total;
}

double sum_ohm(const wire::CoupledNet& net, char side)
{
    double total = 0;
    for (const wire::Resistor& resistor : net.resistors)
        if (resistor.name[0] == side)
            total += resistor.ohm;
    return total;
}

double sum_ground(const wire::CoupledNet& net, char side)
{
    double total = 0;
    for (const wire::Capacitor& capacitor : net.capacitors)
        if (capacitor.b == "0" && capacitor.a[0] == side)
            total += capacitor.farad;
    return total;
}

double sum_coupling(const wire::CoupledNet& net)
{
    double total = 0;
    for (const wire::Capacitor& capacitor : net.capacitors)
        if (capacitor.b != "0")
            total += capacitor.farad;
    return total;
}

class Wire : public ::testing::Test {
protected:
    Config config = load_config("config/aglitch.toml");
    wire::PerLength metal3 = wire::per_unit_length(wire::metal_geometry(config.metal3));

    wire::NetRequest request(double length_um, double coupled_length_um) const
    {
        wire::NetRequest net;
        net.length_um = length_um;
        net.coupled_length_um = coupled_length_um;
        net.victim_temperature_c = 125.0;
        net.aggressor_temperature_c = 25.0;
        net.sections = config.solver.sections;
        return net;
    }
};

}

// PER-UNIT-LENGTH VALUES
TEST_F(Wire, TableTwoGlobalColumn)
{
    const wire::PerLength global = wire::per_unit_length(wire::paper_geometry(config.paper_global));
    EXPECT_NEAR(global.ground_f_per_m * 1e12, 18.34, 0.005);
    EXPECT_NEAR(global.coupling_f_per_m * 1e12, 52.37, 0.005);
    EXPECT_NEAR(global.resistance_ohm_per_m * 1e-6, 16.41, 0.005);
}

TEST_F(Wire, MetalThreePerUnitLength)
{
    EXPECT_NEAR(metal3.ground_f_per_m * 1e12, 26.77, 0.005);
    EXPECT_NEAR(metal3.coupling_f_per_m * 1e12, 77.23, 0.005);
    EXPECT_NEAR(metal3.resistance_ohm_per_m * 1e-6, 0.440, 0.0005);
}

TEST_F(Wire, ThousandMicronsAtBothTemperatures)
{
    const double reference_ohm = metal3.resistance_ohm_per_m * 1000e-6;
    const double alpha = config.metal3.alpha_per_k;
    const double reference_k = config.metal3.reference_temperature_k;
    EXPECT_NEAR(wire::resistance_at(reference_ohm, wire::kelvin(25.0), alpha, reference_k), 437.2, 0.05);
    EXPECT_NEAR(wire::resistance_at(reference_ohm, wire::kelvin(125.0), alpha, reference_k), 591.2, 0.05);
}

// NETWORK
TEST_F(Wire, FullyCoupledNetHasNoLead)
{
    const wire::CoupledNet net = wire::coupled_net(config.metal3, request(1000.0, 1000.0));
    ASSERT_EQ(net.victim.nodes.size(), 7u);
    ASSERT_EQ(net.aggressor.nodes.size(), 7u);
    EXPECT_EQ(net.victim.driver(), "v0");
    EXPECT_EQ(net.victim.receiver(), "v6");
    EXPECT_EQ(net.aggressor.driver(), "a0");
    EXPECT_EQ(net.aggressor.receiver(), "a6");
    EXPECT_EQ(net.resistors.size(), 12u);
    for (const wire::Resistor& resistor : net.resistors) {
        EXPECT_GT(resistor.reference_ohm, 0.0) << resistor.name;
        EXPECT_GT(resistor.ohm, 0.0) << resistor.name;
        EXPECT_DOUBLE_EQ(resistor.temperature_c, resistor.name[0] == 'v' ? 125.0 : 25.0) << resistor.name;
    }

    const double line_ohm = metal3.resistance_ohm_per_m * 1000e-6;
    const double alpha = config.metal3.alpha_per_k;
    const double reference_k = config.metal3.reference_temperature_k;
    EXPECT_NEAR(sum_reference_ohm(net, 'v'), line_ohm, 1e-9 * line_ohm);
    EXPECT_NEAR(sum_reference_ohm(net, 'a'), line_ohm, 1e-9 * line_ohm);
    EXPECT_NEAR(sum_ohm(net, 'v'), wire::resistance_at(line_ohm, wire::kelvin(125.0), alpha, reference_k), 1e-9 * line_ohm);
    EXPECT_NEAR(sum_ohm(net, 'a'), wire::resistance_at(line_ohm, wire::kelvin(25.0), alpha, reference_k), 1e-9 * line_ohm);

    const double ground = metal3.ground_f_per_m * 1000e-6;
    const double coupling = metal3.coupling_f_per_m * 1000e-6;
    EXPECT_NEAR(sum_ground(net, 'v'), ground, 1e-9 * ground);
    EXPECT_NEAR(sum_ground(net, 'a'), ground, 1e-9 * ground);
    EXPECT_NEAR(sum_coupling(net), coupling, 1e-9 * coupling);
}

TEST_F(Wire, ShortLeadHasSixSections)
{
    const wire::CoupledNet net = wire::coupled_net(config.metal3, request(1000.0, 999.0));
    ASSERT_EQ(net.victim.nodes.size(), 13u);
    ASSERT_EQ(net.aggressor.nodes.size(), 13u);
    EXPECT_EQ(net.victim.receiver(), "v12");
    EXPECT_EQ(net.resistors.size(), 24u);

    const double lead_ohm = metal3.resistance_ohm_per_m * 1e-6;
    double victim_lead = 0;
    for (const wire::Resistor& resistor : net.resistors)
        if (resistor.name[0] == 'v' && std::stoi(resistor.name.substr(1)) <= 6) {
            EXPECT_NEAR(resistor.reference_ohm, lead_ohm / 6, 1e-9 * lead_ohm);
            victim_lead += resistor.reference_ohm;
        }
    EXPECT_NEAR(victim_lead, lead_ohm, 1e-9 * lead_ohm);

    // Coupling only from the end of the lead to the receiver
    int coupling_count = 0;
    for (const wire::Capacitor& capacitor : net.capacitors)
        if (capacitor.b != "0") {
            ++coupling_count;
            EXPECT_GE(std::stoi(capacitor.a.substr(1)), 6) << capacitor.name;
        }
    EXPECT_EQ(coupling_count, 7);
    const double ground = metal3.ground_f_per_m * 1000e-6;
    const double coupling = metal3.coupling_f_per_m * 999e-6;
    EXPECT_NEAR(sum_ground(net, 'v'), ground, 1e-9 * ground);
    EXPECT_NEAR(sum_coupling(net), coupling, 1e-9 * coupling);
}

TEST_F(Wire, SpiceLinesOfFullyCoupledNet)
{
    const wire::CoupledNet net = wire::coupled_net(config.metal3, request(1000.0, 1000.0));
    const std::string text = wire::spice_elements(net, config.metal3.alpha_per_k, config.kit.ambient_c, "rwire");

    int resistors = 0;
    int capacitors = 0;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        if (line[0] == 'R') {
            ++resistors;
            EXPECT_NE(line.find(" rwire "), std::string::npos) << line;
            EXPECT_GT(field(line, "r"), 0.0) << line;
            EXPECT_DOUBLE_EQ(field(line, "tc1"), 0.0035) << line;
            EXPECT_DOUBLE_EQ(field(line, "dtemp"), line[1] == 'v' ? 100.0 : 0.0) << line;
        } else if (line[0] == 'C') {
            ++capacitors;
        } else {
            ADD_FAILURE() << "unexpected line " << line;
        }
    }
    EXPECT_EQ(resistors, 12);
    EXPECT_EQ(capacitors, 14 + 7);
}

TEST_F(Wire, CoupledLengthBeyondLineFails)
{
    EXPECT_THROW(wire::coupled_net(config.metal3, request(700.0, 800.0)), std::invalid_argument);
}

TEST_F(Wire, ZeroLengthFails)
{
    EXPECT_THROW(wire::coupled_net(config.metal3, request(0.0, 0.0)), std::invalid_argument);
    EXPECT_THROW(wire::coupled_net(config.metal3, request(1000.0, 0.0)), std::invalid_argument);
}

// COMMAND
TEST_F(Wire, CommandWithoutKitNameWritesNothing)
{
    EnvironmentVariable pdk("PDK");
    pdk.clear();
    const fs::path folder = fresh_folder("unset");
    const fs::path report = folder / "wire.md";

    const std::string failure = failure_of({"--report", report.string()});
    EXPECT_NE(failure.find("PDK is not set"), std::string::npos) << failure;
    EXPECT_NE(failure.find("ihp-sg13g2"), std::string::npos) << failure;
    EXPECT_FALSE(fs::exists(report));
    fs::remove_all(folder);
}

TEST_F(Wire, CommandWithWrongKitWritesNothing)
{
    EnvironmentVariable pdk("PDK");
    pdk.set("nokit");
    const fs::path folder = fresh_folder("nokit");
    const fs::path report = folder / "wire.md";

    const std::string failure = failure_of({"--report", report.string()});
    EXPECT_NE(failure.find("PDK is nokit"), std::string::npos) << failure;
    EXPECT_NE(failure.find("ihp-sg13g2"), std::string::npos) << failure;
    EXPECT_FALSE(fs::exists(report));
    fs::remove_all(folder);
}

TEST_F(Wire, CommandWithMissingCellWritesNothing)
{
    ASSERT_TRUE(kit_installed()) << "kit ihp-sg13g2 not found under PDK_ROOT";
    EnvironmentVariable pdk("PDK");
    pdk.set("ihp-sg13g2");
    const fs::path folder = fresh_folder("missing_cell");
    const fs::path report = folder / "wire.md";

    std::ifstream original("config/aglitch.toml");
    std::stringstream text;
    text << original.rdbuf();
    std::string changed = text.str();
    const std::string aggressor = "aggressor = \"sg13g2_buf_8\"";
    ASSERT_NE(changed.find(aggressor), std::string::npos);
    changed.replace(changed.find(aggressor), aggressor.size(), "aggressor = \"sg13g2_nocell_1\"");
    // the aggressor of the glitch tables must be one of the characterised aggressors
    const std::string aggressors = "aggressors = [\"sg13g2_buf_4\", ";
    ASSERT_NE(changed.find(aggressors), std::string::npos);
    changed.replace(changed.find(aggressors), aggressors.size(), aggressors + "\"sg13g2_nocell_1\", ");
    const fs::path config_file = folder / "aglitch.toml";
    std::ofstream(config_file) << changed;

    const std::string failure = failure_of({"--config", config_file.string(), "--report", report.string()});
    EXPECT_NE(failure.find("sg13g2_nocell_1 is not in"), std::string::npos) << failure;
    EXPECT_NE(failure.find("sg13g2_stdcell.celllist"), std::string::npos) << failure;
    EXPECT_FALSE(fs::exists(report));
    fs::remove_all(folder);
}

TEST_F(Wire, CommandPrintsFiguresAndWritesReport)
{
    ASSERT_TRUE(kit_installed()) << "kit ihp-sg13g2 not found under PDK_ROOT";
    EnvironmentVariable pdk("PDK");
    pdk.set("ihp-sg13g2");
    const fs::path folder = fresh_folder("report");
    const fs::path report = folder / "wire.md";

    std::string output;
    {
        CapturedOutput captured;
        EXPECT_EQ(run_wire({"--report", report.string()}), 0);
        output = captured.text();
    }

    const std::vector<std::string> names = {"table2_ground_pf_per_m", "table2_coupling_pf_per_m",
                                            "table2_resistance_kohm_per_mm", "metal3_ground_af_per_um",
                                            "metal3_coupling_af_per_um", "metal3_resistance_ohm_per_um",
                                            "r_1000um_25c_ohm", "r_1000um_125c_ohm"};
    std::istringstream lines(output);
    std::size_t index = 0;
    for (std::string line; std::getline(lines, line); ++index) {
        ASSERT_LT(index, names.size()) << line;
        EXPECT_EQ(line.substr(0, line.find(" = ")), names[index]);
    }
    EXPECT_EQ(index, names.size());
    EXPECT_NE(output.find("r_1000um_125c_ohm = 591.15"), std::string::npos) << output;

    std::ifstream stream(report);
    std::stringstream text;
    text << stream.rdbuf();
    EXPECT_NE(text.str().find("All six cells were found in all of them, so no substitute is used."), std::string::npos);
    EXPECT_NE(text.str().find("Generated by `aglitch wire`"), std::string::npos);
    fs::remove_all(folder);
}

}
