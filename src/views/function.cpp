#include "views/function.hpp"
#include "core/error.hpp"

#include <cctype>

namespace rove {

namespace {

class FunctionParser {
 public:
  explicit FunctionParser(const std::string& text) : text_(text) {}

  Expr parse() {
    Expr expr = disjunction();
    skip_blank();
    if (pos_ < text_.size()) {
      char c = text_[pos_];
      if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == '!')
        fail("juxtaposition is not supported, write '*'");
      fail(std::string("unexpected '") + c + "'");
    }
    return expr;
  }

 private:
  const std::string& text_;
  size_t pos_ = 0;

  [[noreturn]] void fail(const std::string& message) const {
    throw FatalError("function \"" + text_ + "\" at column " + std::to_string(pos_ + 1) + ": " + message);
  }

  void skip_blank() {
    while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
  }

  bool take(const char* operators) {
    skip_blank();
    if (pos_ < text_.size())
      for (const char* op = operators; *op; ++op)
        if (text_[pos_] == *op) {
          ++pos_;
          return true;
        }
    return false;
  }

  Expr binary(Expr::Op op, Expr left, Expr right) {
    Expr expr;
    expr.op = op;
    expr.operands = {std::move(left), std::move(right)};
    return expr;
  }

  Expr disjunction() {
    Expr expr = conjunction();
    while (take("+|")) expr = binary(Expr::Op::disjoin, std::move(expr), conjunction());
    return expr;
  }

  Expr conjunction() {
    Expr expr = exclusion();
    while (take("*&")) expr = binary(Expr::Op::conjoin, std::move(expr), exclusion());
    return expr;
  }

  Expr exclusion() {
    Expr expr = negation();
    while (take("^")) expr = binary(Expr::Op::exclusive, std::move(expr), negation());
    return expr;
  }

  Expr negation() {
    Expr expr;
    if (take("!")) {
      expr.op = Expr::Op::negate;
      expr.operands = {negation()};
    } else {
      expr = primary();
    }
    while (take("'")) {
      Expr inverted;
      inverted.op = Expr::Op::negate;
      inverted.operands = {std::move(expr)};
      expr = std::move(inverted);
    }
    return expr;
  }

  Expr primary() {
    skip_blank();
    if (pos_ >= text_.size()) fail("expression ends early");
    Expr expr;
    char c = text_[pos_];
    if (c == '(') {
      ++pos_;
      expr = disjunction();
      if (!take(")")) fail("expected ')'");
      return expr;
    }
    if (c == '0' || c == '1') {
      ++pos_;
      expr.op = Expr::Op::constant;
      expr.value = c == '1';
      return expr;
    }
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t end = pos_;
      while (end < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_'))
        ++end;
      expr.op = Expr::Op::name;
      expr.name = text_.substr(pos_, end - pos_);
      pos_ = end;
      return expr;
    }
    fail(std::string("unexpected '") + c + "'");
  }
};

}  // namespace

Expr parse_function(const std::string& text) { return FunctionParser(text).parse(); }

std::string to_verilog(const Expr& expr) {
  switch (expr.op) {
    case Expr::Op::name:
      return expr.name;
    case Expr::Op::constant:
      return expr.value ? "1'b1" : "1'b0";
    case Expr::Op::negate:
      return "~" + to_verilog(expr.operands[0]);
    case Expr::Op::conjoin:
      return "(" + to_verilog(expr.operands[0]) + " & " + to_verilog(expr.operands[1]) + ")";
    case Expr::Op::disjoin:
      return "(" + to_verilog(expr.operands[0]) + " | " + to_verilog(expr.operands[1]) + ")";
    case Expr::Op::exclusive:
      return "(" + to_verilog(expr.operands[0]) + " ^ " + to_verilog(expr.operands[1]) + ")";
  }
  throw FatalError("unknown operator in a function");
}

std::set<std::string> names_in(const Expr& expr) {
  std::set<std::string> names;
  if (expr.op == Expr::Op::name) names.insert(expr.name);
  for (const Expr& operand : expr.operands) {
    std::set<std::string> inner = names_in(operand);
    names.insert(inner.begin(), inner.end());
  }
  return names;
}

bool evaluate(const Expr& expr, const std::map<std::string, bool>& values) {
  switch (expr.op) {
    case Expr::Op::name: {
      auto found = values.find(expr.name);
      if (found == values.end()) throw FatalError("function names '" + expr.name + "', which has no value");
      return found->second;
    }
    case Expr::Op::constant:
      return expr.value;
    case Expr::Op::negate:
      return !evaluate(expr.operands[0], values);
    case Expr::Op::conjoin:
      return evaluate(expr.operands[0], values) && evaluate(expr.operands[1], values);
    case Expr::Op::disjoin:
      return evaluate(expr.operands[0], values) || evaluate(expr.operands[1], values);
    case Expr::Op::exclusive:
      return evaluate(expr.operands[0], values) != evaluate(expr.operands[1], values);
  }
  throw FatalError("unknown operator in a function");
}

}  // namespace rove
