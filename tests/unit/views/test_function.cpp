#include "views/function.hpp"
#include "core/error.hpp"

#include <gtest/gtest.h>
#include <functional>
#include <string>
#include <vector>

namespace {

// Compares a parsed expression with a reference over every assignment of the names
void expect_truth_table(const std::string& text, const std::vector<std::string>& names,
                        const std::function<bool(const std::vector<bool>&)>& reference) {
  rove::Expr expr = rove::parse_function(text);
  for (unsigned bits = 0; bits < (1u << names.size()); ++bits) {
    std::map<std::string, bool> values;
    std::vector<bool> inputs;
    for (size_t i = 0; i < names.size(); ++i) {
      inputs.push_back((bits >> i) & 1u);
      values[names[i]] = inputs.back();
    }
    EXPECT_EQ(rove::evaluate(expr, values), reference(inputs)) << text << " at " << bits;
  }
}

}  // namespace

TEST(Function, KitFunctions) {
  expect_truth_table("!((A1*A2)+B1)", {"A1", "A2", "B1"}, [](auto v) -> bool { return !((v[0] && v[1]) || v[2]); });
  expect_truth_table("(!S*A0)+(S*A1)", {"S", "A0", "A1"}, [](auto v) -> bool { return v[0] ? v[2] : v[1]; });
  expect_truth_table("(A^B)", {"A", "B"}, [](auto v) -> bool { return v[0] != v[1]; });
  expect_truth_table("!A&!B&C", {"A", "B", "C"}, [](auto v) -> bool { return !v[0] && !v[1] && v[2]; });
}

TEST(Function, LibertyPrecedence) {
  // not binds first, then xor, then and, then or
  expect_truth_table("A^B*C", {"A", "B", "C"}, [](auto v) -> bool { return (v[0] != v[1]) && v[2]; });
  expect_truth_table("A*B^C", {"A", "B", "C"}, [](auto v) -> bool { return v[0] && (v[1] != v[2]); });
  expect_truth_table("A+B*C", {"A", "B", "C"}, [](auto v) -> bool { return v[0] || (v[1] && v[2]); });
  expect_truth_table("A*B+C", {"A", "B", "C"}, [](auto v) -> bool { return (v[0] && v[1]) || v[2]; });
  expect_truth_table("!A+B", {"A", "B"}, [](auto v) -> bool { return !v[0] || v[1]; });
  expect_truth_table("(A+B)'", {"A", "B"}, [](auto v) -> bool { return !(v[0] || v[1]); });
  expect_truth_table("A|B&1", {"A", "B"}, [](auto v) -> bool { return v[0] || v[1]; });
  expect_truth_table("A*0", {"A"}, [](auto) -> bool { return false; });
}

TEST(Function, VerilogKeepsTheMeaning) {
  EXPECT_EQ(rove::to_verilog(rove::parse_function("!((A1*A2)+B1)")), "~((A1 & A2) | B1)");
  EXPECT_EQ(rove::to_verilog(rove::parse_function("A^B*C")), "((A ^ B) & C)");
  EXPECT_EQ(rove::to_verilog(rove::parse_function("A+B^C'")), "(A | (B ^ ~C))");
  EXPECT_EQ(rove::to_verilog(rove::parse_function("!S*A0 + S*A1")), "((~S & A0) | (S & A1))");
  EXPECT_EQ(rove::to_verilog(rove::parse_function("1")), "1'b1");
}

TEST(Function, NamesAreCollected) {
  std::set<std::string> names = rove::names_in(rove::parse_function("(!S*A0)+(S*A1)"));
  EXPECT_EQ(names, (std::set<std::string>{"A0", "A1", "S"}));
}

TEST(Function, GarbledExpressionsAreRefused) {
  for (const char* text : {"A B", "A (B)", "(A*B", "A*", "", "A#B", "*A", "A+)", "!", "10"}) {
    try {
      rove::parse_function(text);
      ADD_FAILURE() << "accepted \"" << text << "\"";
    } catch (const rove::FatalError& e) {
      EXPECT_NE(std::string(e.what()).find("column"), std::string::npos) << e.what();
    }
  }
  EXPECT_THROW(rove::evaluate(rove::parse_function("A*B"), {{"A", true}}), rove::FatalError);
}
