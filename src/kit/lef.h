#pragma once

#include <string>

namespace pl {

struct CellSize {
  double width_um = 0;
  double height_um = 0;
  double area_um2() const { return width_um * height_um; }
};

CellSize read_lef_size(const std::string& lef_path, const std::string& cell);

}  // namespace pl
