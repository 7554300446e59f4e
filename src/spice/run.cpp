#include "spice/batch.hpp"
#include "spice/deck.hpp"
#include "spice/run.hpp"

#include <algorithm>
#include <atomic>
#include <condition_variable>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <fstream>
#include <iostream>
#include <mutex>
#include <set>
#include <sstream>
#include <sys/wait.h>
#include <sched.h>
#include <thread>
#include <unistd.h>

extern char** environ;

namespace aglitch::spice {

namespace fs = std::filesystem;

bool parse_number(const std::string& word, double& value)
{
    if (word.empty() || word.find_first_not_of("0123456789.eE+-") != std::string::npos)
        return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && errno == 0 && std::isfinite(value);
}

namespace {

bool value_name(const std::string& word)
{
    if (word.empty() || !(std::isalpha(static_cast<unsigned char>(word.front())) || word.front() == '_'))
        return false;
    return word.find_first_of("=:") == std::string::npos;
}

std::string step_label(const fs::path& step_folder)
{
    std::vector<std::string> parts;
    for (const fs::path& part : step_folder.lexically_normal())
        if (!part.empty() && part != ".")
            parts.push_back(part.string());
    if (parts.empty())
        return "ngspice";
    const auto runs = std::find(parts.rbegin(), parts.rend(), "runs");
    if (runs == parts.rbegin() || runs == parts.rend())
        return parts.back();
    std::string label;
    for (auto part = runs.base(); part != parts.end(); ++part)
        label += (label.empty() ? "" : "/") + *part;
    return label;
}

bool runnable(const fs::path& path) { return fs::is_regular_file(path) && access(path.c_str(), X_OK) == 0; }

bool sets_one_thread(const std::string& deck)
{
    std::string text = deck;
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    for (const std::string& line : log_lines(text)) {
        const std::vector<std::string> tokens = words(line);
        if (tokens.size() == 2 && (tokens[0] == ".option" || tokens[0] == ".options" || tokens[0] == "set") &&
            tokens[1] == "num_threads=1")
            return true;
    }
    return false;
}

std::string deck_name(const Run& run) { return run.stem + ".sp"; }
std::string log_name(const Run& run) { return run.stem + ".log"; }
std::string error_name(const Run& run) { return run.stem + ".err"; }
std::string manifest_line(const Run& run) { return run.folder.filename().string() + "/" + deck_name(run); }

void write_file(const fs::path& file, const std::string& text)
{
    std::ofstream stream(file, std::ios::binary | std::ios::trunc);
    stream << text;
    if (!stream.flush())
        throw SpiceError("cannot write " + file.string());
}

// ENVIRONMENT OF A RUN

class Environment {
public:
    explicit Environment(const Kit& kit)
    {
        for (char** entry = environ; *entry; ++entry) {
            const std::string text = *entry;
            if (text.rfind("PDK=", 0) != 0 && text.rfind("PDK_ROOT=", 0) != 0)
                entries_.push_back(text);
        }
        entries_.push_back("PDK=" + kit.name);
        entries_.push_back("PDK_ROOT=" + kit.root.parent_path().string());
        for (std::string& entry : entries_)
            pointers_.push_back(entry.data());
        pointers_.push_back(nullptr);
    }

    Environment(const Environment&) = delete;
    Environment& operator=(const Environment&) = delete;

    char* const* pointers() const { return pointers_.data(); }

private:
    std::vector<std::string> entries_;
    std::vector<char*> pointers_;
};

// Starts ngspice -b in the run's folder and waits for it. Its standard output goes to the log and its standard error
// to a file of its own, since a note on standard error can land inside a buffered line of the output.
int spawn(const fs::path& binary, const Run& run, const Environment& environment)
{
    const std::string program = binary.string();
    const std::string folder = run.folder.string();
    const std::string deck = deck_name(run);
    const std::string log = log_name(run);
    const std::string errors = error_name(run);
    std::string batch = "-b";
    std::vector<char*> arguments = {const_cast<char*>(program.c_str()), batch.data(), const_cast<char*>(deck.c_str()), nullptr};

    const pid_t child = fork();
    if (child < 0)
        throw SpiceError(std::string("cannot start ngspice: ") + std::strerror(errno));
    if (child == 0) {
        if (chdir(folder.c_str()) != 0)
            _exit(126);
        const int input = open("/dev/null", O_RDONLY);
        const int output = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        // Appended, so that a batch's begin markers, which the deck echoes to /dev/stderr, land after ngspice's own notes
        const int error_output = open(errors.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_APPEND, 0644);
        if (input < 0 || output < 0 || error_output < 0)
            _exit(126);
        dup2(input, 0);
        dup2(output, 1);
        dup2(error_output, 2);
        execve(program.c_str(), arguments.data(), environment.pointers());
        _exit(127);
    }

    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR)
            throw SpiceError(std::string("lost the ngspice process: ") + std::strerror(errno));
    return status;
}

// ACCEPTANCE

Outcome accept(const Run& run, int status, const fs::path& binary)
{
    Outcome outcome;
    outcome.folder = run.folder;
    const fs::path log_file = run.folder / log_name(run);
    if (!fs::is_regular_file(log_file))
        throw SpiceError("it wrote no " + log_name(run));
    outcome.log = read_text(log_file, "ngspice log");
    const fs::path error_file = run.folder / error_name(run);
    if (!fs::is_regular_file(error_file))
        throw SpiceError("it wrote no " + error_name(run));
    const std::string errors = read_text(error_file, "ngspice error output");

    std::vector<std::string> problems;
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127 && outcome.log.empty() && errors.empty())
        problems.push_back("could not start " + binary.string());
    else if (WIFEXITED(status) && WEXITSTATUS(status) != 0)
        problems.push_back("ngspice exited with status " + std::to_string(WEXITSTATUS(status)));
    else if (WIFSIGNALED(status))
        problems.push_back("ngspice was stopped by signal " + std::to_string(WTERMSIG(status)));
    if (run.iterations.empty()) {
        for (const auto& [name, text] : {std::pair<std::string, const std::string&>{log_name(run), outcome.log}, {error_name(run), errors}}) {
            for (const std::string& line : log_lines(text)) {
                if (error_line(line)) {
                    problems.push_back(name + " says '" + line.substr(line.find_first_not_of(" \t")) + "'");
                    break;
                }
            }
        }
    } else {
        try {
            check_batch(outcome.log, errors, run.iterations);
        } catch (const SpiceError& error) {
            problems.push_back(error.what());
        }
    }
    if (!problems.empty()) {
        std::string text = problems.front();
        for (std::size_t k = 1; k < problems.size(); ++k)
            text += ", and " + problems[k];
        throw SpiceError(text);
    }

    try {
        outcome.values = read_values(outcome.log);
        for (const auto& [tag, count] : run.expected_rows)
            outcome.rows[tag] = read_rows(outcome.log, tag);
    } catch (const SpiceError& error) {
        throw SpiceError(log_name(run) + " is garbled: " + error.what());
    }
    for (const std::string& name : run.expected)
        if (!outcome.values.count(name))
            throw SpiceError(log_name(run) + " prints no value " + name);
    for (const auto& [tag, count] : run.expected_rows)
        if (outcome.rows[tag].size() != count)
            throw SpiceError(log_name(run) + " prints " + std::to_string(outcome.rows[tag].size()) + " rows " + tag + ", not " +
                             std::to_string(count));
    return outcome;
}

}

// RUN FOLDERS

void write_runs(const Kit& kit, const fs::path& step_folder, const std::vector<Run>& runs)
{
    const fs::path step = step_folder.lexically_normal();
    std::set<std::string> seen;
    for (const Run& run : runs) {
        if (run.folder.lexically_normal().parent_path() != step)
            throw SpiceError("the run folder " + run.folder.string() + " is not a folder of the step " + step_folder.string());
        if (!seen.insert(manifest_line(run)).second)
            throw SpiceError("the step lists " + (run.folder / deck_name(run)).string() + " twice");
        if (!sets_one_thread(run.deck))
            throw SpiceError("the deck of " + run.folder.string() + " sets neither .option num_threads=1 nor set num_threads=1");
    }

    fs::create_directories(step);
    std::string manifest;
    for (const Run& run : runs) {
        fs::create_directories(run.folder);
        write_file(run.folder / deck_name(run), run.deck);
        fs::copy_file(kit.spiceinit, run.folder / ".spiceinit", fs::copy_options::overwrite_existing);
        fs::remove(run.folder / log_name(run));
        fs::remove(run.folder / error_name(run));
        manifest += manifest_line(run) + "\n";
    }
    const fs::path partial = step / "manifest.txt.partial";
    write_file(partial, manifest);
    fs::rename(partial, step / "manifest.txt");
}

namespace {

// Runs at once over every execute of the process, when several steps run side by side
std::mutex shared_mutex;
std::condition_variable shared_free;
int shared_limit = 0;
int shared_running = 0;

class SharedSlot {
public:
    SharedSlot()
    {
        std::unique_lock<std::mutex> lock(shared_mutex);
        shared_free.wait(lock, [] { return shared_limit == 0 || shared_running < shared_limit; });
        ++shared_running;
    }
    ~SharedSlot()
    {
        {
            const std::lock_guard<std::mutex> lock(shared_mutex);
            --shared_running;
        }
        shared_free.notify_one();
    }
    SharedSlot(const SharedSlot&) = delete;
    SharedSlot& operator=(const SharedSlot&) = delete;
};

}

void share_runs_at_once(int count)
{
    if (count < 0)
        throw SpiceError("runs at once must be 0 (no limit) or more, not " + std::to_string(count));
    {
        const std::lock_guard<std::mutex> lock(shared_mutex);
        shared_limit = count;
    }
    shared_free.notify_all();
}

std::vector<Outcome> execute(const Kit& kit, const fs::path& step_folder, const std::vector<Run>& runs, int jobs)
{
    if (jobs < 1)
        throw SpiceError("jobs must be 1 or more, not " + std::to_string(jobs));
    const fs::path binary = ngspice_binary();
    write_runs(kit, step_folder, runs);

    // The manifest is the list of work, as it would be for a job array.
    std::vector<const Run*> listed;
    {
        std::ifstream stream(step_folder / "manifest.txt");
        std::string line;
        while (std::getline(stream, line)) {
            const auto run = std::find_if(runs.begin(), runs.end(), [&](const Run& candidate) { return manifest_line(candidate) == line; });
            if (run == runs.end())
                throw SpiceError("the manifest of " + step_folder.string() + " lists " + line + ", which is no run of this step");
            listed.push_back(&*run);
        }
    }
    if (listed.size() != runs.size())
        throw SpiceError("the manifest of " + step_folder.string() + " lists " + std::to_string(listed.size()) + " runs, not " +
                         std::to_string(runs.size()));

    const Environment environment(kit);
    const std::string label = step_label(step_folder);
    std::vector<Outcome> outcomes(runs.size());
    std::vector<std::string> failures(runs.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stopped{false};
    std::mutex progress;
    std::size_t done = 0;

    auto worker = [&]() {
        while (!stopped) {
            const std::size_t index = next++;
            if (index >= listed.size())
                return;
            const Run& run = *listed[index];
            try {
                const SharedSlot slot;
                outcomes[static_cast<std::size_t>(&run - runs.data())] = accept(run, spawn(binary, run, environment), binary);
            } catch (const std::exception& error) {
                failures[static_cast<std::size_t>(&run - runs.data())] = error.what();
                stopped = true;
            }
            const std::lock_guard<std::mutex> lock(progress);
            ++done;
            std::cerr << label << ": " << done << " runs done, " << listed.size() - done << " left\n";
        }
    };
    std::vector<std::thread> workers;
    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(jobs), listed.size());
    for (std::size_t k = 0; k < count; ++k)
        workers.emplace_back(worker);
    for (std::thread& thread : workers)
        thread.join();

    std::size_t failed = 0;
    std::string first;
    for (std::size_t k = 0; k < runs.size(); ++k) {
        if (failures[k].empty())
            continue;
        if (failed++ == 0)
            first = "the run " + runs[k].folder.string() + " failed: " + failures[k];
    }
    if (failed > 1)
        first += " (and " + std::to_string(failed - 1) + " more runs failed)";
    if (failed)
        throw SpiceError(first);
    return outcomes;
}

// NGSPICE OUTPUT

std::map<std::string, double> read_values(const std::string& log)
{
    std::map<std::string, double> values;
    for (const std::string& line : log_lines(log)) {
        std::vector<std::string> tokens = words(line);
        // ngspice pads a measure's name to 20 columns, so a longer name runs into its "="
        if (tokens.size() >= 2 && tokens[0].size() > 1 && tokens[0].back() == '=' && tokens[0].find('=') == tokens[0].size() - 1) {
            tokens[0].pop_back();
            tokens.insert(tokens.begin() + 1, "=");
        }
        if (tokens.size() < 3 || tokens[1] != "=" || !value_name(tokens[0]))
            continue;
        double value = 0;
        if (!parse_number(tokens[2], value))
            throw SpiceError("the line '" + line + "' gives " + tokens[0] + " no number");
        if (!values.emplace(tokens[0], value).second)
            throw SpiceError("the value " + tokens[0] + " is printed twice");
    }
    return values;
}

std::vector<std::vector<double>> read_rows(const std::string& log, const std::string& tag)
{
    std::vector<std::vector<double>> rows;
    for (const std::string& line : log_lines(log)) {
        const std::vector<std::string> tokens = words(line);
        if (tokens.empty() || tokens[0] != tag)
            continue;
        std::vector<double> row;
        for (std::size_t k = 1; k < tokens.size(); ++k) {
            double value = 0;
            if (!parse_number(tokens[k], value))
                throw SpiceError("the row '" + line + "' holds " + tokens[k] + ", which is not a number");
            row.push_back(value);
        }
        if (row.empty())
            throw SpiceError("the row '" + line + "' holds no numbers");
        if (!rows.empty() && row.size() != rows.front().size())
            throw SpiceError("the row '" + line + "' holds " + std::to_string(row.size()) + " numbers, the rows before it " +
                             std::to_string(rows.front().size()));
        rows.push_back(row);
    }
    return rows;
}

// The cores this process may run on, which a CPU mask can make fewer than the machine's
int default_jobs()
{
    cpu_set_t mask;
    if (sched_getaffinity(0, sizeof(mask), &mask) == 0 && CPU_COUNT(&mask) > 0)
        return CPU_COUNT(&mask);
    const unsigned cores = std::thread::hardware_concurrency();
    return cores ? static_cast<int>(cores) : 1;
}

fs::path ngspice_binary()
{
    const char* chosen = std::getenv("AGLITCH_NGSPICE");
    const std::string name = chosen && *chosen ? chosen : "ngspice";
    if (name.find('/') != std::string::npos) {
        const fs::path path = fs::absolute(name).lexically_normal();
        if (!runnable(path))
            throw SpiceError("AGLITCH_NGSPICE names " + name + ", which is not a program that can run");
        return path;
    }
    const char* search = std::getenv("PATH");
    std::istringstream folders(search ? search : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        const fs::path path = fs::absolute(fs::path(folder.empty() ? "." : folder) / name);
        if (runnable(path))
            return path;
    }
    throw SpiceError(name + " is not on PATH" + std::string(chosen && *chosen ? " (AGLITCH_NGSPICE names it)" : ""));
}

}
