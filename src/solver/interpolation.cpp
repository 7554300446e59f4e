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

std::string outside_text(const std::string& name, const char* axis, double where, double low, double high)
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

// Hermite basis of an interval in powers of its local coordinate: the value at the start, the slope at the start
// (times the width), the value at the end and the slope at the end (times the width)
constexpr double hermite_powers[4][4] = {{1, 0, -3, 2}, {0, 1, -2, 1}, {0, 0, 3, -2}, {0, 0, -1, 1}};

}

// AXIS

Axis::Axis(std::vector<double> points) : points_(std::move(points))
{
    if (points_.size() < 2)
        return;
    const double step = (points_.back() - points_.front()) / static_cast<double>(points_.size() - 1);
    even_ = step > 0;
    for (std::size_t k = 0; k < points_.size() && even_; ++k)
        even_ = std::abs(points_[k] - points_.front() - static_cast<double>(k) * step) <= 1e-6 * step;
    inverse_step_ = even_ ? 1.0 / step : 0.0;
}

std::size_t Axis::uneven_interval(double where) const
{
    const std::size_t above = std::upper_bound(points_.begin(), points_.end(), where) - points_.begin();
    return std::min(std::max<std::size_t>(above, 1), points_.size() - 1) - 1;
}

// MONOTONE CURVE

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y, std::string name) : name_(std::move(name))
{
    check_axis(x, name_, "x");
    if (y.size() != x.size())
        throw std::invalid_argument("table " + name_ + " has " + std::to_string(y.size()) + " values for " +
                                    std::to_string(x.size()) + " points");
    const std::vector<double> slope = monotone_slopes(x, y);

    for (std::size_t i = 0; i + 1 < x.size(); ++i) {
        const double width = x[i + 1] - x[i];
        const double data[4] = {y[i], slope[i] * width, y[i + 1], slope[i + 1] * width};
        for (int power = 0; power < 4; ++power) {
            double sum = 0;
            for (int basis = 0; basis < 4; ++basis)
                sum += hermite_powers[basis][power] * data[basis];
            cubic_.push_back(sum);
        }
        inverse_width_.push_back(1.0 / width);
    }
    x_ = Axis(std::move(x));
}

void MonotoneCurve::outside(double x) const
{
    if (x_.size() == 0)
        throw RangeError("table " + name_ + " is empty");
    throw RangeError(outside_text(name_, "x", x, x_.front(), x_.back()));
}

// BICUBIC SURFACE

BicubicSurface::BicubicSurface(std::vector<double> x, std::vector<double> y, std::vector<double> values, std::string name)
    : name_(std::move(name))
{
    check_axis(x, name_, "x");
    check_axis(y, name_, "y");
    const std::size_t rows = x.size();
    const std::size_t columns = y.size();
    if (values.size() != rows * columns)
        throw std::invalid_argument("table " + name_ + " has " + std::to_string(values.size()) + " values for a grid of " +
                                    std::to_string(rows) + " by " + std::to_string(columns));

    std::vector<double> along_x(values.size(), 0);
    std::vector<double> along_y(values.size(), 0);
    std::vector<double> cross(values.size(), 0);

    // slopes along each axis
    for (std::size_t j = 0; j < columns; ++j) {
        std::vector<double> line(rows);
        for (std::size_t i = 0; i < rows; ++i)
            line[i] = values[i * columns + j];
        const std::vector<double> slopes = monotone_slopes(x, line);
        for (std::size_t i = 0; i < rows; ++i)
            along_x[i * columns + j] = slopes[i];
    }
    for (std::size_t i = 0; i < rows; ++i) {
        const std::vector<double> line(values.begin() + i * columns, values.begin() + (i + 1) * columns);
        const std::vector<double> slopes = monotone_slopes(y, line);
        for (std::size_t j = 0; j < columns; ++j)
            along_y[i * columns + j] = slopes[j];
    }

    // cross derivative by differences of the y slopes along x
    for (std::size_t i = 0; i < rows; ++i) {
        const std::size_t before = i == 0 ? 0 : i - 1;
        const std::size_t after = i + 1 == rows ? i : i + 1;
        for (std::size_t j = 0; j < columns; ++j)
            cross[i * columns + j] = (along_y[after * columns + j] - along_y[before * columns + j]) / (x[after] - x[before]);
    }

    // patches in powers of t and u: the corner data of basis p along x and q along y, then both Hermite bases
    for (std::size_t i = 0; i + 1 < rows; ++i)
        inverse_width_x_.push_back(1.0 / (x[i + 1] - x[i]));
    for (std::size_t j = 0; j + 1 < columns; ++j)
        inverse_width_y_.push_back(1.0 / (y[j + 1] - y[j]));
    patches_.reserve((rows - 1) * (columns - 1) * 16);
    for (std::size_t i = 0; i + 1 < rows; ++i) {
        for (std::size_t j = 0; j + 1 < columns; ++j) {
            const double width_x = x[i + 1] - x[i];
            const double width_y = y[j + 1] - y[j];
            double data[4][4];
            for (int a = 0; a < 2; ++a) {
                for (int b = 0; b < 2; ++b) {
                    const std::size_t k = (i + a) * columns + j + b;
                    data[2 * a][2 * b] = values[k];
                    data[2 * a][2 * b + 1] = along_y[k] * width_y;
                    data[2 * a + 1][2 * b] = along_x[k] * width_x;
                    data[2 * a + 1][2 * b + 1] = cross[k] * width_x * width_y;
                }
            }
            for (int power_x = 0; power_x < 4; ++power_x) {
                for (int power_y = 0; power_y < 4; ++power_y) {
                    double sum = 0;
                    for (int p = 0; p < 4; ++p)
                        for (int q = 0; q < 4; ++q)
                            sum += hermite_powers[p][power_x] * data[p][q] * hermite_powers[q][power_y];
                    patches_.push_back(sum);
                }
            }
        }
    }
    x_ = Axis(std::move(x));
    y_ = Axis(std::move(y));
}

void BicubicSurface::outside(const char* axis, double where) const
{
    if (x_.size() == 0)
        throw RangeError("table " + name_ + " is empty");
    const Axis& held = axis[0] == 'x' ? x_ : y_;
    throw RangeError(outside_text(name_, axis, where, held.front(), held.back()));
}

}
