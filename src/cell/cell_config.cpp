#include "cell/cell_config.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <functional>
#include <set>
#include <stdexcept>
#include <utility>

#include <toml++/toml.hpp>

#include "common/error.h"

namespace pl {

// Recursive descent over Liberty's operators, loosest first: | +, ^, then & * and juxtaposition
class BoolParser {
 public:
  BoolParser(BoolExpr& expr, const std::string& text) : expr_(expr), text_(text) {}

  int parse() {
    int root = parse_or();
    skip();
    if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return root;
  }

 private:
  [[noreturn]] void fail(const std::string& why) const {
    throw std::invalid_argument(why + " at column " + std::to_string(at_ + 1) + " of \"" + text_ + "\"");
  }
  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }
  int add(char op, int left = -1, int right = -1, std::string name = "", bool constant = false) {
    BoolExpr::Node node;
    node.op = op;
    node.left = left;
    node.right = right;
    node.name = std::move(name);
    node.constant = constant;
    expr_.nodes_.push_back(node);
    return static_cast<int>(expr_.nodes_.size()) - 1;
  }
  int parse_or() {
    int left = parse_xor();
    for (skip(); at_ < text_.size() && (text_[at_] == '|' || text_[at_] == '+'); skip()) {
      ++at_;
      left = add('|', left, parse_xor());
    }
    return left;
  }
  int parse_xor() {
    int left = parse_and();
    for (skip(); at_ < text_.size() && text_[at_] == '^'; skip()) {
      ++at_;
      left = add('^', left, parse_and());
    }
    return left;
  }
  bool starts_factor() const {
    if (at_ >= text_.size()) return false;
    char c = text_[at_];
    return c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  int parse_and() {
    int left = parse_unary();
    for (skip(); at_ < text_.size(); skip()) {
      if (text_[at_] == '&' || text_[at_] == '*') {
        ++at_;
      } else if (!starts_factor()) {
        break;
      }
      left = add('&', left, parse_unary());
    }
    return left;
  }
  int parse_unary() {
    skip();
    if (at_ < text_.size() && text_[at_] == '!') {
      ++at_;
      return add('!', parse_unary());
    }
    int node = parse_atom();
    for (skip(); at_ < text_.size() && text_[at_] == '\''; skip()) {
      ++at_;
      node = add('!', node);
    }
    return node;
  }
  int parse_atom() {
    skip();
    if (at_ >= text_.size()) fail("expression ends where a pin name was expected");
    char c = text_[at_];
    if (c == '(') {
      ++at_;
      int inner = parse_or();
      skip();
      if (at_ >= text_.size() || text_[at_] != ')') fail("'(' is not closed");
      ++at_;
      return inner;
    }
    std::size_t begin = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
    if (begin == at_) fail("'" + std::string(1, c) + "' where a pin name was expected");
    std::string word = text_.substr(begin, at_ - begin);
    if (word == "0" || word == "1") return add('c', -1, -1, "", word == "1");
    if (std::isdigit(static_cast<unsigned char>(word.front()))) fail("name '" + word + "' starts with a digit");
    return add('v', -1, -1, word);
  }

  BoolExpr& expr_;
  const std::string& text_;
  std::size_t at_ = 0;
};

BoolExpr BoolExpr::parse(const std::string& text) {
  BoolExpr expr;
  BoolParser parser(expr, text);
  expr.root_ = parser.parse();
  return expr;
}

bool BoolExpr::eval(int index, const std::map<std::string, bool>& values) const {
  const Node& node = nodes_.at(static_cast<std::size_t>(index));
  switch (node.op) {
    case 'c': return node.constant;
    case 'v': {
      auto found = values.find(node.name);
      if (found == values.end()) throw std::invalid_argument("no level for " + node.name);
      return found->second;
    }
    case '!': return !eval(node.left, values);
    case '&':
    case '|':
    case '^': {
      // Both sides always, so that a name without a level throws even where the other side decides
      bool left = eval(node.left, values);
      bool right = eval(node.right, values);
      if (node.op == '&') return left && right;
      if (node.op == '|') return left || right;
      return left != right;
    }
  }
  throw std::logic_error("unknown operator in a Boolean expression");
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const { return eval(root_, values); }

std::vector<std::string> BoolExpr::names() const {
  std::set<std::string> seen;
  std::vector<std::string> list;
  for (const Node& node : nodes_)
    if (node.op == 'v' && seen.insert(node.name).second) list.push_back(node.name);
  return list;
}

std::optional<std::vector<std::pair<std::string, bool>>> BoolExpr::product() const {
  std::vector<std::pair<std::string, bool>> literals;
  bool ok = true;
  std::function<void(int)> walk = [&](int index) {
    const Node& node = nodes_.at(static_cast<std::size_t>(index));
    if (node.op == '&') {
      walk(node.left);
      walk(node.right);
    } else if (node.op == 'v') {
      literals.push_back({node.name, true});
    } else if (node.op == '!' && nodes_.at(static_cast<std::size_t>(node.left)).op == 'v') {
      literals.push_back({nodes_.at(static_cast<std::size_t>(node.left)).name, false});
    } else {
      ok = false;
    }
  };
  walk(root_);
  if (!ok) return std::nullopt;
  return literals;
}

bool SideState::sets(const std::string& pin) const {
  return std::any_of(levels.begin(), levels.end(), [&](const auto& level) { return level.first == pin; });
}

bool SideState::level(const std::string& pin) const {
  for (const auto& [name, high] : levels)
    if (name == pin) return high;
  throw std::logic_error("side state \"" + when + "\" does not set pin " + pin);
}

std::string SideState::label() const {
  std::string text;
  for (const auto& [name, high] : levels) text += (text.empty() ? "" : "_") + name + (high ? "1" : "0");
  return text;
}

namespace {

int line_of(const toml::node& node) { return static_cast<int>(node.source().begin.line); }

bool one_of(const std::string& text, std::initializer_list<const char*> words) {
  return std::any_of(words.begin(), words.end(), [&](const char* word) { return text == word; });
}

std::string joined(std::initializer_list<const char*> words) {
  std::string text;
  for (const char* word : words) text += (text.empty() ? "" : ", ") + std::string(word);
  return text;
}

// Typed access to one TOML table, with `where` naming the table in messages
class Fields {
 public:
  Fields(const std::string& path, const toml::table& table, std::string where, int line)
      : path_(path), table_(table), where_(std::move(where)), line_(line) {}

  void only(std::initializer_list<const char*> keys) const {
    for (const auto& [key, node] : table_) {
      std::string name(key.str());
      if (!one_of(name, keys))
        throw input_error(path_, line_of(node), "unknown key '" + name + "'" + where_);
    }
  }

  const toml::node* find(const std::string& key) const { return table_.get(key); }

  const toml::node& need(const std::string& key) const {
    const toml::node* node = table_.get(key);
    if (!node) throw input_error(path_, line_, "missing key '" + key + "'" + where_);
    return *node;
  }

  std::string text(const std::string& key) const {
    const toml::node& node = need(key);
    if (!node.is_string()) throw wrong_type(key, node, "a string");
    std::string value = node.value<std::string>().value_or("");
    if (value.empty()) throw input_error(path_, line_of(node), "key '" + key + "' is empty" + where_);
    return value;
  }

  std::string word(const std::string& key, std::initializer_list<const char*> allowed) const {
    std::string value = text(key);
    if (!one_of(value, allowed))
      throw input_error(path_, line_of(need(key)),
                        "key '" + key + "' is '" + value + "', expected one of " + joined(allowed) +
                            where_);
    return value;
  }

  bool flag(const std::string& key) const {
    const toml::node& node = need(key);
    if (!node.is_boolean()) throw wrong_type(key, node, "true or false");
    return node.value<bool>().value_or(false);
  }

  bool flag_or(const std::string& key, bool fallback) const {
    return find(key) ? flag(key) : fallback;
  }

  double number(const std::string& key) const {
    const toml::node& node = need(key);
    if (!node.is_number()) throw wrong_type(key, node, "a number");
    double value = node.value<double>().value_or(NAN);
    if (!std::isfinite(value))
      throw input_error(path_, line_of(node), "key '" + key + "' is not finite" + where_);
    return value;
  }

  std::vector<std::string> texts(const std::string& key) const {
    const toml::node& node = need(key);
    const toml::array* array = node.as_array();
    if (!array) throw wrong_type(key, node, "an array of strings");
    std::vector<std::string> values;
    for (const toml::node& item : *array) {
      if (!item.is_string() || item.value<std::string>().value_or("").empty())
        throw wrong_type(key, item, "an array of non-empty strings");
      values.push_back(item.value<std::string>().value_or(""));
    }
    return values;
  }

  const toml::table& table(const std::string& key) const {
    const toml::node& node = need(key);
    if (!node.is_table()) throw wrong_type(key, node, "a table ([" + key + "])");
    return *node.as_table();
  }

  std::vector<const toml::table*> tables(const std::string& key) const {
    const toml::node& node = need(key);
    const toml::array* array = node.as_array();
    if (!array || !array->is_array_of_tables() || array->empty())
      throw wrong_type(key, node, "one or more [[" + key + "]] tables");
    std::vector<const toml::table*> list;
    for (const toml::node& item : *array) list.push_back(item.as_table());
    return list;
  }

  int line(const std::string& key) const { return line_of(need(key)); }

 private:
  InputError wrong_type(const std::string& key, const toml::node& node, const std::string& expected) const {
    return input_error(path_, line_of(node), "key '" + key + "' must be " + expected + where_);
  }

  const std::string& path_;
  const toml::table& table_;
  std::string where_;
  int line_;  // for missing keys, 0 at the top level
};

bool falling_type(const std::string& timing_type) {
  return timing_type == "falling_edge" || timing_type == "setup_falling" || timing_type == "hold_falling";
}

// A Liberty pin name, so that expressions such as "CLK & EN" or "!!CLK" are refused
bool plain_pin_name(const std::string& text) {
  return !text.empty() && std::all_of(text.begin(), text.end(), [](char letter) {
    return std::isalnum(static_cast<unsigned char>(letter)) || letter == '_';
  });
}

std::string trimmed(const std::string& text) {
  std::size_t begin = text.find_first_not_of(" \t");
  if (begin == std::string::npos) return "";
  return text.substr(begin, text.find_last_not_of(" \t") - begin + 1);
}

// Levels of an sdf_cond written as terms PIN == 1'b0 or PIN == 1'b1 joined by &&; empty when it is
// not written so or sets a pin twice
std::optional<std::map<std::string, bool>> sdf_levels(const std::string& text) {
  std::map<std::string, bool> levels;
  std::size_t at = 0;
  while (true) {
    std::size_t end = text.find("&&", at);
    std::string term = text.substr(at, end == std::string::npos ? std::string::npos : end - at);
    std::size_t equals = term.find("==");
    if (equals == std::string::npos) return std::nullopt;
    std::string pin = trimmed(term.substr(0, equals));
    std::string level = trimmed(term.substr(equals + 2));
    if (!plain_pin_name(pin) || (level != "1'b0" && level != "1'b1")) return std::nullopt;
    if (!levels.emplace(pin, level == "1'b1").second) return std::nullopt;
    if (end == std::string::npos) return levels;
    at = end + 2;
  }
}

toml::table parse(const std::string& path) {
  std::error_code error;
  if (!std::filesystem::exists(path, error)) throw input_error(path, 0, "cell description not found");
  if (!std::filesystem::is_regular_file(path, error))
    throw input_error(path, 0, "cell description is not a regular file");
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& failure) {
    throw input_error(path, static_cast<int>(failure.source().begin.line),
                      "TOML syntax: " + std::string(failure.description()));
  }
}

}  // namespace

const PinConfig& CellConfig::pin(const std::string& pin_name) const {
  for (const PinConfig& entry : pins)
    if (entry.name == pin_name) return entry;
  throw input_error(path, 0, "cell " + name + " has no pin " + pin_name);
}

bool CellConfig::idle_high() const {
  // A flop rests where its active edge starts, a latch where it is closed
  return storage == "latch" ? !storage_clock.falling : storage_clock.falling;
}

std::vector<std::string> CellConfig::groups() const {
  std::vector<std::string> list;
  for (const ArcConfig& arc : arcs) {
    if (arc.kind != "constraint") continue;
    list.push_back(arc.timing_type + "." + arc.pin + ".rise");
    list.push_back(arc.timing_type + "." + arc.pin + ".fall");
  }
  for (const ArcConfig& arc : arcs)
    if (arc.kind == "delay") list.push_back("delay." + arc.related_pin + "." + arc.pin);
  list.push_back("pins");
  return list;
}

std::vector<std::string> CellConfig::side_pins(const ArcConfig& arc) const {
  std::vector<std::string> list;
  for (const PinConfig& entry : pins) {
    if (entry.direction != "input" || entry.clock || entry.name == arc.related_pin) continue;
    if (arc.kind == "constraint" && entry.name == arc.pin) continue;
    list.push_back(entry.name);
  }
  return list;
}

bool CellConfig::next_state_level(const std::map<std::string, bool>& inputs) const {
  return next_state_expr.eval(inputs);
}

namespace {

// The side states of one arc, each a product of levels of the arc's side pins
std::vector<SideState> read_side_states(const std::string& path, const CellConfig& cell, const ArcConfig& arc,
                                        const toml::table& arc_table, const std::string& arc_where) {
  std::vector<SideState> sides;
  std::vector<std::string> side_pins = cell.side_pins(arc);
  const toml::node* node = arc_table.get("side");
  bool moves_output = arc.kind == "constraint" || arc.timing_type != "combinational";
  if (!node) {
    if (!side_pins.empty() && moves_output && !(arc.kind == "delay" && side_pins.size() == 1)) {
      std::string names;
      for (const auto& pin : side_pins) names += (names.empty() ? "" : ", ") + pin;
      throw input_error(path, line_of(arc_table),
                        "the arc lists no side state, but inputs " + names +
                            " are neither its pin nor a clock; give each state as [[arc.side]] with when and "
                            "sdf_cond" + arc_where);
    }
    return sides;
  }
  const toml::array* array = node->as_array();
  if (!array || !array->is_array_of_tables() || array->empty())
    throw input_error(path, line_of(*node), "key 'side' must be one or more [[arc.side]] tables" + arc_where);
  if (!moves_output)
    throw input_error(path, line_of(*node), "a combinational arc has no side states" + arc_where);
  std::set<std::string> seen;
  for (const toml::node& item : *array) {
    const toml::table& table = *item.as_table();
    int line = line_of(table);
    std::string where = " in [[arc.side]] at line " + std::to_string(line);
    Fields fields(path, table, where, line);
    fields.only({"when", "sdf_cond"});
    SideState side;
    side.when = fields.text("when");
    side.sdf_cond = fields.text("sdf_cond");
    side.line = line;
    int when_line = fields.line("when");
    if (side.sdf_cond.find('"') != std::string::npos)
      throw input_error(path, fields.line("sdf_cond"), "sdf_cond contains a quote" + where);
    BoolExpr expr;
    try {
      expr = BoolExpr::parse(side.when);
    } catch (const std::invalid_argument& failure) {
      throw input_error(path, when_line, "when: " + std::string(failure.what()) + where);
    }
    auto literals = expr.product();
    if (!literals)
      throw input_error(path, when_line,
                        "when \"" + side.when + "\" is not one product of pin levels such as \"!SE & SI\"" + where);
    std::map<std::string, bool> levels;
    for (const auto& [pin, high] : *literals) {
      if (!std::any_of(cell.pins.begin(), cell.pins.end(), [&](const PinConfig& p) { return p.name == pin; }))
        throw input_error(path, when_line, "when \"" + side.when + "\" names pin " + pin + ", which is not declared" + where);
      if (arc.kind == "constraint" && pin == arc.pin)
        throw input_error(path, when_line,
                          "when \"" + side.when + "\" sets the constrained pin " + pin + " itself" + where);
      if (pin == arc.related_pin || cell.pin(pin).clock)
        throw input_error(path, when_line, "when \"" + side.when + "\" sets the clock pin " + pin + where);
      if (cell.pin(pin).direction != "input")
        throw input_error(path, when_line, "when \"" + side.when + "\" sets output " + pin + where);
      if (levels.count(pin))
        throw input_error(path, when_line, "when \"" + side.when + "\" sets pin " + pin + " twice" + where);
      levels[pin] = high;
    }
    std::vector<std::string> unset;
    for (const auto& pin : side_pins)
      if (!levels.count(pin)) unset.push_back(pin);
    std::string drive;
    if (arc.kind == "delay") {
      if (unset.size() != 1) {
        std::string names;
        for (const auto& pin : unset) names += (names.empty() ? "" : ", ") + pin;
        throw input_error(path, when_line,
                          "when \"" + side.when + "\" of a delay arc must leave exactly one data input to move, "
                          "not " + (unset.empty() ? std::string("none") : names) + where);
      }
      drive = unset.front();
    } else if (!unset.empty()) {
      throw input_error(path, when_line,
                        "when \"" + side.when + "\" does not set input " + unset.front() +
                            "; a side state holds every input but the clock and " + arc.pin + where);
    }
    for (const PinConfig& pin : cell.pins)
      if (levels.count(pin.name)) side.levels.push_back({pin.name, levels[pin.name]});
    side.drive = drive;

    // The moving pin must set the next state, in the sense of the output that the runs watch
    std::string moving = arc.kind == "delay" ? drive : arc.pin;
    std::map<std::string, bool> low = levels, high = levels;
    low[moving] = false;
    high[moving] = true;
    bool next_low = false, next_high = false;
    try {
      next_low = cell.next_state_level(low);
      next_high = cell.next_state_level(high);
    } catch (const std::invalid_argument& failure) {
      throw input_error(path, when_line, "when \"" + side.when + "\": the next state has " +
                                             std::string(failure.what()) + where);
    }
    if (next_low == next_high)
      throw input_error(path, when_line,
                        "under when \"" + side.when + "\" pin " + moving + " has no effect on the next state (" +
                            (next_low ? "1" : "0") + " at either level), so nothing can be measured" + where);
    if (next_high == cell.output_inverted)
      throw input_error(path, when_line,
                        "under when \"" + side.when + "\" a high " + moving +
                            " stores the level that the output shows " + (cell.output_inverted ? "uninverted" : "inverted") +
                            ", against output_inverted; such arcs are not built yet" + where);
    // The library writes both, so they must name the same state
    if (sdf_levels(side.sdf_cond) != std::optional<std::map<std::string, bool>>(levels))
      throw input_error(path, fields.line("sdf_cond"),
                        "sdf_cond \"" + side.sdf_cond + "\" does not name the levels of when \"" + side.when +
                            "\" as terms such as SE == 1'b0 joined by &&" + where);
    std::string key = side.label();
    if (!seen.insert(key).second)
      throw input_error(path, when_line, "side state \"" + side.when + "\" is given twice" + where);
    sides.push_back(side);
  }
  return sides;
}

// The pulse-width tables of the storage clock, each side state a product of every data input's level
PulseConfig read_pulse(const std::string& path, const CellConfig& cell, const toml::table& table) {
  int table_line = line_of(table);
  std::string where = " in [[pulse]] at line " + std::to_string(table_line);
  Fields fields(path, table, where, table_line);
  fields.only({"pin", "data_pin", "widths", "side"});
  PulseConfig pulse;
  pulse.line = table_line;
  pulse.pin = fields.text("pin");
  pulse.data_pin = fields.text("data_pin");
  if (pulse.pin != cell.storage_clock.pin)
    throw input_error(path, fields.line("pin"),
                      "pin " + pulse.pin + " is not the storage clock " + cell.storage_clock.pin + where);
  if (!std::any_of(cell.pins.begin(), cell.pins.end(), [&](const PinConfig& p) { return p.name == pulse.data_pin; }) ||
      cell.pin(pulse.data_pin).direction != "input" || cell.pin(pulse.data_pin).clock)
    throw input_error(path, fields.line("data_pin"), "data_pin " + pulse.data_pin + " is not a data input" + where);

  bool latch = cell.storage == "latch";
  // A latch captures only while open: the pulse that opens it
  std::string opening = cell.storage_clock.falling ? "high" : "low";
  std::set<std::string> widths;
  for (const std::string& width : fields.texts("widths")) {
    if (width != "high" && width != "low")
      throw input_error(path, fields.line("widths"), "width '" + width + "' is neither high nor low" + where);
    if (!widths.insert(width).second)
      throw input_error(path, fields.line("widths"), "width '" + width + "' is given twice" + where);
    if (latch && width != opening)
      throw input_error(path, fields.line("widths"),
                        "a latch captures nothing while closed, so it has no " + width + " pulse table" + where);
    pulse.widths.push_back(width);
  }
  if (pulse.widths.empty()) throw input_error(path, fields.line("widths"), "widths is empty" + where);

  std::vector<std::string> inputs;
  for (const PinConfig& pin : cell.pins)
    if (pin.direction == "input" && !pin.clock) inputs.push_back(pin.name);
  std::set<std::string> seen;
  for (const toml::table* side_table : fields.tables("side")) {
    int line = line_of(*side_table);
    std::string side_where = " in [[pulse.side]] at line " + std::to_string(line);
    Fields side_fields(path, *side_table, side_where, line);
    side_fields.only({"when", "sdf_cond"});
    SideState side;
    side.when = side_fields.text("when");
    side.sdf_cond = side_fields.text("sdf_cond");
    side.line = line;
    side.drive = pulse.data_pin;
    int when_line = side_fields.line("when");
    if (side.sdf_cond.find('"') != std::string::npos)
      throw input_error(path, side_fields.line("sdf_cond"), "sdf_cond contains a quote" + side_where);
    BoolExpr expr;
    try {
      expr = BoolExpr::parse(side.when);
    } catch (const std::invalid_argument& failure) {
      throw input_error(path, when_line, "when: " + std::string(failure.what()) + side_where);
    }
    auto literals = expr.product();
    if (!literals)
      throw input_error(path, when_line,
                        "when \"" + side.when + "\" is not one product of pin levels such as \"D & !SE\"" + side_where);
    std::map<std::string, bool> levels;
    for (const auto& [pin, high] : *literals) {
      if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw input_error(path, when_line,
                          "when \"" + side.when + "\" names " + pin + ", which is not a data input" + side_where);
      if (!levels.emplace(pin, high).second)
        throw input_error(path, when_line, "when \"" + side.when + "\" sets pin " + pin + " twice" + side_where);
    }
    for (const std::string& pin : inputs)
      if (!levels.count(pin))
        throw input_error(path, when_line,
                          "when \"" + side.when + "\" does not set input " + pin +
                              "; a pulse's side state sets every input but the clock" + side_where);
    std::map<std::string, bool> opposite = levels;
    opposite[pulse.data_pin] = !levels[pulse.data_pin];
    bool next = false, stored = false;
    try {
      next = cell.next_state_level(levels);
      stored = cell.next_state_level(opposite);
    } catch (const std::invalid_argument& failure) {
      throw input_error(path, when_line,
                        "when \"" + side.when + "\": the next state has " + std::string(failure.what()) + side_where);
    }
    if (next == stored)
      throw input_error(path, when_line,
                        "under when \"" + side.when + "\" pin " + pulse.data_pin +
                            " has no effect on the next state (" + (next ? "1" : "0") +
                            " at either level), so no run can move the output" + side_where);
    if (sdf_levels(side.sdf_cond) != std::optional<std::map<std::string, bool>>(levels))
      throw input_error(path, side_fields.line("sdf_cond"),
                        "sdf_cond \"" + side.sdf_cond + "\" does not name the levels of when \"" + side.when +
                            "\" as terms such as D == 1'b1 joined by &&" + side_where);
    for (const PinConfig& pin : cell.pins)
      if (levels.count(pin.name)) side.levels.push_back({pin.name, levels[pin.name]});
    if (!seen.insert(side.label()).second)
      throw input_error(path, when_line, "side state \"" + side.when + "\" is given twice" + side_where);
    pulse.sides.push_back(side);
  }
  return pulse;
}

}  // namespace

std::string PulseConfig::group(const std::string& width) const { return "min_pulse_width." + pin + "." + width; }

std::vector<std::string> CellConfig::pulse_groups() const {
  std::vector<std::string> list;
  for (const PulseConfig& pulse : pulses)
    for (const std::string& width : pulse.widths) list.push_back(pulse.group(width));
  return list;
}

CellConfig read_cell_config(const std::string& path) {
  toml::table document = parse(path);
  CellConfig cell;
  cell.path = path;

  // Top level
  Fields top(path, document, "", 0);
  top.only({"name", "flavour", "netlist", "liberty", "lef", "output", "output_inverted",
            "nominal_delay_ps", "storage", "pin", "arc", "pulse"});
  cell.name = top.text("name");
  cell.flavour = top.word("flavour", {"RVT", "LVT", "SLVT", "SRAM"});
  cell.netlist = top.text("netlist");
  cell.liberty = top.text("liberty");
  cell.lef = top.text("lef");
  cell.output = top.text("output");
  cell.output_inverted = top.flag("output_inverted");
  cell.nominal_delay_ps = top.number("nominal_delay_ps");
  if (cell.nominal_delay_ps <= 0)
    throw input_error(path, top.line("nominal_delay_ps"), "nominal_delay_ps must be above 0");

  // Storage
  const toml::table& storage_table = top.table("storage");
  Fields storage(path, storage_table, " in [storage]", line_of(storage_table));
  cell.storage = storage.word("kind", {"ff", "latch"});
  bool latch = cell.storage == "latch";
  const std::vector<const char*> flop_keys = {"clocked_on", "next_state"};
  const std::vector<const char*> latch_keys = {"enable", "data_in"};
  for (const char* key : latch ? flop_keys : latch_keys)
    if (storage.find(key))
      throw input_error(path, storage.line(key),
                        "key '" + std::string(key) + "' belongs to kind " + (latch ? "ff" : "latch") +
                            ", not to kind " + cell.storage + " in [storage]");
  if (latch) {
    storage.only({"kind", "variables", "enable", "data_in"});
  } else {
    storage.only({"kind", "variables", "clocked_on", "next_state"});
  }
  cell.storage_variables = storage.texts("variables");
  if (cell.storage_variables.size() != 2)
    throw input_error(path, storage.line("variables"),
                      "[storage] variables must name exactly two variables, e.g. [\"IQN\", \"IQNN\"]");
  if (latch) {
    cell.enable = storage.text("enable");
    cell.data_in = storage.text("data_in");
  } else {
    cell.clocked_on = storage.text("clocked_on");
    cell.next_state = storage.text("next_state");
  }

  // The next state as an expression, checked against the pins below
  std::string next_key = latch ? "data_in" : "next_state";
  try {
    cell.next_state_expr = BoolExpr::parse(latch ? cell.data_in : cell.next_state);
  } catch (const std::invalid_argument& failure) {
    throw input_error(path, storage.line(next_key), next_key + ": " + failure.what());
  }

  // Pins
  std::set<std::string> pin_names;
  for (const toml::table* table : top.tables("pin")) {
    std::string where = " in [[pin]] at line " + std::to_string(line_of(*table));
    Fields fields(path, *table, where, line_of(*table));
    fields.only({"name", "direction", "clock", "function"});
    PinConfig pin;
    pin.name = fields.text("name");
    pin.direction = fields.word("direction", {"input", "output"});
    pin.clock = fields.flag_or("clock", false);
    if (pin.direction == "output") {
      pin.function = fields.text("function");
      if (pin.clock) throw input_error(path, fields.line("clock"), "an output cannot be a clock" + where);
    } else if (fields.find("function")) {
      throw input_error(path, fields.line("function"), "only outputs have a function" + where);
    }
    if (!pin_names.insert(pin.name).second)
      throw input_error(path, fields.line("name"), "pin " + pin.name + " declared twice");
    cell.pins.push_back(pin);
  }
  if (!pin_names.count(cell.output))
    throw input_error(path, top.line("output"), "output " + cell.output + " is not a declared pin");
  if (cell.pin(cell.output).direction != "output")
    throw input_error(path, top.line("output"), "output " + cell.output + " is not an output pin");

  // Storage clock
  std::string clock_key = latch ? "enable" : "clocked_on";
  const std::string& clock_text = latch ? cell.enable : cell.clocked_on;
  int clock_line = storage.line(clock_key);
  bool complement = clock_text.front() == '!';
  std::string clock_name = complement ? clock_text.substr(1) : clock_text;
  if (!plain_pin_name(clock_name))
    throw input_error(path, clock_line,
                      clock_key + " \"" + clock_text +
                          "\" must be one clock pin or its complement, e.g. \"CLK\" or \"!CLK\"");
  if (!pin_names.count(clock_name))
    throw input_error(path, clock_line, clock_key + " names pin " + clock_name + ", which is not declared");
  if (!cell.pin(clock_name).clock)
    throw input_error(path, clock_line, clock_key + " names pin " + clock_name + ", which is not a clock pin");
  cell.storage_clock.pin = clock_name;

  // A latch enabled by "CLK" is open while CLK is high, so it stores on the falling edge
  cell.storage_clock.falling = latch ? !complement : complement;

  // Latch data
  if (latch) {
    int line = storage.line("data_in");
    if (!pin_names.count(cell.data_in))
      throw input_error(path, line, "data_in names pin " + cell.data_in + ", which is not declared");
    if (cell.pin(cell.data_in).direction != "input")
      throw input_error(path, line, "data_in names pin " + cell.data_in + ", which is not an input");
    if (cell.pin(cell.data_in).clock)
      throw input_error(path, line, "data_in names pin " + cell.data_in + ", which is a clock pin");
  }

  for (const std::string& name : cell.next_state_expr.names())
    if (!pin_names.count(name) || cell.pin(name).direction != "input" || cell.pin(name).clock)
      throw input_error(path, storage.line(next_key),
                        next_key + " names " + name + ", which is not a declared data input");

  // Arcs
  for (const toml::table* table : top.tables("arc")) {
    std::string where = " in [[arc]] at line " + std::to_string(line_of(*table));
    Fields fields(path, *table, where, line_of(*table));
    fields.only({"kind", "pin", "related_pin", "timing_type", "timing_sense", "side"});
    ArcConfig arc;
    arc.kind = fields.word("kind", {"delay", "constraint"});
    arc.pin = fields.text("pin");
    arc.related_pin = fields.text("related_pin");
    for (const char* key : {"pin", "related_pin"}) {
      std::string pin_name = fields.text(key);
      if (!pin_names.count(pin_name))
        throw input_error(path, fields.line(key), "pin " + pin_name + " is not declared" + where);
    }

    if (arc.kind == "delay") {
      arc.timing_type = fields.word("timing_type", {"rising_edge", "falling_edge", "combinational"});
      arc.timing_sense = fields.word("timing_sense", {"positive_unate", "negative_unate", "non_unate"});
      if (cell.pin(arc.pin).direction != "output")
        throw input_error(path, fields.line("pin"), "delay arc pin " + arc.pin + " is not an output" + where);
    } else {
      arc.timing_type =
          fields.word("timing_type", {"setup_rising", "hold_rising", "setup_falling", "hold_falling"});
      if (fields.find("timing_sense"))
        throw input_error(path, fields.line("timing_sense"),
                          "timing_sense applies to delay arcs only" + where);
      if (cell.pin(arc.pin).direction != "input")
        throw input_error(path, fields.line("pin"),
                          "constraint arc pin " + arc.pin + " is not an input" + where);
    }

    // Data through an open latch
    bool combinational = arc.timing_type == "combinational";
    if (combinational) {
      if (!latch)
        throw input_error(path, fields.line("timing_type"),
                          "timing_type combinational needs [storage] kind = \"latch\", not \"" + cell.storage +
                              "\"" + where);
      if (arc.related_pin != cell.data_in)
        throw input_error(path, fields.line("related_pin"),
                          "related_pin " + arc.related_pin + " of a combinational arc must be data_in " +
                              cell.data_in + where);
      if (arc.timing_sense == "non_unate")
        throw input_error(path, fields.line("timing_sense"),
                          "a combinational arc is positive_unate or negative_unate, not non_unate" + where);
    } else if (!cell.pin(arc.related_pin).clock) {
      throw input_error(path, fields.line("related_pin"),
                        "related_pin " + arc.related_pin + " is not a clock pin" + where);
    }

    // The arc must time the edge that loads the storage, or a latch's delay arc the edge that opens it
    if (!combinational && arc.related_pin == cell.storage_clock.pin) {
      bool opening = latch && arc.kind == "delay";
      bool expected_falling = cell.storage_clock.falling != opening;
      if (falling_type(arc.timing_type) != expected_falling) {
        std::string store = cell.storage_clock.falling ? "falling" : "rising";
        std::string open = cell.storage_clock.falling ? "rising" : "falling";
        if (latch)
          throw input_error(path, fields.line("timing_type"),
                            "timing_type " + arc.timing_type + " disagrees with enable \"" + cell.enable +
                                "\", which opens the latch on the " + open + " edge of " +
                                cell.storage_clock.pin + " and closes it on the " + store +
                                " edge, so delay arcs from it must be " + open + "_edge and constraint arcs setup_" +
                                store + " or hold_" + store + where);
        throw input_error(path, fields.line("timing_type"),
                          "timing_type " + arc.timing_type + " disagrees with clocked_on \"" +
                              cell.clocked_on + "\", which stores on the " + store + " edge of " +
                              cell.storage_clock.pin + ", so arcs from it must be " + store + "_edge, setup_" +
                              store + " or hold_" + store + where);
      }
    }
    arc.sides = read_side_states(path, cell, arc, *table, where);
    cell.arcs.push_back(arc);
  }

  // Pulse widths of the storage clock
  if (top.find("pulse")) {
    for (const toml::table* table : top.tables("pulse")) cell.pulses.push_back(read_pulse(path, cell, *table));
    if (cell.pulses.size() > 1)
      throw input_error(path, cell.pulses[1].line, "a cell has one [[pulse]] table, for its storage clock");
  }

  // Each group is one ledger part, so two arcs must never share one.
  std::set<std::string> seen;
  for (const std::string& group : cell.groups())
    if (!seen.insert(group).second) throw input_error(path, 0, "two arcs give the same group " + group);

  return cell;
}

}  // namespace pl
