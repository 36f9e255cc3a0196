#include "kit/netlist.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string_view>

#include "common/error.h"

namespace pl {

namespace {

struct Line {
  std::string_view text;
  int number = 0;
};

struct Definition {
  std::string name;
  size_t first = 0;  // index of the .subckt line
  size_t last = 0;   // index of the .ends line
};

std::string lower(std::string_view text) {
  std::string result(text);
  for (char& c : result) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return result;
}

std::string_view trim_left(std::string_view text) {
  size_t start = 0;
  while (start < text.size() && (text[start] == ' ' || text[start] == '\t')) ++start;
  return text.substr(start);
}

bool is_space(char c) { return c == ' ' || c == '\t'; }

// Keyword at the start of a line, in either case, followed by a blank or the line end
bool starts_with_keyword(std::string_view line, std::string_view keyword) {
  line = trim_left(line);
  if (line.size() < keyword.size()) return false;
  for (size_t i = 0; i < keyword.size(); ++i) {
    if (std::tolower(static_cast<unsigned char>(line[i])) != keyword[i]) return false;
  }
  return line.size() == keyword.size() || is_space(line[keyword.size()]);
}

bool is_comment(std::string_view line) {
  line = trim_left(line);
  return line.empty() || line[0] == '*';
}

bool is_continuation(std::string_view line) {
  line = trim_left(line);
  return !line.empty() && line[0] == '+';
}

struct Token {
  size_t begin = 0;
  size_t end = 0;
};

// Tokens of one physical line up to its inline comment ($ or ;)
std::vector<Token> tokens_of(std::string_view line) {
  std::vector<Token> tokens;
  size_t i = 0;
  while (i < line.size()) {
    while (i < line.size() && is_space(line[i])) ++i;
    if (i >= line.size() || line[i] == '$' || line[i] == ';') break;
    Token token{i, i};
    while (i < line.size() && !is_space(line[i])) ++i;
    token.end = i;
    tokens.push_back(token);
  }
  return tokens;
}

std::vector<std::string> words_of(std::string_view line) {
  std::vector<std::string> words;
  for (const Token& token : tokens_of(line)) {
    words.emplace_back(line.substr(token.begin, token.end - token.begin));
  }
  if (!words.empty() && words.front() == "+") {
    words.erase(words.begin());
  } else if (!words.empty() && words.front()[0] == '+') {
    words.front().erase(0, 1);
  }
  return words;
}

// Drops W=value (also written W = value or W= value) from a transistor line
std::string drop_width(std::string_view line) {
  std::vector<Token> tokens = tokens_of(line);
  if (!tokens.empty() && line[tokens[0].begin] == '+' && tokens[0].end > tokens[0].begin + 1) ++tokens[0].begin;
  std::vector<bool> drop(tokens.size(), false);
  auto word = [&](size_t index) { return lower(line.substr(tokens[index].begin, tokens[index].end - tokens[index].begin)); };

  for (size_t i = 0; i < tokens.size(); ++i) {
    std::string current = word(i);
    if (current.size() > 2 && current.compare(0, 2, "w=") == 0) {
      drop[i] = true;
    } else if (current == "w=") {
      drop[i] = true;
      if (i + 1 < tokens.size()) drop[++i] = true;
    } else if (current == "w" && i + 1 < tokens.size()) {
      std::string next = word(i + 1);
      if (next == "=") {
        drop[i] = drop[i + 1] = true;
        if (i + 2 < tokens.size()) drop[i + 2] = true;
        i += 2;
      } else if (next[0] == '=') {
        drop[i] = drop[i + 1] = true;
        ++i;
      }
    }
  }
  if (std::find(drop.begin(), drop.end(), true) == drop.end()) return std::string(line);

  // Each dropped token takes the blanks in front of it
  std::string result;
  size_t position = 0;
  for (size_t i = 0; i < tokens.size(); ++i) {
    if (!drop[i]) continue;
    size_t cut = tokens[i].begin;
    while (cut > position && is_space(line[cut - 1])) --cut;
    result.append(line.substr(position, cut - position));
    position = tokens[i].end;
  }
  result.append(line.substr(position));
  return result;
}

std::string read_whole(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw input_error(path, 0, "cannot open the netlist");
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

std::vector<Line> split_lines(const std::string& text) {
  std::vector<Line> lines;
  lines.reserve(text.size() / 40);
  size_t start = 0;
  int number = 1;
  while (start < text.size()) {
    size_t end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    size_t stop = end;
    if (stop > start && text[stop - 1] == '\r') --stop;
    lines.push_back({std::string_view(text).substr(start, stop - start), number++});
    start = end + 1;
  }
  return lines;
}

std::string subckt_name(const std::string& path, const Line& line) {
  std::vector<std::string> words = words_of(line.text);
  if (words.size() < 2) throw input_error(path, line.number, ".subckt without a name");
  return words[1];
}

std::string ends_name(const Line& line) {
  std::vector<std::string> words = words_of(line.text);
  return words.size() >= 2 ? words[1] : std::string();
}

bool is_parameter(const std::string& word) {
  return word.find('=') != std::string::npos || lower(word) == "params:";
}

std::multimap<std::string, Definition> index_definitions(const std::string& path, const std::vector<Line>& lines) {
  std::multimap<std::string, Definition> definitions;
  bool open = false;
  Definition current;
  for (size_t i = 0; i < lines.size(); ++i) {
    const Line& line = lines[i];
    if (starts_with_keyword(line.text, ".subckt")) {
      if (open) {
        throw input_error(path, lines[current.first].number,
                          "subckt " + current.name + " has no .ends before the .subckt at line " +
                              std::to_string(line.number));
      }
      current = Definition{subckt_name(path, line), i, i};
      open = true;
    } else if (starts_with_keyword(line.text, ".ends")) {
      if (!open) throw input_error(path, line.number, ".ends without a .subckt");
      std::string closing = ends_name(line);
      if (!closing.empty() && lower(closing) != lower(current.name)) {
        throw input_error(path, line.number,
                          ".ends " + closing + " closes subckt " + current.name + " of line " +
                              std::to_string(lines[current.first].number));
      }
      current.last = i;
      definitions.emplace(lower(current.name), current);
      open = false;
    }
  }
  if (open) {
    throw input_error(path, lines[current.first].number, "subckt " + current.name + " has no .ends");
  }
  return definitions;
}

struct Instance {
  std::string subckt;
  int line = 0;
};

enum class Statement { Other, Transistor, Instance };

// Rewrites one definition and collects the subcircuits that it instantiates
std::string rewrite(const std::string& path, const std::vector<Line>& lines, const Definition& definition,
                    std::vector<Instance>& instances) {
  std::string text;
  Statement statement = Statement::Other;
  std::vector<std::string> instance_words;
  int instance_line = 0;

  auto finish_instance = [&]() {
    if (statement != Statement::Instance) return;
    while (!instance_words.empty() && is_parameter(instance_words.back())) instance_words.pop_back();
    auto params = std::find_if(instance_words.begin(), instance_words.end(),
                               [](const std::string& word) { return lower(word) == "params:"; });
    instance_words.erase(params, instance_words.end());
    if (instance_words.size() < 2) throw input_error(path, instance_line, "instance without a subcircuit name");
    instances.push_back({instance_words.back(), instance_line});
    instance_words.clear();
  };

  for (size_t i = definition.first; i <= definition.last; ++i) {
    const Line& line = lines[i];
    std::string_view body = line.text;

    if (is_comment(body)) {
      text.append(body);
    } else if (is_continuation(body)) {
      if (statement == Statement::Transistor) {
        std::string kept = drop_width(body);
        std::string_view rest = trim_left(kept);
        while (!rest.empty() && is_space(rest.back())) rest.remove_suffix(1);

        // A continuation that held only W= goes away
        if (rest == "+") continue;
        text.append(kept);
      } else {
        if (statement == Statement::Instance) {
          std::vector<std::string> words = words_of(body);
          instance_words.insert(instance_words.end(), words.begin(), words.end());
        }
        text.append(body);
      }
    } else {
      finish_instance();
      statement = Statement::Other;
      std::string_view start = trim_left(body);
      char letter = static_cast<char>(std::tolower(static_cast<unsigned char>(start[0])));
      if (i != definition.first && letter == 'm') {
        statement = Statement::Transistor;
        std::string renamed = drop_width(body);
        size_t offset = body.size() - start.size();
        renamed[offset] = start[0] == 'm' ? 'n' : 'N';
        text.append(renamed);
      } else if (i != definition.first && letter == 'x') {
        statement = Statement::Instance;
        instance_line = line.number;
        instance_words = words_of(body);
        text.append(body);
      } else {
        text.append(body);
      }
    }
    text.push_back('\n');
  }
  finish_instance();
  return text;
}

std::vector<std::string> ports_of(const std::vector<Line>& lines, const Definition& definition) {
  std::vector<std::string> words = words_of(lines[definition.first].text);
  for (size_t i = definition.first + 1; i < definition.last; ++i) {
    if (is_comment(lines[i].text)) continue;
    if (!is_continuation(lines[i].text)) break;
    std::vector<std::string> more = words_of(lines[i].text);
    words.insert(words.end(), more.begin(), more.end());
  }
  std::vector<std::string> ports;
  for (size_t i = 2; i < words.size() && !is_parameter(words[i]); ++i) ports.push_back(words[i]);
  return ports;
}

}  // namespace

PreparedNetlist prepare_netlist(const std::string& sp_path, const std::string& cell) {
  std::string content = read_whole(sp_path);
  std::vector<Line> lines = split_lines(content);
  std::multimap<std::string, Definition> definitions = index_definitions(sp_path, lines);

  // The cell, by its exact name
  const Definition* top = nullptr;
  std::string near_miss;
  auto [begin, end] = definitions.equal_range(lower(cell));
  for (auto it = begin; it != end; ++it) {
    if (it->second.name != cell) {
      near_miss = it->second.name;
      continue;
    }
    if (top) {
      throw input_error(sp_path, lines[it->second.first].number,
                        "subckt " + cell + " is defined twice (also at line " +
                            std::to_string(lines[top->first].number) + ")");
    }
    top = &it->second;
  }
  if (!top) {
    std::string message = "no subckt " + cell + " in the netlist";
    if (!near_miss.empty()) message += " (" + near_miss + " differs in case)";
    throw input_error(sp_path, 0, message);
  }

  // Subcircuits it instantiates, followed down; ngspice matches these names in any case
  std::map<size_t, std::string> texts;
  std::set<std::string> seen{lower(cell)};
  std::vector<const Definition*> pending{top};
  while (!pending.empty()) {
    const Definition* definition = pending.back();
    pending.pop_back();
    std::vector<Instance> instances;
    texts[definition->first] = rewrite(sp_path, lines, *definition, instances);
    for (const Instance& instance : instances) {
      std::string key = lower(instance.subckt);
      if (!seen.insert(key).second) continue;
      auto found = definitions.equal_range(key);
      if (found.first == found.second) {
        throw input_error(sp_path, instance.line,
                          "subckt " + instance.subckt + " is instantiated in " + definition->name +
                              " but not defined in the netlist");
      }
      if (std::next(found.first) != found.second) {
        throw input_error(sp_path, lines[std::next(found.first)->second.first].number,
                          "subckt " + instance.subckt + " is defined twice");
      }
      pending.push_back(&found.first->second);
    }
  }

  // Parasitics in file order, then the cell
  PreparedNetlist prepared;
  prepared.cell = cell;
  prepared.ports = ports_of(lines, *top);
  prepared.text = "* " + cell + " from " + sp_path + "\n";
  for (const auto& [first, text] : texts) {
    if (first == top->first) continue;
    prepared.text += "\n" + text;
  }
  prepared.text += "\n" + texts[top->first];
  return prepared;
}

std::vector<std::string> output_stage_gates(const PreparedNetlist& netlist, const std::string& output) {
  auto lower = [](std::string text) {
    for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
  };
  std::string instance = lower("x_PM_" + netlist.cell + "%" + output + " ");
  std::istringstream lines(netlist.text);
  std::string line;
  while (std::getline(lines, line)) {
    if (lower(line).rfind(instance, 0) != 0) continue;
    std::istringstream words(line);
    std::string word;
    std::set<std::string> gates;
    words >> word;
    while (words >> word) {
      std::string name = lower(word);
      // n_m11_d or n_m11_s: a drain or source of transistor M11
      if (name.size() < 6 || name.rfind("n_m", 0) != 0 || name[name.size() - 2] != '_' ||
          (name.back() != 'd' && name.back() != 's'))
        continue;
      std::string number = name.substr(3, name.size() - 5);
      if (std::all_of(number.begin(), number.end(), [](char digit) { return std::isdigit(static_cast<unsigned char>(digit)); }))
        gates.insert("xdut." + name.substr(0, name.size() - 1) + "g");
    }
    if (gates.empty())
      throw InputError(netlist.cell + ": the PM_ subcircuit of output " + output + " joins no transistor");
    return {gates.begin(), gates.end()};
  }
  throw InputError(netlist.cell + ": no PM_ subcircuit of output " + output + " in the netlist");
}

}  // namespace pl
