#include "opwear/logic.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace opwear {

namespace {

bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }

bool name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

}  // namespace

// recursive descent from the loosest operator (| +) to the tightest (! ')
class ExpressionParser {
 public:
  explicit ExpressionParser(Expression& expression)
      : expression_(expression), text_(expression.text_) {}

  void run() {
    expression_.root_ = parse_or();
    skip_space();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
  }

 private:
  Expression& expression_;
  const std::string& text_;
  std::size_t position_ = 0;

  [[noreturn]] void fail(const std::string& what) const {
    throw std::invalid_argument("function \"" + text_ + "\": " + what + " at column " +
                                std::to_string(position_ + 1));
  }

  void skip_space() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
      ++position_;
  }

  bool accept(const char* operators) {
    skip_space();
    if (position_ < text_.size() && std::string(operators).find(text_[position_]) != std::string::npos) {
      ++position_;
      return true;
    }
    return false;
  }

  int add(Expression::Node node) {
    expression_.nodes_.push_back(std::move(node));
    return static_cast<int>(expression_.nodes_.size()) - 1;
  }

  int binary(char op, int left, int right) {
    Expression::Node node;
    node.op = op;
    node.left = left;
    node.right = right;
    return add(node);
  }

  int parse_or() {
    int left = parse_xor();
    while (accept("|+")) left = binary('|', left, parse_xor());
    return left;
  }

  int parse_xor() {
    int left = parse_and();
    while (accept("^")) left = binary('^', left, parse_and());
    return left;
  }

  int parse_and() {
    int left = parse_unary();
    while (accept("&*")) left = binary('&', left, parse_unary());
    return left;
  }

  int parse_unary() {
    if (accept("!")) return binary('!', parse_unary(), -1);
    int operand = parse_primary();
    while (accept("'")) operand = binary('!', operand, -1);
    return operand;
  }

  int parse_primary() {
    skip_space();
    if (position_ >= text_.size()) fail("operand missing");
    const char c = text_[position_];

    if (c == '(') {
      ++position_;
      const int inner = parse_or();
      if (!accept(")")) fail("')' missing");
      return inner;
    }

    if (c == '0' || c == '1') {
      ++position_;
      if (position_ < text_.size() && name_char(text_[position_])) fail("garbled constant");
      Expression::Node node;
      node.op = 'c';
      node.constant = c == '1';
      return add(node);
    }

    if (name_start(c)) {
      const std::size_t start = position_;
      while (position_ < text_.size() && name_char(text_[position_])) ++position_;
      Expression::Node node;
      node.op = 'v';
      node.name = text_.substr(start, position_ - start);
      return add(node);
    }

    fail("unexpected '" + std::string(1, c) + "'");
  }
};

Expression::Expression(const std::string& text) : text_(text) {
  ExpressionParser parser(*this);
  parser.run();
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const {
  return eval(root_, values);
}

std::vector<std::string> Expression::names() const {
  // nodes are stored in parse order, so leaves come in reading order
  std::vector<std::string> list;
  for (const auto& node : nodes_)
    if (node.op == 'v' && std::find(list.begin(), list.end(), node.name) == list.end())
      list.push_back(node.name);
  return list;
}

bool Expression::eval(int index, const std::map<std::string, bool>& values) const {
  const Node& node = nodes_[static_cast<std::size_t>(index)];
  switch (node.op) {
    case 'c':
      return node.constant;
    case 'v': {
      const auto found = values.find(node.name);
      if (found == values.end())
        throw std::invalid_argument("function \"" + text_ + "\": no value for " + node.name);
      return found->second;
    }
    case '!':
      return !eval(node.left, values);
  }

  // evaluate both sides, because a missing value must throw even when one side decides
  const bool left = eval(node.left, values);
  const bool right = eval(node.right, values);
  switch (node.op) {
    case '&':
      return left && right;
    case '|':
      return left || right;
    case '^':
      return left != right;
  }
  throw std::logic_error("function \"" + text_ + "\": bad node");
}

}  // namespace opwear
