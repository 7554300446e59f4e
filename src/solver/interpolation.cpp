#include "solver/interpolation.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include <boost/math/interpolators/pchip.hpp>

namespace aglitch::solver {

namespace {

void check_axis(const std::vector<double>& axis, const std::string& name, const char* what)
{
    if (axis.size() < 4)
        throw std::invalid_argument("table " + name + " needs at least 4 points along " + what);
    for (std::size_t index = 1; index < axis.size(); ++index)
        if (!(axis[index] > axis[index - 1]))
            throw std::invalid_argument("table " + name + " has an axis " + what + " that does not rise strictly");
}

std::string outside(const std::string& name, const char* axis, double where, double low, double high)
{
    std::ostringstream text;
    text << "table " << (name.empty() ? "(unnamed)" : name) << ": " << axis << " = " << where << " is outside [" << low << ", "
         << high << "]";
    return text.str();
}

// Node slopes of the monotone cubic through (x, y)
std::vector<double> monotone_slopes(const std::vector<double>& x, const std::vector<double>& y)
{
    std::vector<double> abscissas = x;
    std::vector<double> ordinates = y;
    boost::math::interpolators::pchip<std::vector<double>> spline(std::move(abscissas), std::move(ordinates));
    std::vector<double> slopes(x.size());
    for (std::size_t index = 0; index < x.size(); ++index)
        slopes[index] = spline.prime(x[index]);
    return slopes;
}

struct Hermite {
    double h00, h10, h01, h11;
    double d00, d10, d01, d11;
};

Hermite hermite(double t, double width)
{
    const double t2 = t * t;
    const double t3 = t2 * t;
    Hermite basis;
    basis.h00 = 2 * t3 - 3 * t2 + 1;
    basis.h10 = (t3 - 2 * t2 + t) * width;
    basis.h01 = -2 * t3 + 3 * t2;
    basis.h11 = (t3 - t2) * width;
    basis.d00 = (6 * t2 - 6 * t) / width;
    basis.d10 = 3 * t2 - 4 * t + 1;
    basis.d01 = (-6 * t2 + 6 * t) / width;
    basis.d11 = 3 * t2 - 2 * t;
    return basis;
}

}

// MONOTONE CURVE

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y, std::string name)
    : x_(std::move(x)), y_(std::move(y)), name_(std::move(name))
{
    check_axis(x_, name_, "x");
    if (y_.size() != x_.size())
        throw std::invalid_argument("table " + name_ + " has " + std::to_string(y_.size()) + " values for " +
                                    std::to_string(x_.size()) + " points");
    slope_ = monotone_slopes(x_, y_);
}

Sample MonotoneCurve::at(double x) const
{
    if (x_.empty())
        throw RangeError("table " + name_ + " is empty");
    if (!(x >= x_.front() && x <= x_.back()))
        throw RangeError(outside(name_, "x", x, x_.front(), x_.back()));
    std::size_t i = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin();
    i = std::min(std::max<std::size_t>(i, 1), x_.size() - 1) - 1;
    const double width = x_[i + 1] - x_[i];
    const Hermite basis = hermite((x - x_[i]) / width, width);
    Sample sample;
    sample.value = basis.h00 * y_[i] + basis.h10 * slope_[i] + basis.h01 * y_[i + 1] + basis.h11 * slope_[i + 1];
    sample.slope = basis.d00 * y_[i] + basis.d10 * slope_[i] + basis.d01 * y_[i + 1] + basis.d11 * slope_[i + 1];
    return sample;
}

// BICUBIC SURFACE

BicubicSurface::BicubicSurface(std::vector<double> x, std::vector<double> y, std::vector<double> values, std::string name)
    : x_(std::move(x)), y_(std::move(y)), values_(std::move(values)), name_(std::move(name))
{
    check_axis(x_, name_, "x");
    check_axis(y_, name_, "y");
    const std::size_t rows = x_.size();
    const std::size_t columns = y_.size();
    if (values_.size() != rows * columns)
        throw std::invalid_argument("table " + name_ + " has " + std::to_string(values_.size()) + " values for a grid of " +
                                    std::to_string(rows) + " by " + std::to_string(columns));

    along_x_.assign(values_.size(), 0);
    along_y_.assign(values_.size(), 0);
    cross_.assign(values_.size(), 0);

    // slopes along each axis
    for (std::size_t j = 0; j < columns; ++j) {
        std::vector<double> line(rows);
        for (std::size_t i = 0; i < rows; ++i)
            line[i] = value(i, j);
        const std::vector<double> slopes = monotone_slopes(x_, line);
        for (std::size_t i = 0; i < rows; ++i)
            along_x_[i * columns + j] = slopes[i];
    }
    for (std::size_t i = 0; i < rows; ++i) {
        const std::vector<double> line(values_.begin() + i * columns, values_.begin() + (i + 1) * columns);
        const std::vector<double> slopes = monotone_slopes(y_, line);
        for (std::size_t j = 0; j < columns; ++j)
            along_y_[i * columns + j] = slopes[j];
    }

    // cross derivative by differences of the y slopes along x
    for (std::size_t i = 0; i < rows; ++i) {
        const std::size_t before = i == 0 ? 0 : i - 1;
        const std::size_t after = i + 1 == rows ? i : i + 1;
        for (std::size_t j = 0; j < columns; ++j)
            cross_[i * columns + j] =
                (along_y_[after * columns + j] - along_y_[before * columns + j]) / (x_[after] - x_[before]);
    }
}

std::size_t BicubicSurface::interval(const std::vector<double>& axis, double where, const char* axis_name) const
{
    if (axis.empty())
        throw RangeError("table " + name_ + " is empty");
    if (!(where >= axis.front() && where <= axis.back()))
        throw RangeError(outside(name_, axis_name, where, axis.front(), axis.back()));
    std::size_t i = std::upper_bound(axis.begin(), axis.end(), where) - axis.begin();
    return std::min(std::max<std::size_t>(i, 1), axis.size() - 1) - 1;
}

SurfaceSample BicubicSurface::at(double x, double y) const
{
    const std::size_t i = interval(x_, x, "x");
    const std::size_t j = interval(y_, y, "y");
    const std::size_t columns = y_.size();
    const double width_x = x_[i + 1] - x_[i];
    const double width_y = y_[j + 1] - y_[j];
    const Hermite bx = hermite((x - x_[i]) / width_x, width_x);
    const Hermite by = hermite((y - y_[j]) / width_y, width_y);

    // corner data: value, d/dx, d/dy, d2/dxdy
    const std::size_t corner[2][2] = {{i * columns + j, i * columns + j + 1}, {(i + 1) * columns + j, (i + 1) * columns + j + 1}};
    const double weight_x[2][2] = {{bx.h00, bx.h10}, {bx.h01, bx.h11}};
    const double slope_x[2][2] = {{bx.d00, bx.d10}, {bx.d01, bx.d11}};
    const double weight_y[2][2] = {{by.h00, by.h10}, {by.h01, by.h11}};
    const double slope_y[2][2] = {{by.d00, by.d10}, {by.d01, by.d11}};

    SurfaceSample sample;
    for (int a = 0; a < 2; ++a) {
        for (int b = 0; b < 2; ++b) {
            const std::size_t k = corner[a][b];
            const double data[2][2] = {{values_[k], along_y_[k]}, {along_x_[k], cross_[k]}};
            for (int p = 0; p < 2; ++p) {
                for (int q = 0; q < 2; ++q) {
                    sample.value += weight_x[a][p] * weight_y[b][q] * data[p][q];
                    sample.along_x += slope_x[a][p] * weight_y[b][q] * data[p][q];
                    sample.along_y += weight_x[a][p] * slope_y[b][q] * data[p][q];
                }
            }
        }
    }
    return sample;
}

}
