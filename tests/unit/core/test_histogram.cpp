#include "core/histogram.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>
#include <cmath>

using rove::text_histogram;

TEST(TextHistogram, EmptyInputThrows) {
  EXPECT_THROW(text_histogram({}, 5, "delay error", "%"), rove::FatalError);
}

TEST(TextHistogram, BinCountBelowOneThrows) {
  EXPECT_THROW(text_histogram({1.0, 2.0}, 0, "delay error", "%"), rove::FatalError);
  EXPECT_NO_THROW(text_histogram({1.0, 2.0}, 1, "delay error", "%"));
}

TEST(TextHistogram, ValueThatIsNotFiniteThrows) {
  EXPECT_THROW(text_histogram({1.0, std::nan("")}, 4, "delay error", "%"), rove::FatalError);
  EXPECT_THROW(text_histogram({HUGE_VAL, 1.0}, 4, "delay error", "%"), rove::FatalError);
}

TEST(TextHistogram, OneValue) {
  std::string text = text_histogram({2.5}, 10, "slew error", "ps");
  EXPECT_EQ(text,
            "slew error (ps)\n"
            "  [2.5, 2.5] 1 ########################################\n"
            "  count 1, median 2.5 ps, worst absolute 2.5 ps\n");
}

TEST(TextHistogram, NegativeValues) {
  std::string text = text_histogram({-4, -3, -1, -1, 0}, 4, "delay error", "%");
  EXPECT_EQ(text,
            "delay error (%)\n"
            "  [-4, -3) 1 #############\n"
            "  [-3, -2) 1 #############\n"
            "  [-2, -1) 0\n"
            "  [-1,  0] 3 ########################################\n"
            "  count 5, median -1 %, worst absolute 4 %\n");
}

TEST(TextHistogram, WorstAbsoluteInEitherOrder) {
  EXPECT_NE(text_histogram({2.0, -3.0}, 2, "e", "%").find("worst absolute 3 %"),
            std::string::npos);
  EXPECT_NE(text_histogram({-3.0, 2.0}, 2, "e", "%").find("worst absolute 3 %"),
            std::string::npos);
  EXPECT_NE(text_histogram({3.0, -2.0}, 2, "e", "%").find("worst absolute 3 %"),
            std::string::npos);
  EXPECT_NE(text_histogram({-2.0, 3.0}, 2, "e", "%").find("worst absolute 3 %"),
            std::string::npos);
}

TEST(TextHistogram, MedianOfUnsortedEvenCount) {
  std::string text = text_histogram({7.0, 1.0, 4.0, 2.0}, 3, "e", "ps");
  EXPECT_NE(text.find("count 4, median 3 ps"), std::string::npos) << text;
}

TEST(TextHistogram, GreatestValueFallsInLastBin) {
  std::string text = text_histogram({0.0, 1.0, 2.0}, 2, "e", "%");
  EXPECT_NE(text.find("[0, 1) 1"), std::string::npos) << text;
  EXPECT_NE(text.find("[1, 2] 2"), std::string::npos) << text;
}
