#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace aglitch::characterise {

class TableError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A one-port table: current into the pin and the charge held at the pin, against the pin voltage
struct Curve {
    std::string kind;
    std::string cell;
    std::string label;
    double temperature_c = 0;
    double vdd = 0;
    std::string run;
    std::vector<double> voltage;
    std::vector<double> current;
    std::vector<double> charge;
};

// A channel-connected stage: current into its output node and the charges at its input and output terminals,
// on the grid input voltage by output voltage, stored input-major
struct Surface {
    std::string cell;
    std::string stage;
    double temperature_c = 0;
    double vdd = 0;
    std::string run;
    std::vector<double> input_voltage;
    std::vector<double> output_voltage;
    std::vector<double> current;
    std::vector<double> input_charge;
    std::vector<double> output_charge;

    std::size_t index(std::size_t input, std::size_t output) const { return input * output_voltage.size() + output; }
};

void write_curve(const std::filesystem::path& file, const Curve& curve);
Curve read_curve(const std::filesystem::path& file);
void write_surface(const std::filesystem::path& file, const Surface& surface);
Surface read_surface(const std::filesystem::path& file);

std::string temperature_label(double temperature_c);
std::filesystem::path held_output_file(const std::filesystem::path& folder, const std::string& cell, const std::string& polarity, double temperature_c);
std::filesystem::path receiver_pin_file(const std::filesystem::path& folder, const std::string& cell, const std::string& pin, double temperature_c);
std::filesystem::path stage_file(const std::filesystem::path& folder, const std::string& cell, const std::string& stage);

}
