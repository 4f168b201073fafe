#include "cells/logic.hpp"
#include "core/error.hpp"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <set>

namespace rove {

struct LogicFunction::Node {
  enum class Kind { constant, variable, negation, conjunction, disjunction, exclusive };
  Kind kind = Kind::constant;
  bool value = false;
  std::string name;
  std::shared_ptr<const Node> left;
  std::shared_ptr<const Node> right;
};

namespace {

using Node = LogicFunction::Node;
using NodePointer = std::shared_ptr<const Node>;

bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

NodePointer binary(Node::Kind kind, NodePointer left, NodePointer right) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePointer parse_all(std::set<std::string>& variables) {
    variables_ = &variables;
    skip_space();
    if (position_ == text_.size()) fail("the function is empty");
    NodePointer root = parse_disjunction();
    skip_space();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return root;
  }

 private:
  const std::string& text_;
  size_t position_ = 0;
  std::set<std::string>* variables_ = nullptr;

  [[noreturn]] void fail(const std::string& what) const {
    throw FatalError("function '" + text_ + "': " + what + " at column " +
                     std::to_string(position_ + 1));
  }

  void skip_space() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
      ++position_;
  }

  bool take(const char* operators) {
    skip_space();
    if (position_ < text_.size() && text_[position_] != '\0' &&
        std::strchr(operators, text_[position_])) {
      ++position_;
      return true;
    }
    return false;
  }

  NodePointer parse_disjunction() {
    NodePointer left = parse_conjunction();
    while (take("+|")) left = binary(Node::Kind::disjunction, left, parse_conjunction());
    return left;
  }

  NodePointer parse_conjunction() {
    NodePointer left = parse_exclusive();
    while (take("*&")) left = binary(Node::Kind::conjunction, left, parse_exclusive());
    return left;
  }

  NodePointer parse_exclusive() {
    NodePointer left = parse_unary();
    while (take("^")) left = binary(Node::Kind::exclusive, left, parse_unary());
    return left;
  }

  NodePointer parse_unary() {
    if (take("!")) {
      auto node = std::make_shared<Node>();
      node->kind = Node::Kind::negation;
      node->left = parse_unary();
      return node;
    }
    return parse_primary();
  }

  NodePointer parse_primary() {
    skip_space();
    if (position_ == text_.size()) fail("the function ends early");
    char c = text_[position_];

    if (c == '(') {
      ++position_;
      NodePointer inner = parse_disjunction();
      if (!take(")")) fail("missing ')'");
      return inner;
    }

    auto node = std::make_shared<Node>();
    if (is_name_start(c)) {
      size_t start = position_;
      while (position_ < text_.size() && is_name_char(text_[position_])) ++position_;
      node->kind = Node::Kind::variable;
      node->name = text_.substr(start, position_ - start);
      variables_->insert(node->name);
      return node;
    }

    if (c == '0' || c == '1') {
      ++position_;
      if (position_ < text_.size() && is_name_char(text_[position_]))
        fail("a constant is 0 or 1");
      node->kind = Node::Kind::constant;
      node->value = c == '1';
      return node;
    }

    fail("expected a pin name, 0, 1, '!' or '('");
  }
};

bool evaluate_node(const Node& node, const LogicState& state, const std::string& text) {
  switch (node.kind) {
    case Node::Kind::constant:
      return node.value;
    case Node::Kind::variable: {
      auto found = state.find(node.name);
      if (found == state.end())
        throw FatalError("function '" + text + "': no value for " + node.name);
      return found->second;
    }
    case Node::Kind::negation:
      return !evaluate_node(*node.left, state, text);
    case Node::Kind::conjunction:
      return evaluate_node(*node.left, state, text) && evaluate_node(*node.right, state, text);
    case Node::Kind::disjunction:
      return evaluate_node(*node.left, state, text) || evaluate_node(*node.right, state, text);
    case Node::Kind::exclusive:
      return evaluate_node(*node.left, state, text) != evaluate_node(*node.right, state, text);
  }
  throw FatalError("function '" + text + "': corrupt expression");
}

void check_side_pins(const LogicFunction& function, const std::string& pin,
                     const std::vector<std::string>& side_pins) {
  std::set<std::string> sides;
  for (const auto& side : side_pins) {
    if (side == pin) throw FatalError("pin " + pin + " is also listed as its own side pin");
    if (!sides.insert(side).second) throw FatalError("side pin " + side + " is listed twice");
  }
  for (const auto& variable : function.variables())
    if (variable != pin && !sides.count(variable))
      throw FatalError("function '" + function.text() + "' uses " + variable +
                       ", which is neither " + pin + " nor one of its side pins");
}

}  // namespace

LogicFunction LogicFunction::parse(const std::string& text) {
  std::set<std::string> variables;
  LogicFunction function;
  function.root_ = Parser(text).parse_all(variables);
  function.text_ = text;
  function.variables_.assign(variables.begin(), variables.end());
  return function;
}

bool LogicFunction::evaluate(const LogicState& state) const {
  if (!root_) throw FatalError("evaluating a function that was never parsed");
  return evaluate_node(*root_, state, text_);
}

bool LogicFunction::uses(const std::string& name) const {
  return std::binary_search(variables_.begin(), variables_.end(), name);
}

std::string to_string(TimingSense sense) {
  switch (sense) {
    case TimingSense::positive_unate: return "positive_unate";
    case TimingSense::negative_unate: return "negative_unate";
    case TimingSense::non_unate: return "non_unate";
  }
  throw FatalError("unknown timing sense");
}

TimingSense parse_timing_sense(const std::string& text) {
  for (TimingSense sense :
       {TimingSense::positive_unate, TimingSense::negative_unate, TimingSense::non_unate})
    if (to_string(sense) == text) return sense;
  throw FatalError("unknown timing sense '" + text +
                   "' (allowed: positive_unate, negative_unate, non_unate)");
}

std::vector<LogicState> all_states(const std::vector<std::string>& pins) {
  if (pins.size() > 20) throw FatalError("too many pins for a full state list");
  std::vector<LogicState> states;
  const size_t count = size_t{1} << pins.size();
  for (size_t code = 0; code < count; ++code) {
    LogicState state;
    for (size_t i = 0; i < pins.size(); ++i)
      state[pins[i]] = (code >> (pins.size() - 1 - i)) & 1;
    if (state.size() != pins.size()) throw FatalError("a pin is listed twice");
    states.push_back(state);
  }
  return states;
}

std::vector<LogicState> sensitising_states(const LogicFunction& function, const std::string& pin,
                                           const std::vector<std::string>& side_pins) {
  check_side_pins(function, pin, side_pins);
  std::vector<LogicState> out;
  for (LogicState state : all_states(side_pins)) {
    LogicState low = state, high = state;
    low[pin] = false;
    high[pin] = true;
    if (function.evaluate(low) != function.evaluate(high)) out.push_back(state);
  }
  return out;
}

TimingSense timing_sense(const LogicFunction& function, const std::string& pin,
                         const std::vector<std::string>& side_pins) {
  bool rises = false, falls = false;
  for (LogicState state : sensitising_states(function, pin, side_pins)) {
    state[pin] = true;
    if (function.evaluate(state))
      rises = true;
    else
      falls = true;
  }
  if (!rises && !falls)
    throw FatalError("function '" + function.text() + "' does not depend on " + pin);
  if (rises && falls) return TimingSense::non_unate;
  return rises ? TimingSense::positive_unate : TimingSense::negative_unate;
}

std::string describe_state(const LogicState& state) {
  if (state.empty()) return "none";
  std::string out;
  for (const auto& [pin, value] : state)
    out += (out.empty() ? "" : " ") + pin + "=" + (value ? "1" : "0");
  return out;
}

nlohmann::json state_json(const LogicState& state) {
  nlohmann::json j = nlohmann::json::object();
  for (const auto& [pin, high] : state) j[pin] = high ? 1 : 0;
  return j;
}

LogicState state_from_json(const nlohmann::json& j) {
  if (!j.is_object()) throw FatalError("a side state is not an object of pins");
  LogicState state;
  for (const auto& [pin, value] : j.items()) {
    if (!value.is_number_integer() || (value.get<int>() != 0 && value.get<int>() != 1))
      throw FatalError("side state of " + pin + " is not 0 or 1");
    state[pin] = value.get<int>() == 1;
  }
  return state;
}

}  // namespace rove
