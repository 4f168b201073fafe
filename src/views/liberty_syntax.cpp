#include "views/liberty_syntax.hpp"
#include "core/error.hpp"

#include <cctype>
#include <optional>

namespace rove {

namespace {

struct Token {
  enum class Kind { word, string, punct, end };
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

std::string describe(const Token& token) {
  if (token.kind == Token::Kind::end) return "the end of the file";
  if (token.kind == Token::Kind::string) return "\"" + token.text + "\"";
  return "'" + token.text + "'";
}

}  // namespace

struct LibertyParser::Lexer {
  std::string text;
  size_t pos = 0;
  int line = 1;
  std::optional<Token> peeked;
  std::string source;

  [[noreturn]] void fail(int at, const std::string& message) const {
    throw FatalError(source + ":" + std::to_string(at) + ": " + message);
  }

  void skip_blank() {
    while (pos < text.size()) {
      char c = text[pos];
      if (c == '\n') {
        ++line;
        ++pos;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos;
      } else if (c == '\\') {
        // line continuation: a backslash with only blanks before the newline
        size_t next = pos + 1;
        while (next < text.size() && (text[next] == ' ' || text[next] == '\t' || text[next] == '\r'))
          ++next;
        if (next < text.size() && text[next] != '\n') fail(line, "stray backslash");
        pos = next;
      } else if (c == '/' && pos + 1 < text.size() && text[pos + 1] == '*') {
        int start = line;
        size_t close = text.find("*/", pos + 2);
        if (close == std::string::npos) fail(start, "unterminated comment");
        for (size_t i = pos; i < close; ++i)
          if (text[i] == '\n') ++line;
        pos = close + 2;
      } else {
        return;
      }
    }
  }

  Token scan() {
    skip_blank();
    Token token;
    token.line = line;
    if (pos >= text.size()) return token;
    char c = text[pos];
    if (is_punct(c)) {
      token.kind = Token::Kind::punct;
      token.text = std::string(1, c);
      ++pos;
    } else if (c == '"') {
      // a backslash with only blanks before the newline continues the string, as in a
      // statetable's table
      size_t at = pos + 1;
      std::string value;
      while (at < text.size() && text[at] != '"' && text[at] != '\n') {
        if (text[at] == '\\') {
          size_t next = text.find_first_not_of(" \t\r", at + 1);
          if (next != std::string::npos && text[next] == '\n') {
            value += ' ';
            ++line;
            at = next + 1;
            continue;
          }
        }
        value += text[at++];
      }
      if (at >= text.size() || text[at] != '"') fail(token.line, "unterminated string");
      token.kind = Token::Kind::string;
      token.text = value;
      pos = at + 1;
    } else {
      size_t end = pos;
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
             !is_punct(text[end]) && text[end] != '"' && text[end] != '\\')
        ++end;
      token.kind = Token::Kind::word;
      token.text = text.substr(pos, end - pos);
      pos = end;
    }
    return token;
  }

  const Token& peek() {
    if (!peeked) peeked = scan();
    return *peeked;
  }

  Token next() {
    Token token = peek();
    peeked.reset();
    return token;
  }
};

LibertyParser::LibertyParser(std::string text, std::string source)
    : lexer_(std::make_unique<Lexer>()), source_(std::move(source)) {
  lexer_->text = std::move(text);
  lexer_->source = source_;
}

LibertyParser::~LibertyParser() = default;

bool LibertyParser::at_end() { return lexer_->peek().kind == Token::Kind::end; }

bool LibertyParser::at_close() {
  const Token& token = lexer_->peek();
  return token.kind == Token::Kind::punct && token.text == "}";
}

std::string LibertyParser::peek_name() {
  const Token& token = lexer_->peek();
  return token.kind == Token::Kind::word ? token.text : "";
}

int LibertyParser::line() { return lexer_->peek().line; }

void LibertyParser::fail(int line, const std::string& message) const { lexer_->fail(line, message); }

void LibertyParser::close() {
  Token token = lexer_->next();
  if (token.kind != Token::Kind::punct || token.text != "}")
    fail(token.line, "expected '}', got " + describe(token));
}

LibertyStatement LibertyParser::statement() {
  Token name = lexer_->next();
  if (name.kind != Token::Kind::word)
    fail(name.line, "expected an attribute or group name, got " + describe(name));
  LibertyStatement result;
  result.name = name.text;
  result.line = name.line;
  const std::string where = "'" + name.text + "' (line " + std::to_string(name.line) + ")";

  Token token = lexer_->next();
  if (token.kind == Token::Kind::punct && token.text == ":") {
    Token value = lexer_->next();
    if (value.kind != Token::Kind::word && value.kind != Token::Kind::string)
      fail(value.line, "attribute " + where + ": expected a value, got " + describe(value));
    Token semicolon = lexer_->next();
    if (semicolon.kind != Token::Kind::punct || semicolon.text != ";")
      fail(semicolon.line, "attribute " + where + ": expected ';', got " + describe(semicolon));
    result.kind = LibertyStatement::Kind::simple;
    result.value = value.text;
    return result;
  }
  if (token.kind != Token::Kind::punct || token.text != "(")
    fail(token.line, "attribute " + where + ": expected ':' or '(', got " + describe(token));

  // arguments: empty, or values separated by commas
  Token arg = lexer_->next();
  if (!(arg.kind == Token::Kind::punct && arg.text == ")")) {
    while (true) {
      if (arg.kind != Token::Kind::word && arg.kind != Token::Kind::string)
        fail(arg.line, "statement " + where + ": expected a value, got " + describe(arg));
      result.args.push_back(arg.text);
      Token separator = lexer_->next();
      if (separator.kind == Token::Kind::punct && separator.text == ")") break;
      if (separator.kind != Token::Kind::punct || separator.text != ",")
        fail(separator.line, "statement " + where + ": expected ',' or ')', got " + describe(separator));
      arg = lexer_->next();
    }
  }

  Token after = lexer_->next();
  if (after.kind == Token::Kind::punct && after.text == ";") {
    result.kind = LibertyStatement::Kind::complex;
    return result;
  }
  if (after.kind != Token::Kind::punct || after.text != "{")
    fail(after.line, "statement " + where + ": expected ';' or '{', got " + describe(after));
  result.kind = LibertyStatement::Kind::group;
  while (!at_close()) {
    if (at_end()) fail(lexer_->peek().line, "group " + where + " is not closed");
    result.children.push_back(statement());
  }
  close();
  return result;
}

LibertyStatement LibertyParser::open_library() {
  Token name = lexer_->next();
  if (name.kind != Token::Kind::word || name.text != "library")
    fail(name.line, "expected 'library', got " + describe(name));
  LibertyStatement result;
  result.kind = LibertyStatement::Kind::group;
  result.name = name.text;
  result.line = name.line;
  Token open = lexer_->next();
  Token library_name = lexer_->next();
  Token close_paren = lexer_->next();
  Token brace = lexer_->next();
  auto punct = [](const Token& token, const char* text) {
    return token.kind == Token::Kind::punct && token.text == text;
  };
  if (!punct(open, "(") || !punct(close_paren, ")") || !punct(brace, "{") ||
      (library_name.kind != Token::Kind::word && library_name.kind != Token::Kind::string))
    fail(name.line, "expected 'library (NAME) {'");
  result.args.push_back(library_name.text);
  return result;
}

LibertyStatement parse_liberty(const std::string& text, const std::string& source) {
  LibertyParser parser(text, source);
  LibertyStatement library = parser.open_library();
  while (!parser.at_close()) {
    if (parser.at_end()) parser.fail(parser.line(), "library group is not closed");
    library.children.push_back(parser.statement());
  }
  parser.close();
  if (!parser.at_end()) parser.fail(parser.line(), "text after the library group");
  return library;
}

std::vector<std::string> list_words(const std::string& list) {
  std::vector<std::string> words;
  size_t start = 0;
  while (true) {
    size_t comma = list.find(',', start);
    std::string item = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    size_t first = item.find_first_not_of(" \t");
    size_t last = item.find_last_not_of(" \t");
    words.push_back(first == std::string::npos ? "" : item.substr(first, last - first + 1));
    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  return words;
}

}  // namespace rove
