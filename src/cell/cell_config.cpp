#include "cell/cell_config.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <set>
#include <utility>

#include <toml++/toml.hpp>

#include "common/error.h"

namespace pl {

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

CellConfig read_cell_config(const std::string& path) {
  toml::table document = parse(path);
  CellConfig cell;
  cell.path = path;

  // Top level
  Fields top(path, document, "", 0);
  top.only({"name", "flavour", "netlist", "liberty", "lef", "output", "output_inverted",
            "nominal_delay_ps", "storage", "pin", "arc"});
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

  // Arcs
  for (const toml::table* table : top.tables("arc")) {
    std::string where = " in [[arc]] at line " + std::to_string(line_of(*table));
    Fields fields(path, *table, where, line_of(*table));
    fields.only({"kind", "pin", "related_pin", "timing_type", "timing_sense"});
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
    cell.arcs.push_back(arc);
  }

  // Each group is one ledger part, so two arcs must never share one.
  std::set<std::string> seen;
  for (const std::string& group : cell.groups())
    if (!seen.insert(group).second) throw input_error(path, 0, "two arcs give the same group " + group);

  return cell;
}

}  // namespace pl
