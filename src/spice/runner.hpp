// ----------------------------------------------------------------------
// runner.hpp    Worker pool that runs decks through ngspice
// ----------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace kw {

struct Job {
    std::string name;                 // for progress and errors
    std::string deck_path;            // generated deck; files beside it are copied with it
    std::vector<std::string> beside;  // extra files the deck includes by bare name
    int points = 0;                   // planned points, for progress

    // true for an output line that ends a point; called on the job's worker
    // thread as each line arrives. Empty: the points count when the job ends.
    std::function<bool(const std::string &)> ends_point;
};

struct RunOptions {
    int workers = 0;                                  // 0: one per core
    std::string command = "ngspice -b {deck}";        // {deck} is the deck's name in the run folder
    std::string work_dir = "build/work";
    std::string cache_dir = "build/cache";
    std::vector<std::string> init_files;              // copied into every run folder, keyed

    // called with the points done and planned, under the pool's lock. Empty:
    // a line "points DONE/PLANNED" on stderr.
    std::function<void(long, long)> progress;
};

struct JobResult {
    std::string key;
    std::string output;               // path of the cached stdout (output.txt)
    bool hit = false;
};

// complete() returns "" for a whole output and the reason otherwise. A job's output
// enters the cache only when the command exited 0 and complete() accepts
// it; otherwise run_jobs throws naming the job. Results keep the order of jobs.
//
// Progress is reported when the count of points done first reaches each whole
// percent of the plan, and when it reaches the plan. A job adds one point for
// each line that ends a point, never more than its plan, and the rest of its
// plan when it ends whole. A cache hit adds its whole plan at once.
std::vector<JobResult> run_jobs(const std::vector<Job> &jobs,
                                const RunOptions &options,
                                const std::function<std::string(const std::string &)> &complete);

std::string ngspice_version_line();   // first line of `ngspice -v` naming the version

}  // namespace kw
