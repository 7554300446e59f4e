#pragma once

#include <filesystem>
#include <string>

#include "liberty/model.hpp"

namespace aglitch::liberty {

// A library as our writer writes it, back in SI units through the header's units. Templates are not read, since each
// table carries its own indexes. Throws std::runtime_error with the source and line of the first statement that does
// not parse, is not one the writer writes in its group, or holds values that do not match its indexes.
Library read_library(const std::string& text, const std::string& source);
Library read_library_file(const std::filesystem::path& file);

}
