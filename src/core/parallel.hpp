#pragma once
#include <cstddef>
#include <functional>

namespace rove {

// Runs work(0) to work(count - 1) on up to threads threads, each index once. The first
// exception that leaves a call is thrown again after every thread has joined.
void for_each_index(std::size_t count, int threads, const std::function<void(std::size_t)>& work);

}  // namespace rove
