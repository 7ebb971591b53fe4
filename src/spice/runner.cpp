// ----------------------------------------------------------------------
// runner.cpp    Worker pool and output cache for SPICE decks
// ----------------------------------------------------------------------
#include "spice/runner.hpp"

#include "common/error.hpp"
#include "spice/cache.hpp"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

extern char **environ;

namespace kw {

namespace fs = std::filesystem;

namespace {

// ======================================================================
// Helpers
// ======================================================================

std::string read_whole(const fs::path &path)
{
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

std::string replace_all(std::string text, const std::string &from, const std::string &to)
{
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

std::string trim(const std::string &text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

// Runs the command through /bin/sh inside the folder, with stderr in error.txt.
// stdout is read through a pipe into output.txt, and every line is handed to
// on_line as it arrives. Returns "" on exit status 0.
std::string run_command(const std::string &command, const fs::path &folder,
                        const std::function<void(const std::string &)> &on_line)
{
    std::string error = (folder / "error.txt").string();
    std::string place = folder.string();

    std::ofstream output(folder / "output.txt", std::ios::binary | std::ios::trunc);
    if (!output)
        return "cannot write " + (folder / "output.txt").string();

    // Both ends are closed on exec, so a child started by another worker
    // cannot hold this pipe open; dup2 clears the flag on the child's stdout.
    int ends[2];
    if (pipe2(ends, O_CLOEXEC) != 0)
        return std::string("cannot make a pipe: ") + std::strerror(errno);

    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, place.c_str());
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_adddup2(&actions, ends[1], 1);
    posix_spawn_file_actions_addopen(&actions, 2, error.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);

    std::string shell = "/bin/sh";
    std::string flag = "-c";
    std::string line = command;
    char *arguments[] = {shell.data(), flag.data(), line.data(), nullptr};

    pid_t child = 0;
    int failed = posix_spawn(&child, shell.c_str(), &actions, nullptr, arguments, environ);
    posix_spawn_file_actions_destroy(&actions);
    close(ends[1]);
    if (failed != 0) {
        close(ends[0]);
        return std::string("cannot start /bin/sh: ") + std::strerror(failed);
    }

    // stdout, line by line
    std::string problem;
    std::exception_ptr thrown;
    std::string pending;
    auto hand_over = [&](const std::string &text) {
        if (thrown)
            return;
        try {
            on_line(text);
        } catch (...) {
            thrown = std::current_exception();
        }
    };
    char buffer[65536];
    while (true) {
        ssize_t count = read(ends[0], buffer, sizeof buffer);
        if (count < 0 && errno == EINTR)
            continue;
        if (count < 0) {
            problem = std::string("cannot read the command's stdout: ") + std::strerror(errno);
            break;
        }
        if (count == 0)
            break;
        output.write(buffer, count);
        pending.append(buffer, static_cast<size_t>(count));
        size_t from = 0;
        for (size_t end = pending.find('\n'); end != std::string::npos; end = pending.find('\n', from)) {
            hand_over(pending.substr(from, end - from));
            from = end + 1;
        }
        pending.erase(0, from);
    }
    if (!pending.empty())
        hand_over(pending);
    close(ends[0]);
    output.close();
    if (!output && problem.empty())
        problem = "cannot write " + (folder / "output.txt").string();

    int status = 0;
    while (waitpid(child, &status, 0) < 0) {
        if (errno != EINTR)
            return std::string("cannot wait for /bin/sh: ") + std::strerror(errno);
    }
    if (thrown)
        std::rethrow_exception(thrown);
    if (!problem.empty())
        return problem;
    if (WIFEXITED(status)) {
        if (WEXITSTATUS(status) == 0)
            return "";
        return "exit status " + std::to_string(WEXITSTATUS(status));
    }
    if (WIFSIGNALED(status))
        return "killed by signal " + std::to_string(WTERMSIG(status));
    return "abnormal end, wait status " + std::to_string(status);
}

// ======================================================================
// Pool
// ======================================================================

class Pool {
public:
    Pool(const std::vector<Job> &jobs, const RunOptions &options,
         const std::function<std::string(const std::string &)> &complete)
        : jobs_(jobs), options_(options), complete_(complete), results_(jobs.size())
    {
        for (const Job &job : jobs)
            total_points_ += planned(job);
    }

    std::vector<JobResult> run()
    {
        if (jobs_.empty())
            return {};

        version_ = ngspice_version_line();
        cache_dir_ = fs::absolute(options_.cache_dir).lexically_normal();
        work_dir_ = fs::absolute(options_.work_dir).lexically_normal();
        for (const fs::path &folder : {cache_dir_, work_dir_}) {
            std::error_code code;
            fs::create_directories(folder, code);
            if (code)
                throw Error("cannot create folder " + folder.string() + ": " + code.message());
        }

        int workers = options_.workers;
        if (workers <= 0)
            workers = static_cast<int>(std::thread::hardware_concurrency());
        if (workers <= 0)
            workers = 1;
        if (static_cast<size_t>(workers) > jobs_.size())
            workers = static_cast<int>(jobs_.size());

        std::vector<std::thread> threads;
        for (int worker = 0; worker < workers; ++worker)
            threads.emplace_back([this, worker] { work(worker); });
        for (std::thread &thread : threads)
            thread.join();

        if (failure_)
            std::rethrow_exception(failure_);
        return results_;
    }

private:
    const std::vector<Job> &jobs_;
    const RunOptions &options_;
    const std::function<std::string(const std::string &)> &complete_;
    std::vector<JobResult> results_;

    std::string version_;
    fs::path cache_dir_;
    fs::path work_dir_;

    std::atomic<size_t> next_{0};
    std::atomic<bool> stop_{false};
    std::mutex lock_;                 // guards the fields below, stderr and complete()
    std::exception_ptr failure_;
    long done_points_ = 0;
    long total_points_ = 0;
    long shown_percent_ = 0;

    static long planned(const Job &job) { return job.points > 0 ? job.points : 0; }

    void work(int worker)
    {
        while (!stop_) {
            size_t index = next_++;
            if (index >= jobs_.size())
                return;

            long counted = 0;
            try {
                results_[index] = run_job(jobs_[index], worker, counted);
            } catch (const Error &) {
                fail(std::current_exception());
                return;
            } catch (const std::exception &error) {
                fail(std::make_exception_ptr(Error("job " + jobs_[index].name + ": " + error.what())));
                return;
            }
            credit(planned(jobs_[index]) - counted);
        }
    }

    // adds points done and reports each new whole percent and the end of the plan
    void credit(long points)
    {
        if (points <= 0)
            return;
        std::lock_guard<std::mutex> guard(lock_);
        done_points_ += points;
        long percent = done_points_ * 100 / total_points_;
        if (done_points_ < total_points_ && percent <= shown_percent_)
            return;
        shown_percent_ = percent;
        if (options_.progress)
            options_.progress(done_points_, total_points_);
        else
            std::cerr << "points " << done_points_ << "/" << total_points_ << std::endl;
    }

    void fail(std::exception_ptr error)
    {
        std::lock_guard<std::mutex> guard(lock_);
        if (!failure_)
            failure_ = error;
        stop_ = true;
    }

    std::string judge(const std::string &text)
    {
        std::lock_guard<std::mutex> guard(lock_);
        return complete_(text);
    }

    // "" for a usable cache entry, otherwise what is wrong with it
    std::string entry_problem(const fs::path &entry)
    {
        if (!fs::is_regular_file(entry / "complete"))
            return "no complete marker";
        if (!fs::is_regular_file(entry / "output.txt"))
            return "no output.txt";
        std::string reason = judge(read_whole(entry / "output.txt"));
        if (!reason.empty())
            return "output rejected (" + reason + ")";
        return "";
    }

    // counted: points credited from the job's output as it ran
    JobResult run_job(const Job &job, int worker, long &counted)
    {
        JobResult result;
        try {
            result.key = cache_key(job.deck_path, version_, options_.init_files);
        } catch (const Error &error) {
            throw Error("job " + job.name + ": " + error.what());
        }
        fs::path entry = cache_dir_ / result.key;
        result.output = (entry / "output.txt").string();

        // cache lookup
        if (fs::exists(entry)) {
            std::string problem = entry_problem(entry);
            if (problem.empty()) {
                result.hit = true;
                return result;
            }
            {
                std::lock_guard<std::mutex> guard(lock_);
                std::cerr << "cache: removing broken entry " << entry.string() << " of job "
                          << job.name << ": " << problem << std::endl;
            }
            fs::remove_all(entry);
        }

        // run folder
        fs::path folder = work_dir_ / ("w" + std::to_string(worker));
        fs::remove_all(folder);
        fs::create_directories(folder);

        std::vector<std::string> inputs{job.deck_path};
        inputs.insert(inputs.end(), job.beside.begin(), job.beside.end());
        inputs.insert(inputs.end(), options_.init_files.begin(), options_.init_files.end());
        std::set<std::string> names{"output.txt", "error.txt"};
        for (const std::string &input : inputs) {
            std::string name = fs::path(input).filename().string();
            if (!fs::is_regular_file(input))
                throw Error("job " + job.name + ": input file " + input + " is missing");
            if (!names.insert(name).second)
                throw Error("job " + job.name + ": the name " + name + " is taken twice in the run folder");
            fs::copy_file(input, folder / name);
        }

        auto on_line = [&](const std::string &line) {
            if (job.ends_point && counted < planned(job) && job.ends_point(line)) {
                ++counted;
                credit(1);
            }
        };
        std::string deck_name = fs::path(job.deck_path).filename().string();
        std::string status = run_command(replace_all(options_.command, "{deck}", deck_name), folder, on_line);
        if (!status.empty())
            throw Error("job " + job.name + ": command failed with " + status +
                        "; run folder " + folder.string());

        // ngspice writes its errors and warnings to stderr, which stays empty on a good run
        std::string errors = trim(read_whole(folder / "error.txt"));
        if (!errors.empty())
            throw Error("job " + job.name + ": the command wrote to stderr ('" + errors.substr(0, errors.find('\n')) +
                        "'); run folder " + folder.string());

        std::string reason = judge(read_whole(folder / "output.txt"));
        if (!reason.empty())
            throw Error("job " + job.name + ": output incomplete (" + reason +
                        "); run folder " + folder.string());

        // cache store
        fs::path staging = cache_dir_ / (result.key + ".tmp-" + std::to_string(getpid()) + "-" +
                                         std::to_string(worker));
        fs::remove_all(staging);
        fs::create_directories(staging);
        fs::copy_file(folder / "output.txt", staging / "output.txt");
        fs::copy_file(folder / "error.txt", staging / "error.txt");
        std::ofstream marker(staging / "complete");
        marker << result.key << "\n";
        marker.close();
        if (!marker)
            throw Error("job " + job.name + ": cannot write " + (staging / "complete").string());

        std::error_code code;
        fs::rename(staging, entry, code);
        if (code) {
            // Another worker or process stored the same key first; its entry is kept.
            if (!fs::exists(entry / "complete"))
                throw Error("job " + job.name + ": cannot move " + staging.string() + " to " +
                            entry.string() + ": " + code.message());
            fs::remove_all(staging);
        }
        return result;
    }
};

}  // namespace

// ======================================================================
// Public entry points
// ======================================================================

std::vector<JobResult> run_jobs(const std::vector<Job> &jobs,
                                const RunOptions &options,
                                const std::function<std::string(const std::string &)> &complete)
{
    return Pool(jobs, options, complete).run();
}

std::string ngspice_version_line()
{
    // KW_NGSPICE_VERSION, when set and not empty, is returned instead of asking ngspice,
    // so that tests with a stand-in command can run without the simulator.
    const char *fixed = std::getenv("KW_NGSPICE_VERSION");
    if (fixed && *fixed)
        return trim(fixed);

    FILE *pipe = popen("ngspice -v 2>&1", "r");
    if (!pipe)
        throw Error("cannot run ngspice -v");
    std::string text;
    char buffer[4096];
    size_t count = 0;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        text.append(buffer, count);
    pclose(pipe);

    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.find("ngspice-") != std::string::npos)
            return trim(line);
    }
    throw Error("ngspice -v printed no line naming ngspice-<version>");
}

}  // namespace kw
