#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace aglitch::liberty {

// A Liberty function such as "(D&!SCE)|(SCD&SCE)" or "!RESET_B". It takes ! and a trailing ' for not, & * and a space
// for and, | and + for or, ^ for exclusive or, 0 and 1.
class Function {
public:
    Function() = default;
    explicit Function(const std::string& text);

    bool empty() const { return !root_; }
    const std::string& text() const { return text_; }
    std::set<std::string> variables() const;

    // Every variable must have a value
    bool operator()(const std::map<std::string, bool>& values) const;

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

}
