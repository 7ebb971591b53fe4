// ----------------------------------------------------------------------
// test_parallel.cpp    Independent tasks spread over threads
// ----------------------------------------------------------------------
#include "common/parallel.hpp"

#include "common/error.hpp"

#include <gtest/gtest.h>

#include <atomic>
#include <string>
#include <vector>

#include "support.hpp"

namespace {

using kw_test::error_of;

TEST(ThreadCount, NeverMoreThanTheTasks) {
    EXPECT_EQ(kw::thread_count(3, 2), 2);
    EXPECT_EQ(kw::thread_count(2, 3), 2);
    EXPECT_EQ(kw::thread_count(1, 40), 1);
    EXPECT_EQ(kw::thread_count(4, 0), 1);
    EXPECT_GE(kw::thread_count(0, 1000), 1);
    EXPECT_EQ(kw::thread_count(0, 1), 1);
}

TEST(ThreadCount, NegativeJobCountThrows) {
    EXPECT_NE(error_of([] { kw::thread_count(-1, 4); }).find("-1"), std::string::npos);
}

TEST(ParallelFor, EveryTaskRunsOnceWhateverTheThreads) {
    for (int jobs : {1, 2, 7}) {
        SCOPED_TRACE(jobs);
        std::vector<int> runs(53, 0);
        std::atomic<int> total{0};
        kw::parallel_for(runs.size(), jobs, [&](std::size_t index) {
            runs[index] += 1;
            total += int(index);
        });
        for (int count : runs) EXPECT_EQ(count, 1);
        EXPECT_EQ(total.load(), 53 * 52 / 2);
    }
}

TEST(ParallelFor, LowestFailingIndexIsThrown) {
    for (int jobs : {1, 3}) {
        SCOPED_TRACE(jobs);
        std::vector<int> runs(9, 0);
        std::string message = error_of([&] {
            kw::parallel_for(runs.size(), jobs, [&](std::size_t index) {
                runs[index] = 1;
                if (index == 6) throw kw::Error("task six failed");
                if (index == 2) throw kw::Error("task two failed");
            });
        });
        EXPECT_EQ(message, "task two failed");

        // the tasks after a failure still run
        for (int count : runs) EXPECT_EQ(count, 1);
    }
}

TEST(ParallelFor, NoTasksDoesNothing) {
    int runs = 0;
    kw::parallel_for(0, 4, [&](std::size_t) { ++runs; });
    EXPECT_EQ(runs, 0);
}

}  // namespace
