#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "characterise/tables.hpp"
#include "config/config.hpp"
#include "glitch/metrics.hpp"
#include "solver/transient.hpp"
#include "wire/network.hpp"

namespace aglitch::glitch {

struct Point {
    std::string cell;
    std::string pin;
    Polarity polarity = Polarity::held_low;
    double slew_ps = 0;
    double length_um = 0;
    double coupled_length_um = 0;
    double temperature_c = 0;
};

std::string describe(const Point& point);

struct PinModel {
    std::shared_ptr<const solver::MonotoneCurve> current;
    std::shared_ptr<const solver::MonotoneCurve> charge;
};

struct StageModel {
    std::shared_ptr<const solver::BicubicSurface> current;
    std::shared_ptr<const solver::BicubicSurface> input_charge;
    std::shared_ptr<const solver::BicubicSurface> output_charge;
};

// Tables between two characterised temperatures are linear in T. A temperature outside them is a RangeError,
// and an empty set or tables on different voltage grids are an invalid_argument. key names the tables in errors.
characterise::Curve blend_curve(const std::map<double, characterise::Curve>& by_temperature, double temperature_c,
                                const std::string& key);

// The characterised tables of every configured cell, read once
class CellLibrary {
public:
    CellLibrary(const Config& config, const std::filesystem::path& folder);

    PinModel held_output(const std::string& cell, Polarity polarity, double temperature_c) const;
    PinModel receiver(const std::string& cell, const std::string& pin, double temperature_c) const;
    const StageModel& first_stage() const { return first_; }
    const StageModel& last_stage() const { return last_; }

private:
    PinModel blend(const std::string& key, double temperature_c) const;

    std::map<std::string, std::map<double, characterise::Curve>> curves_;
    StageModel first_;
    StageModel last_;
};

// The coupled net of a point, its victim side at the given temperature and its aggressor side at ambient
wire::CoupledNet point_net(const Config& config, const Point& point, double victim_temperature_c);

// The aggressor's input edge: rising where the victim is held low
solver::PiecewiseLinear aggressor_ramp(Polarity polarity, double slew_s, double event_s, double vdd);

struct Model {
    solver::Circuit circuit;
    wire::CoupledNet net;
    std::vector<double> guess;
};

// The aggressor input is the polarity's own ramp unless another edge is given
Model build_model(const Config& config, const CellLibrary& library, const Point& point,
                  const solver::PiecewiseLinear* aggressor_input = nullptr);

struct Prediction {
    Glitch glitch;
    long newton_iterations = 0;
};

solver::Settings solver_settings(const Config& config);
Prediction predict(const Config& config, const CellLibrary& library, const Point& point);

}
