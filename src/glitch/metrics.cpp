#include "glitch/metrics.hpp"

#include <cmath>
#include <sstream>

namespace aglitch::glitch {

Polarity polarity_from(const std::string& name)
{
    if (name == "held_low")
        return Polarity::held_low;
    if (name == "held_high")
        return Polarity::held_high;
    throw std::invalid_argument("unknown polarity " + name + "; it is held_low or held_high");
}

std::string name_of(Polarity polarity)
{
    return polarity == Polarity::held_low ? "held_low" : "held_high";
}

Glitch measure(const std::vector<double>& time, const std::vector<double>& volts, Polarity polarity, double vdd, double from_time)
{
    if (time.size() != volts.size())
        throw MetricError("a waveform has " + std::to_string(time.size()) + " times and " + std::to_string(volts.size()) + " values");
    for (std::size_t k = 1; k < time.size(); ++k)
        if (!(time[k] > time[k - 1]))
            throw MetricError("waveform times do not rise at sample " + std::to_string(k));

    std::size_t first = 0;
    while (first < time.size() && time[first] < from_time)
        ++first;
    if (time.size() - first < 3)
        throw MetricError("the waveform has fewer than 3 samples after the event");

    // departure towards the other rail
    std::vector<double> departure(time.size());
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(volts[k]))
            throw MetricError("the waveform holds a value that is not a number at sample " + std::to_string(k));
        departure[k] = polarity == Polarity::held_low ? volts[k] : vdd - volts[k];
    }

    std::size_t top = first;
    for (std::size_t k = first; k < time.size(); ++k)
        if (std::abs(departure[k]) > std::abs(departure[top]))
            top = k;

    Glitch glitch;
    glitch.peak = departure[top];
    glitch.peak_time = time[top];
    if (glitch.peak == 0)
        throw MetricError("the waveform never leaves its held rail");

    const double sense = glitch.peak > 0 ? 1.0 : -1.0;
    const double half = std::abs(glitch.peak) / 2;
    auto crossing = [&](std::size_t a, std::size_t b) {
        const double da = sense * departure[a];
        const double db = sense * departure[b];
        return time[a] + (half - da) / (db - da) * (time[b] - time[a]);
    };

    // leading edge: last sample below half before the peak
    std::size_t rise = top;
    while (rise > first && sense * departure[rise - 1] >= half)
        --rise;
    if (rise == first) {
        std::ostringstream text;
        text << "the glitch is already beyond half its peak at the event, " << time[first] * 1e12 << " ps";
        throw MetricError(text.str());
    }

    std::size_t fall = top;
    while (fall + 1 < time.size() && sense * departure[fall + 1] >= half)
        ++fall;
    if (fall + 1 == time.size())
        throw MetricError("the glitch does not fall back below half its peak before the run ends");

    glitch.width = crossing(fall, fall + 1) - crossing(rise - 1, rise);
    return glitch;
}

}
