#include <cmath>

#include <gtest/gtest.h>

#include "solver/interpolation.hpp"

namespace aglitch::solver {

namespace {

// a + b x + c y + d x y, so every corner of every cell differs
double plane(double x, double y) { return 0.3 + 2.0 * x - 0.7 * y + 1.3 * x * y; }

BicubicSurface plane_surface()
{
    const std::vector<double> x = {-0.6, -0.1, 0.3, 0.5, 1.1};
    const std::vector<double> y = {0.0, 0.2, 0.45, 0.9, 1.2, 1.9};
    std::vector<double> values;
    for (double a : x)
        for (double b : y)
            values.push_back(plane(a, b));
    return BicubicSurface(x, y, values, "plane");
}

}

TEST(MonotoneCurve, LineIsExactOffTheGridAndInTheLastInterval)
{
    const MonotoneCurve curve({-0.72, -0.3, 0.1, 0.6, 1.2, 1.92}, {1.0, 1.84, 2.64, 3.64, 4.84, 6.28}, "line");
    for (double x : {-0.5, 0.33, 1.5, 1.91}) {
        const Sample sample = curve.at(x);
        EXPECT_NEAR(sample.value, 2.44 + 2.0 * x, 1e-12) << x;
        EXPECT_NEAR(sample.slope, 2.0, 1e-12) << x;
    }
}

TEST(MonotoneCurve, StaysWithinMonotoneData)
{
    const MonotoneCurve curve({0, 1, 2, 3, 4, 5}, {0, 0, 0.1, 5, 5.05, 5.1}, "step");
    for (double x = 0; x <= 5; x += 0.01) {
        const Sample sample = curve.at(x);
        EXPECT_GE(sample.value, -1e-12) << x;
        EXPECT_LE(sample.value, 5.1 + 1e-12) << x;
        EXPECT_GE(sample.slope, -1e-12) << x;
    }
}

TEST(MonotoneCurve, OutsideTheTableIsAnError)
{
    const MonotoneCurve curve({0, 1, 2, 3}, {0, 1, 4, 9}, "square");
    EXPECT_THROW(curve.at(-1e-9), RangeError);
    EXPECT_THROW(curve.at(3.0 + 1e-9), RangeError);
    EXPECT_THROW(curve.at(std::nan("")), RangeError);
    EXPECT_NO_THROW(curve.at(3.0));
}

TEST(MonotoneCurve, TooFewOrUnorderedPointsFail)
{
    EXPECT_THROW(MonotoneCurve({0, 1, 2}, {0, 1, 2}), std::invalid_argument);
    EXPECT_THROW(MonotoneCurve({0, 2, 1, 3}, {0, 1, 2, 3}), std::invalid_argument);
    EXPECT_THROW(MonotoneCurve({0, 1, 2, 3}, {0, 1, 2}), std::invalid_argument);
}

TEST(BicubicSurface, PlaneIsExactOffTheGridInBothAxes)
{
    const BicubicSurface surface = plane_surface();
    for (auto [x, y] : {std::pair{0.1, 0.3}, std::pair{-0.35, 1.0}, std::pair{0.8, 1.55}, std::pair{1.05, 1.85}}) {
        const SurfaceSample sample = surface.at(x, y);
        EXPECT_NEAR(sample.value, plane(x, y), 1e-12) << x << " " << y;
        EXPECT_NEAR(sample.along_x, 2.0 + 1.3 * y, 1e-12) << x << " " << y;
        EXPECT_NEAR(sample.along_y, -0.7 + 1.3 * x, 1e-12) << x << " " << y;
    }
}

TEST(BicubicSurface, SmoothSurfaceInTheLastIntervalOfBothAxes)
{
    std::vector<double> x, y, values;
    for (int i = 0; i <= 40; ++i)
        x.push_back(-0.72 + 0.066 * i);
    for (int j = 0; j <= 30; ++j)
        y.push_back(-0.72 + 0.088 * j);
    auto shape = [](double a, double b) { return std::tanh(3 * a - 1) * (1 + 0.5 * b * b) + 0.2 * a; };
    for (double a : x)
        for (double b : y)
            values.push_back(shape(a, b));
    const BicubicSurface surface(x, y, values, "shape");
    const double a = 1.92 - 0.02;
    const double b = 1.92 - 0.03;
    const SurfaceSample sample = surface.at(a, b);
    // monotone slopes are not exact on a curved table, so the value is good to about h^3 times the curvature
    EXPECT_NEAR(sample.value, shape(a, b), 1e-3);
    const double step = 1e-6;
    EXPECT_NEAR(sample.along_x, (surface.at(a + step, b).value - surface.at(a - step, b).value) / (2 * step), 1e-6);
    EXPECT_NEAR(sample.along_y, (surface.at(a, b + step).value - surface.at(a, b - step).value) / (2 * step), 1e-6);
}

TEST(BicubicSurface, OutsideEitherAxisIsAnError)
{
    const BicubicSurface surface = plane_surface();
    EXPECT_THROW(surface.at(-0.61, 0.5), RangeError);
    EXPECT_THROW(surface.at(1.11, 0.5), RangeError);
    EXPECT_THROW(surface.at(0.2, -0.01), RangeError);
    EXPECT_THROW(surface.at(0.2, 1.91), RangeError);
}

TEST(BicubicSurface, WrongValueCountFails)
{
    EXPECT_THROW(BicubicSurface({0, 1, 2, 3}, {0, 1, 2, 3}, std::vector<double>(15, 0.0)), std::invalid_argument);
}

}
