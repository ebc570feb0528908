#include "opwear/logic.h"

#include <gtest/gtest.h>

#include <stdexcept>

namespace opwear {
namespace {

bool value(const std::string& text, const std::map<std::string, bool>& values) {
  return Expression(text).evaluate(values);
}

TEST(Logic, AndBindsTighterThanOr) {
  // A|(B&C) is 1 here and (A|B)&C is 0
  EXPECT_TRUE(value("A|B&C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_TRUE(value("C&B|A", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_TRUE(value("A+B*C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_FALSE(value("(A|B)&C", {{"A", true}, {"B", false}, {"C", false}}));
}

TEST(Logic, XorBetweenAndAndOr) {
  // (A^B)|C is 1 and A^(B|C) is 0
  EXPECT_TRUE(value("A^B|C", {{"A", true}, {"B", true}, {"C", true}}));
  EXPECT_TRUE(value("C|A^B", {{"A", true}, {"B", true}, {"C", true}}));
  // A^(B&C) is 1 and (A^B)&C is 0
  EXPECT_TRUE(value("A^B&C", {{"A", true}, {"B", true}, {"C", false}}));
  EXPECT_TRUE(value("B&C^A", {{"A", true}, {"B", true}, {"C", false}}));
}

TEST(Logic, NotBindsTightest) {
  // (!A)&B is 0 and !(A&B) is 1
  EXPECT_FALSE(value("!A&B", {{"A", true}, {"B", false}}));
  EXPECT_FALSE(value("A'&B", {{"A", true}, {"B", false}}));
  EXPECT_TRUE(value("!(A&B)", {{"A", true}, {"B", false}}));
  EXPECT_TRUE(value("(A&B)'", {{"A", true}, {"B", false}}));
}

TEST(Logic, BothNotForms) {
  for (bool a : {false, true}) {
    EXPECT_EQ(value("!A", {{"A", a}}), !a);
    EXPECT_EQ(value("A'", {{"A", a}}), !a);
    EXPECT_EQ(value("!!A", {{"A", a}}), a);
    EXPECT_EQ(value("A''", {{"A", a}}), a);
    EXPECT_EQ(value("!A'", {{"A", a}}), a);
  }
}

TEST(Logic, XorTruthTable) {
  for (bool a : {false, true})
    for (bool b : {false, true}) EXPECT_EQ(value("A ^ B", {{"A", a}, {"B", b}}), a != b);
}

TEST(Logic, Constants) {
  EXPECT_TRUE(value("1", {}));
  EXPECT_FALSE(value("0", {}));
  EXPECT_TRUE(value("!0", {}));
  EXPECT_FALSE(value("1'", {}));
  EXPECT_TRUE(value("A&1", {{"A", true}}));
  EXPECT_FALSE(value("A&1", {{"A", false}}));
  EXPECT_TRUE(value("A|0", {{"A", true}}));
  EXPECT_FALSE(value("A|0", {{"A", false}}));
}

TEST(Logic, LibraryFunctions) {
  const Expression isolation("(SLEEP_B&A)");
  for (bool sleep_b : {false, true})
    for (bool a : {false, true})
      EXPECT_EQ(isolation.evaluate({{"SLEEP_B", sleep_b}, {"A", a}}), sleep_b && a);
  EXPECT_EQ(isolation.text(), "(SLEEP_B&A)");

  const Expression power_down("(!KAPWR+VGND)");
  EXPECT_FALSE(power_down.evaluate({{"KAPWR", true}, {"VGND", false}}));
  EXPECT_TRUE(power_down.evaluate({{"KAPWR", false}, {"VGND", false}}));
}

TEST(Logic, NamesInFirstAppearanceOrder) {
  const Expression expression("SLEEP_B & A | !SLEEP_B ^ c_1 & 1");
  EXPECT_EQ(expression.names(), (std::vector<std::string>{"SLEEP_B", "A", "c_1"}));
  EXPECT_TRUE(Expression("0|1").names().empty());
}

TEST(Logic, GarbledTextThrows) {
  for (const char* text : {"", "  ", "A&", "&A", "(A", "A)", "()", "A B", "A#", "2", "10", "1A",
                           "A&&B", "!", "'A", "A|+B", "A^"})
    EXPECT_THROW(Expression{text}, std::invalid_argument) << text;
}

TEST(Logic, MissingValueThrows) {
  EXPECT_THROW(value("A&B", {{"A", true}}), std::invalid_argument);
  EXPECT_THROW(value("A&B", {{"B", true}}), std::invalid_argument);
  // the other side never hides a missing value
  EXPECT_THROW(value("0&B", {}), std::invalid_argument);
  EXPECT_THROW(value("A|B", {{"A", true}}), std::invalid_argument);
}

}  // namespace
}  // namespace opwear
