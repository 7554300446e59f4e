#include <cmath>
#include <map>

#include <gtest/gtest.h>

#include "glitch/model.hpp"

namespace aglitch::glitch {

namespace {

// Every value differs, between voltages and between temperatures
characterise::Curve curve_at(double temperature_c)
{
    characterise::Curve curve;
    curve.kind = "held_output";
    curve.temperature_c = temperature_c;
    for (int k = 0; k < 6; ++k) {
        const double v = -0.72 + 0.3 * k;
        curve.voltage.push_back(v);
        curve.current.push_back(1e-4 * (v + 0.01 * k * k) * (1 + 0.004 * temperature_c) + 1e-7 * temperature_c * temperature_c);
        curve.charge.push_back(2e-15 * v * (1 - 0.001 * temperature_c) - 1e-18 * temperature_c * k);
    }
    return curve;
}

std::map<double, characterise::Curve> five_temperatures()
{
    std::map<double, characterise::Curve> curves;
    for (double temperature : {125.0, 25.0, 75.0, 100.0, 50.0})
        curves[temperature] = curve_at(temperature);
    return curves;
}

void expect_between(const characterise::Curve& blended, const characterise::Curve& low, const characterise::Curve& high, double weight)
{
    ASSERT_EQ(blended.voltage, low.voltage);
    for (std::size_t k = 0; k < low.voltage.size(); ++k) {
        EXPECT_NEAR(blended.current[k], (1 - weight) * low.current[k] + weight * high.current[k], 1e-12 * std::abs(high.current[k])) << k;
        EXPECT_NEAR(blended.charge[k], (1 - weight) * low.charge[k] + weight * high.charge[k], 1e-12 * std::abs(high.charge[k]) + 1e-30) << k;
    }
}

}

TEST(TemperatureBlend, OffTheGridIsLinearBetweenItsNeighbours)
{
    const auto curves = five_temperatures();
    const characterise::Curve blended = blend_curve(curves, 60.0, "held");
    expect_between(blended, curves.at(50.0), curves.at(75.0), 0.4);
    EXPECT_EQ(blended.temperature_c, 60.0);
    for (std::size_t k = 0; k < blended.current.size(); ++k) {
        EXPECT_NE(blended.current[k], curves.at(50.0).current[k]);
        EXPECT_NE(blended.current[k], curves.at(75.0).current[k]);
    }
}

TEST(TemperatureBlend, LastIntervalAndBothEnds)
{
    const auto curves = five_temperatures();
    expect_between(blend_curve(curves, 110.0, "held"), curves.at(100.0), curves.at(125.0), 0.4);
    expect_between(blend_curve(curves, 124.0, "held"), curves.at(100.0), curves.at(125.0), 0.96);
    const characterise::Curve hottest = blend_curve(curves, 125.0, "held");
    const characterise::Curve coldest = blend_curve(curves, 25.0, "held");
    EXPECT_EQ(hottest.current, curves.at(125.0).current);
    EXPECT_EQ(hottest.charge, curves.at(125.0).charge);
    EXPECT_EQ(coldest.current, curves.at(25.0).current);
    EXPECT_EQ(coldest.charge, curves.at(25.0).charge);
}

TEST(TemperatureBlend, OnAGridTemperatureIsThatTable)
{
    const auto curves = five_temperatures();
    for (double temperature : {50.0, 75.0, 100.0}) {
        const characterise::Curve blended = blend_curve(curves, temperature, "held");
        EXPECT_EQ(blended.current, curves.at(temperature).current) << temperature;
        EXPECT_EQ(blended.charge, curves.at(temperature).charge) << temperature;
    }
}

TEST(TemperatureBlend, JustPastEitherEndIsARangeError)
{
    const auto curves = five_temperatures();
    EXPECT_THROW(blend_curve(curves, 125.0 + 1e-6, "held"), solver::RangeError);
    EXPECT_THROW(blend_curve(curves, 25.0 - 1e-6, "held"), solver::RangeError);
    EXPECT_THROW(blend_curve(curves, std::nan(""), "held"), solver::RangeError);
    try {
        blend_curve(curves, 130.0, "held_output sg13g2_dfrbp_1 held_low");
        FAIL() << "130 C lies outside the tables";
    } catch (const solver::RangeError& error) {
        EXPECT_NE(std::string(error.what()).find("held_output sg13g2_dfrbp_1 held_low"), std::string::npos) << error.what();
    }
}

TEST(TemperatureBlend, MissingOrGarbledTablesFail)
{
    EXPECT_THROW(blend_curve({}, 25.0, "held"), std::invalid_argument);

    auto other_grid = five_temperatures();
    other_grid[75.0].voltage[2] += 0.01;
    EXPECT_THROW(blend_curve(other_grid, 60.0, "held"), std::invalid_argument);
    EXPECT_NO_THROW(blend_curve(other_grid, 30.0, "held"));

    auto short_current = five_temperatures();
    short_current[100.0].current.pop_back();
    EXPECT_THROW(blend_curve(short_current, 30.0, "held"), std::invalid_argument);

    auto short_charge = five_temperatures();
    short_charge[25.0].charge.pop_back();
    EXPECT_THROW(blend_curve(short_charge, 110.0, "held"), std::invalid_argument);
}

}
