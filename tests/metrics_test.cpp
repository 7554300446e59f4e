#include <array>
#include <cmath>

#include <gtest/gtest.h>

#include "glitch/metrics.hpp"

namespace aglitch::glitch {

namespace {

constexpr double vdd = 1.2;

struct Wave {
    std::vector<double> time;
    std::vector<double> volts;
};

// bumps of height a at t, with 1/e half width s; volts from base
Wave bumps(double base, std::vector<std::array<double, 3>> shapes)
{
    Wave wave;
    for (double t = 0; t <= 2e-9; t += 1e-12) {
        double v = base;
        for (const auto& [height, at, spread] : shapes)
            v += height * std::exp(-std::pow((t - at) / spread, 2));
        wave.time.push_back(t);
        wave.volts.push_back(v);
    }
    return wave;
}

const double gaussian_width = 2 * 50e-12 * std::sqrt(std::log(2.0));

}

TEST(Metrics, KnownPeakAndWidthHeldLow)
{
    const Wave wave = bumps(0.0, {{0.3, 600e-12, 50e-12}});
    const Glitch glitch = measure(wave.time, wave.volts, Polarity::held_low, vdd, 100e-12);
    EXPECT_NEAR(glitch.peak, 0.3, 1e-9);
    EXPECT_NEAR(glitch.width, gaussian_width, 0.05e-12);
    EXPECT_NEAR(glitch.peak_time, 600e-12, 0.5e-12);
}

TEST(Metrics, KnownPeakAndWidthHeldHigh)
{
    const Wave wave = bumps(vdd, {{-0.45, 700e-12, 50e-12}});
    const Glitch glitch = measure(wave.time, wave.volts, Polarity::held_high, vdd, 100e-12);
    EXPECT_NEAR(glitch.peak, 0.45, 1e-9);
    EXPECT_NEAR(glitch.width, gaussian_width, 0.05e-12);
}

TEST(Metrics, ReversedGlitchGivesNegativePeak)
{
    const Wave low = bumps(0.0, {{-0.4, 600e-12, 50e-12}});
    EXPECT_NEAR(measure(low.time, low.volts, Polarity::held_low, vdd, 100e-12).peak, -0.4, 1e-9);
    const Wave high = bumps(vdd, {{0.25, 600e-12, 50e-12}});
    const Glitch glitch = measure(high.time, high.volts, Polarity::held_high, vdd, 100e-12);
    EXPECT_NEAR(glitch.peak, -0.25, 1e-9);
    EXPECT_NEAR(glitch.width, gaussian_width, 0.05e-12);
}

TEST(Metrics, LargestDepartureWinsInEitherOrder)
{
    const Wave bigger_first = bumps(0.0, {{0.3, 500e-12, 40e-12}, {0.2, 1200e-12, 40e-12}});
    const Wave bigger_second = bumps(0.0, {{0.2, 500e-12, 40e-12}, {0.3, 1200e-12, 40e-12}});
    EXPECT_NEAR(measure(bigger_first.time, bigger_first.volts, Polarity::held_low, vdd, 0).peak_time, 500e-12, 1e-12);
    EXPECT_NEAR(measure(bigger_second.time, bigger_second.volts, Polarity::held_low, vdd, 0).peak_time, 1200e-12, 1e-12);

    const Wave dip_first = bumps(0.0, {{-0.35, 500e-12, 40e-12}, {0.3, 1200e-12, 40e-12}});
    const Wave dip_second = bumps(0.0, {{0.3, 500e-12, 40e-12}, {-0.35, 1200e-12, 40e-12}});
    EXPECT_NEAR(measure(dip_first.time, dip_first.volts, Polarity::held_low, vdd, 0).peak, -0.35, 1e-9);
    EXPECT_NEAR(measure(dip_second.time, dip_second.volts, Polarity::held_low, vdd, 0).peak, -0.35, 1e-9);
}

TEST(Metrics, CrossingsAreInterpolatedBetweenSamples)
{
    // a triangle sampled coarsely: half height is crossed between samples
    const std::vector<double> time = {0, 100e-12, 200e-12, 300e-12, 400e-12, 500e-12};
    const std::vector<double> volts = {0, 0, 0.4, 0, 0, 0};
    const Glitch glitch = measure(time, volts, Polarity::held_low, vdd, 0);
    EXPECT_NEAR(glitch.width, 100e-12, 1e-18);
}

TEST(Metrics, GlitchStillHighAtTheEndFails)
{
    const Wave wave = bumps(0.0, {{0.3, 1990e-12, 50e-12}});
    EXPECT_THROW(measure(wave.time, wave.volts, Polarity::held_low, vdd, 100e-12), MetricError);
}

TEST(Metrics, GarbledWaveformsFail)
{
    Wave wave = bumps(0.0, {{0.3, 600e-12, 50e-12}});
    Wave nan = wave;
    nan.volts[700] = std::nan("");
    EXPECT_THROW(measure(nan.time, nan.volts, Polarity::held_low, vdd, 100e-12), MetricError);
    Wave short_values = wave;
    short_values.volts.pop_back();
    EXPECT_THROW(measure(short_values.time, short_values.volts, Polarity::held_low, vdd, 100e-12), MetricError);
    Wave unordered = wave;
    std::swap(unordered.time[10], unordered.time[11]);
    EXPECT_THROW(measure(unordered.time, unordered.volts, Polarity::held_low, vdd, 100e-12), MetricError);
    EXPECT_THROW(measure({}, {}, Polarity::held_low, vdd, 0), MetricError);
    const std::vector<double> flat(100, 0.0);
    std::vector<double> times(100);
    for (int k = 0; k < 100; ++k)
        times[k] = k * 1e-12;
    EXPECT_THROW(measure(times, flat, Polarity::held_low, vdd, 0), MetricError);
}

TEST(Metrics, UnknownPolarityFails)
{
    EXPECT_EQ(polarity_from("held_high"), Polarity::held_high);
    EXPECT_THROW(polarity_from("held_middle"), std::invalid_argument);
}

}
