#include "core/error.hpp"
#include "spice/job.hpp"

#include <gtest/gtest.h>

#include <string>

using namespace rove;

namespace {

std::string error_of(const spice::Job& job, const spice::Result& result, const std::string& name, size_t length) {
  try {
    spice::vector_of(job, result, name, length);
  } catch (const PointError& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(VectorOf, ReturnsTheNamedVector) {
  spice::Job job;
  job.id = "tt/devices/iv/reference";
  spice::Result result;
  result.vectors["v(gn)"] = {0.0, 0.025, 0.05};
  EXPECT_EQ(spice::vector_of(job, result, "v(gn)", 3).size(), 3u);
  EXPECT_EQ(spice::vector_of(job, result, "v(gn)").at(2), 0.05);
}

TEST(VectorOf, MissingOrShortVectorFailsNamingTheJob) {
  spice::Job job;
  job.id = "tt/devices/iv/reference";
  spice::Result result;
  result.vectors["v(gn)"] = {0.0, 0.025, 0.05};
  EXPECT_EQ(error_of(job, result, "v(dn)", 0), "tt/devices/iv/reference: no vector v(dn)");
  EXPECT_EQ(error_of(job, result, "v(gn)", 4), "tt/devices/iv/reference: v(gn) has 3 points where 4 were planned");
  EXPECT_EQ(error_of(job, result, "v(gn)", 2), "tt/devices/iv/reference: v(gn) has 3 points where 2 were planned");
}
