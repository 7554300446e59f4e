#include <algorithm>
#include <cmath>

#include <boost/math/interpolators/pchip.hpp>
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

// AXIS AND SHARED PLACES

TEST(Axis, IntervalAgreesWithABinarySearchOnEvenAndUnevenGrids)
{
    std::vector<double> even;
    for (int k = 0; k <= 44; ++k)
        even.push_back(-0.72 + 0.06 * k);
    const std::vector<double> uneven = {-0.5, -0.45, -0.1, 0.0, 0.02, 0.7, 0.71, 1.3};
    for (const std::vector<double>& points : {even, uneven}) {
        const Axis axis(points);
        auto expected = [&](double where) {
            const std::size_t above = std::upper_bound(points.begin(), points.end(), where) - points.begin();
            return std::min<std::size_t>(std::max<std::size_t>(above, 1), points.size() - 1) - 1;
        };
        for (double where : points)
            EXPECT_EQ(axis.interval(where), expected(where)) << where;
        for (std::size_t k = 0; k + 1 < points.size(); ++k) {
            const double between = 0.5 * (points[k] + points[k + 1]);
            EXPECT_EQ(axis.interval(between), k) << between;
            EXPECT_EQ(axis.interval(std::nextafter(points[k + 1], points[k])), k);
        }
        EXPECT_EQ(axis.interval(points.back()), points.size() - 2);
    }
}

TEST(MonotoneCurve, AgreesWithBoostPchipOffTheGridAndInTheLastInterval)
{
    const std::vector<double> x = {-0.72, -0.5, -0.1, 0.05, 0.4, 0.41, 0.9, 1.92};
    const std::vector<double> y = {-3.1, -2.2, -1.9, -0.4, 0.3, 1.7, 2.05, 4.4};
    const MonotoneCurve curve(x, y, "rising");
    std::vector<double> abscissas = x;
    std::vector<double> ordinates = y;
    const boost::math::interpolators::pchip<std::vector<double>> reference(std::move(abscissas), std::move(ordinates));
    for (double where : {-0.7, -0.33, 0.0, 0.405, 0.6, 1.2, 1.91, 1.92}) {
        const Sample sample = curve.at(where);
        EXPECT_NEAR(sample.value, reference(where), 1e-12) << where;
        EXPECT_NEAR(sample.slope, reference.prime(where), 1e-10) << where;
    }
}

TEST(MonotoneCurve, CurvesOnOneGridShareAPlace)
{
    const std::vector<double> x = {0.0, 0.3, 0.5, 1.1, 1.2};
    const MonotoneCurve current(x, {0.1, 0.4, 0.45, 1.9, 2.6}, "current");
    const MonotoneCurve charge(x, {-1.0, -0.2, 0.3, 0.35, 0.9}, "charge");
    const MonotoneCurve elsewhere({0.0, 0.3, 0.6, 1.1, 1.2}, {0.1, 0.4, 0.45, 1.9, 2.6}, "elsewhere");
    EXPECT_TRUE(current.same_grid(charge));
    EXPECT_FALSE(current.same_grid(elsewhere));
    for (double where : {0.05, 0.77, 1.15}) {
        const CurvePlace place = current.place(where);
        EXPECT_EQ(charge.at(place).value, charge.at(where).value);
        EXPECT_EQ(charge.at(place).slope, charge.at(where).slope);
    }
    EXPECT_THROW(current.place(1.2 + 1e-9), RangeError);
    EXPECT_THROW(MonotoneCurve().at(0.0), RangeError);
}

TEST(BicubicSurface, GridValuesAreExactAtCornersThatAllDiffer)
{
    const std::vector<double> x = {-0.6, -0.1, 0.3, 0.5, 1.1};
    const std::vector<double> y = {0.0, 0.2, 0.45, 0.9, 1.2, 1.9};
    std::vector<double> values;
    for (std::size_t i = 0; i < x.size(); ++i)
        for (std::size_t j = 0; j < y.size(); ++j)
            values.push_back(std::sin(1.3 * x[i] + 0.1 * static_cast<double>(i)) + std::cos(2.1 * y[j]) * (1 + 0.05 * static_cast<double>(i * j)));
    const BicubicSurface surface(x, y, values, "corners");
    for (std::size_t i = 0; i < x.size(); ++i)
        for (std::size_t j = 0; j < y.size(); ++j)
            EXPECT_NEAR(surface.at(x[i], y[j]).value, values[i * y.size() + j], 1e-12) << i << " " << j;
}

TEST(BicubicSurface, SurfacesOnOneGridShareAPlace)
{
    const BicubicSurface surface = plane_surface();
    std::vector<double> values;
    const std::vector<double> x = {-0.6, -0.1, 0.3, 0.5, 1.1};
    const std::vector<double> y = {0.0, 0.2, 0.45, 0.9, 1.2, 1.9};
    for (double a : x)
        for (double b : y)
            values.push_back(a * a - 3 * b + a * b * b);
    const BicubicSurface other(x, y, values, "other");
    const BicubicSurface elsewhere(x, {0.0, 0.2, 0.45, 0.9, 1.3, 1.9}, values, "elsewhere");
    EXPECT_TRUE(surface.same_grid(other));
    EXPECT_FALSE(surface.same_grid(elsewhere));
    for (auto [a, b] : {std::pair{0.1, 0.3}, std::pair{1.05, 1.85}}) {
        const SurfacePlace place = surface.place(a, b);
        const SurfaceSample shared = other.at(place);
        const SurfaceSample own = other.at(a, b);
        EXPECT_EQ(shared.value, own.value);
        EXPECT_EQ(shared.along_x, own.along_x);
        EXPECT_EQ(shared.along_y, own.along_y);
    }
    EXPECT_THROW(surface.place(0.2, 1.9 + 1e-9), RangeError);
    EXPECT_THROW(BicubicSurface().at(0.0, 0.0), RangeError);
}

}
