#include "liberty/function.hpp"

#include <cctype>
#include <stdexcept>
#include <vector>

namespace aglitch::liberty {

struct Function::Node {
    char kind = 0;
    std::string name;
    bool constant = false;
    std::vector<std::shared_ptr<const Node>> operands;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePointer parse()
    {
        NodePointer node = parse_or();
        skip_spaces();
        if (position_ != text_.size())
            fail("an unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        throw std::invalid_argument("the function \"" + text_ + "\" has " + what + " at column " + std::to_string(position_ + 1));
    }

    void skip_spaces()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool take(char wanted)
    {
        skip_spaces();
        if (position_ < text_.size() && text_[position_] == wanted) {
            ++position_;
            return true;
        }
        return false;
    }

    static NodePointer join(char kind, NodePointer left, NodePointer right)
    {
        auto node = std::make_shared<Function::Node>();
        node->kind = kind;
        node->operands = {std::move(left), std::move(right)};
        return node;
    }

    NodePointer parse_or()
    {
        NodePointer node = parse_xor();
        while (take('|') || take('+'))
            node = join('|', node, parse_xor());
        return node;
    }

    NodePointer parse_xor()
    {
        NodePointer node = parse_and();
        while (take('^'))
            node = join('^', node, parse_and());
        return node;
    }

    // A space between two operands is an and, as in "A B"
    bool next_starts_operand()
    {
        skip_spaces();
        if (position_ >= text_.size())
            return false;
        const char c = text_[position_];
        return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    NodePointer parse_and()
    {
        NodePointer node = parse_unary();
        while (true) {
            if (take('&') || take('*')) {
                node = join('&', node, parse_unary());
                continue;
            }
            if (next_starts_operand()) {
                node = join('&', node, parse_unary());
                continue;
            }
            return node;
        }
    }

    NodePointer parse_unary()
    {
        if (take('!')) {
            auto node = std::make_shared<Function::Node>();
            node->kind = '!';
            node->operands = {parse_unary()};
            return node;
        }
        NodePointer node = parse_primary();
        while (take('\'')) {
            auto inverted = std::make_shared<Function::Node>();
            inverted->kind = '!';
            inverted->operands = {node};
            node = inverted;
        }
        return node;
    }

    NodePointer parse_primary()
    {
        skip_spaces();
        if (take('(')) {
            NodePointer node = parse_or();
            if (!take(')'))
                fail("no closing parenthesis");
            return node;
        }
        const std::size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        if (position_ == start)
            fail(position_ < text_.size() ? "an unexpected '" + std::string(1, text_[position_]) + "'" : "no operand");
        auto node = std::make_shared<Function::Node>();
        const std::string word = text_.substr(start, position_ - start);
        if (word == "0" || word == "1") {
            node->kind = 'c';
            node->constant = word == "1";
        } else {
            node->kind = 'v';
            node->name = word;
        }
        return node;
    }
};

void collect(const Function::Node& node, std::set<std::string>& names)
{
    if (node.kind == 'v')
        names.insert(node.name);
    for (const auto& operand : node.operands)
        collect(*operand, names);
}

bool evaluate(const Function::Node& node, const std::map<std::string, bool>& values)
{
    switch (node.kind) {
    case 'c':
        return node.constant;
    case 'v': {
        const auto found = values.find(node.name);
        if (found == values.end())
            throw std::invalid_argument("the function has no value for " + node.name);
        return found->second;
    }
    case '!':
        return !evaluate(*node.operands[0], values);
    case '&':
        return evaluate(*node.operands[0], values) && evaluate(*node.operands[1], values);
    case '|':
        return evaluate(*node.operands[0], values) || evaluate(*node.operands[1], values);
    default:
        return evaluate(*node.operands[0], values) != evaluate(*node.operands[1], values);
    }
}

}

Function::Function(const std::string& text) : text_(text)
{
    if (text.find_first_not_of(" \t") == std::string::npos)
        throw std::invalid_argument("a function is empty");
    root_ = Parser(text_).parse();
}

std::set<std::string> Function::variables() const
{
    std::set<std::string> names;
    if (root_)
        collect(*root_, names);
    return names;
}

bool Function::operator()(const std::map<std::string, bool>& values) const
{
    if (!root_)
        throw std::invalid_argument("an empty function has no value");
    return evaluate(*root_, values);
}

}
