#pragma once

#include <string>
#include <vector>

namespace aglitch {

int run_wire(const std::vector<std::string>& arguments);
int run_characterise(const std::vector<std::string>& arguments);
int run_predict(const std::vector<std::string>& arguments);
int run_validate(const std::vector<std::string>& arguments);
int run_immunity(const std::vector<std::string>& arguments);
int run_playback(const std::vector<std::string>& arguments);
int run_liberty(const std::vector<std::string>& arguments);
int run_spef(const std::vector<std::string>& arguments);
int run_verdict(const std::vector<std::string>& arguments);
int run_study(const std::vector<std::string>& arguments);
// The --check mode of aglitch verdict
int run_verdict_check(const std::vector<std::string>& arguments);
// The --timed-path mode of aglitch spef
int run_spef_timed_path(const std::vector<std::string>& arguments);

}
