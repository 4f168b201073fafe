#pragma once
#include <memory>
#include <string>
#include <vector>

namespace rove {

// One Liberty statement: `name : value;`, `name (args);` or `name (args) { ... }`
struct LibertyStatement {
  enum class Kind { simple, complex, group };
  Kind kind = Kind::simple;
  std::string name;
  std::string value;              // simple attribute, quotes removed
  std::vector<std::string> args;  // complex attribute or group, quotes removed
  std::vector<LibertyStatement> children;
  int line = 0;
};

// Reads statements one at a time, so that a caller can stop early in a large file.
// Every error is a FatalError that names the source, the line and the statement.
class LibertyParser {
 public:
  LibertyParser(std::string text, std::string source);
  ~LibertyParser();

  bool at_end();
  bool at_close();             // the next token is '}'
  std::string peek_name();     // the next statement's name, empty at a brace or the end
  int line();                  // line of the next token
  LibertyStatement statement();
  void close();                // consumes '}'
  [[noreturn]] void fail(int line, const std::string& message) const;

  // `library (name) {`, leaving the parser inside the library group
  LibertyStatement open_library();

 private:
  struct Lexer;
  std::unique_ptr<Lexer> lexer_;
  std::string source_;
};

// The comma-separated words of a quoted Liberty list ("0.1, 0.2"), blanks trimmed
std::vector<std::string> list_words(const std::string& list);

// The whole file as one library group; anything after its closing brace is refused
LibertyStatement parse_liberty(const std::string& text, const std::string& source);

}  // namespace rove
