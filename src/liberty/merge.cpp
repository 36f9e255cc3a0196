#include "liberty/merge.h"

#include <algorithm>
#include <cctype>
#include <cstddef>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "common/error.h"

namespace pl {

namespace {

struct Line {
  int number = 0;
  std::string raw;
  std::string code;  // without comments, trimmed
};

struct Group {
  std::string name;
  std::vector<Line> lines;
};

// A table group naming its template, by its line in the cell group
struct Reference {
  std::size_t line = 0;
  std::string name;
};

struct LibraryFile {
  std::string path;
  std::vector<Line> header;  // library-level lines other than templates
  std::vector<Group> templates;
  std::vector<Group> cells;
};

std::string trim(const std::string& text) {
  std::size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  std::size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

// Drops /* */ comments, which may span lines; quoted strings are kept as they are
std::string strip_comments(const std::string& text, bool& in_comment) {
  std::string code;
  bool in_string = false;
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (in_comment) {
      if (text.compare(i, 2, "*/") == 0) {
        in_comment = false;
        ++i;
      }
      continue;
    }
    if (!in_string && text.compare(i, 2, "/*") == 0) {
      in_comment = true;
      ++i;
      continue;
    }
    if (text[i] == '"') in_string = !in_string;
    code += text[i];
  }
  return trim(code);
}

// Braces opened and closed outside quoted strings
std::pair<int, int> braces(const std::string& code) {
  int opened = 0;
  int closed = 0;
  bool in_string = false;
  for (char c : code) {
    if (c == '"') in_string = !in_string;
    if (in_string) continue;
    if (c == '{') ++opened;
    if (c == '}') ++closed;
  }
  return {opened, closed};
}

int brace_balance(const std::string& code) {
  auto [opened, closed] = braces(code);
  return opened - closed;
}

std::vector<Line> read_lines(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw input_error(path, 0, "cannot open the cell library");
  std::vector<Line> lines;
  std::string raw;
  bool in_comment = false;
  int number = 0;
  while (std::getline(in, raw)) {
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    Line line;
    line.number = ++number;
    line.raw = raw;
    line.code = strip_comments(raw, in_comment);
    lines.push_back(std::move(line));
  }
  if (in_comment) throw input_error(path, number, "comment is not closed");
  return lines;
}

// Lines of the group that opens at lines[start]; moves start past it
std::vector<Line> take_group(const std::string& path, const std::vector<Line>& lines,
                             std::size_t& start) {
  std::vector<Line> group;
  int depth = 0;
  std::size_t opening = start;
  for (; start < lines.size(); ++start) {
    group.push_back(lines[start]);
    depth += brace_balance(lines[start].code);
    if (depth <= 0) {
      ++start;
      return group;
    }
  }
  throw input_error(path, lines[opening].number, "group \"" + lines[opening].code +
                                                     "\" is not closed");
}

LibraryFile read_library(const std::string& path) {
  static const std::regex library_line(R"re(^library\s*\(\s*"?[A-Za-z0-9_.]+"?\s*\)\s*\{$)re");
  static const std::regex cell_line(R"re(^cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{$)re");
  static const std::regex template_line(
      R"re(^\w+_template\s*\(\s*"?([A-Za-z0-9_.]+)"?\s*\)\s*\{$)re");

  std::vector<Line> lines = read_lines(path);
  LibraryFile file;
  file.path = path;

  // Library group
  std::size_t index = 0;
  while (index < lines.size() && lines[index].code.empty()) ++index;
  if (index == lines.size()) throw input_error(path, 0, "no library group");
  if (!std::regex_match(lines[index].code, library_line))
    throw input_error(path, lines[index].number,
                      "expected the library group, found \"" + lines[index].code + "\"");
  ++index;

  // Header, templates and cells
  bool closed = false;
  while (index < lines.size()) {
    const Line& line = lines[index];
    std::smatch match;
    if (line.code.empty()) {
      ++index;
    } else if (closed) {
      throw input_error(path, line.number, "text after the end of the library group");
    } else if (line.code == "}") {
      closed = true;
      ++index;
    } else if (std::regex_match(line.code, match, cell_line)) {
      std::string name = match[1];
      file.cells.push_back({name, take_group(path, lines, index)});
    } else if (!file.cells.empty()) {
      throw input_error(path, line.number,
                        "expected a cell group, found \"" + line.code + "\"");
    } else if (std::regex_match(line.code, match, template_line)) {
      std::string name = match[1];
      file.templates.push_back({name, take_group(path, lines, index)});
    } else if (brace_balance(line.code) > 0) {
      for (Line& part : take_group(path, lines, index))
        if (!part.code.empty()) file.header.push_back(std::move(part));
    } else if (brace_balance(line.code) < 0) {
      throw input_error(path, line.number, "unbalanced \"" + line.code + "\"");
    } else {
      file.header.push_back(line);
      ++index;
    }
  }

  if (file.cells.empty()) throw input_error(path, 0, "no cell group");
  if (!closed) throw input_error(path, lines.back().number, "library group is not closed");
  return file;
}

std::vector<std::string> codes(const std::vector<Line>& lines) {
  std::vector<std::string> result;
  for (const Line& line : lines)
    if (!line.code.empty()) result.push_back(line.code);
  return result;
}

int last_number(const std::vector<Line>& lines) { return lines.empty() ? 0 : lines.back().number; }

// Same template apart from its name
bool same_template(const Group& a, const Group& b) {
  std::vector<std::string> a_codes = codes(a.lines);
  std::vector<std::string> b_codes = codes(b.lines);
  if (a_codes.size() != b_codes.size() || a_codes.empty()) return false;
  auto kind = [](const std::string& code) { return code.substr(0, code.find_first_of(" \t(")); };
  return kind(a_codes.front()) == kind(b_codes.front()) &&
         std::equal(a_codes.begin() + 1, a_codes.end(), b_codes.begin() + 1);
}

// The opening line of a group with its one argument replaced by name
Line with_argument(const Line& line, const std::string& name) {
  std::string keyword = line.code.substr(0, line.code.find_first_of(" \t("));
  Line renamed = line;
  renamed.code = keyword + " (" + name + ") {";
  renamed.raw = line.raw.substr(0, line.raw.find_first_not_of(" \t")) + renamed.code;
  return renamed;
}

// Table groups of a cell, which are the groups with a values attribute of their own
std::vector<Reference> table_references(const std::string& path, const Group& cell) {
  static const std::regex opening(R"re(^\w+\s*\(\s*"?([A-Za-z0-9_.]*)"?\s*\)\s*\{$)re");
  static const std::regex values(R"re(^values\s*\()re");

  struct Open {
    std::size_t line;
    std::string argument;
    bool table;
  };
  std::vector<Open> open;
  std::vector<Reference> references;
  for (std::size_t index = 0; index < cell.lines.size(); ++index) {
    const Line& line = cell.lines[index];
    auto [opened, closed] = braces(line.code);
    int balance = opened - closed;
    std::smatch match;

    // A group closed on the line that opens it would hide its template from the renaming
    if (opened > 0 && closed > 0)
      throw input_error(path, line.number,
                        "group opens and closes on one line: \"" + line.code + "\"");

    if (balance > 0) {
      bool named = std::regex_match(line.code, match, opening);
      open.push_back({index, named ? match[1].str() : std::string(), false});
      for (int extra = 1; extra < balance; ++extra) open.push_back({index, "", false});
    } else if (!open.empty() && std::regex_search(line.code, values)) {
      open.back().table = true;
    }

    for (int count = 0; count < closed && !open.empty(); ++count) {
      Open group = open.back();
      open.pop_back();
      if (!group.table) continue;
      const Line& start = cell.lines[group.line];
      if (group.argument.empty())
        throw input_error(path, start.number,
                          "table group \"" + start.code + "\" names no template");
      references.push_back({group.line, group.argument});
    }
  }
  return references;
}

std::string first_free(const std::string& name, const std::set<std::string>& taken) {
  for (int suffix = 2;; ++suffix) {
    std::string candidate = name + "_" + std::to_string(suffix);
    if (!taken.count(candidate)) return candidate;
  }
}

void check_header(const LibraryFile& first, const LibraryFile& other) {
  std::size_t count = std::max(first.header.size(), other.header.size());
  for (std::size_t i = 0; i < count; ++i) {
    const Line* a = i < first.header.size() ? &first.header[i] : nullptr;
    const Line* b = i < other.header.size() ? &other.header[i] : nullptr;
    if (a && b && a->code == b->code) continue;

    std::string first_text = a ? "\"" + a->code + "\"" : std::string("the end of the header");
    std::string other_text = b ? "\"" + b->code + "\"" : std::string("the end of the header");
    int first_line = a ? a->number : last_number(first.header);
    int other_line = b ? b->number : last_number(other.header);
    throw input_error(other.path, other_line,
                      "header has " + other_text + " where " + first.path + ":" +
                          std::to_string(first_line) + " has " + first_text);
  }
}

std::string location(const LibraryFile& file, const Group& group) {
  return file.path + ":" + std::to_string(group.lines.front().number);
}

bool is_identifier(const std::string& text) {
  return !text.empty() && std::all_of(text.begin(), text.end(), [](unsigned char c) {
    return std::isalnum(c) || c == '_';
  });
}

}  // namespace

std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name,
                            const std::string& generator) {
  if (paths.empty()) throw InputError("no cell libraries to merge");
  if (!is_identifier(library_name))
    throw InputError("library name \"" + library_name +
                     "\" must be letters, digits and underscores");
  if (generator.find("*/") != std::string::npos || generator.find('\n') != std::string::npos)
    throw InputError("generator text \"" + generator + "\" cannot go in a Liberty comment");

  std::vector<LibraryFile> files;
  for (const std::string& path : paths) files.push_back(read_library(path));

  // Every template name of every file, so a new name takes none of them
  std::set<std::string> taken;
  for (const LibraryFile& file : files)
    for (const Group& group : file.templates) taken.insert(group.name);

  // Agreement
  std::map<std::string, Group> templates;                       // by the name written
  std::map<std::string, std::vector<std::string>> written_as;  // file's name, names written
  std::map<std::string, std::pair<const LibraryFile*, const Group*>> cells;
  for (LibraryFile& file : files) {
    check_header(files.front(), file);

    // A template whose name an earlier file gave to another grid is renamed in this file
    std::map<std::string, std::string> names;
    for (const Group& group : file.templates) {
      if (names.count(group.name))
        throw input_error(file.path, group.lines.front().number,
                          "template " + group.name + " is defined twice");
      std::vector<std::string>& variants = written_as[group.name];
      auto same = std::find_if(variants.begin(), variants.end(), [&](const std::string& name) {
        return same_template(templates.at(name), group);
      });
      if (same != variants.end()) {
        names[group.name] = *same;
        continue;
      }

      std::string name = variants.empty() ? group.name : first_free(group.name, taken);
      taken.insert(name);
      variants.push_back(name);
      names[group.name] = name;
      Group kept = group;
      if (name != group.name) {
        kept.name = name;
        kept.lines.front() = with_argument(group.lines.front(), name);
      }
      if (!templates.emplace(name, std::move(kept)).second)
        throw std::logic_error("merge gave template name " + name + " twice");
    }

    for (Group& group : file.cells) {
      for (const Reference& reference : table_references(file.path, group)) {
        Line& line = group.lines[reference.line];
        auto name = names.find(reference.name);
        if (name == names.end()) {
          if (reference.name == "scalar") continue;
          throw input_error(file.path, line.number,
                            "table refers to template " + reference.name +
                                ", which this file does not define");
        }
        if (name->second != reference.name) line = with_argument(line, name->second);
      }

      auto [known, added] = cells.emplace(group.name, std::make_pair(&file, &group));
      if (!added)
        throw input_error(file.path, group.lines.front().number,
                          "cell " + group.name + " is already at " +
                              location(*known->second.first, *known->second.second));
    }
  }

  // Library
  std::ostringstream out;
  out << "/* Generated by " << generator << " from " << files.size()
      << " cell libraries; do not edit. */\n"
      << "library (" << library_name << ") {\n";
  for (const Line& line : files.front().header) out << line.raw << "\n";
  for (const auto& [name, group] : templates)
    for (const Line& line : group.lines) out << line.raw << "\n";
  for (const LibraryFile& file : files)
    for (const Group& cell : file.cells)
      for (const Line& line : cell.lines) out << line.raw << "\n";
  out << "}\n";
  return out.str();
}

}  // namespace pl
