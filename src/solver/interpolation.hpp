#pragma once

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

// Monotone piecewise cubic (Fritsch and Carlson slopes) on a rising grid
class MonotoneCurve {
public:
    MonotoneCurve() = default;
    MonotoneCurve(std::vector<double> x, std::vector<double> y, std::string name = "");

    Sample at(double x) const;
    double low() const { return x_.front(); }
    double high() const { return x_.back(); }
    const std::string& name() const { return name_; }

private:
    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> slope_;
    std::string name_;
};

struct SurfaceSample {
    double value = 0;
    double along_x = 0;
    double along_y = 0;
};

// Bicubic Hermite patches on a rectilinear grid, corner derivatives by finite differences.
// values are stored x-major: values[i * y.size() + j] = f(x[i], y[j]).
class BicubicSurface {
public:
    BicubicSurface() = default;
    BicubicSurface(std::vector<double> x, std::vector<double> y, std::vector<double> values, std::string name = "");

    SurfaceSample at(double x, double y) const;
    const std::string& name() const { return name_; }

private:
    double value(std::size_t i, std::size_t j) const { return values_[i * y_.size() + j]; }
    std::size_t interval(const std::vector<double>& axis, double where, const char* axis_name) const;

    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> values_;
    std::vector<double> along_x_;
    std::vector<double> along_y_;
    std::vector<double> cross_;
    std::string name_;
};

}
