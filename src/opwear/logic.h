#pragma once

#include <map>
#include <string>
#include <vector>

namespace opwear {

// Liberty function strings: ! ' & * | + ^ parentheses, 0, 1 and pin names
class Expression {
 public:
  explicit Expression(const std::string& text);
  bool evaluate(const std::map<std::string, bool>& values) const;
  std::vector<std::string> names() const;
  const std::string& text() const { return text_; }

 private:
  struct Node {
    char op = 0;  // 'v' name, 'c' constant, '!', '&', '|', '^'
    std::string name;
    bool constant = false;
    int left = -1;
    int right = -1;
  };
  std::string text_;
  std::vector<Node> nodes_;
  int root_ = -1;
  bool eval(int node, const std::map<std::string, bool>& values) const;
  friend class ExpressionParser;
};

}  // namespace opwear
