#pragma once

#include <optional>
#include <string>
#include <vector>

namespace aglitch::liberty {

struct Value {
    bool quoted = false;
    std::string text;
    int line = 0;
};

enum class StatementKind { simple, complex, group };

// One attribute or group as written, with the line it begins on. Quoted values lose their line continuations.
struct Statement {
    std::string name;
    StatementKind kind = StatementKind::simple;
    Value value;
    std::vector<Value> arguments;
    int line = 0;
    std::vector<Statement> members;
};

// The library group with every statement in it, cells included. Throws std::runtime_error with the source and line
// of the first statement that does not parse, or of a group that is not closed.
Statement read_statements(const std::string& text, const std::string& source);

// A number in Liberty's decimal form, or nothing if the text is anything more
std::optional<double> number_of(const std::string& text);

}
