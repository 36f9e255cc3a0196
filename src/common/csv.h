#pragma once

#include <cstddef>
#include <fstream>
#include <istream>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace pl {

// Every read error is an InputError that names the file and the line.

// Fields

// Splits a line at commas. A quoted field may hold commas, and "" stands for one quote in it.
// Throws on an unterminated quote, text after a closing quote or a quote in an unquoted field.
std::vector<std::string> split_csv(const std::string& line, const std::string& path, int line_number);

// The field as written: quoted, with quotes doubled, when it holds a comma or a quote
std::string csv_field(const std::string& text);

// Throws naming the column when the field is empty or starts with white space
void check_field(const std::string& text, const std::string& column, const std::string& path,
                 int line_number);

// The whole field must be a finite number, or a count from 0 to INT_MAX
double parse_number(const std::string& text, const std::string& column, const std::string& path,
                    int line_number);
int parse_count(const std::string& text, const std::string& column, const std::string& path,
                int line_number);

// An empty field gives no value
std::optional<double> parse_optional_number(const std::string& text, const std::string& column,
                                            const std::string& path, int line_number);
std::optional<int> parse_optional_count(const std::string& text, const std::string& column,
                                        const std::string& path, int line_number);

// printf formatting of one number, and an empty field for no value
std::string format_number(const char* format, double value);
std::string optional_number(const char* format, const std::optional<double>& value);

// Line breaks become spaces, so a simulator message stays on its row
std::string one_line(std::string text);

// Lines

void strip_cr(std::string& line);
bool blank(const std::string& line);  // empty or only spaces and tabs

// Reads the header line after line_number and advances line_number to it. Throws when the
// line is missing or is not exactly `header`.
void read_csv_header(std::istream& in, const std::string& path, int& line_number,
                     const std::string& header);

// The same for a file that may still be in an earlier format: returns the index of the header
// that the line is, and names the first, current one when it is none of them
std::size_t read_csv_header_of(std::istream& in, const std::string& path, int& line_number,
                               const std::vector<std::string>& headers);

// Reads the next line that is not blank into `fields` and advances line_number to it.
// Returns false at the end of the input. Throws on a read error, a bad quote or a line with
// another number of fields than field_count.
bool read_csv_row(std::istream& in, const std::string& path, int& line_number,
                  std::size_t field_count, std::vector<std::string>& fields);

// The key=value tokens of a first line, after its prefix. Every required key must be given,
// an optional key may be left out, and no key may be empty, unknown or given twice.
// `line_name` names the line in messages (first line, part line).
std::map<std::string, std::string> parse_key_values(const std::string& text, const std::string& path,
                                                    int line_number,
                                                    const std::vector<std::string>& required,
                                                    const std::vector<std::string>& optional,
                                                    const std::string& line_name);

// Files

// Throws when the file is missing, is a folder or cannot be opened; `kind` names what the
// file should be (ledger file, reference part)
std::ifstream open_input(const std::string& path, const std::string& kind);

// Writes path.tmp and renames it to path, creating the folder first. A partly written file
// only ever exists under the temporary name, so a join running beside a job never reads half
// a part. Throws std::runtime_error starting with "`kind` `path`: ".
void write_via_temporary(const std::string& path, const std::string& text, const std::string& kind);

}  // namespace pl
