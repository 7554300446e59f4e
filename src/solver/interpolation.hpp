#pragma once

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglitch::solver {

class RangeError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Sample {
    double value = 0;
    double slope = 0;
};

// Finds the interval of a rising grid that holds a value, in constant time where the grid is evenly spaced
class Axis {
public:
    Axis() = default;
    explicit Axis(std::vector<double> points);

    const std::vector<double>& points() const { return points_; }
    std::size_t size() const { return points_.size(); }
    double front() const { return points_.front(); }
    double back() const { return points_.back(); }
    bool holds(double where) const { return where >= points_.front() && where <= points_.back(); }

    // i with points[i] <= where < points[i + 1], the last interval for the last point; where must be held
    std::size_t interval(double where) const
    {
        if (!even_)
            return uneven_interval(where);
        const std::size_t last = points_.size() - 2;
        const double guess = (where - points_.front()) * inverse_step_;
        std::size_t i = guess <= 0 ? 0 : std::min(static_cast<std::size_t>(guess), last);
        while (i > 0 && where < points_[i])
            --i;
        while (i < last && where >= points_[i + 1])
            ++i;
        return i;
    }

private:
    std::size_t uneven_interval(double where) const;

    std::vector<double> points_;
    double inverse_step_ = 0;
    bool even_ = false;
};

// Where a value lies on a curve's grid, for every curve on the same grid
struct CurvePlace {
    std::size_t interval = 0;
    double t = 0;
    double inverse_width = 0;
};

// Monotone piecewise cubic (Fritsch and Carlson slopes) on a rising grid
class MonotoneCurve {
public:
    MonotoneCurve() = default;
    MonotoneCurve(std::vector<double> x, std::vector<double> y, std::string name = "");

    Sample at(double x) const { return at(place(x)); }
    double low() const { return x_.front(); }
    double high() const { return x_.back(); }
    const std::string& name() const { return name_; }

    // A RangeError outside the grid
    CurvePlace place(double x) const
    {
        if (x_.size() == 0 || !x_.holds(x))
            outside(x);
        CurvePlace found;
        found.interval = x_.interval(x);
        found.inverse_width = inverse_width_[found.interval];
        found.t = (x - x_.points()[found.interval]) * found.inverse_width;
        return found;
    }

    // place must come from a curve on the same grid
    Sample at(const CurvePlace& place) const
    {
        const double* c = &cubic_[4 * place.interval];
        const double t = place.t;
        Sample sample;
        sample.value = c[0] + t * (c[1] + t * (c[2] + t * c[3]));
        sample.slope = (c[1] + t * (2 * c[2] + 3 * t * c[3])) * place.inverse_width;
        return sample;
    }

    bool same_grid(const MonotoneCurve& other) const { return x_.points() == other.x_.points(); }

private:
    [[noreturn]] void outside(double x) const;

    Axis x_;
    // the cubic of each interval in powers of its local coordinate, four each
    std::vector<double> cubic_;
    std::vector<double> inverse_width_;
    std::string name_;
};

struct SurfaceSample {
    double value = 0;
    double along_x = 0;
    double along_y = 0;
};

// Where a point lies on a surface's grid, for every surface on the same grid
struct SurfacePlace {
    std::size_t patch = 0;
    double t = 0;
    double u = 0;
    double inverse_width_x = 0;
    double inverse_width_y = 0;
};

// Bicubic Hermite patches on a rectilinear grid, with monotone slopes along each axis and the cross derivative
// by differences of the y slopes. values are stored x-major: values[i * y.size() + j] = f(x[i], y[j]).
class BicubicSurface {
public:
    BicubicSurface() = default;
    BicubicSurface(std::vector<double> x, std::vector<double> y, std::vector<double> values, std::string name = "");

    SurfaceSample at(double x, double y) const { return at(place(x, y)); }
    const std::string& name() const { return name_; }

    // A RangeError outside the grid
    SurfacePlace place(double x, double y) const
    {
        if (x_.size() == 0 || !x_.holds(x))
            outside("x", x);
        if (!y_.holds(y))
            outside("y", y);
        const std::size_t i = x_.interval(x);
        const std::size_t j = y_.interval(y);
        SurfacePlace found;
        found.patch = i * (y_.size() - 1) + j;
        found.inverse_width_x = inverse_width_x_[i];
        found.inverse_width_y = inverse_width_y_[j];
        found.t = (x - x_.points()[i]) * found.inverse_width_x;
        found.u = (y - y_.points()[j]) * found.inverse_width_y;
        return found;
    }

    // place must come from a surface on the same grid
    SurfaceSample at(const SurfacePlace& place) const
    {
        const double* a = &patches_[place.patch * 16];
        const double t = place.t;
        const double u = place.u;

        // along u for each power of t, then along t
        double across[4];
        double across_slope[4];
        for (int k = 0; k < 4; ++k) {
            const double* row = a + 4 * k;
            across[k] = row[0] + u * (row[1] + u * (row[2] + u * row[3]));
            across_slope[k] = row[1] + u * (2 * row[2] + 3 * u * row[3]);
        }
        SurfaceSample sample;
        sample.value = across[0] + t * (across[1] + t * (across[2] + t * across[3]));
        sample.along_x = (across[1] + t * (2 * across[2] + 3 * t * across[3])) * place.inverse_width_x;
        sample.along_y = (across_slope[0] + t * (across_slope[1] + t * (across_slope[2] + t * across_slope[3]))) * place.inverse_width_y;
        return sample;
    }

    bool same_grid(const BicubicSurface& other) const { return x_.points() == other.x_.points() && y_.points() == other.y_.points(); }

private:
    [[noreturn]] void outside(const char* axis, double where) const;

    Axis x_;
    Axis y_;
    // the bicubic of each patch in powers of its local coordinates, 16 each, t-major
    std::vector<double> patches_;
    std::vector<double> inverse_width_x_;
    std::vector<double> inverse_width_y_;
    std::string name_;
};

}
