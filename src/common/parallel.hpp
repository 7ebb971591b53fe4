// ----------------------------------------------------------------------
// parallel.hpp    Independent tasks spread over threads
// ----------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>

namespace kw {

// threads for a job count: 0 means one per core, and never more than the tasks
int thread_count(int jobs, std::size_t tasks);

// Runs task(0) to task(count - 1) on up to thread_count(jobs, count) threads. Each task must write
// only its own result slot, so the results do not depend on the thread count. When tasks throw,
// every thread is let finish and the error of the lowest failing index is thrown again.
void parallel_for(std::size_t count, int jobs, const std::function<void(std::size_t)> &task);

}  // namespace kw
