#include "liberty/sta_report.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::liberty {

namespace fs = std::filesystem;

namespace {

// The report prints six decimals, so slack and required less arrival differ by at most two roundings
constexpr double rounding_ns = 2.5e-6;

std::string lowered_start(const std::string& line)
{
    const std::vector<std::string> tokens = spice::words(line);
    return tokens.empty() ? "" : spice::lower(tokens.front());
}

bool warning_or_error(const std::string& line)
{
    const std::string first = lowered_start(line);
    return first.rfind("warning", 0) == 0 || first.rfind("error", 0) == 0;
}

std::string quoted_tcl(const std::string& text)
{
    std::string result = "{";
    for (char c : text) {
        if (c == '{' || c == '}' || c == '\\')
            throw StaReportError("the path " + text + " holds a brace or a backslash, which the Tcl script cannot take");
        result += c;
    }
    return result + "}";
}

std::string tcl_number(double value)
{
    if (!std::isfinite(value) || value < 0)
        throw StaReportError("OpenSTA cannot take the time " + std::to_string(value) + " ns");
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}

StaReport read_sta_report(const std::string& log, const StaPathNames& names, const std::string& source)
{
    StaReport report;
    bool seen_rise = false;
    bool seen_fall = false;
    int number = 0;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const std::vector<std::string> tokens = spice::words(line);
        if (tokens.empty())
            continue;
        const std::string where = source + " line " + std::to_string(number) + ": " + line;
        if (warning_or_error(line))
            throw StaReportError("OpenSTA reports a warning or an error in " + where);

        const std::vector<std::string> keys = {"timed_path", "", "from", "", "clock", "", "to", "", "arrival_ns", "", "required_ns", "",
                                               "slack_ns", ""};
        bool parsed = tokens.size() == keys.size();
        for (std::size_t k = 0; parsed && k < keys.size(); ++k)
            if (!keys[k].empty() && tokens[k] != keys[k])
                parsed = false;
        StaEdge edge;
        if (parsed) {
            edge.from = tokens[3];
            edge.clock = tokens[5];
            edge.to = tokens[7];
            parsed = spice::parse_number(tokens[9], edge.arrival_ns) && spice::parse_number(tokens[11], edge.required_ns) &&
                     spice::parse_number(tokens[13], edge.slack_ns) && (tokens[1] == "rise" || tokens[1] == "fall");
        }
        if (!parsed)
            throw StaReportError("cannot read " + where);

        if (edge.from != names.from || edge.clock != names.clock || edge.to != names.to)
            throw StaReportError("the path of " + where + " is not " + names.from + " clocked by " + names.clock + " to " + names.to);
        if (std::abs(edge.required_ns - edge.arrival_ns - edge.slack_ns) > rounding_ns)
            throw StaReportError("the slack of " + where + " is not its required time less its arrival");
        if (!(edge.arrival_ns > 0))
            throw StaReportError("the arrival of " + where + " is not after the launching clock edge");
        bool& seen = tokens[1] == "rise" ? seen_rise : seen_fall;
        if (seen)
            throw StaReportError("the " + tokens[1] + " edge is reported twice, again in " + where);
        seen = true;
        (tokens[1] == "rise" ? report.rise : report.fall) = edge;
    }
    if (!seen_rise || !seen_fall)
        throw StaReportError(source + " has no report line of the " + std::string(!seen_rise ? "rise" : "fall") + " edge");
    return report;
}

std::string sta_script(const StaInputs& inputs)
{
    std::ostringstream text;
    text << "set timed_path_liberty " << quoted_tcl(fs::absolute(inputs.liberty).string()) << "\n"
         << "set timed_path_verilog " << quoted_tcl(fs::absolute(inputs.verilog).string()) << "\n"
         << "set timed_path_spef " << quoted_tcl(fs::absolute(inputs.spef).string()) << "\n"
         << "set timed_path_period_ns " << tcl_number(inputs.period_ns) << "\n"
         << "set timed_path_clock_slew_ns " << tcl_number(inputs.clock_slew_ns) << "\n"
         << "set timed_path_data_delay_ns " << tcl_number(inputs.data_delay_ns) << "\n"
         << "set timed_path_data_slew_ns " << tcl_number(inputs.data_slew_ns) << "\n";
    if (!inputs.report.empty())
        text << "set timed_path_report " << quoted_tcl(fs::absolute(inputs.report).string()) << "\n";
    text << "source " << quoted_tcl(fs::absolute(inputs.script).string()) << "\n";
    return text.str();
}

StaReport run_sta(const fs::path& script, const fs::path& log, const StaPathNames& names)
{
    const char* named = std::getenv("AGLITCH_STA");
    const std::string program = named && *named ? named : "sta";
    const std::string script_text = script.string();
    std::vector<std::string> words = {program, "-no_init", "-no_splash", "-exit", script_text};
    std::vector<char*> arguments;
    for (std::string& word : words)
        arguments.push_back(word.data());
    arguments.push_back(nullptr);

    const pid_t child = fork();
    if (child < 0)
        throw StaReportError(std::string("cannot start OpenSTA: ") + std::strerror(errno));
    if (child == 0) {
        const int input = open("/dev/null", O_RDONLY);
        const int output = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (input < 0 || output < 0)
            _exit(126);
        dup2(input, 0);
        dup2(output, 1);
        dup2(output, 2);
        execvp(program.c_str(), arguments.data());
        _exit(127);
    }
    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR)
            throw StaReportError(std::string("lost the OpenSTA process: ") + std::strerror(errno));

    if (!fs::is_regular_file(log))
        throw StaReportError("OpenSTA wrote no log " + log.string());
    const std::string text = spice::read_text(log, "OpenSTA log");
    if (WIFSIGNALED(status))
        throw StaReportError("OpenSTA was stopped by signal " + std::to_string(WTERMSIG(status)) + ", log " + log.string());
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127 && text.empty())
        throw StaReportError("could not start " + program);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        // The log's own warning or error names the cause better than the status
        read_sta_report(text, names, log.string());
        throw StaReportError("OpenSTA exited with status " + std::to_string(WEXITSTATUS(status)) + ", log " + log.string());
    }
    return read_sta_report(text, names, log.string());
}

}
