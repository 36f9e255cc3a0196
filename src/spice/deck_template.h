#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace pl {

// A SPICE deck with {field} places that the tool fills; the filled text is the standalone deck
struct DeckTemplate {
  std::string name;  // decks/constraint.sp
  std::vector<std::string> lines;
};

// Refuses a template without its title line, with an unknown or unclosed field, or one that
// never uses a field of its kind; errors name the template and line
DeckTemplate parse_deck_template(const std::string& name, const std::string& text,
                                 const std::set<std::string>& fields);

// Every field must have a value
std::string fill_deck_template(const DeckTemplate& deck, const std::map<std::string, std::string>& values);

// The templates built into the tool from decks/, by kind (constraint, delay, capacitance)
const DeckTemplate& deck_template(const std::string& kind);
const std::set<std::string>& deck_fields(const std::string& kind);

}  // namespace pl
