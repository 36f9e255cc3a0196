#include "spice/deck_template.h"

#include <cctype>

#include "common/error.h"
#include "deck_templates.h"

namespace pl {

namespace {

InputError template_error(const std::string& name, int line, const std::string& message) {
  return InputError(name + ":" + std::to_string(line) + ": " + message);
}

struct Field {
  std::size_t begin = 0;  // at '{'
  std::size_t end = 0;    // after '}'
  std::string name;
};

std::vector<Field> fields_of(const std::string& name, int number, const std::string& line) {
  std::vector<Field> found;
  std::size_t at = 0;
  while (at < line.size()) {
    std::size_t open = line.find_first_of("{}", at);
    if (open == std::string::npos) break;
    if (line[open] == '}') throw template_error(name, number, "'}' without an opening '{'");
    std::size_t close = line.find_first_of("{}", open + 1);
    if (close == std::string::npos || line[close] == '{')
      throw template_error(name, number, "field opened at column " + std::to_string(open + 1) + " is not closed");
    std::string field = line.substr(open + 1, close - open - 1);
    bool word = !field.empty();
    for (unsigned char c : field) word = word && (std::islower(c) || std::isdigit(c) || c == '_');
    if (!word) throw template_error(name, number, "field {" + field + "} is not a lower-case name");
    found.push_back({open, close + 1, field});
    at = close + 1;
  }
  return found;
}

const std::set<std::string> kCommonFields = {
    "title", "temperature", "models",     "netlist", "vdd",         "clock_node", "clock_pwl", "data_node",
    "data_pwl", "ports",     "cell",      "output_node", "load_ff", "step",       "stop",      "max_step",
    "osdi",     "held_sources"};

std::set<std::string> with_common(std::set<std::string> own) {
  own.insert(kCommonFields.begin(), kCommonFields.end());
  return own;
}

const std::map<std::string, std::set<std::string>>& kind_fields() {
  static const std::map<std::string, std::set<std::string>> fields = {
      {"constraint", with_common({"clock_pin", "output_pin", "mid", "clock_edge", "output_edge", "final_at"})},
      {"delay", with_common({"clock_pin", "output_pin", "mid", "clock_edge", "a_edge", "b_edge", "a_from",
                             "a_to", "b_from", "b_to"})},
      {"capacitance", with_common({"measured_node", "rise_from", "rise_to", "fall_from", "fall_to"})},
      {"closing", with_common({"data_pin", "output_pin", "mid", "data_edge", "output_edge", "final_at"})},
      {"glitch", with_common({"output_pin", "window_from", "final_at"})},
      {"transparent", with_common({"input_pin", "output_pin", "mid", "a_edge", "b_edge", "a_from", "a_to",
                                   "b_from", "b_to"})}};
  return fields;
}

}  // namespace

DeckTemplate parse_deck_template(const std::string& name, const std::string& text,
                                 const std::set<std::string>& fields) {
  DeckTemplate deck;
  deck.name = name;
  std::size_t begin = 0;
  while (begin < text.size()) {
    std::size_t end = text.find('\n', begin);
    if (end == std::string::npos) end = text.size();
    deck.lines.push_back(text.substr(begin, end - begin));
    begin = end + 1;
  }
  if (deck.lines.empty() || deck.lines.front().rfind("* ", 0) != 0 ||
      deck.lines.front().find("{title}") == std::string::npos)
    throw template_error(name, 1, "no title line (the first line must be '* {title}')");

  // Fields, then the analysis: one .tran, with only .meas, .control and .end after it
  std::set<std::string> used;
  int tran_line = 0;
  for (std::size_t i = 0; i < deck.lines.size(); ++i) {
    int number = static_cast<int>(i) + 1;
    const std::string& line = deck.lines[i];
    for (const Field& field : fields_of(name, number, line)) {
      if (!fields.count(field.name)) throw template_error(name, number, "unknown field {" + field.name + "}");
      used.insert(field.name);
    }
    if (line.rfind(".tran ", 0) == 0) {
      if (tran_line) throw template_error(name, number, "second .tran line (the first is at line " +
                                                            std::to_string(tran_line) + ")");
      tran_line = number;
    } else if (!tran_line && (line.rfind(".meas", 0) == 0 || line.rfind(".control", 0) == 0)) {
      throw template_error(name, number, line.substr(0, line.find(' ')) + " before the .tran line");
    }
  }
  if (!tran_line) throw template_error(name, static_cast<int>(deck.lines.size()), "no .tran line");
  if (deck.lines.back() != ".end") throw template_error(name, static_cast<int>(deck.lines.size()), "last line is not .end");
  for (const std::string& field : fields)
    if (!used.count(field))
      throw template_error(name, static_cast<int>(deck.lines.size()), "field {" + field + "} is never used");
  return deck;
}

std::string fill_deck_template(const DeckTemplate& deck, const std::map<std::string, std::string>& values) {
  std::string text;
  for (std::size_t i = 0; i < deck.lines.size(); ++i) {
    const std::string& line = deck.lines[i];
    std::size_t at = 0;
    // A line that is one field alone, filled with nothing, is left out (no held inputs)
    std::vector<Field> line_fields = fields_of(deck.name, static_cast<int>(i) + 1, line);
    if (line_fields.size() == 1 && line_fields.front().begin == 0 && line_fields.front().end == line.size()) {
      auto value = values.find(line_fields.front().name);
      if (value != values.end() && value->second.empty()) continue;
    }
    for (const Field& field : line_fields) {
      auto value = values.find(field.name);
      if (value == values.end())
        throw template_error(deck.name, static_cast<int>(i) + 1, "field {" + field.name + "} left unfilled");
      text += line.substr(at, field.begin - at) + value->second;
      at = field.end;
    }
    text += line.substr(at) + "\n";
  }
  return text;
}

const std::set<std::string>& deck_fields(const std::string& kind) {
  auto found = kind_fields().find(kind);
  if (found == kind_fields().end()) throw InputError("no deck template of kind '" + kind + "'");
  return found->second;
}

const DeckTemplate& deck_template(const std::string& kind) {
  static const std::map<std::string, DeckTemplate> parsed = [] {
    std::map<std::string, DeckTemplate> decks;
    for (const auto& [kind_name, fields] : kind_fields()) {
      std::string name = "decks/" + kind_name + ".sp";
      auto text = kDeckTemplates.find(name);
      if (text == kDeckTemplates.end()) throw InputError(name + ": template not built into the tool");
      decks.emplace(kind_name, parse_deck_template(name, text->second, fields));
    }
    return decks;
  }();
  auto found = parsed.find(kind);
  if (found == parsed.end()) throw InputError("no deck template of kind '" + kind + "'");
  return found->second;
}

}  // namespace pl
