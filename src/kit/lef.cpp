#include "kit/lef.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <vector>

#include "common/error.h"

namespace pl {

namespace {

struct Word {
  std::string text;
  int line = 0;
};

std::vector<Word> read_words(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw input_error(path, 0, "cannot open the LEF file");

  std::vector<Word> words;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    size_t i = 0;
    while (i < line.size()) {
      while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
      size_t start = i;
      while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
      if (i > start) words.push_back({line.substr(start, i - start), number});
    }
  }
  return words;
}

bool positive_number(const std::string& text, double& value) {
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end != text.c_str() && *end == '\0' && std::isfinite(value) && value > 0;
}

}  // namespace

CellSize read_lef_size(const std::string& lef_path, const std::string& cell) {
  std::vector<Word> words = read_words(lef_path);

  // MACRO cell
  size_t start = 0;
  while (start + 1 < words.size() && !(words[start].text == "MACRO" && words[start + 1].text == cell)) ++start;
  if (start + 1 >= words.size()) throw input_error(lef_path, 0, "no MACRO " + cell + " in the LEF file");
  int macro_line = words[start].line;

  // SIZE w BY h ; before END cell
  for (size_t i = start + 2; i < words.size(); ++i) {
    if (words[i].text == "END" && i + 1 < words.size() && words[i + 1].text == cell) break;
    if (words[i].text == "MACRO") break;
    if (words[i].text != "SIZE") continue;

    CellSize size;
    bool good = i + 4 < words.size() && positive_number(words[i + 1].text, size.width_um) &&
                words[i + 2].text == "BY" && positive_number(words[i + 3].text, size.height_um) &&
                words[i + 4].text == ";";
    if (!good) throw input_error(lef_path, words[i].line, "MACRO " + cell + " has a garbled SIZE, expected SIZE w BY h ;");
    return size;
  }

  bool closed = false;
  for (size_t i = start + 2; i + 1 < words.size() && words[i].text != "MACRO"; ++i) {
    if (words[i].text == "END" && words[i + 1].text == cell) closed = true;
  }
  if (!closed) throw input_error(lef_path, macro_line, "MACRO " + cell + " has no END " + cell);
  throw input_error(lef_path, macro_line, "MACRO " + cell + " has no SIZE");
}

}  // namespace pl
