#include "kit/liberty_header.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <stdexcept>
#include <sstream>

#include "cell/cell_config.h"
#include "common/error.h"

namespace pl {

namespace {

struct Token {
  enum Kind { Word, String, Punct, End } kind = End;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(std::string path, std::string text) : path_(std::move(path)), text_(std::move(text)) {}

  const std::string& path() const { return path_; }

  Token next() {
    if (has_peeked_) {
      has_peeked_ = false;
      return peeked_;
    }
    return scan();
  }

  const Token& peek() {
    if (!has_peeked_) {
      peeked_ = scan();
      has_peeked_ = true;
    }
    return peeked_;
  }

 private:
  static bool is_punct(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
  }

  // Backslash, trailing blanks, newline
  bool at_continuation() const {
    if (text_[position_] != '\\') return false;
    size_t i = position_ + 1;
    while (i < text_.size() && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r')) ++i;
    return i >= text_.size() || text_[i] == '\n';
  }

  void skip_blanks() {
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '\n') {
        ++line_;
        ++position_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
        ++position_;
      } else if (at_continuation()) {
        ++position_;
      } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
        int opened = line_;
        size_t close = text_.find("*/", position_ + 2);
        if (close == std::string::npos) throw input_error(path_, opened, "comment is never closed");
        for (size_t i = position_; i < close; ++i) line_ += text_[i] == '\n';
        position_ = close + 2;
      } else {
        return;
      }
    }
  }

  Token scan() {
    skip_blanks();
    Token token;
    token.line = line_;
    if (position_ >= text_.size()) return token;

    char c = text_[position_];
    if (is_punct(c)) {
      token.kind = Token::Punct;
      token.text = std::string(1, c);
      ++position_;
    } else if (c == '"') {
      token.kind = Token::String;
      ++position_;
      while (true) {
        if (position_ >= text_.size()) throw input_error(path_, token.line, "string is never closed");
        char d = text_[position_];
        if (d == '"') break;
        if (d == '\\' && at_continuation()) {
          ++position_;
          continue;
        }
        if (d == '\\' && position_ + 1 < text_.size() && text_[position_ + 1] == '"') {
          token.text.push_back('"');
          position_ += 2;
          continue;
        }
        if (d == '\n') ++line_;
        token.text.push_back(d);
        ++position_;
      }
      ++position_;
    } else {
      token.kind = Token::Word;
      while (position_ < text_.size()) {
        char d = text_[position_];
        if (std::isspace(static_cast<unsigned char>(d)) || is_punct(d) || d == '"' || d == '\\') break;
        if (d == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') break;
        token.text.push_back(d);
        ++position_;
      }
      if (token.text.empty()) throw input_error(path_, line_, std::string("unexpected '") + c + "'");
    }
    return token;
  }

  std::string path_;
  std::string text_;
  size_t position_ = 0;
  int line_ = 1;
  Token peeked_;
  bool has_peeked_ = false;
};

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // one for a simple attribute, the arguments of a complex one
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  int line = 0;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;

  const Attribute* attribute(const std::string& name) const {
    for (const Attribute& attribute : attributes) {
      if (attribute.name == name) return &attribute;
    }
    return nullptr;
  }

  std::string simple(const std::string& name, const std::string& fallback = "") const {
    const Attribute* found = attribute(name);
    return found && !found->complex && !found->values.empty() ? found->values.front() : fallback;
  }
};

std::string describe(const Token& token) {
  if (token.kind == Token::End) return "the end of the file";
  if (token.kind == Token::String) return "\"" + token.text + "\"";
  return "'" + token.text + "'";
}

bool is_punct(const Token& token, char c) { return token.kind == Token::Punct && token.text[0] == c; }

// What to do with the cell groups of the library
struct CellFilter {
  bool stop_at_first = false;  // header only
  std::string wanted;          // parse this cell, skip the others
};

class Parser {
 public:
  Parser(Lexer& lexer, CellFilter filter) : lexer_(lexer), filter_(std::move(filter)) {}

  Group library() {
    Token keyword = lexer_.next();
    if (keyword.kind != Token::Word || keyword.text != "library") {
      throw input_error(lexer_.path(), keyword.line, "expected 'library' but found " + describe(keyword));
    }
    Group group = group_header(keyword);
    if (!is_punct(lexer_.next(), '{')) throw input_error(lexer_.path(), group.line, "library has no '{'");
    body(group, 1);

    if (!stopped_) {
      Token after = lexer_.next();
      if (after.kind != Token::End) {
        throw input_error(lexer_.path(), after.line,
                          describe(after) + " after the library group closed; unbalanced braces");
      }
    }
    return group;
  }

  bool stopped() const { return stopped_; }

 private:
  Group group_header(const Token& keyword) {
    Group group;
    group.type = keyword.text;
    group.line = keyword.line;
    Token open = lexer_.next();
    if (!is_punct(open, '(')) {
      throw input_error(lexer_.path(), open.line, "expected '(' after " + keyword.text);
    }
    group.names = arguments(keyword);
    return group;
  }

  // Comma-separated arguments up to the closing parenthesis
  std::vector<std::string> arguments(const Token& keyword) {
    std::vector<std::string> values;
    bool expect_value = true;
    while (true) {
      Token token = lexer_.next();
      if (is_punct(token, ')')) return values;
      if (is_punct(token, ',') && !expect_value) {
        expect_value = true;
        continue;
      }
      if ((token.kind == Token::Word || token.kind == Token::String) && expect_value) {
        values.push_back(token.text);
        expect_value = false;
        continue;
      }
      if ((token.kind == Token::Word || token.kind == Token::String) && !expect_value) {
        values.back() += " " + token.text;
        continue;
      }
      throw input_error(lexer_.path(), token.line,
                        "unexpected " + describe(token) + " in the arguments of " + keyword.text +
                            " (line " + std::to_string(keyword.line) + ")");
    }
  }

  void skip_group(const Group& group) {
    int depth = 1;
    while (depth > 0) {
      Token token = lexer_.next();
      if (token.kind == Token::End) {
        throw input_error(lexer_.path(), group.line,
                          group.type + " group is never closed; unbalanced braces");
      }
      if (is_punct(token, '{')) ++depth;
      if (is_punct(token, '}')) --depth;
    }
  }

  void body(Group& group, int depth) {
    while (!stopped_) {
      Token token = lexer_.next();
      if (is_punct(token, '}')) return;
      if (token.kind == Token::End) {
        throw input_error(lexer_.path(), group.line,
                          group.type + " group is never closed; unbalanced braces");
      }
      if (is_punct(token, ';')) continue;
      if (token.kind != Token::Word) {
        throw input_error(lexer_.path(), token.line, "unexpected " + describe(token));
      }
      statement(group, token, depth);
    }
  }

  void statement(Group& group, const Token& keyword, int depth) {
    Token next = lexer_.next();

    // Simple attribute
    if (is_punct(next, ':')) {
      Token value = lexer_.next();
      if (value.kind != Token::Word && value.kind != Token::String) {
        throw input_error(lexer_.path(), value.line, "attribute " + keyword.text + " has no value");
      }
      Attribute attribute{keyword.text, {value.text}, false, keyword.line};
      while (lexer_.peek().kind == Token::Word && lexer_.peek().line == value.line) {
        attribute.values.front() += " " + lexer_.next().text;
      }
      const Token& end = lexer_.peek();
      if (is_punct(end, ';')) {
        lexer_.next();
      } else if (end.line == value.line && end.kind != Token::End) {
        throw input_error(lexer_.path(), end.line,
                          "expected ';' after attribute " + keyword.text + " but found " + describe(end));
      }
      group.attributes.push_back(std::move(attribute));
      return;
    }

    if (!is_punct(next, '(')) {
      throw input_error(lexer_.path(), next.line,
                        "expected ':' or '(' after " + keyword.text + " but found " + describe(next));
    }
    std::vector<std::string> values = arguments(keyword);

    // Complex attribute
    if (!is_punct(lexer_.peek(), '{')) {
      if (is_punct(lexer_.peek(), ';')) lexer_.next();
      group.attributes.push_back({keyword.text, std::move(values), true, keyword.line});
      return;
    }
    lexer_.next();

    Group child;
    child.type = keyword.text;
    child.names = std::move(values);
    child.line = keyword.line;

    if (keyword.text == "cell") {
      if (depth != 1) {
        throw input_error(lexer_.path(), keyword.line,
                          "cell group inside the " + group.type + " group of line " +
                              std::to_string(group.line) + "; unbalanced braces");
      }
      if (filter_.stop_at_first) {
        stopped_ = true;
        return;
      }
      std::string name = child.names.empty() ? "" : child.names.front();
      if (name != filter_.wanted) {
        skip_group(child);
        return;
      }
      body(child, depth + 1);
      group.groups.push_back(std::move(child));
      stopped_ = true;
      return;
    }

    body(child, depth + 1);
    group.groups.push_back(std::move(child));
  }

  Lexer& lexer_;
  CellFilter filter_;
  bool stopped_ = false;
};

std::string read_whole(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw input_error(path, 0, "cannot open the Liberty file");
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

Group parse(const std::string& path, CellFilter filter) {
  Lexer lexer(path, read_whole(path));
  Parser parser(lexer, std::move(filter));
  return parser.library();
}

bool parse_number(const std::string& text, double& value) {
  const char* begin = text.c_str();
  while (std::isspace(static_cast<unsigned char>(*begin))) ++begin;
  if (*begin == '\0') return false;
  char* end = nullptr;
  value = std::strtod(begin, &end);
  if (end == begin) return false;
  while (std::isspace(static_cast<unsigned char>(*end))) ++end;
  return *end == '\0' && std::isfinite(value);
}

double number_at(const std::string& path, int line, const std::string& what, const std::string& text) {
  double value = 0;
  if (!parse_number(text, value)) throw input_error(path, line, what + " is not a number: '" + text + "'");
  return value;
}

// "5, 10, 20" and the like; several strings are joined
std::vector<double> number_list(const std::string& path, const Attribute& attribute) {
  std::vector<double> numbers;
  for (const std::string& text : attribute.values) {
    bool blank = text.find_first_not_of(" \t\n\r") == std::string::npos;
    if (blank) continue;
    size_t start = 0;
    while (true) {
      size_t comma = text.find(',', start);
      std::string piece = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
      numbers.push_back(number_at(path, attribute.line, attribute.name + " entry", piece));
      if (comma == std::string::npos) break;
      start = comma + 1;
    }
  }
  return numbers;
}

size_t suffix_index(const std::string& name, const std::string& prefix) {
  if (name.compare(0, prefix.size(), prefix) != 0 || name.size() == prefix.size()) return 0;
  size_t index = 0;
  for (size_t i = prefix.size(); i < name.size(); ++i) {
    if (!std::isdigit(static_cast<unsigned char>(name[i]))) return 0;
    index = index * 10 + static_cast<size_t>(name[i] - '0');
  }
  return index;
}

bool is_template(const Group& group) {
  return group.type == "lu_table_template" || group.type == "power_lut_template";
}

TableTemplate read_template(const std::string& path, const Group& group) {
  TableTemplate result;
  result.group = group.type;
  if (group.names.size() != 1) throw input_error(path, group.line, group.type + " needs one name");
  result.name = group.names.front();
  for (const Attribute& attribute : group.attributes) {
    if (size_t n = suffix_index(attribute.name, "variable_"); n > 0 && !attribute.complex) {
      if (result.variables.size() < n) result.variables.resize(n);
      result.variables[n - 1] = attribute.values.front();
    } else if (size_t n = suffix_index(attribute.name, "index_"); n > 0 && attribute.complex) {
      if (result.indices.size() < n) result.indices.resize(n);
      result.indices[n - 1] = number_list(path, attribute);
    }
  }
  return result;
}

OperatingConditions read_conditions(const std::string& path, const Group& group) {
  OperatingConditions conditions;
  if (group.names.size() != 1) throw input_error(path, group.line, "operating_conditions needs one name");
  conditions.name = group.names.front();
  auto field = [&](const std::string& name) {
    const Attribute* attribute = group.attribute(name);
    if (!attribute || attribute->complex) {
      throw input_error(path, group.line, "operating_conditions " + conditions.name + " has no " + name);
    }
    return number_at(path, attribute->line, name, attribute->values.front());
  };
  conditions.process = field("process");
  conditions.temperature = field("temperature");
  conditions.voltage = field("voltage");
  return conditions;
}

const Group* find_pin(const Group& group, const std::string& pin) {
  for (const Group& child : group.groups) {
    if (child.type == "pin") {
      for (const std::string& name : child.names) {
        if (name == pin) return &child;
      }
    } else if (child.type == "bus" || child.type == "bundle") {
      if (const Group* found = find_pin(child, pin)) return found;
    }
  }
  return nullptr;
}

}  // namespace

double LibertyHeader::number(const std::string& attribute) const {
  auto found = attributes.find(attribute);
  if (found == attributes.end()) throw input_error(path, 0, "the header has no attribute " + attribute);
  auto line = attribute_lines.find(attribute);
  return number_at(path, line == attribute_lines.end() ? 0 : line->second, attribute, found->second);
}

const TableTemplate& LibertyHeader::table_template(const std::string& name) const {
  auto found = templates.find(name);
  if (found == templates.end()) throw input_error(path, 0, "the header has no table template " + name);
  return found->second;
}

const OperatingConditions& LibertyHeader::default_conditions() const {
  auto name = attributes.find("default_operating_conditions");
  if (name == attributes.end()) throw input_error(path, 0, "the header has no default_operating_conditions");
  for (const OperatingConditions& conditions : operating_conditions) {
    if (conditions.name == name->second) return conditions;
  }
  throw input_error(path, attribute_lines.at("default_operating_conditions"),
                    "default_operating_conditions names " + name->second + ", which the header does not define");
}

LibertyHeader read_liberty_header(const std::string& path) {
  CellFilter filter;
  filter.stop_at_first = true;
  Group library = parse(path, filter);

  LibertyHeader header;
  header.path = path;
  if (library.names.size() != 1) throw input_error(path, library.line, "library needs one name");
  header.library_name = library.names.front();

  for (const Attribute& attribute : library.attributes) {
    if (!attribute.complex) {
      header.attributes[attribute.name] = attribute.values.front();
      header.attribute_lines[attribute.name] = attribute.line;
    } else if (attribute.name == "voltage_map") {
      if (attribute.values.size() != 2) throw input_error(path, attribute.line, "voltage_map needs a name and a value");
      header.voltage_map[attribute.values[0]] =
          number_at(path, attribute.line, "voltage_map " + attribute.values[0], attribute.values[1]);
    } else if (attribute.name == "capacitive_load_unit") {
      if (attribute.values.size() != 2) {
        throw input_error(path, attribute.line, "capacitive_load_unit needs a scale and a unit");
      }
      header.capacitive_load_scale = number_at(path, attribute.line, "capacitive_load_unit", attribute.values[0]);
      header.capacitive_load_unit = attribute.values[1];
    }
  }

  for (const Group& group : library.groups) {
    if (group.type == "operating_conditions") {
      header.operating_conditions.push_back(read_conditions(path, group));
    } else if (is_template(group)) {
      TableTemplate table = read_template(path, group);
      std::string name = table.name;
      if (!header.templates.emplace(name, std::move(table)).second) {
        throw input_error(path, group.line, "table template " + name + " is defined twice");
      }
    }
  }
  return header;
}

// Indices and values of one table group of a parsed library
static KitTable table_values(const std::string& path, const Group& library, const Group& values_group_ref,
                      const std::string& table) {
  const Group* values_group = &values_group_ref;
  // Indices from the table, or else from its template
  const Group* template_group = nullptr;
  if (!values_group->names.empty()) {
    for (const Group& group : library.groups) {
      if (is_template(group) && group.names.size() == 1 && group.names.front() == values_group->names.front()) {
        template_group = &group;
      }
    }
  }
  auto index = [&](const std::string& name) -> std::vector<double> {
    if (const Attribute* attribute = values_group->attribute(name)) return number_list(path, *attribute);
    if (template_group) {
      if (const Attribute* attribute = template_group->attribute(name)) return number_list(path, *attribute);
    }
    return {};
  };

  KitTable result;
  result.index_1 = index("index_1");
  result.index_2 = index("index_2");

  const Attribute* values = values_group->attribute("values");
  if (!values || !values->complex) throw input_error(path, values_group->line, table + " has no values");
  for (const std::string& row : values->values) {
    Attribute single{values->name, {row}, true, values->line};
    result.values.push_back(number_list(path, single));
  }

  // Shape against the indices
  size_t rows = result.index_2.empty() ? 1 : result.index_1.size();
  size_t columns = result.index_2.empty() ? std::max<size_t>(result.index_1.size(), 1) : result.index_2.size();
  bool fits = result.values.size() == rows;
  for (const std::vector<double>& row : result.values) fits = fits && row.size() == columns;
  if (!fits) {
    throw input_error(path, values->line,
                      table + " values do not match its indices (" + std::to_string(rows) + " x " +
                          std::to_string(columns) + " expected)");
  }
  return result;
}

// The one cell that the filtered parse kept
static const Group& find_cell(const std::string& path, const Group& library, const std::string& cell) {
  const Group* cell_group = nullptr;
  for (const Group& group : library.groups) {
    if (group.type == "cell") cell_group = &group;
  }
  if (!cell_group) throw input_error(path, 0, "no cell " + cell + " in the library");
  return *cell_group;
}

bool same_condition(const std::string& a, const std::string& b) {
  BoolExpr left = BoolExpr::parse(a);
  BoolExpr right = BoolExpr::parse(b);
  std::vector<std::string> names = left.names();
  for (const std::string& name : right.names())
    if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);
  if (names.size() > 16) throw std::invalid_argument("conditions over more than 16 pins");
  for (unsigned mask = 0; mask < (1u << names.size()); ++mask) {
    std::map<std::string, bool> levels;
    for (std::size_t k = 0; k < names.size(); ++k) levels[names[k]] = (mask >> k) & 1u;
    if (left.eval(levels) != right.eval(levels)) return false;
  }
  return true;
}

KitTable read_kit_table(const std::string& path, const std::string& cell, const std::string& pin,
                        const std::string& related_pin, const std::string& timing_type,
                        const std::string& table, const std::string& when) {
  CellFilter filter;
  filter.wanted = cell;
  Group library = parse(path, filter);
  const Group* cell_group = &find_cell(path, library, cell);

  const Group* pin_group = find_pin(*cell_group, pin);
  if (!pin_group) throw input_error(path, cell_group->line, "cell " + cell + " has no pin " + pin);

  // The timing group of the arc
  const Group* timing = nullptr;
  std::string arcs;
  for (const Group& group : pin_group->groups) {
    if (group.type != "timing") continue;
    std::string related = group.simple("related_pin");
    std::string type = group.simple("timing_type", "combinational");
    std::string condition = group.simple("when");
    bool same_when = false;
    try {
      same_when = condition.empty() || when.empty() ? condition == when : same_condition(condition, when);
    } catch (const std::invalid_argument& failure) {
      throw input_error(path, group.line, "when \"" + condition + "\": " + failure.what());
    }
    if (related == related_pin && type == timing_type && same_when) {
      timing = &group;
      break;
    }
    arcs += (arcs.empty() ? "" : ", ") + related + "/" + type + (condition.empty() ? "" : " when " + condition);
  }
  if (!timing) {
    throw input_error(path, pin_group->line,
                      "cell " + cell + " pin " + pin + " has no timing group with related_pin " + related_pin +
                          " and timing_type " + timing_type + (when.empty() ? " without when" : " when " + when) +
                          " (found: " + (arcs.empty() ? "none" : arcs) + ")");
  }

  const Group* values_group = nullptr;
  for (const Group& group : timing->groups) {
    if (group.type == table) {
      values_group = &group;
      break;
    }
  }
  if (!values_group) {
    throw input_error(path, timing->line,
                      "cell " + cell + " pin " + pin + " " + related_pin + "/" + timing_type + " has no " + table);
  }

  return table_values(path, library, *values_group, table);
}

std::vector<LibraryConstraint> read_constraint_tables(const std::string& path, const std::string& cell) {
  CellFilter filter;
  filter.wanted = cell;
  Group library = parse(path, filter);
  const Group* cell_group = &find_cell(path, library, cell);

  // Every setup and hold group of every pin, with the template variables of each table
  std::vector<LibraryConstraint> tables;
  for (const Group& pin : cell_group->groups) {
    if (pin.type != "pin") continue;
    for (const Group& timing : pin.groups) {
      if (timing.type != "timing") continue;
      std::string timing_type = timing.simple("timing_type", "combinational");
      if (timing_type.rfind("setup_", 0) != 0 && timing_type.rfind("hold_", 0) != 0) continue;
      std::string related_pin = timing.simple("related_pin");
      if (related_pin.empty()) throw input_error(path, timing.line, timing_type + " group has no related_pin");
      int found = 0;
      for (const Group& values_group : timing.groups) {
        if (values_group.type != "rise_constraint" && values_group.type != "fall_constraint") continue;
        for (const std::string& pin_name : pin.names) {
          LibraryConstraint item;
          item.pin = pin_name;
          item.related_pin = related_pin;
          item.timing_type = timing_type;
          item.table = values_group.type;
          item.line = values_group.line;
          if (!values_group.names.empty()) {
            item.template_name = values_group.names.front();
            for (const Group& group : library.groups) {
              if (is_template(group) && group.names.size() == 1 && group.names.front() == item.template_name)
                item.variables = read_template(path, group).variables;
            }
          }
          item.values = table_values(path, library, values_group, values_group.type);
          tables.push_back(std::move(item));
        }
        ++found;
      }
      if (found == 0) throw input_error(path, timing.line, timing_type + " group has no rise_constraint or fall_constraint");
    }
  }
  return tables;
}

std::vector<KitLeakageState> read_leakage_states(const std::string& path, const std::string& cell,
                                                 const std::string& pg_pin) {
  CellFilter filter;
  filter.wanted = cell;
  Group library = parse(path, filter);
  const Group& cell_group = find_cell(path, library, cell);

  std::vector<KitLeakageState> states;
  for (const Group& group : cell_group.groups) {
    if (group.type != "leakage_power") continue;
    const Attribute* related = group.attribute("related_pg_pin");
    if (!related || related->complex || related->values.front().empty())
      throw input_error(path, group.line, "leakage_power group of " + cell + " has no related_pg_pin");
    if (related->values.front() != pg_pin) continue;
    const Attribute* when = group.attribute("when");
    if (!when) continue;
    if (when->complex || when->values.front().find_first_not_of(" \t") == std::string::npos)
      throw input_error(path, when->line, "leakage_power group of " + cell + " has an empty when");
    states.push_back({when->values.front(), when->line});
  }
  if (states.empty())
    throw input_error(path, cell_group.line,
                      "cell " + cell + " has no leakage_power group with related_pg_pin " + pg_pin + " and a when");
  return states;
}

}  // namespace pl
