#pragma once
#include <nlohmann/json.hpp>

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace rove {

// Pin values of one input assignment, 0 or 1 per pin
using LogicState = std::map<std::string, bool>;

// A Liberty function ("!((A1*A2)+B1)"). Operators from the tightest: ! then ^ then * or &
// then + or |, with parentheses and the constants 0 and 1. Anything else is refused.
class LogicFunction {
 public:
  // Throws FatalError with the text and the position of the fault
  static LogicFunction parse(const std::string& text);

  // Throws FatalError when a variable of the function has no value in the state
  bool evaluate(const LogicState& state) const;

  const std::string& text() const { return text_; }
  const std::vector<std::string>& variables() const { return variables_; }  // sorted
  bool uses(const std::string& name) const;

  struct Node;

 private:
  std::string text_;
  std::vector<std::string> variables_;
  std::shared_ptr<const Node> root_;
};

enum class TimingSense { positive_unate, negative_unate, non_unate };

std::string to_string(TimingSense sense);
TimingSense parse_timing_sense(const std::string& text);  // throws FatalError naming the text

// All 2^n assignments of the pins, the first pin as the most significant bit
std::vector<LogicState> all_states(const std::vector<std::string>& pins);

// Side states in which a change of pin changes the function (the boolean difference is 1).
// Every variable of the function other than pin must be among the side pins.
std::vector<LogicState> sensitising_states(const LogicFunction& function, const std::string& pin,
                                           const std::vector<std::string>& side_pins);

// Unateness of the function in pin over its sensitising states; throws FatalError
// when no side state sensitises the pin
TimingSense timing_sense(const LogicFunction& function, const std::string& pin,
                         const std::vector<std::string>& side_pins);

// "A1=0 A2=1", or "none" for the empty state
std::string describe_state(const LogicState& state);

// {"A1": 0, "A2": 1}; reading throws FatalError on anything but an object of 0 and 1
nlohmann::json state_json(const LogicState& state);
LogicState state_from_json(const nlohmann::json& j);

}  // namespace rove
