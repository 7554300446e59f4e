#pragma once

#include <string>
#include <vector>

#include "config/config.hpp"
#include "immunity/plan.hpp"
#include "immunity/search.hpp"

namespace aglitch::immunity {

// reports/immunity.md: rows, w0, heights at both temperatures and what heating does to them
std::string report_text(const Config& config, const std::vector<CellPlan>& plans, const std::vector<Curve>& curves,
                        const std::string& command, const std::string& sources, double seconds, int jobs);

}
