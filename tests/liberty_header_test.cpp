#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "failure.hpp"

#include "liberty/header.hpp"

namespace aglitch::liberty {

namespace {

const std::filesystem::path cases = "tests/cases/liberty_header";

std::filesystem::path kit_file()
{
    const char* root = std::getenv("PDK_ROOT");
    EXPECT_NE(root, nullptr) << "PDK_ROOT is not set";
    return std::filesystem::path(root ? root : "") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib";
}

std::string failure_of_case(const std::string& name)
{
    return failure_of([&] { read_header_file(cases / name); });
}

// The kit's slow corner as read, for the checks to change one value of
Header kit_header()
{
    return read_header_file(kit_file());
}

}

// KIT
TEST(LibertyHeader, ReadsKitSlowCornerExactly)
{
    const Header header = kit_header();

    EXPECT_EQ(header.source, kit_file().string());
    EXPECT_EQ(header.library, "sg13g2_stdcell_slow_1p08V_125C");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1uA");
    EXPECT_EQ(header.leakage_power_unit, "1pW");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.capacitive_load_value, 1.0);
    EXPECT_EQ(header.capacitive_load_scale, "pf");

    EXPECT_EQ(header.input_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.input_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.output_threshold_pct_rise, 50.0);
    EXPECT_EQ(header.output_threshold_pct_fall, 50.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_EQ(header.slew_derate_from_library, 1.0);

    EXPECT_EQ(header.nom_process, 1.0);
    EXPECT_EQ(header.nom_voltage, 1.08);
    EXPECT_EQ(header.nom_temperature, 125.0);
    EXPECT_EQ(header.operating_conditions.name, "sg13g2_stdcell_slow_1p08V_125C");
    EXPECT_EQ(header.operating_conditions.process, 1.0);
    EXPECT_EQ(header.operating_conditions.voltage, 1.08);
    EXPECT_EQ(header.operating_conditions.temperature, 125.0);
    EXPECT_EQ(header.default_operating_conditions, "sg13g2_stdcell_slow_1p08V_125C");

    EXPECT_EQ(header.time_unit_s(), 1e-9);
    EXPECT_EQ(header.voltage_unit_v(), 1.0);
    EXPECT_EQ(header.current_unit_a(), 1e-6);
    EXPECT_EQ(header.capacitance_unit_f(), 1e-12);
    EXPECT_EQ(header.leakage_unit_w(), 1e-12);
    EXPECT_EQ(header.resistance_unit_ohm(), 1e3);
}

TEST(LibertyHeader, WritesKitLinesBack)
{
    const Header header = kit_header();

    std::ifstream stream(kit_file());
    std::set<std::string> kit_lines;
    for (std::string line; std::getline(stream, line);)
        kit_lines.insert(line);
    std::istringstream written(header.text());
    int count = 0;
    for (std::string line; std::getline(written, line); ++count)
        EXPECT_TRUE(kit_lines.count(line)) << "the kit has no line " << line;
    EXPECT_EQ(count, 24);

    const Header again = read_header("library (again) {\n" + header.text() + "}\n", "again");
    EXPECT_EQ(again.text(), header.text());
    EXPECT_EQ(again.nom_voltage, header.nom_voltage);
}

// GRAMMAR
TEST(LibertyHeader, ReadsOwnCornerInOtherForms)
{
    const Header header = read_header_file(cases / "own_corner.lib");

    EXPECT_EQ(header.library, "own_corner");
    EXPECT_EQ(header.time_unit_s(), 1e-11);
    EXPECT_EQ(header.voltage_unit_v(), 1e-3);
    EXPECT_EQ(header.current_unit_a(), 1e-3);
    EXPECT_EQ(header.leakage_unit_w(), 1e-9);
    EXPECT_EQ(header.resistance_unit_ohm(), 100.0);
    EXPECT_EQ(header.capacitance_unit_f(), 1e-14);
    EXPECT_EQ(header.slew_lower_threshold_pct_fall, 30.0);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 70.0);
    EXPECT_EQ(header.slew_derate_from_library, 0.5);
    EXPECT_EQ(header.nom_voltage, 1.32);
    EXPECT_EQ(header.nom_temperature, -40.0);
    EXPECT_EQ(header.operating_conditions.name, "fast cold");
    EXPECT_EQ(header.operating_conditions.temperature, -40.0);
    EXPECT_NE(header.text().find("  operating_conditions (\"fast cold\") {\n"), std::string::npos);
}

TEST(LibertyHeader, ReadsBaseCase)
{
    EXPECT_EQ(failure_of_case("base.lib"), "no failure");
}

TEST(LibertyHeader, MissingAttributeFailsNamingIt)
{
    EXPECT_EQ(failure_of_case("missing_nom_voltage.lib"),
        "tests/cases/liberty_header/missing_nom_voltage.lib:1: the library group has no nom_voltage");
}

TEST(LibertyHeader, AttributeOnlyInWireLoadIsMissing)
{
    EXPECT_EQ(failure_of_case("nom_voltage_in_wire_load_only.lib"),
        "tests/cases/liberty_header/nom_voltage_in_wire_load_only.lib:1: the library group has no nom_voltage");
}

TEST(LibertyHeader, DuplicatedAttributeFails)
{
    EXPECT_EQ(failure_of_case("duplicate_attribute.lib"),
        "tests/cases/liberty_header/duplicate_attribute.lib:17: slew_derate_from_library is given twice, first at line 16");
}

TEST(LibertyHeader, StatementWithoutSemicolonFailsNamingLine)
{
    EXPECT_EQ(failure_of_case("no_semicolon.lib"),
        "tests/cases/liberty_header/no_semicolon.lib:12: cannot read \"nom_temperature : 125\"");
}

TEST(LibertyHeader, UnclosedGroupFailsNamingLine)
{
    EXPECT_EQ(failure_of_case("unclosed_group.lib"),
        "tests/cases/liberty_header/unclosed_group.lib:26: the wire_load group is not closed before the cell group of line 30");
}

TEST(LibertyHeader, StrayTokenFailsNamingLine)
{
    EXPECT_EQ(failure_of_case("stray_token.lib"),
        "tests/cases/liberty_header/stray_token.lib:15: cannot read \"output_threshold_pct_rise : 50 %;\"");
}

TEST(LibertyHeader, GarbledTextFailsNamingLine)
{
    const std::string head = "library (x) {\n  time_unit : \"1ns\";\n";
    EXPECT_EQ(failure_of([&] { read_header(head + "  nom_voltage : ;\n}\n", "text"); }), "text:3: cannot read \"nom_voltage : ;\"");
    EXPECT_EQ(failure_of([&] { read_header(head + "  /* unclosed\n}\n", "text"); }), "text:3: cannot read \"/* unclosed\"");
    EXPECT_EQ(failure_of([&] { read_header(head + "  index_1 (\"1, 2);\n}\n", "text"); }), "text:3: cannot read \"index_1 (\"1, 2);\"");
    EXPECT_EQ(failure_of([&] { read_header(head, "text"); }), "text:1: the library group is not closed");
    EXPECT_EQ(failure_of([&] { read_header(head + "}\n}\n", "text"); }), "text:4: text after the library group closes: \"}\"");
    EXPECT_EQ(failure_of([&] { read_header("cell (x) {\n}\n", "text"); }), "text:1: the file does not begin with a library group: \"cell (x) {\"");
    EXPECT_EQ(failure_of([&] { read_header(" /* nothing */ ", "text"); }), "text: no library group");
}

TEST(LibertyHeader, WrongValueFormsFail)
{
    std::ifstream stream(cases / "base.lib");
    std::stringstream buffer;
    buffer << stream.rdbuf();
    const std::string base = buffer.str();
    const auto changed = [&](const std::string& line, const std::string& replacement) {
        std::string text = base;
        const std::size_t at = text.find(line);
        EXPECT_NE(at, std::string::npos) << line;
        text.replace(at, line.size(), replacement);
        return failure_of([&] { read_header(text, "base"); });
    };

    EXPECT_EQ(changed("nom_voltage : 1.08;", "nom_voltage : \"1.08\";"), "base:13: nom_voltage is not a number: 1.08");
    EXPECT_EQ(changed("nom_voltage : 1.08;", "nom_voltage : 1.08V;"), "base:13: nom_voltage is not a number: 1.08V");
    EXPECT_EQ(changed("time_unit : \"1ns\";", "time_unit : \"2ns\";"), "base:7: time_unit \"2ns\" is not a unit of s");
    EXPECT_EQ(changed("voltage_unit : \"1V\";", "voltage_unit : \"1v\";"), "base:8: voltage_unit \"1v\" is not a unit of V");
    EXPECT_EQ(changed("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);"),
        "base:3: capacitive_load_unit is not of the form (value, pf) or (value, ff) with a value above 0");
    EXPECT_EQ(changed("capacitive_load_unit (1,pf);", "capacitive_load_unit : 1;"), "base:3: capacitive_load_unit is not a complex attribute");
    EXPECT_EQ(changed("    process : 1;\n", ""), "base:21: the operating_conditions group has no process");
}

// CHECK
TEST(LibertyHeader, DefaultMustNameTheOperatingConditions)
{
    Header header = kit_header();
    header.default_operating_conditions = "nokit";
    EXPECT_EQ(failure_of([&] { header.check(); }), kit_file().string()
            + ": default_operating_conditions names nokit, but the operating_conditions group is sg13g2_stdcell_slow_1p08V_125C");
}

TEST(LibertyHeader, ThresholdsStayWithinPercent)
{
    Header header = kit_header();
    header.input_threshold_pct_rise = 100;
    header.output_threshold_pct_fall = 0;
    EXPECT_EQ(failure_of([&] { header.check(); }), "no failure");

    header.input_threshold_pct_rise = 100.5;
    EXPECT_EQ(failure_of([&] { header.check(); }), kit_file().string() + ": input_threshold_pct_rise is 100.5, outside 0 to 100");
    header.input_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = -0.5;
    EXPECT_EQ(failure_of([&] { header.check(); }), kit_file().string() + ": output_threshold_pct_fall is -0.5, outside 0 to 100");
}

TEST(LibertyHeader, SlewLowerMustBeBelowUpper)
{
    Header header = kit_header();
    header.slew_lower_threshold_pct_rise = 79.5;
    header.slew_upper_threshold_pct_fall = 20.5;
    EXPECT_EQ(failure_of([&] { header.check(); }), "no failure");

    header.slew_lower_threshold_pct_rise = 80;
    EXPECT_EQ(failure_of([&] { header.check(); }),
        kit_file().string() + ": slew_lower_threshold_pct_rise 80 is not below slew_upper_threshold_pct_rise 80");
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_upper_threshold_pct_fall = 20;
    EXPECT_EQ(failure_of([&] { header.check(); }),
        kit_file().string() + ": slew_lower_threshold_pct_fall 20 is not below slew_upper_threshold_pct_fall 20");
}

TEST(LibertyHeader, DerateWithinZeroToOne)
{
    Header header = kit_header();
    header.slew_derate_from_library = 1.01;
    EXPECT_EQ(failure_of([&] { header.check(); }), kit_file().string() + ": slew_derate_from_library is 1.01, outside 0 (excluded) to 1");
    header.slew_derate_from_library = 0;
    EXPECT_EQ(failure_of([&] { header.check(); }), kit_file().string() + ": slew_derate_from_library is 0, outside 0 (excluded) to 1");
    header.slew_derate_from_library = 0.01;
    EXPECT_EQ(failure_of([&] { header.check(); }), "no failure");
}

// FILES
TEST(LibertyHeader, MissingFileFailsNamingIt)
{
    EXPECT_EQ(failure_of_case("absent.lib"), "cannot open the Liberty file tests/cases/liberty_header/absent.lib");
}

TEST(LibertyHeader, KitFileMustExist)
{
    EXPECT_TRUE(std::filesystem::is_regular_file(kit_file())) << kit_file();
}

}
