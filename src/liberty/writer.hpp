#pragma once

#include <string>

#include "liberty/model.hpp"

namespace aglitch::liberty {

// The Liberty text of a library in the header's units. A table of one variable holds its values in one row.
// Throws std::runtime_error naming the cell and pin of the first table, arc or pin that cannot be written as it is.
std::string write_library(const Library& library);

// A number in the fixed form the writer uses: at least six decimals and six significant digits, trailing zeros dropped
std::string number_text(double value);

// The SDF condition of a when such as "!CLK&D", as "CLK == 1'b0 && D == 1'b1"
std::string sdf_condition(const std::string& when);

}
