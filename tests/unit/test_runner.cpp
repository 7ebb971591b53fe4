// ----------------------------------------------------------------------
// test_runner.cpp    Unit tests of the worker pool and output cache
// ----------------------------------------------------------------------
#include "common/error.hpp"
#include "spice/measure.hpp"
#include "spice/runner.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <sys/stat.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;

namespace {

// ======================================================================
// Fixture
// ======================================================================

using Report = std::pair<long, long>;
using Reports = std::vector<Report>;

}  // namespace

// Decks are small shell scripts run with "sh {deck}", so no simulator is
// needed; an output is whole when it holds a line "done".
class RunnerTest : public ::testing::Test {
protected:
    fs::path root;
    kw::RunOptions options;
    std::string saved_version;
    bool had_version = false;

    void SetUp() override
    {
        std::string pattern = (fs::temp_directory_path() / "kw-runner-XXXXXX").string();
        ASSERT_NE(mkdtemp(pattern.data()), nullptr);
        root = fs::path(pattern);

        if (const char *value = std::getenv("KW_NGSPICE_VERSION")) {
            had_version = true;
            saved_version = value;
        }
        setenv("KW_NGSPICE_VERSION", "ngspice-0 stand-in", 1);

        options.workers = 1;
        options.command = "sh {deck}";
        options.work_dir = (root / "work").string();
        options.cache_dir = (root / "cache").string();
    }

    void TearDown() override
    {
        if (had_version)
            setenv("KW_NGSPICE_VERSION", saved_version.c_str(), 1);
        else
            unsetenv("KW_NGSPICE_VERSION");
        fs::remove_all(root);
    }

    fs::path write(const std::string &name, const std::string &text)
    {
        fs::path path = root / name;
        fs::create_directories(path.parent_path());
        std::ofstream(path, std::ios::binary) << text;
        return path;
    }

    // a deck that counts its runs in runs/<name> and prints the body
    kw::Job job(const std::string &name, const std::string &body, int points = 1)
    {
        fs::create_directories(root / "runs");
        std::string script = "echo run >> '" + (root / "runs" / name).string() + "'\n" + body;
        return kw::Job{name, write("decks/" + name + ".sh", script).string(), {}, points, {}};
    }

    int runs_of(const std::string &name)
    {
        std::ifstream in(root / "runs" / name);
        int count = 0;
        std::string line;
        while (std::getline(in, line))
            ++count;
        return count;
    }

    // progress reports, recorded in place of the stderr lines
    Reports reports;

    void record()
    {
        options.progress = [this](long done, long planned) { reports.emplace_back(done, planned); };
    }

    // cache entries, staging folders included
    std::vector<std::string> entries()
    {
        std::vector<std::string> names;
        if (fs::exists(options.cache_dir)) {
            for (const auto &item : fs::directory_iterator(options.cache_dir))
                names.push_back(item.path().filename().string());
        }
        return names;
    }
};

namespace {

std::string whole_when_done(const std::string &text)
{
    return text.find("done\n") == std::string::npos ? "no done line" : "";
}

std::string file_text(const std::string &path)
{
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

using kw_test::error_of;
using kw_test::has;

// a job whose points end at ngspice's result lines
kw::Job marked(kw::Job job)
{
    job.ends_point = kw::ends_point;
    return job;
}

// a deck body printing one result line for each of count points, then "done"
std::string points_body(int count)
{
    return "i=0\nwhile [ $i -lt " + std::to_string(count) + " ]; do echo \"kwpoint $i\"; i=$((i+1)); done\necho done\n";
}

}  // namespace

// ======================================================================
// Hits and misses
// ======================================================================

TEST_F(RunnerTest, MissFillsCacheThenHits)
{
    std::vector<kw::Job> jobs{job("inv", "echo 'delay 12.5'\necho done\n")};

    std::vector<kw::JobResult> first = kw::run_jobs(jobs, options, whole_when_done);
    ASSERT_EQ(first.size(), 1u);
    EXPECT_FALSE(first[0].hit);
    EXPECT_EQ(first[0].key.size(), 64u);
    EXPECT_EQ(file_text(first[0].output), "delay 12.5\ndone\n");
    EXPECT_TRUE(fs::is_regular_file(fs::path(options.cache_dir) / first[0].key / "complete"));
    EXPECT_EQ(entries(), std::vector<std::string>{first[0].key});

    std::vector<kw::JobResult> second = kw::run_jobs(jobs, options, whole_when_done);
    ASSERT_EQ(second.size(), 1u);
    EXPECT_TRUE(second[0].hit);
    EXPECT_EQ(second[0].key, first[0].key);
    EXPECT_EQ(second[0].output, first[0].output);
    EXPECT_EQ(file_text(second[0].output), "delay 12.5\ndone\n");
    EXPECT_EQ(runs_of("inv"), 1);
}

TEST_F(RunnerTest, DeckEditIsAMiss)
{
    kw::Job one = job("inv", "echo 'delay 1'\necho done\n");
    std::string key = kw::run_jobs({one}, options, whole_when_done)[0].key;

    write("decks/inv.sh", file_text(one.deck_path) + "echo 'extra'\n");
    kw::JobResult again = kw::run_jobs({one}, options, whole_when_done)[0];
    EXPECT_FALSE(again.hit);
    EXPECT_NE(again.key, key);
}

TEST_F(RunnerTest, InitFileEditIsAMiss)
{
    options.init_files = {write("init/.spiceinit", "set ngbehavior=hsa\n").string()};
    kw::Job one = job("inv", "echo done\n");
    std::string key = kw::run_jobs({one}, options, whole_when_done)[0].key;

    write("init/.spiceinit", "set ngbehavior=ps\n");
    kw::JobResult again = kw::run_jobs({one}, options, whole_when_done)[0];
    EXPECT_FALSE(again.hit);
    EXPECT_NE(again.key, key);
    EXPECT_EQ(runs_of("inv"), 2);
}

// ======================================================================
// Failures
// ======================================================================

TEST_F(RunnerTest, NonZeroExitThrowsAndStoresNothing)
{
    std::vector<kw::Job> jobs{job("nand2_fall", "echo done\nexit 1\n")};
    std::string message = error_of([&] { kw::run_jobs(jobs, options, whole_when_done); });
    EXPECT_TRUE(has(message, "nand2_fall")) << message;
    EXPECT_TRUE(has(message, "exit status 1")) << message;
    EXPECT_TRUE(has(message, (fs::path(options.work_dir) / "w0").string())) << message;
    EXPECT_TRUE(entries().empty());
}

// a timestep failure followed by a good run leaves only a line on stderr and exit status 0
TEST_F(RunnerTest, StderrLineThrowsAndStoresNothing)
{
    std::vector<kw::Job> jobs{job("inv_rise", "echo done\necho 'doAnalyses: TRAN:  Timestep too small' >&2\n")};
    std::string message = error_of([&] { kw::run_jobs(jobs, options, whole_when_done); });
    EXPECT_TRUE(has(message, "inv_rise")) << message;
    EXPECT_TRUE(has(message, "Timestep too small")) << message;
    EXPECT_TRUE(entries().empty());
}

TEST_F(RunnerTest, BlankStderrIsNoError)
{
    std::vector<kw::Job> jobs{job("inv_fall", "echo done\necho ' ' >&2\n")};
    EXPECT_EQ(kw::run_jobs(jobs, options, whole_when_done).size(), 1u);
}

TEST_F(RunnerTest, RejectedOutputThrowsAndStoresNothing)
{
    std::vector<kw::Job> jobs{job("nor2_rise", "echo 'delay 3'\n")};
    std::string message = error_of([&] { kw::run_jobs(jobs, options, whole_when_done); });
    EXPECT_TRUE(has(message, "nor2_rise")) << message;
    EXPECT_TRUE(has(message, "no done line")) << message;
    EXPECT_TRUE(has(message, (fs::path(options.work_dir) / "w0").string())) << message;
    EXPECT_TRUE(entries().empty());
}

// ngspice exits 0 after a failed measurement, so only the output test keeps it out of the cache
TEST_F(RunnerTest, FailedMeasurementNamesPointAndStoresNothing)
{
    std::string body = "echo 'kwbegin 0 1 rise'\necho 'kwpoint 0 1e-11 2e-11 1.8 0.001'\n"
                       "echo 'kwbegin 1 end fall'\necho 'Error: &kw_d: no such variable.'\necho 'kwpoint 1 '\n"
                       "echo 'kwdone 2 1.8 0'\n";
    std::vector<kw::Job> jobs{job("nand3_rise", body, 2)};
    std::string message = error_of([&] { kw::run_jobs(jobs, options, kw::output_problem); });
    EXPECT_TRUE(has(message, "nand3_rise")) << message;
    EXPECT_TRUE(has(message, "point 1")) << message;
    EXPECT_TRUE(entries().empty());
}

TEST_F(RunnerTest, GarbledPointLineNamesPointAndStoresNothing)
{
    std::string body = "echo 'kwbegin 0 end rise'\necho 'kwpoint 0 1e-11 2e-1x 1.8 0.001'\necho 'kwdone 1 1.8 0'\n";
    std::vector<kw::Job> jobs{job("inv_fall", body, 1)};
    std::string message = error_of([&] { kw::run_jobs(jobs, options, kw::output_problem); });
    EXPECT_TRUE(has(message, "inv_fall")) << message;
    EXPECT_TRUE(has(message, "point 0")) << message;
    EXPECT_TRUE(entries().empty());
}

TEST_F(RunnerTest, FailureStopsLaterJobs)
{
    std::vector<kw::Job> jobs{job("first", "exit 2\n"), job("second", "echo done\n"), job("third", "echo done\n")};
    EXPECT_THROW(kw::run_jobs(jobs, options, whole_when_done), kw::Error);
    EXPECT_EQ(runs_of("first"), 1);
    EXPECT_EQ(runs_of("second"), 0);
    EXPECT_EQ(runs_of("third"), 0);
}

TEST_F(RunnerTest, FailureLetsOtherWorkerFinishItsJob)
{
    // The failing deck waits until the slow one has started, so both
    // workers are busy when the failure is seen.
    options.workers = 2;
    std::string started = (root / "slow-started").string();
    std::string wait = "i=0\nwhile [ ! -e '" + started + "' ] && [ $i -lt 500 ]; do sleep 0.01; i=$((i+1)); done\n";
    std::vector<kw::Job> jobs{job("failing", wait + "exit 1\n"),
                              job("slow", "touch '" + started + "'\nsleep 0.3\necho done\n"),
                              job("third", "echo done\n"), job("fourth", "echo done\n")};

    std::string message = error_of([&] { kw::run_jobs(jobs, options, whole_when_done); });
    EXPECT_TRUE(has(message, "failing")) << message;
    EXPECT_EQ(runs_of("slow"), 1);
    EXPECT_EQ(runs_of("third"), 0);
    EXPECT_EQ(runs_of("fourth"), 0);
    EXPECT_EQ(entries().size(), 1u);
}

TEST_F(RunnerTest, FailedRunFolderIsKept)
{
    std::vector<kw::Job> jobs{job("broken", "echo partial\necho 'bad model' >&2\nexit 1\n")};
    EXPECT_THROW(kw::run_jobs(jobs, options, whole_when_done), kw::Error);
    fs::path folder = fs::path(options.work_dir) / "w0";
    EXPECT_EQ(file_text((folder / "output.txt").string()), "partial\n");
    EXPECT_EQ(file_text((folder / "error.txt").string()), "bad model\n");
}

TEST_F(RunnerTest, MissingDeckThrowsNamingJob)
{
    std::vector<kw::Job> jobs{kw::Job{"ghost", (root / "absent.sh").string(), {}, 1, {}}};
    std::string message = error_of([&] { kw::run_jobs(jobs, options, whole_when_done); });
    EXPECT_TRUE(has(message, "ghost")) << message;
    EXPECT_TRUE(has(message, "absent.sh")) << message;
}

TEST_F(RunnerTest, MissingBesideFileThrowsNamingJob)
{
    kw::Job one = job("inv", "echo done\n");
    one.beside = {(root / "decks" / "stimulus.txt").string()};
    std::string message = error_of([&] { kw::run_jobs({one}, options, whole_when_done); });
    EXPECT_TRUE(has(message, "inv")) << message;
    EXPECT_TRUE(has(message, "stimulus.txt")) << message;
    EXPECT_TRUE(entries().empty());
}

TEST_F(RunnerTest, ClashingInputNamesThrow)
{
    kw::Job one = job("inv", "echo done\n");
    one.beside = {write("other/inv.sh", "echo other\n").string()};
    std::string message = error_of([&] { kw::run_jobs({one}, options, whole_when_done); });
    EXPECT_TRUE(has(message, "inv.sh")) << message;

    one.beside = {write("other/output.txt", "stale\n").string()};
    message = error_of([&] { kw::run_jobs({one}, options, whole_when_done); });
    EXPECT_TRUE(has(message, "output.txt")) << message;
    EXPECT_TRUE(entries().empty());
}

TEST_F(RunnerTest, UncreatableCacheFolderThrows)
{
    write("blocker", "a file where the cache folder should be\n");
    options.cache_dir = (root / "blocker" / "cache").string();
    std::string message = error_of([&] { kw::run_jobs({job("inv", "echo done\n")}, options, whole_when_done); });
    EXPECT_TRUE(has(message, "blocker")) << message;
}

// ======================================================================
// Broken entries
// ======================================================================

TEST_F(RunnerTest, EntryWithoutMarkerIsRebuilt)
{
    std::vector<kw::Job> jobs{job("inv", "echo done\n")};
    kw::JobResult first = kw::run_jobs(jobs, options, whole_when_done)[0];
    fs::path entry = fs::path(options.cache_dir) / first.key;
    fs::remove(entry / "complete");

    testing::internal::CaptureStderr();
    kw::JobResult second = kw::run_jobs(jobs, options, whole_when_done)[0];
    std::string log = testing::internal::GetCapturedStderr();

    EXPECT_FALSE(second.hit);
    EXPECT_TRUE(has(log, "broken entry")) << log;
    EXPECT_TRUE(fs::is_regular_file(entry / "complete"));
    EXPECT_EQ(file_text(second.output), "done\n");
    EXPECT_EQ(runs_of("inv"), 2);
}

TEST_F(RunnerTest, EntryWithRejectedOutputIsRebuilt)
{
    std::vector<kw::Job> jobs{job("inv", "echo 'delay 7'\necho done\n")};
    kw::JobResult first = kw::run_jobs(jobs, options, whole_when_done)[0];
    std::ofstream(first.output, std::ios::trunc) << "delay 7\n";

    testing::internal::CaptureStderr();
    kw::JobResult second = kw::run_jobs(jobs, options, whole_when_done)[0];
    std::string log = testing::internal::GetCapturedStderr();

    EXPECT_FALSE(second.hit);
    EXPECT_TRUE(has(log, "no done line")) << log;
    EXPECT_EQ(file_text(second.output), "delay 7\ndone\n");
    EXPECT_EQ(runs_of("inv"), 2);
}

TEST_F(RunnerTest, EntryWithoutOutputIsRebuilt)
{
    std::vector<kw::Job> jobs{job("inv", "echo done\n")};
    kw::JobResult first = kw::run_jobs(jobs, options, whole_when_done)[0];
    fs::remove(first.output);

    testing::internal::CaptureStderr();
    kw::JobResult second = kw::run_jobs(jobs, options, whole_when_done)[0];
    testing::internal::GetCapturedStderr();

    EXPECT_FALSE(second.hit);
    EXPECT_EQ(file_text(second.output), "done\n");
}

// ======================================================================
// Pool
// ======================================================================

TEST_F(RunnerTest, ResultsKeepJobOrder)
{
    options.workers = 2;
    std::vector<kw::Job> jobs{job("a", "sleep 0.3\necho a\necho done\n"), job("b", "sleep 0.2\necho b\necho done\n"),
                              job("c", "sleep 0.1\necho c\necho done\n"), job("d", "echo d\necho done\n")};
    std::vector<kw::JobResult> results = kw::run_jobs(jobs, options, whole_when_done);
    ASSERT_EQ(results.size(), 4u);
    EXPECT_EQ(file_text(results[0].output), "a\ndone\n");
    EXPECT_EQ(file_text(results[1].output), "b\ndone\n");
    EXPECT_EQ(file_text(results[2].output), "c\ndone\n");
    EXPECT_EQ(file_text(results[3].output), "d\ndone\n");
}

TEST_F(RunnerTest, WorkersRunInSeparateFolders)
{
    // Left writes into right's named pipe and then reads its own, right does the
    // same the other way round, and the open of a named pipe blocks until its
    // other end is opened, so neither deck ends unless both run at once.
    // A serial runner hangs in the first deck's open, which is accepted because such a run can never pass.
    options.workers = 2;
    std::string to_left = (root / "to-left").string();
    std::string to_right = (root / "to-right").string();
    ASSERT_EQ(mkfifo(to_left.c_str(), 0600), 0);
    ASSERT_EQ(mkfifo(to_right.c_str(), 0600), 0);
    std::string left_body = "echo left > '" + to_right + "'\nread word < '" + to_left + "'\npwd\necho done\n";
    std::string right_body = "read word < '" + to_right + "'\necho right > '" + to_left + "'\npwd\necho done\n";
    std::vector<kw::Job> jobs{job("left", left_body), job("right", right_body)};
    std::vector<kw::JobResult> results = kw::run_jobs(jobs, options, whole_when_done);

    std::string left = file_text(results[0].output);
    std::string right = file_text(results[1].output);
    fs::path work = fs::path(options.work_dir);
    EXPECT_TRUE(has(left, work.string() + "/w")) << left;
    EXPECT_TRUE(has(right, work.string() + "/w")) << right;
    EXPECT_NE(left, right);
}

TEST_F(RunnerTest, RunFolderIsEmptiedAndFilled)
{
    options.init_files = {write("init/.spiceinit", "set ngbehavior=hsa\n").string()};
    kw::Job first = job("first", "touch leftover.txt\necho done\n");
    kw::Job second = job("second", "ls -A | sort\necho done\n");
    second.beside = {write("decks/stimulus.txt", "pulse\n").string()};

    std::vector<kw::JobResult> results = kw::run_jobs({first, second}, options, whole_when_done);
    EXPECT_EQ(file_text(results[1].output), ".spiceinit\nerror.txt\noutput.txt\nsecond.sh\nstimulus.txt\ndone\n");
}

TEST_F(RunnerTest, DeckNameReplacesEveryPlaceholder)
{
    options.command = "echo {deck} && sh {deck}";
    kw::JobResult result = kw::run_jobs({job("inv", "echo done\n")}, options, whole_when_done)[0];
    EXPECT_EQ(file_text(result.output), "inv.sh\ndone\n");
}

TEST_F(RunnerTest, SameDeckTwiceSharesOneEntry)
{
    options.workers = 2;
    kw::Job one = job("inv", "sleep 0.1\necho done\n");
    std::vector<kw::JobResult> results = kw::run_jobs({one, one}, options, whole_when_done);
    EXPECT_EQ(results[0].key, results[1].key);
    EXPECT_EQ(entries(), std::vector<std::string>{results[0].key});
    EXPECT_EQ(file_text(results[0].output), "done\n");
}

TEST_F(RunnerTest, ZeroWorkersUsesEveryCore)
{
    options.workers = 0;
    std::vector<kw::Job> jobs{job("a", "echo done\n"), job("b", "echo done\n"), job("c", "echo done\n")};
    EXPECT_EQ(kw::run_jobs(jobs, options, whole_when_done).size(), 3u);
}

TEST_F(RunnerTest, ProgressCountsPointsOfHitsToo)
{
    std::vector<kw::Job> jobs{job("a", "echo done\n", 3), job("b", "echo done\n", 7)};

    testing::internal::CaptureStderr();
    kw::run_jobs(jobs, options, whole_when_done);
    std::string first = testing::internal::GetCapturedStderr();
    EXPECT_EQ(first, "points 3/10\npoints 10/10\n");

    testing::internal::CaptureStderr();
    std::vector<kw::JobResult> again = kw::run_jobs(jobs, options, whole_when_done);
    std::string second = testing::internal::GetCapturedStderr();
    EXPECT_TRUE(again[0].hit && again[1].hit);
    EXPECT_EQ(second, "points 3/10\npoints 10/10\n");
}

// ======================================================================
// Progress by point
// ======================================================================

TEST_F(RunnerTest, ProgressArrivesWhileTheDeckRuns)
{
    // The deck stops after two points until the test writes to its named
    // pipe, which the test does on the first progress report.
    // A runner that reports only when a deck ends hangs here, which is accepted because such a run can never pass.
    std::string gate = (root / "gate").string();
    ASSERT_EQ(mkfifo(gate.c_str(), 0600), 0);
    std::string body = "echo 'kwpoint 0'\necho 'kwpoint 1'\nread word < '" + gate +
                       "'\necho 'kwpoint 2'\necho 'kwpoint 3'\necho done\n";
    kw::Job one = marked(job("fa", body, 4));
    options.progress = [&](long done, long planned) {
        reports.emplace_back(done, planned);
        if (reports.size() == 1)
            std::ofstream(gate) << "go\n";
    };

    kw::run_jobs({one}, options, whole_when_done);
    EXPECT_EQ(reports, (Reports{{1, 4}, {2, 4}, {3, 4}, {4, 4}}));
}

TEST_F(RunnerTest, HitsCountTheirPointsAtOnce)
{
    std::vector<kw::Job> jobs{marked(job("a", points_body(3), 3)), marked(job("b", points_body(7), 7))};
    record();

    kw::run_jobs(jobs, options, whole_when_done);
    EXPECT_EQ(reports, (Reports{{1, 10}, {2, 10}, {3, 10}, {4, 10}, {5, 10}, {6, 10}, {7, 10}, {8, 10}, {9, 10},
                                {10, 10}}));

    reports.clear();
    std::vector<kw::JobResult> again = kw::run_jobs(jobs, options, whole_when_done);
    EXPECT_TRUE(again[0].hit && again[1].hit);
    EXPECT_EQ(reports, (Reports{{3, 10}, {10, 10}}));
}

// "over" prints five markers for a plan of two, "under" one for a plan of three
TEST_F(RunnerTest, ProgressKeepsToThePlanOfEachJob)
{
    std::vector<kw::Job> jobs{marked(job("over", points_body(5), 2)), marked(job("under", points_body(1), 3))};
    record();
    kw::run_jobs(jobs, options, whole_when_done);
    EXPECT_EQ(reports, (Reports{{1, 5}, {2, 5}, {3, 5}, {5, 5}}));
}

TEST_F(RunnerTest, ProgressAtMostOncePerPercent)
{
    record();
    kw::run_jobs({marked(job("hundred", points_body(100), 100))}, options, whole_when_done);
    ASSERT_EQ(reports.size(), 100u);
    for (long i = 0; i < 100; ++i)
        EXPECT_EQ(reports[i], (Report{i + 1, 100}));

    // the first point of 101 is below one percent
    reports.clear();
    kw::run_jobs({marked(job("hundred_one", points_body(101), 101))}, options, whole_when_done);
    ASSERT_EQ(reports.size(), 100u);
    for (long i = 0; i < 100; ++i)
        EXPECT_EQ(reports[i], (Report{i + 2, 101}));
}

TEST_F(RunnerTest, ProgressOfTwoWorkersEndsAtThePlan)
{
    options.workers = 2;
    std::vector<kw::Job> jobs;
    for (const char *name : {"a", "b", "c", "d"})
        jobs.push_back(marked(job(name, points_body(30), 30)));
    record();

    kw::run_jobs(jobs, options, whole_when_done);
    ASSERT_FALSE(reports.empty());
    EXPECT_EQ(reports.back(), (Report{120, 120}));
    for (size_t i = 1; i < reports.size(); ++i)
        EXPECT_GT(reports[i].first * 100 / 120, reports[i - 1].first * 100 / 120) << i;
}

TEST_F(RunnerTest, LastLineWithoutNewlineCounts)
{
    record();
    kw::run_jobs({marked(job("inv", "echo done\nprintf 'kwpoint 0'\n", 2))}, options, whole_when_done);
    EXPECT_EQ(reports, (Reports{{1, 2}, {2, 2}}));
}

TEST_F(RunnerTest, GarbledMarkersAreNotCountedAndNameTheJob)
{
    std::string body = "echo 'kwbegin 0 1 rise'\necho 'kwpoint 0 1e-11 2e-11 0 1.8'\necho 'kwbegin 1 2 fall'\n"
                       "echo 'kwpointx 1 1e-11 2e-11 1.8 0'\necho 'kwbegin 2 end rise'\necho 'kw point 2'\n";
    record();
    std::string message = error_of([&] { kw::run_jobs({marked(job("nand3", body, 3))}, options, kw::output_problem); });
    EXPECT_TRUE(has(message, "job nand3")) << message;
    EXPECT_TRUE(has(message, "kwdone")) << message;
    EXPECT_EQ(reports, (Reports{{1, 3}}));
    EXPECT_TRUE(entries().empty());
}

TEST_F(RunnerTest, MissingMarkersCountNothingAndNameTheJob)
{
    std::string body = "echo 'kwbegin 0 1 rise'\necho 'kwbegin 1 end fall'\necho 'kwdone 2 1.8 0'\n";
    record();
    std::string message = error_of([&] { kw::run_jobs({marked(job("xnor2", body, 2))}, options, kw::output_problem); });
    EXPECT_TRUE(has(message, "job xnor2")) << message;
    EXPECT_TRUE(has(message, "point 0: no result")) << message;
    EXPECT_TRUE(reports.empty());
    EXPECT_TRUE(entries().empty());
}

TEST_F(RunnerTest, ThrowingProgressNamesTheJob)
{
    options.progress = [](long, long) { throw std::runtime_error("progress sink closed"); };
    std::string message = error_of([&] { kw::run_jobs({marked(job("inv", points_body(2), 2))}, options, whole_when_done); });
    EXPECT_TRUE(has(message, "job inv")) << message;
    EXPECT_TRUE(has(message, "progress sink closed")) << message;
    EXPECT_TRUE(entries().empty());
}

// ======================================================================
// Version line
// ======================================================================

TEST_F(RunnerTest, VersionLineFromEnvironmentIsTrimmed)
{
    setenv("KW_NGSPICE_VERSION", "  ngspice-45 : stand-in \n", 1);
    EXPECT_EQ(kw::ngspice_version_line(), "ngspice-45 : stand-in");
}

TEST_F(RunnerTest, NoSimulatorOnPathThrowsButEmptyRunDoesNotAsk)
{
    std::string saved_path = std::getenv("PATH") ? std::getenv("PATH") : "";
    fs::create_directories(root / "empty");
    unsetenv("KW_NGSPICE_VERSION");
    setenv("PATH", (root / "empty").c_str(), 1);

    EXPECT_TRUE(kw::run_jobs({}, options, whole_when_done).empty());
    std::string message = error_of([] { kw::ngspice_version_line(); });

    setenv("PATH", saved_path.c_str(), 1);
    EXPECT_TRUE(has(message, "ngspice")) << message;
}

TEST_F(RunnerTest, VersionLineFromSimulator)
{
    unsetenv("KW_NGSPICE_VERSION");
    if (std::system("command -v ngspice > /dev/null 2>&1") != 0)
        FAIL() << "ngspice is not on PATH, so its version line cannot be read";
    std::string line = kw::ngspice_version_line();
    EXPECT_TRUE(has(line, "ngspice-")) << line;
    EXPECT_EQ(line, line.substr(line.find_first_not_of(' ')));
}
