#include "common/csv.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "common/error.h"

namespace pl {

// Fields

std::vector<std::string> split_csv(const std::string& line, const std::string& path, int line_number) {
  std::vector<std::string> fields;
  std::string field;
  std::size_t i = 0;
  while (true) {
    field.clear();
    if (i < line.size() && line[i] == '"') {
      ++i;
      while (true) {
        if (i >= line.size()) throw input_error(path, line_number, "unterminated quoted field");
        if (line[i] == '"') {
          if (i + 1 < line.size() && line[i + 1] == '"') {
            field += '"';
            i += 2;
            continue;
          }
          ++i;
          break;
        }
        field += line[i++];
      }
      if (i < line.size() && line[i] != ',')
        throw input_error(path, line_number, "text after a closing quote");
    } else {
      while (i < line.size() && line[i] != ',') {
        if (line[i] == '"') throw input_error(path, line_number, "quote inside an unquoted field");
        field += line[i++];
      }
    }
    fields.push_back(field);
    if (i >= line.size()) break;
    ++i;
  }
  return fields;
}

std::string csv_field(const std::string& text) {
  if (text.find_first_of(",\"") == std::string::npos) return text;
  std::string quoted = "\"";
  for (char c : text) {
    if (c == '"') quoted += '"';
    quoted += c;
  }
  return quoted + "\"";
}

void check_field(const std::string& text, const std::string& column, const std::string& path,
                 int line_number) {
  if (text.empty()) throw input_error(path, line_number, column + " is empty");
  if (std::isspace(static_cast<unsigned char>(text.front())))
    throw input_error(path, line_number, column + " starts with white space: '" + text + "'");
}

double parse_number(const std::string& text, const std::string& column, const std::string& path,
                    int line_number) {
  check_field(text, column, path, line_number);
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
    throw input_error(path, line_number, column + " is not a number: '" + text + "'");
  return value;
}

int parse_count(const std::string& text, const std::string& column, const std::string& path,
                int line_number) {
  check_field(text, column, path, line_number);
  errno = 0;
  char* end = nullptr;
  long value = std::strtol(text.c_str(), &end, 10);
  if (end != text.c_str() + text.size() || errno == ERANGE || value < 0 ||
      value > std::numeric_limits<int>::max())
    throw input_error(path, line_number, column + " is not a count: '" + text + "'");
  return static_cast<int>(value);
}

std::optional<double> parse_optional_number(const std::string& text, const std::string& column,
                                            const std::string& path, int line_number) {
  if (text.empty()) return std::nullopt;
  return parse_number(text, column, path, line_number);
}

std::optional<int> parse_optional_count(const std::string& text, const std::string& column,
                                        const std::string& path, int line_number) {
  if (text.empty()) return std::nullopt;
  return parse_count(text, column, path, line_number);
}

std::string format_number(const char* format, double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, format, value);
  return buffer;
}

std::string optional_number(const char* format, const std::optional<double>& value) {
  return value ? format_number(format, *value) : std::string();
}

std::string one_line(std::string text) {
  std::replace(text.begin(), text.end(), '\n', ' ');
  std::replace(text.begin(), text.end(), '\r', ' ');
  return text;
}

// Lines

void strip_cr(std::string& line) {
  if (!line.empty() && line.back() == '\r') line.pop_back();
}

bool blank(const std::string& line) { return line.find_first_not_of(" \t") == std::string::npos; }

std::size_t read_csv_header_of(std::istream& in, const std::string& path, int& line_number,
                               const std::vector<std::string>& headers) {
  std::string line;
  if (!std::getline(in, line)) throw input_error(path, line_number + 1, "missing header line");
  ++line_number;
  strip_cr(line);
  for (std::size_t i = 0; i < headers.size(); ++i)
    if (line == headers[i]) return i;
  throw input_error(path, line_number, "wrong header, expected '" + headers.front() + "'");
}

void read_csv_header(std::istream& in, const std::string& path, int& line_number,
                     const std::string& header) {
  read_csv_header_of(in, path, line_number, {header});
}

bool read_csv_row(std::istream& in, const std::string& path, int& line_number,
                  std::size_t field_count, std::vector<std::string>& fields) {
  std::string line;
  while (std::getline(in, line)) {
    ++line_number;
    strip_cr(line);
    if (blank(line)) continue;

    fields = split_csv(line, path, line_number);
    if (fields.size() != field_count)
      throw input_error(path, line_number,
                        std::to_string(fields.size()) + " fields, expected " +
                            std::to_string(field_count));
    return true;
  }
  if (in.bad()) throw input_error(path, line_number, "read error");
  return false;
}

std::map<std::string, std::string> parse_key_values(const std::string& text, const std::string& path,
                                                    int line_number,
                                                    const std::vector<std::string>& required,
                                                    const std::vector<std::string>& optional,
                                                    const std::string& line_name) {
  auto known = [](const std::vector<std::string>& keys, const std::string& key) {
    return std::find(keys.begin(), keys.end(), key) != keys.end();
  };

  std::map<std::string, std::string> values;
  std::istringstream tokens(text);
  std::string token;
  while (tokens >> token) {
    std::size_t equals = token.find('=');
    if (equals == std::string::npos || equals == 0)
      throw input_error(path, line_number, "'" + token + "' is not key=value");
    std::string key = token.substr(0, equals);
    if (!known(required, key) && !known(optional, key))
      throw input_error(path, line_number, "unknown key '" + key + "' in the " + line_name);
    if (!values.emplace(key, token.substr(equals + 1)).second)
      throw input_error(path, line_number, "key '" + key + "' given twice in the " + line_name);
  }
  for (const std::string& key : required) {
    auto found = values.find(key);
    if (found == values.end() || found->second.empty())
      throw input_error(path, line_number, line_name + " has no " + key);
  }
  for (const std::string& key : optional) {
    auto found = values.find(key);
    if (found != values.end() && found->second.empty())
      throw input_error(path, line_number, key + " is empty");
  }
  return values;
}

// Files

std::ifstream open_input(const std::string& path, const std::string& kind) {
  std::error_code error;
  if (!std::filesystem::exists(path, error)) throw input_error(path, 0, kind + " not found");
  if (std::filesystem::is_directory(path, error)) {
    bool vowel = !kind.empty() && std::string("aeiou").find(kind.front()) != std::string::npos;
    throw input_error(path, 0, std::string("is a folder, not ") + (vowel ? "an " : "a ") + kind);
  }
  std::ifstream in(path, std::ios::binary);
  if (!in) throw input_error(path, 0, "cannot open " + kind);
  return in;
}

void write_via_temporary(const std::string& path, const std::string& text, const std::string& kind) {
  std::filesystem::path target(path);
  std::error_code error;
  if (!target.parent_path().empty()) std::filesystem::create_directories(target.parent_path(), error);

  const std::string temporary = path + ".tmp";
  const std::string name = kind + " " + path + ": ";
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error(name + "cannot open " + temporary + " for writing");
    out << text;
    out.flush();
    if (!out) throw std::runtime_error(name + "write error");
  }
  std::filesystem::rename(temporary, target, error);
  if (error) throw std::runtime_error(name + "cannot rename " + temporary + ": " + error.message());
}

}  // namespace pl
