#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace aglitch::glitch {

class MetricError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum class Polarity { held_low, held_high };

Polarity polarity_from(const std::string& name);
std::string name_of(Polarity polarity);

struct Glitch {
    double peak = 0;
    double width = 0;
    double peak_time = 0;
};

// Peak: the signed departure from the held rail towards the other rail, where its magnitude is largest.
// Width: the time the departure stays beyond half the peak, crossings interpolated between samples.
Glitch measure(const std::vector<double>& time, const std::vector<double>& volts, Polarity polarity, double vdd, double from_time);

}
