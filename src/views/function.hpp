#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

namespace rove {

// A Liberty boolean expression (function, when, three_state, ff attributes)
struct Expr {
  enum class Op { name, constant, negate, conjoin, disjoin, exclusive };
  Op op = Op::constant;
  std::string name;
  bool value = false;
  std::vector<Expr> operands;
};

// Operators ! and ' (not), ^ (xor), * and & (and), + and | (or) in Liberty's precedence
// (not, then xor, then and, then or), parentheses, names and the constants 0 and 1.
// Juxtaposition as and is refused, as is anything else, with the expression and column.
Expr parse_function(const std::string& text);

std::string to_verilog(const Expr& expr);
std::set<std::string> names_in(const Expr& expr);
bool evaluate(const Expr& expr, const std::map<std::string, bool>& values);

}  // namespace rove
