#include "cells/logic.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>

using rove::FatalError;
using rove::LogicFunction;
using rove::LogicState;
using rove::TimingSense;

namespace {

bool eval(const std::string& text, const LogicState& state) {
  return LogicFunction::parse(text).evaluate(state);
}

}  // namespace

TEST(LogicFunction, EvaluatesA21oiOverEveryInput) {
  LogicFunction function = LogicFunction::parse("!((A1*A2)+B1)");
  EXPECT_EQ(function.variables(), (std::vector<std::string>{"A1", "A2", "B1"}));
  for (const auto& state : rove::all_states({"A1", "A2", "B1"})) {
    bool expected = !((state.at("A1") && state.at("A2")) || state.at("B1"));
    EXPECT_EQ(function.evaluate(state), expected) << rove::describe_state(state);
  }
}

TEST(LogicFunction, AcceptsBothSpellingsOfAndAndOr) {
  for (const auto& state : rove::all_states({"A", "B", "C"})) {
    EXPECT_EQ(eval("A&B|C", state), eval("A*B+C", state));
    EXPECT_EQ(eval("A & (B | C)", state), eval("A*(B+C)", state));
  }
}

TEST(LogicFunction, BindsNotThenXorThenAndThenOr) {
  // A + B*C is A + (B*C)
  EXPECT_TRUE(eval("A+B*C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_FALSE(eval("A*B+C", {{"A", true}, {"B", false}, {"C", false}}));
  // A*B^C is A*(B^C)
  EXPECT_FALSE(eval("A*B^C", {{"A", false}, {"B", true}, {"C", false}}));
  EXPECT_TRUE(eval("A*B^C", {{"A", true}, {"B", true}, {"C", false}}));
  // !A*B is (!A)*B
  EXPECT_TRUE(eval("!A*B", {{"A", false}, {"B", true}}));
  EXPECT_FALSE(eval("!A*B", {{"A", false}, {"B", false}}));
  EXPECT_TRUE(eval("!!A", {{"A", true}}));
}

TEST(LogicFunction, EvaluatesConstants) {
  EXPECT_TRUE(eval("1", {}));
  EXPECT_FALSE(eval("0", {}));
  EXPECT_TRUE(eval("A+1", {{"A", false}}));
  EXPECT_FALSE(eval("A*0", {{"A", true}}));
  EXPECT_TRUE(eval("!0", {}));
}

TEST(LogicFunction, RefusesGarbledText) {
  for (const char* text : {"", "   ", "A*", "*A", "(A+B", "A+B)", "A B", "A$B", "2", "10", "A**B",
                           "!", "()", "A+-B", "1A"})
    EXPECT_THROW(LogicFunction::parse(text), FatalError) << "'" << text << "'";
}

TEST(LogicFunction, NamesTheColumnOfAFault) {
  try {
    LogicFunction::parse("A*(B+C");
    FAIL() << "no error";
  } catch (const FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("column 7"), std::string::npos) << e.what();
  }
}

TEST(LogicFunction, RefusesAStateWithoutAValue) {
  EXPECT_THROW(eval("A*B", {{"A", true}}), FatalError);
}

TEST(LogicStates, CountsInBinaryWithTheFirstPinMostSignificant) {
  auto states = rove::all_states({"A", "B"});
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[1], (LogicState{{"A", false}, {"B", true}}));
  EXPECT_EQ(states[2], (LogicState{{"A", true}, {"B", false}}));
  EXPECT_EQ(rove::all_states({}).size(), 1u);
  EXPECT_THROW(rove::all_states({"A", "A"}), FatalError);
}

TEST(BooleanDifference, FindsTheThreeSideStatesOfA21oiB1) {
  auto function = LogicFunction::parse("!((A1*A2)+B1)");
  auto states = rove::sensitising_states(function, "B1", {"A1", "A2"});
  ASSERT_EQ(states.size(), 3u);
  EXPECT_EQ(states[0], (LogicState{{"A1", false}, {"A2", false}}));
  EXPECT_EQ(states[1], (LogicState{{"A1", false}, {"A2", true}}));
  EXPECT_EQ(states[2], (LogicState{{"A1", true}, {"A2", false}}));

  auto a1 = rove::sensitising_states(function, "A1", {"A2", "B1"});
  ASSERT_EQ(a1.size(), 1u);
  EXPECT_EQ(a1[0], (LogicState{{"A2", true}, {"B1", false}}));
}

TEST(BooleanDifference, TakesSidePinsTheFunctionIgnores) {
  auto states = rove::sensitising_states(LogicFunction::parse("!A"), "A", {"B"});
  EXPECT_EQ(states.size(), 2u);
  EXPECT_TRUE(rove::sensitising_states(LogicFunction::parse("B"), "A", {"B"}).empty());
}

TEST(BooleanDifference, RefusesAFunctionPinThatIsNoSidePin) {
  auto function = LogicFunction::parse("A*B*C");
  EXPECT_THROW(rove::sensitising_states(function, "A", {"B"}), FatalError);
  EXPECT_THROW(rove::sensitising_states(function, "A", {"A", "B", "C"}), FatalError);
  EXPECT_THROW(rove::sensitising_states(function, "A", {"B", "B", "C"}), FatalError);
}

TEST(TimingSense, FollowsTheFunction) {
  EXPECT_EQ(rove::timing_sense(LogicFunction::parse("A*B"), "A", {"B"}),
            TimingSense::positive_unate);
  EXPECT_EQ(rove::timing_sense(LogicFunction::parse("!((A1*A2)+B1)"), "B1", {"A1", "A2"}),
            TimingSense::negative_unate);
  EXPECT_EQ(rove::timing_sense(LogicFunction::parse("A^B"), "A", {"B"}), TimingSense::non_unate);
  EXPECT_EQ(rove::timing_sense(LogicFunction::parse("(A0*!S)+(A1*S)"), "S", {"A0", "A1"}),
            TimingSense::non_unate);
}

TEST(TimingSense, RefusesAPinThatChangesNothing) {
  EXPECT_THROW(rove::timing_sense(LogicFunction::parse("A+!A"), "A", {}), FatalError);
  EXPECT_THROW(rove::timing_sense(LogicFunction::parse("B"), "A", {"B"}), FatalError);
}

TEST(TimingSense, ParsesItsLibertyNames) {
  EXPECT_EQ(rove::parse_timing_sense("negative_unate"), TimingSense::negative_unate);
  EXPECT_EQ(rove::to_string(TimingSense::non_unate), "non_unate");
  EXPECT_THROW(rove::parse_timing_sense("negative"), FatalError);
  EXPECT_THROW(rove::parse_timing_sense(""), FatalError);
}

TEST(LogicStates, GoToJsonAndBack) {
  rove::LogicState state = {{"A1", true}, {"A2", false}};
  nlohmann::json j = rove::state_json(state);
  EXPECT_EQ(j, (nlohmann::json{{"A1", 1}, {"A2", 0}}));
  EXPECT_EQ(rove::state_from_json(j), state);
  EXPECT_TRUE(rove::state_from_json(nlohmann::json::object()).empty());
  EXPECT_THROW(rove::state_from_json(nlohmann::json{{"A1", 2}}), rove::FatalError);
  EXPECT_THROW(rove::state_from_json(nlohmann::json{{"A1", "1"}}), rove::FatalError);
  EXPECT_THROW(rove::state_from_json(nlohmann::json::array({1})), rove::FatalError);
  EXPECT_THROW(rove::state_from_json(nlohmann::json()), rove::FatalError);
}
