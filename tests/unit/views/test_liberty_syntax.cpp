#include "core/error.hpp"
#include "views/liberty_syntax.hpp"

#include <gtest/gtest.h>

#include <string>

namespace {

const std::string kContinued =
    "library (l) {\n"
    "  comment : \"one \\\n"
    "  two \\  \n"
    "  three\";\n"
    "  cell (c) {\n"
    "    area : x y;\n"
    "  }\n"
    "}\n";

}  // namespace

TEST(LibertySyntax, ContinuedStringIsJoinedAndLaterLinesKeepTheirNumbers) {
  rove::LibertyStatement library = rove::parse_liberty(
      kContinued.substr(0, kContinued.find("    area")) + "    area : 1;\n  }\n}\n", "continued.lib");
  ASSERT_EQ(library.children.size(), 2u);
  EXPECT_EQ(library.children[0].value, "one    two    three");
  EXPECT_EQ(library.children[1].line, 5);

  try {
    rove::parse_liberty(kContinued, "continued.lib");
    ADD_FAILURE() << "accepted 'area : x y;'";
  } catch (const rove::FatalError& e) {
    EXPECT_NE(std::string(e.what()).find("continued.lib:6:"), std::string::npos) << e.what();
  }
}

TEST(LibertySyntax, StringThatRunsOntoTheNextLineFails) {
  EXPECT_THROW(rove::parse_liberty("library (l) {\n  comment : \"one\n  two\";\n}\n", "open.lib"),
               rove::FatalError);
  EXPECT_THROW(rove::parse_liberty("library (l) {\n  comment : \"one \\\n", "open.lib"), rove::FatalError);
}
