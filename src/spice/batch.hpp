#pragma once

#include <string>
#include <vector>

namespace aglitch::spice {

// One analysis of a batched ngspice process, or one point of a loop of analyses, numbered from 1 in the deck.
// Its tag prints the stimulus words, and a transient's tag also the last time point of its plot.
struct Iteration {
    std::string stimulus;
    double stop_s = 0;

    bool transient() const { return stop_s > 0; }
};

// Deck lines that open an iteration: batch_begin on standard output and on standard error, so that an error on
// either stream falls inside the iteration that logged it. The number may be a control variable such as $&k.
std::string begin_lines(const std::string& number);

// Deck lines that close an iteration with its tag. A transient's tag ends with "last_time = T" from the plot that the
// iteration made. The stimulus may hold control variables such as $voltage.
std::string tag_lines(const std::string& number, const std::string& stimulus, bool transient);

// The whole batch is rejected, naming the iteration, when an iteration lacks its begin or its tag on either stream,
// its tag prints another stimulus or an unreadable time, its transient stops short of its stop time, or a line that
// it logged on either stream is an error. Lines before the first iteration and after the last are judged too.
void check_batch(const std::string& log, const std::string& errors, const std::vector<Iteration>& iterations);

// A line of ngspice's output that reports an error or an aborted analysis
bool error_line(const std::string& line);

// ngspice ends its progress lines with a bare carriage return, so a message can follow one on the same line
std::vector<std::string> log_lines(const std::string& log);

}
