#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "scratch.hpp"
#include "text_of.hpp"

#include "characterise/characterise.hpp"
#include "config/config.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::characterise {

namespace {

namespace fs = std::filesystem;

const ScratchFolders scratch("characterise_test");

// Sets PDK to the configured kit for the length of a test; PDK_ROOT comes from the environment
class KitVariable {
public:
    explicit KitVariable(const std::string& kit)
    {
        if (const char* old = std::getenv("PDK"))
            old_ = old;
        setenv("PDK", kit.c_str(), 1);
    }
    ~KitVariable()
    {
        if (old_.empty())
            unsetenv("PDK");
        else
            setenv("PDK", old_.c_str(), 1);
    }

private:
    std::string old_;
};

std::size_t index_of(const std::vector<double>& grid, double voltage)
{
    for (std::size_t k = 0; k < grid.size(); ++k)
        if (std::abs(grid[k] - voltage) < 1e-9)
            return k;
    ADD_FAILURE() << "the grid holds no point at " << voltage << " V";
    return 0;
}

std::size_t table_count(const fs::path& folder)
{
    std::size_t count = 0;
    if (fs::exists(folder))
        for (const fs::directory_entry& entry : fs::recursive_directory_iterator(folder))
            count += entry.is_regular_file();
    return count;
}

struct Command {
    int status = -1;
    std::string output;
    std::string errors;
};

// aglitch characterise with the given environment changes and arguments, on the project configuration
Command characterise_command(const std::string& environment, const fs::path& folder, const std::string& arguments = "")
{
    const fs::path output = folder / "stdout.txt";
    const fs::path errors = folder / "stderr.txt";
    const bool heating = arguments.find("--heating-check") != std::string::npos;
    const std::string command = "env " + environment + " " + AGLITCH_BINARY + " characterise --jobs 2 " + arguments +
                                (heating ? "" : " --out " + (folder / "out").string()) + " --runs " + (folder / "runs").string() + " > " +
                                output.string() + " 2> " + errors.string();
    const int status = std::system(command.c_str());
    Command result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.output = text_of(output);
    result.errors = text_of(errors);
    return result;
}

std::string trimmed(const std::string& text)
{
    const std::size_t first = text.find_first_not_of(" \t");
    return first == std::string::npos ? std::string() : text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

// The lines "name = value" of a command's output
std::map<std::string, std::string> figures_of(const std::string& output)
{
    std::map<std::string, std::string> figures;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        const std::size_t equals = line.find('=');
        if (equals != std::string::npos)
            figures[trimmed(line.substr(0, equals))] = trimmed(line.substr(equals + 1));
    }
    return figures;
}

}

// TABLES

TEST(Tables, CurveReadsBackExactly)
{
    Curve curve{"held_output", "sg13g2_dfrbp_1", "held_low", 125, 1.2, "build/runs/characterise/held", {-0.72, 0.6000000000000001, 1.92},
                {-6.27e-4, 2.28e-4, 3.97e-4}, {0, 1.1e-15, 4.3e-15}};
    const fs::path file = held_output_file(scratch("tables"), curve.cell, curve.label, curve.temperature_c);
    EXPECT_EQ(file.filename(), "held_output_held_low_125C.tsv");
    write_curve(file, curve);
    const Curve read = read_curve(file);
    EXPECT_EQ(read.kind, curve.kind);
    EXPECT_EQ(read.label, curve.label);
    EXPECT_EQ(read.run, curve.run);
    EXPECT_EQ(read.temperature_c, 125);
    EXPECT_EQ(read.voltage, curve.voltage);
    EXPECT_EQ(read.current, curve.current);
    EXPECT_EQ(read.charge, curve.charge);
}

TEST(Tables, SurfaceReadsBackExactly)
{
    Surface surface;
    surface.cell = "sg13g2_buf_8";
    surface.stage = "first";
    surface.temperature_c = 25;
    surface.vdd = 1.2;
    surface.run = "build/runs/characterise/stage";
    surface.input_voltage = {0, 0.6, 1.2};
    surface.output_voltage = {-0.72, 1.92};
    for (std::size_t k = 0; k < 6; ++k) {
        surface.current.push_back(1e-4 * k);
        surface.input_charge.push_back(1e-15 * k);
        surface.output_charge.push_back(-2e-15 * k);
    }
    const fs::path file = stage_file(scratch("tables"), surface.cell, surface.stage);
    write_surface(file, surface);
    const Surface read = read_surface(file);
    EXPECT_EQ(read.stage, "first");
    EXPECT_EQ(read.input_voltage, surface.input_voltage);
    EXPECT_EQ(read.output_voltage, surface.output_voltage);
    EXPECT_EQ(read.current, surface.current);
    EXPECT_EQ(read.output_charge, surface.output_charge);
    EXPECT_THROW(read_curve(file), TableError);
}

TEST(Tables, MissingOrGarbledTableFails)
{
    const fs::path folder = scratch("garbled");
    EXPECT_THROW(read_curve(folder / "none.tsv"), TableError);

    const std::string header = "# kind = receiver_pin\n# cell = sg13g2_dfrbp_1\n# label = D\n# temperature_c = 25\n# vdd = 1.2\n# run = r\n";
    const std::map<std::string, std::string> cases = {
        {"number", header + "voltage_v\tcurrent_a\tcharge_c\n0\t1e-12\t0\n0.06\t1.2e-1x\t1e-16\n"},
        {"field", header + "voltage_v\tcurrent_a\tcharge_c\n0\t1e-12\t0\n0.06\t1e-12\n"},
        {"key", header.substr(0, header.find("# vdd")) + "voltage_v\tcurrent_a\tcharge_c\n0\t1e-12\t0\n0.06\t1e-12\t1e-16\n"},
        {"columns", header + "voltage\tcurrent\tcharge\n0\t1e-12\t0\n0.06\t1e-12\t1e-16\n"},
        {"order", header + "voltage_v\tcurrent_a\tcharge_c\n0.06\t1e-12\t0\n0\t1e-12\t1e-16\n"},
        {"rows", header + "voltage_v\tcurrent_a\tcharge_c\n0\t1e-12\t0\n"}};
    for (const auto& [name, text] : cases) {
        const fs::path file = folder / (name + ".tsv");
        std::ofstream(file) << text;
        EXPECT_THROW(read_curve(file), TableError) << name;
    }
}

TEST(Tables, FileNames)
{
    EXPECT_EQ(receiver_pin_file("out", "sg13g2_dfrbp_1", "D", 25), fs::path("out/sg13g2_dfrbp_1/receiver_pin_D_25C.tsv"));
    EXPECT_EQ(stage_file("out", "sg13g2_buf_8", "last"), fs::path("out/sg13g2_buf_8/stage_last.tsv"));
    EXPECT_EQ(temperature_label(37.5), "37p5C");
}

// CHARGE

TEST(Charge, TrapezoidIsExactForLinearCapacitance)
{
    const std::vector<double> voltage = {-0.72, -0.12, 0.6, 1.92};
    std::vector<double> capacitance;
    for (double v : voltage)
        capacitance.push_back(2e-15 + 1e-15 * v);
    const std::vector<double> charge = charge_along(voltage, capacitance);
    EXPECT_EQ(charge.front(), 0);
    for (std::size_t k = 0; k < voltage.size(); ++k) {
        const auto q = [](double v) { return 2e-15 * v + 0.5e-15 * v * v; };
        EXPECT_NEAR(charge[k], q(voltage[k]) - q(voltage.front()), 1e-28);
    }
}

TEST(Charge, SurfaceFollowsTheInputThenTheOutput)
{
    // Q = a x^2 + b x y + c y^2, so dQ/dx = 2 a x + b y and dQ/dy = b x + 2 c y, each linear and integrated exactly.
    const double a = 1e-15, b = -3e-15, c = 2e-15;
    const std::vector<double> x = {-0.72, 0, 0.6, 1.92};
    const std::vector<double> y = {-0.72, 0.3, 1.2};
    std::vector<double> along_x, along_y;
    for (double xi : x)
        for (double yj : y) {
            along_x.push_back(2 * a * xi + b * yj);
            along_y.push_back(b * xi + 2 * c * yj);
        }
    const std::vector<double> charge = charge_over(x, y, along_x, along_y);
    const auto q = [&](double xi, double yj) { return a * xi * xi + b * xi * yj + c * yj * yj; };
    for (std::size_t i = 0; i < x.size(); ++i)
        for (std::size_t j = 0; j < y.size(); ++j)
            EXPECT_NEAR(charge[i * y.size() + j], q(x[i], y[j]) - q(x[0], y[0]), 1e-28);
}

// HELD OUTPUT, REAL NGSPICE RUNS

namespace {

// Both held states of one cell at ambient, each accepted by the rail-current check
void expect_both_states_hold(const std::string& cell, const std::string& name)
{
    const Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    Work work;
    work.held_outputs = {{cell, "held_low", config.kit.ambient_c}, {cell, "held_high", config.kit.ambient_c}};
    const Tables tables = characterise(config, kit, kit_sources(config, kit), "decks", scratch(name) / "runs" / "characterise", work, 2);
    ASSERT_EQ(tables.held_outputs.size(), 2u);

    const double vdd = config.kit.vdd;
    const double share = config.characterise.held_rail_share;
    for (const Curve& curve : tables.held_outputs) {
        SCOPED_TRACE(cell + " " + curve.label);
        EXPECT_NEAR(curve.voltage.front(), -0.6 * vdd, 1e-9);
        EXPECT_NEAR(curve.voltage.back(), 1.6 * vdd, 1e-9);
        const std::size_t low = index_of(curve.voltage, 0);
        const std::size_t high = index_of(curve.voltage, vdd);
        if (curve.label == "held_low") {
            EXPECT_LT(std::abs(curve.current[low]), share * curve.current[high]);
            EXPECT_GT(curve.current[high], 1e-5);
        } else {
            EXPECT_LT(std::abs(curve.current[high]), -share * curve.current[low]);
            EXPECT_LT(curve.current[low], -1e-5);
        }
        for (std::size_t k = 1; k < curve.charge.size(); ++k)
            EXPECT_GT(curve.charge[k], curve.charge[k - 1]) << "at " << curve.voltage[k] << " V";
    }
}

// The project's deck with the data pin tied to the other level, so that the run meant to hold one state stores the
// other, which the rail-current check must refuse
void expect_other_state_fails(const std::string& cell, const std::string& polarity, const std::string& name)
{
    const Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const fs::path folder = scratch(name);

    std::string deck = spice::read_text("decks/held_output.sp", "deck template");
    const std::string data = "vdata {{data}} 0 {{data_level}}";
    ASSERT_NE(deck.find(data), std::string::npos);
    const std::string tied = polarity == "held_low" ? "{vdd}" : "0";
    deck.replace(deck.find(data), data.size(), "vdata {{data}} 0 " + tied + "\n* the data pin is tied here, whatever {{data_level}} asks");
    fs::create_directories(folder / "decks");
    std::ofstream(folder / "decks" / "held_output.sp") << deck;

    Work work;
    work.held_outputs = {{cell, polarity, config.kit.ambient_c}};
    const std::string state = polarity == "held_low" ? "low" : "high";
    try {
        characterise(config, kit, kit_sources(config, kit), folder / "decks", folder / "runs" / "characterise", work, 1);
        ADD_FAILURE() << "a " << polarity << " table of " << cell << " that stores the other state was accepted";
    } catch (const CharacteriseError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("held_output_" + cell + "_" + polarity + "_25C does not hold Q " + state), std::string::npos) << message;
    }
}

// The error of a step that must fail before any run, and whether it wrote a run folder
std::string failure_before_running(const Config& config, const Sources& sources, const Work& work, const fs::path& folder)
{
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    try {
        characterise(config, kit, sources, "decks", folder / "runs" / "characterise", work, 1);
    } catch (const CharacteriseError& error) {
        EXPECT_FALSE(fs::exists(folder / "runs")) << "the step wrote run folders before it failed";
        return error.what();
    }
    return "no failure";
}

}

TEST(HeldOutput, BothStatesOfTheFlopHoldTheirRails)
{
    expect_both_states_hold("sg13g2_dfrbp_1", "held_flop");
}

// Design review R4
TEST(HeldOutput, BothStatesOfTheLatchHoldTheirRails)
{
    expect_both_states_hold("sg13g2_dlhq_1", "held_latch");
}

// Design review R4
TEST(HeldOutput, BothStatesOfTheScanFlopHoldTheirRails)
{
    expect_both_states_hold("sg13g2_sdfbbp_1", "held_scan_flop");
}

TEST(HeldOutput, TableOfTheOtherStateFails)
{
    expect_other_state_fails("sg13g2_dfrbp_1", "held_low", "other_state");
}

// Design review R4
TEST(HeldOutput, TableOfTheOtherStateOfTheLatchFails)
{
    expect_other_state_fails("sg13g2_dlhq_1", "held_low", "other_state_latch_low");
    expect_other_state_fails("sg13g2_dlhq_1", "held_high", "other_state_latch_high");
}

// Design review R4
TEST(HeldOutput, TableOfTheOtherStateOfTheScanFlopFails)
{
    expect_other_state_fails("sg13g2_sdfbbp_1", "held_low", "other_state_scan_low");
    expect_other_state_fails("sg13g2_sdfbbp_1", "held_high", "other_state_scan_high");
}

// PORT ROLES, BEFORE ANY RUN

TEST(HeldOutput, PortWithoutARoleFailsBeforeAnyRun)
{
    Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    ASSERT_EQ(config.victim_states.at("sg13g2_sdfbbp_1").inputs.erase("SCD"), 1u);
    Work work;
    work.held_outputs = {{"sg13g2_dfrbp_1", "held_low", 25}, {"sg13g2_sdfbbp_1", "held_high", 25}};
    const std::string message = failure_before_running(config, kit_sources(config, kit), work, scratch("no_role"));
    EXPECT_NE(message.find("the port SCD of sg13g2_sdfbbp_1 has no role in [victim_state.sg13g2_sdfbbp_1]"), std::string::npos) << message;
}

TEST(HeldOutput, OpenOutputLeftOutFailsBeforeAnyRun)
{
    Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    config.victim_states.at("sg13g2_dfrbp_2").open.clear();
    Work work;
    work.held_outputs = {{"sg13g2_dfrbp_2", "held_low", 25}};
    const std::string message = failure_before_running(config, kit_sources(config, kit), work, scratch("no_open"));
    EXPECT_NE(message.find("the port Q_N of sg13g2_dfrbp_2 has no role"), std::string::npos) << message;
}

TEST(HeldOutput, RoleOfAPinTheCellLacksFailsBeforeAnyRun)
{
    Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    config.victim_states.at("sg13g2_dlhq_1").inputs["RESET_B"] = Level::high;
    Work work;
    work.held_outputs = {{"sg13g2_dlhq_1", "held_high", 25}};
    const std::string message = failure_before_running(config, kit_sources(config, kit), work, scratch("lacks_pin"));
    EXPECT_NE(message.find("[victim_state.sg13g2_dlhq_1] names RESET_B as input high, but sg13g2_dlhq_1 has no port RESET_B"),
              std::string::npos)
        << message;
}

// A held output that fed the cell's own loop would let the swept source upset the state
TEST(HeldOutput, OutputThatDrivesAGateFailsBeforeAnyRun)
{
    const Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    Sources sources = kit_sources(config, kit);
    std::string cell = spice::subcircuit(sources.netlist, "sg13g2_dlhq_1");
    const std::string keeper = "XN6 net9 qint_b VSS VSS";
    ASSERT_NE(cell.find(keeper), std::string::npos);
    cell.replace(cell.find(keeper), keeper.size(), "XN6 net9 Q VSS VSS");
    sources.netlist = cell;
    Work work;
    work.held_outputs = {{"sg13g2_dlhq_1", "held_low", 25}};
    const std::string message = failure_before_running(config, sources, work, scratch("output_gate"));
    EXPECT_NE(message.find("the output Q of sg13g2_dlhq_1 drives the gate of XN6"), std::string::npos) << message;
}

// The receiver's swept pin reaches the first voltage of its sweep at 1.5 ns, so the state is read after that
TEST(ReceiverPin, SettleTimeBeforeThePinHasMovedFailsBeforeAnyRun)
{
    Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    Work work;
    work.receiver_pins = {{"sg13g2_dfrbp_1", "D", 25}};
    config.characterise.state_settle_ns = 1.5;
    const std::string message = failure_before_running(config, kit_sources(config, kit), work, scratch("settle_short"));
    EXPECT_NE(message.find("state_settle_ns must end after the state is stored and a receiver's swept pin has moved, at 1.5 ns"),
              std::string::npos)
        << message;

    // just past the move the step gets as far as ngspice, here a stand-in that prints nothing
    config.characterise.state_settle_ns = 1.51;
    setenv("AGLITCH_NGSPICE", "tests/cases/ngspice_prints_nothing.sh", 1);
    const fs::path folder = scratch("settle_long");
    try {
        characterise(config, kit, kit_sources(config, kit), "decks", folder / "runs" / "characterise", work, 1);
        ADD_FAILURE() << "a stand-in that prints nothing was accepted";
    } catch (const spice::SpiceError& error) {
        EXPECT_NE(std::string(error.what()).find("state.log prints no value state_"), std::string::npos) << error.what();
    }
    unsetenv("AGLITCH_NGSPICE");
}

TEST(ReceiverPin, PortWithoutARoleFailsBeforeAnyRun)
{
    Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    config.receiver_state.open = {"Q"};
    Work work;
    work.receiver_pins = {{"sg13g2_dfrbp_1", "CLK", 25}};
    const std::string message = failure_before_running(config, kit_sources(config, kit), work, scratch("receiver_no_role"));
    EXPECT_NE(message.find("the port Q_N of sg13g2_dfrbp_1 has no role in [receiver_state]"), std::string::npos) << message;
}

TEST(ReceiverPin, PinWithTwoRolesFailsBeforeAnyRun)
{
    Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    config.receiver_state.open.push_back("RESET_B");
    Work work;
    work.receiver_pins = {{"sg13g2_dfrbp_1", "D", 25}};
    const std::string message = failure_before_running(config, kit_sources(config, kit), work, scratch("receiver_two_roles"));
    EXPECT_NE(message.find("[receiver_state] gives the pin RESET_B of sg13g2_dfrbp_1 two roles, input high and open"), std::string::npos)
        << message;
}

// RECEIVER PINS, REAL NGSPICE RUNS

// The receiver stores Q equal to its D (low) in pass 1, and keeps it over the sweep of its data and clock pins
TEST(ReceiverPin, StoredStateHoldsOverTheSweepWithQEqualToD)
{
    const Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    ASSERT_EQ(config.receiver_state.level("D"), Level::low);
    const fs::path step = scratch("receiver") / "runs" / "characterise";
    Work work;
    work.receiver_pins = {{"sg13g2_dfrbp_1", "D", 25}, {"sg13g2_dfrbp_1", "CLK", 25}};
    const Tables tables = characterise(config, kit, kit_sources(config, kit), "decks", step, work, 2);
    ASSERT_EQ(tables.receiver_pins.size(), 2u);

    for (const Curve& curve : tables.receiver_pins) {
        SCOPED_TRACE(curve.label);
        EXPECT_EQ(curve.kind, "receiver_pin");
        EXPECT_EQ(curve.voltage.size(), curve.current.size());
        for (std::size_t k = 1; k < curve.charge.size(); ++k)
            EXPECT_GT(curve.charge[k], curve.charge[k - 1]) << "at " << curve.voltage[k] << " V";

        const fs::path folder = step / ("receiver_pin_sg13g2_dfrbp_1_" + curve.label + "_25C");
        const std::map<std::string, double> stored = spice::read_values(text_of(folder / "state.log"));
        EXPECT_LT(std::abs(stored.at("output_q")), 1e-3);
        EXPECT_LT(std::abs(stored.at("output_q_n") - config.kit.vdd), 1e-3);
        for (const std::vector<double>& row : spice::read_rows(text_of(folder / "sweep.log"), "output_row_q"))
            EXPECT_LT(std::abs(row[1]), 1e-3) << "at " << row[0] << " V";
    }
}

// At the grid's own step the DC sweep of D jumps to the other stored state where the input stage switches, and the
// check of the open outputs refuses the table
TEST(ReceiverPin, SweepAtTheGridStepLosesTheStateAndFails)
{
    const Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const fs::path folder = scratch("receiver_coarse");

    std::string deck = spice::read_text("decks/receiver_pin.sp", "deck template");
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {"{{low}} {{high}} {{fine_step}}", "{{low}} {{high}} 0.06\n* the grid step here, not {{fine_step}}"},
             {"let k = k + {{substeps}}", "let k = k + 1"}}) {
        ASSERT_NE(deck.find(from), std::string::npos) << from;
        deck.replace(deck.find(from), from.size(), to);
    }
    ASSERT_NE(deck.find("{{substeps}}"), std::string::npos);
    fs::create_directories(folder / "decks");
    std::ofstream(folder / "decks" / "receiver_pin.sp") << deck;

    Work work;
    work.receiver_pins = {{"sg13g2_dfrbp_1", "D", 25}};
    try {
        characterise(config, kit, kit_sources(config, kit), folder / "decks", folder / "runs" / "characterise", work, 1);
        ADD_FAILURE() << "a receiver table whose sweep lost the stored state was accepted";
    } catch (const CharacteriseError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("receiver_pin_sg13g2_dfrbp_1_D_25C loses the stored state: the open output q is"), std::string::npos)
            << message;
    }
}

TEST(HeldOutput, HeatedTableAgreesWithDeckRunAtTemp125)
{
    const Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const fs::path folder = scratch("temp125");
    Work work;
    work.held_outputs = {{"sg13g2_dfrbp_1", "held_high", 125}};
    const Tables tables = characterise(config, kit, kit_sources(config, kit), "decks", folder / "runs" / "characterise", work, 2);
    ASSERT_EQ(tables.held_outputs.size(), 1u);
    const Curve& curve = tables.held_outputs.front();

    spice::Run reference;
    reference.folder = folder / "runs" / "reference" / "held_output_temp125";
    reference.deck = spice::read_text("tests/cases/held_output_temp125.sp", "fixed deck");
    reference.expected = {"source_current"};
    const std::vector<spice::Outcome> outcomes = spice::execute(kit, folder / "runs" / "reference", {reference}, 1);
    const double expected = -outcomes.front().values.at("source_current");

    const double actual = curve.current[index_of(curve.voltage, config.kit.vdd / 2)];
    EXPECT_LT(expected, -1e-5);
    EXPECT_NEAR(actual, expected, 0.01 * std::abs(expected));
}

// HEATING CHECK, REAL NGSPICE RUNS

// The header and netlist in the form that signoff gives them, written from the kit
TEST(HeatingCheck, CleanTreeAgreesWithTheDeckAtTemp125)
{
    const Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const fs::path folder = scratch("heating");
    const std::string cell = config.cells.victims.front();
    std::ofstream(folder / "header.sp") << ".lib " << (kit.models / config.kit.corner_library).string() << " " << config.kit.corner
                                        << "\n.option seed=1\n.temp 25\n.param vdd=1.2\n";
    std::ofstream(folder / "netlist.sp") << spice::subcircuit(spice::read_text(kit.cell_netlist, "cell netlist"), cell);

    const Command command = characterise_command("PDK=" + config.kit.name, folder,
                                                 "--heating-check --header " + (folder / "header.sp").string() + " --netlist " +
                                                     (folder / "netlist.sp").string());
    ASSERT_EQ(command.status, 0) << command.errors;
    const std::map<std::string, std::string> figures = figures_of(command.output);
    ASSERT_EQ(figures.size(), 1u) << command.output;
    ASSERT_EQ(figures.count("held_current_error_pct"), 1u) << command.output;
    const double error = std::stod(figures.at("held_current_error_pct"));
    EXPECT_GE(error, 0);
    EXPECT_LT(error, 1);

    // both states, three bias points each, and no tables
    EXPECT_TRUE(fs::exists(folder / "runs/heating/trise" / ("held_output_" + cell + "_held_low_125C") / "deck.log"));
    EXPECT_TRUE(fs::exists(folder / "runs/heating/trise" / ("held_output_" + cell + "_held_high_125C") / "deck.log"));
    const std::string reference = text_of(folder / "runs/heating/temp125" / ("held_output_" + cell) / "deck.log");
    for (const char* tag : {"held_low_row ", "held_high_row "}) {
        std::size_t rows = 0;
        for (std::size_t at = reference.find(tag); at != std::string::npos; at = reference.find(tag, at + 1))
            ++rows;
        EXPECT_EQ(rows, 3u) << tag;
    }
    EXPECT_FALSE(fs::exists(folder / "out"));
}

TEST(HeatingCheck, HottestTemperatureOtherThanTheDecksFailsBeforeRunning)
{
    Config config = load_config("config/aglitch.toml");
    const KitVariable pdk(config.kit.name);
    const spice::Kit kit = spice::Kit::from_environment(config.kit.name);
    const fs::path folder = scratch("heating_100");
    config.temperatures_c = {25, 100};
    try {
        heating_check(config, kit, kit_sources(config, kit), "decks", folder / "runs", 1);
        ADD_FAILURE() << "a heating check at 100 C was compared with the deck at 125 C";
    } catch (const CharacteriseError& error) {
        EXPECT_NE(std::string(error.what()).find("the hottest configured temperature is 100 C"), std::string::npos) << error.what();
    }
    EXPECT_FALSE(fs::exists(folder / "runs"));
}

// THE COMMAND

TEST(CharacteriseCommand, UnsetPdkFailsBeforeWriting)
{
    const fs::path folder = scratch("unset");
    const Command command = characterise_command("-u PDK", folder);
    EXPECT_NE(command.status, 0);
    EXPECT_NE(command.errors.find("PDK is not set; export PDK=ihp-sg13g2"), std::string::npos) << command.errors;
    EXPECT_FALSE(fs::exists(folder / "runs"));
    EXPECT_FALSE(fs::exists(folder / "out"));
}

TEST(CharacteriseCommand, OtherKitFailsBeforeWriting)
{
    const fs::path folder = scratch("nokit");
    const Command command = characterise_command("PDK=nokit", folder);
    EXPECT_NE(command.status, 0);
    EXPECT_NE(command.errors.find("PDK is nokit"), std::string::npos) << command.errors;
    EXPECT_FALSE(fs::exists(folder / "runs"));
    EXPECT_FALSE(fs::exists(folder / "out"));
}

TEST(CharacteriseCommand, MissingOrEmptyHeaderOrNetlistFailsBeforeWriting)
{
    const Config config = load_config("config/aglitch.toml");
    const fs::path folder = scratch("sources");
    std::ofstream(folder / "empty.sp") << "\n  \n";
    const std::map<std::string, std::string> cases = {
        {"--header " + (folder / "none.sp").string(), "there is no models header " + (folder / "none.sp").string()},
        {"--header " + (folder / "empty.sp").string(), "the models header " + (folder / "empty.sp").string() + " is empty"},
        {"--netlist " + (folder / "none.sp").string(), "there is no cell netlist " + (folder / "none.sp").string()},
        {"--netlist " + (folder / "empty.sp").string(), "the cell netlist " + (folder / "empty.sp").string() + " is empty"}};
    for (const char* mode : {"", "--heating-check "}) {
        for (const auto& [arguments, expected] : cases) {
            SCOPED_TRACE(mode + arguments);
            const fs::path run = scratch("sources_run");
            const Command command = characterise_command("PDK=" + config.kit.name, run, mode + arguments);
            EXPECT_NE(command.status, 0);
            EXPECT_NE(command.errors.find(expected), std::string::npos) << command.errors;
            EXPECT_TRUE(figures_of(command.output).empty()) << command.output;
            EXPECT_FALSE(fs::exists(run / "runs"));
            EXPECT_FALSE(fs::exists(run / "out"));
        }
    }
}

TEST(CharacteriseCommand, FailedRunsWriteNoTable)
{
    const Config config = load_config("config/aglitch.toml");
    const std::map<std::string, std::string> cases = {{"ngspice_exits_with_1.sh", "failed: ngspice exited with status 1"},
                                                      {"ngspice_prints_nothing.sh", "failed: state.log prints no value state_"},
                                                      {"ngspice_prints_garbled.sh", "failed: state.log is garbled"}};
    for (const auto& [script, expected] : cases) {
        SCOPED_TRACE(script);
        const fs::path folder = scratch(script);
        const Command command = characterise_command("PDK=" + config.kit.name + " AGLITCH_NGSPICE=tests/cases/" + script, folder);
        EXPECT_NE(command.status, 0);
        EXPECT_NE(command.errors.find("the run " + (folder / "runs/characterise/held_output_sg13g2_dfrbp_1_").string()), std::string::npos)
            << command.errors;
        EXPECT_NE(command.errors.find(expected), std::string::npos) << command.errors;
        EXPECT_EQ(table_count(folder / "out"), 0u);
    }
}

}

namespace aglitch::characterise {

TEST(HeldState, HeldRailJustPastItsShareFails)
{
    const std::vector<double> grid = {-0.6, 0.0, 0.6, 1.2, 1.8};
    const double far = 2.6e-4;
    EXPECT_NO_THROW(check_held_state(grid, {0, 0.99e-4 * far, 1e-4, far, 3e-4}, true, 1.2, 1e-4, "run"));
    EXPECT_THROW(check_held_state(grid, {0, 1.01e-4 * far, 1e-4, far, 3e-4}, true, 1.2, 1e-4, "run"), CharacteriseError);
    EXPECT_THROW(check_held_state(grid, {0, -1.01e-4 * far, 1e-4, far, 3e-4}, true, 1.2, 1e-4, "run"), CharacteriseError);
    EXPECT_NO_THROW(check_held_state(grid, {-3e-4, -far, -1e-4, 0.99e-4 * far, 0}, false, 1.2, 1e-4, "run"));
    EXPECT_THROW(check_held_state(grid, {-3e-4, -far, -1e-4, 1.01e-4 * far, 0}, false, 1.2, 1e-4, "run"), CharacteriseError);
}

TEST(HeldState, FarRailOfTheWrongSignFails)
{
    const std::vector<double> grid = {-0.6, 0.0, 0.6, 1.2, 1.8};
    EXPECT_THROW(check_held_state(grid, {0, 0, 1e-4, -2.6e-4, 3e-4}, true, 1.2, 1e-4, "run"), CharacteriseError);
    EXPECT_THROW(check_held_state(grid, {0, 2.6e-4, 1e-4, 0, 3e-4}, false, 1.2, 1e-4, "run"), CharacteriseError);
}

TEST(HeldState, GridWithoutARailOrShortCurrentsFail)
{
    EXPECT_THROW(check_held_state({-0.5, 0.1, 0.7, 1.3}, {0, 0, 0, 0}, true, 1.2, 1e-4, "run"), CharacteriseError);
    EXPECT_THROW(check_held_state({-0.6, 0.0, 0.6, 1.2}, {0, 0, 1e-4}, true, 1.2, 1e-4, "run"), CharacteriseError);
}

TEST(StoredOutput, OutputJustPastItsShareFails)
{
    const std::vector<double> grid = {-0.6, 0.0, 0.6, 1.2, 1.8};
    const double allowed = 0.1 * 1.2;
    const std::vector<double> inside = {0.01, 0.01 + 0.99 * allowed, 0.01 - 0.99 * allowed, 0.01, 0.01};
    EXPECT_NO_THROW(check_stored_output("q", 0.01, grid, inside, 1.2, 0.1, "run", "the sweep"));
    EXPECT_THROW(check_stored_output("q", 0.01, grid, {0.01, 0.01 + 1.01 * allowed, 0.01, 0.01, 0.01}, 1.2, 0.1, "run", "the sweep"),
                 CharacteriseError);
    EXPECT_THROW(check_stored_output("q", 0.01, grid, {0.01, 0.01, 0.01, 0.01, 0.01 - 1.01 * allowed}, 1.2, 0.1, "run", "the sweep"),
                 CharacteriseError);
    EXPECT_NO_THROW(check_stored_output("q_n", 1.19, grid, {1.19, 1.19, 1.19 - 0.99 * allowed, 1.19, 1.19}, 1.2, 0.1, "run", "the sweep"));
    EXPECT_THROW(check_stored_output("q_n", 1.19, grid, {1.19, 1.19, 1.19 - 1.01 * allowed, 1.19, 1.19}, 1.2, 0.1, "run", "the sweep"),
                 CharacteriseError);
}

TEST(StoredOutput, StateOffBothRailsAfterPassOneFails)
{
    const std::vector<double> grid = {-0.6, 0.0, 0.6};
    const double allowed = 0.1 * 1.2;
    for (double stored : {0.99 * allowed, -0.99 * allowed, 1.2 - 0.99 * allowed, 1.2 + 0.99 * allowed})
        EXPECT_NO_THROW(check_stored_output("q", stored, grid, {stored, stored, stored}, 1.2, 0.1, "run", "the sweep")) << stored;
    for (double stored : {1.01 * allowed, -1.01 * allowed, 1.2 - 1.01 * allowed, 1.2 + 1.01 * allowed, 0.6})
        EXPECT_THROW(check_stored_output("q", stored, grid, {stored, stored, stored}, 1.2, 0.1, "run", "the sweep"), CharacteriseError)
            << stored;
}

TEST(StoredOutput, MessageNamesTheOutputThePointAndThePass)
{
    try {
        check_stored_output("q", 0.0, {-0.6, 0.0, 0.6}, {0.0, 0.0, 1.2}, 1.2, 0.1, "folder", "an ac analysis");
        ADD_FAILURE() << "a flipped output was accepted";
    } catch (const CharacteriseError& error) {
        EXPECT_EQ(std::string(error.what()), "the run folder loses the stored state: the open output q is 1.2 V at 0.6 V on the pin in "
                                             "an ac analysis, 0 V after pass 1");
    }
}

TEST(StoredOutput, ShortOrMissingLevelsFail)
{
    EXPECT_THROW(check_stored_output("q", 0.0, {-0.6, 0.0, 0.6}, {0.0, 0.0}, 1.2, 0.1, "run", "the sweep"), CharacteriseError);
    EXPECT_THROW(check_stored_output("q", 0.0, {-0.6, 0.0, 0.6}, {}, 1.2, 0.1, "run", "the sweep"), CharacteriseError);
    const double missing = std::nan("");
    EXPECT_THROW(check_stored_output("q", missing, {-0.6, 0.0, 0.6}, {0.0, 0.0, 0.0}, 1.2, 0.1, "run", "the sweep"), CharacteriseError);
    EXPECT_THROW(check_stored_output("q", 0.0, {-0.6, 0.0, 0.6}, {0.0, missing, 0.0}, 1.2, 0.1, "run", "the sweep"), CharacteriseError);
}

TEST(HeatingError, WorstPointIsPickedWhicheverComesFirst)
{
    const HeatingPoint small{"held_low", 0.3, 1.01e-4, 1.0e-4};
    const HeatingPoint large{"held_high", 0.9, -1.03e-4, -1.0e-4};
    EXPECT_NEAR(worst_error_pct({small, large}), 3.0, 1e-9);
    EXPECT_NEAR(worst_error_pct({large, small}), 3.0, 1e-9);

    // the error is taken against the reference, so a heated current that is half the reference is 50 % off, not 100 %
    EXPECT_NEAR(worst_error_pct({{"held_low", 0.6, 0.5e-4, 1.0e-4}}), 50.0, 1e-9);
    EXPECT_NEAR(worst_error_pct({{"held_low", 0.6, 1.0e-4, 0.5e-4}}), 100.0, 1e-9);
}

TEST(HeatingError, ZeroReferenceOrNoPointFails)
{
    const HeatingPoint good{"held_low", 0.3, 1.0e-4, 1.0e-4};
    EXPECT_THROW(worst_error_pct({good, {"held_high", 0.6, -1.0e-4, 0.0}}), CharacteriseError);
    EXPECT_THROW(worst_error_pct({{"held_high", 0.6, -1.0e-4, 0.0}, good}), CharacteriseError);
    EXPECT_THROW(worst_error_pct({good, {"held_high", 0.6, std::nan(""), -1.0e-4}}), CharacteriseError);
    EXPECT_THROW(worst_error_pct({}), CharacteriseError);
}

}
