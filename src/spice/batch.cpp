#include "spice/batch.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>

#include "spice/deck.hpp"
#include "spice/kit.hpp"
#include "spice/run.hpp"

namespace aglitch::spice {

namespace {

const std::string begin_word = "batch_begin";
const std::string tag_word = "batch_tag";
const std::string time_word = "last_time";

// The last time point may sit below the stop time by the rounding of printing and reading it back, and no more
constexpr double stop_agreement = 1e-12;

std::size_t iteration_number(const std::string& word)
{
    if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos || word.size() > 9)
        return 0;
    return static_cast<std::size_t>(std::stoul(word));
}

std::string seconds(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.15g", value);
    return text;
}

std::string joined(const std::vector<std::string>& words, std::size_t from, std::size_t to)
{
    std::string text;
    for (std::size_t k = from; k < to; ++k)
        text += (text.empty() ? "" : " ") + words[k];
    return text;
}

std::string unindented(const std::string& line)
{
    const std::size_t first = line.find_first_not_of(" \t");
    return first == std::string::npos ? "" : line.substr(first);
}

// The begin marker of a line, which may follow a tag whose time could not be printed
std::size_t begun(const std::vector<std::string>& tokens)
{
    for (std::size_t k = 0; k + 1 < tokens.size(); ++k)
        if (tokens[k] == begin_word)
            return iteration_number(tokens[k + 1]);
    return 0;
}

bool begins(const std::vector<std::string>& tokens)
{
    for (std::size_t k = 0; k + 1 < tokens.size(); ++k)
        if (tokens[k] == begin_word)
            return true;
    return false;
}

class Problems {
public:
    explicit Problems(const std::vector<Iteration>& iterations) : iterations_(iterations) {}

    // Iteration 0 is the batch as a whole, before its first iteration
    void add(std::size_t iteration, const std::string& text) { found_[iteration].push_back(text); }

    void raise() const
    {
        if (found_.empty())
            return;
        const auto& [iteration, texts] = *found_.begin();
        std::string message = where(iteration) + " " + texts.front();
        if (found_.size() > 1)
            message += " (and " + std::to_string(found_.size() - 1) + " more iterations fail)";
        throw SpiceError(message);
    }

private:
    std::string where(std::size_t iteration) const
    {
        const std::string count = std::to_string(iterations_.size());
        if (iteration == 0)
            return "the batch of " + count + " iterations, before its first,";
        return "iteration " + std::to_string(iteration) + " of " + count + " (" + iterations_[iteration - 1].stimulus + ")";
    }

    const std::vector<Iteration>& iterations_;
    std::map<std::size_t, std::vector<std::string>> found_;
};

}

std::vector<std::string> log_lines(const std::string& log)
{
    std::vector<std::string> result;
    std::string line;
    for (char c : log) {
        if (c == '\n' || c == '\r') {
            result.push_back(line);
            line.clear();
        } else {
            line += c;
        }
    }
    if (!line.empty())
        result.push_back(line);
    return result;
}

bool error_line(const std::string& line)
{
    const std::string text = unindented(line);
    return text.compare(0, 5, "Error") == 0 || line.find("simulation(s) aborted") != std::string::npos ||
           line.find("Timestep too small") != std::string::npos;
}

std::string begin_lines(const std::string& number)
{
    return "echo " + begin_word + " " + number + "\necho " + begin_word + " " + number + " >> /dev/stderr\n";
}

std::string tag_lines(const std::string& number, const std::string& stimulus, bool transient)
{
    if (!transient)
        return "echo \"" + tag_word + " " + number + " " + stimulus + "\"\n";
    return "let " + time_word + " = time[length(time) - 1]\necho -n \"" + tag_word + " " + number + " " + stimulus + " \"\nprint " +
           time_word + "\n";
}

void check_batch(const std::string& log, const std::string& errors, const std::vector<Iteration>& iterations)
{
    if (iterations.empty())
        throw std::logic_error("a batch holds no iteration");
    const std::size_t count = iterations.size();
    Problems problems(iterations);

    // ERRORS, each in the iteration that logged it
    for (const auto& [name, text] : {std::pair<std::string, const std::string&>{"standard output", log}, {"standard error", errors}}) {
        std::size_t current = 0;
        std::vector<int> seen(count + 1, 0);
        for (const std::string& line : log_lines(text)) {
            const std::vector<std::string> tokens = words(line);
            if (begins(tokens)) {
                const std::size_t index = begun(tokens);
                if (index < 1 || index > count) {
                    problems.add(current, "is followed on " + name + " by '" + unindented(line) + "', which begins no iteration of the batch");
                } else {
                    if (index != current + 1)
                        problems.add(index, "begins on " + name + " after iteration " + std::to_string(current));
                    ++seen[index];
                    current = index;
                }
            }
            if (error_line(line))
                problems.add(current, "logs '" + unindented(line) + "' on " + name);
        }
        for (std::size_t k = 1; k <= count; ++k) {
            if (seen[k] == 0)
                problems.add(k, "prints no " + begin_word + " on " + name);
            else if (seen[k] > 1)
                problems.add(k, "begins " + std::to_string(seen[k]) + " times on " + name);
        }
    }

    // TAGS
    std::vector<int> tagged(count + 1, 0);
    std::size_t current = 0;
    for (const std::string& line : log_lines(log)) {
        const std::vector<std::string> tokens = words(line);
        // a tag that runs into the next begin marker belongs to the iteration before it
        const std::size_t next = begins(tokens) && begun(tokens) >= 1 && begun(tokens) <= count ? begun(tokens) : current;
        if (tokens.empty() || tokens[0] != tag_word) {
            current = next;
            continue;
        }
        const std::size_t index = tokens.size() > 1 ? iteration_number(tokens[1]) : 0;
        if (index < 1 || index > count) {
            problems.add(current, "is followed by the tag '" + unindented(line) + "', which names no iteration of the batch");
            current = next;
            continue;
        }
        ++tagged[index];
        if (index != current)
            problems.add(index, "prints its tag inside iteration " + std::to_string(current));
        const Iteration& iteration = iterations[index - 1];

        std::size_t end = tokens.size();
        for (std::size_t k = 2; k < tokens.size(); ++k)
            if (tokens[k] == begin_word) {
                end = k;
                break;
            }
        std::size_t stimulus_end = end;
        if (iteration.transient()) {
            double last = 0;
            if (end < 5 || tokens[end - 3] != time_word || tokens[end - 2] != "=" || !parse_number(tokens[end - 1], last)) {
                problems.add(index, "prints the tag '" + unindented(line) + "' without the last time point of its plot");
                current = next;
                continue;
            }
            stimulus_end = end - 3;
            if (last < iteration.stop_s * (1 - stop_agreement))
                problems.add(index, "stops at " + seconds(last) + " s, short of its stop time " + seconds(iteration.stop_s) + " s");
        }
        const std::string printed = joined(tokens, 2, stimulus_end);
        if (printed != joined(words(iteration.stimulus), 0, words(iteration.stimulus).size()))
            problems.add(index, "prints the stimulus '" + printed + "' in its tag");
        current = next;
    }
    for (std::size_t k = 1; k <= count; ++k) {
        if (tagged[k] == 0)
            problems.add(k, "prints no tag");
        else if (tagged[k] > 1)
            problems.add(k, "prints its tag " + std::to_string(tagged[k]) + " times");
    }
    problems.raise();
}

}
