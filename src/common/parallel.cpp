// ----------------------------------------------------------------------
// parallel.cpp    Independent tasks spread over threads
// ----------------------------------------------------------------------
#include "common/parallel.hpp"

#include <algorithm>
#include <atomic>
#include <exception>
#include <thread>
#include <vector>

#include "common/error.hpp"

namespace kw {

int thread_count(int jobs, std::size_t tasks) {
    if (jobs < 0) throw Error("job count " + std::to_string(jobs) + " is negative");
    std::size_t threads = jobs > 0 ? std::size_t(jobs) : std::max(1u, std::thread::hardware_concurrency());
    return int(std::max<std::size_t>(1, std::min(threads, tasks)));
}

void parallel_for(std::size_t count, int jobs, const std::function<void(std::size_t)> &task) {
    int threads = thread_count(jobs, count);
    std::vector<std::exception_ptr> errors(count);
    std::atomic<std::size_t> next{0};

    auto worker = [&] {
        for (std::size_t index = next++; index < count; index = next++) {
            try {
                task(index);
            } catch (...) {
                errors[index] = std::current_exception();
            }
        }
    };

    if (threads == 1) {
        worker();
    } else {
        std::vector<std::thread> pool;
        for (int k = 0; k < threads; ++k) pool.emplace_back(worker);
        for (auto &thread : pool) thread.join();
    }

    for (const auto &error : errors)
        if (error) std::rethrow_exception(error);
}

}  // namespace kw
