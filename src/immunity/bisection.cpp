#include "immunity/bisection.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace aglitch::immunity {

Bisection::Bisection(double safe, double unsafe, double limit, Mean mean, int steps_allowed)
    : safe_(safe), unsafe_(unsafe), limit_(limit), mean_(mean), steps_allowed_(steps_allowed)
{
    if (!(limit > 0))
        throw std::invalid_argument("a bisection needs a limit above 0");
    if (safe == unsafe)
        throw std::invalid_argument("a bisection needs two different ends");
    if (mean == Mean::geometric && !(safe > 0 && unsafe > 0))
        throw std::invalid_argument("a geometric bisection needs ends above 0");
}

bool Bisection::done() const
{
    const double span = std::abs(unsafe_ - safe_);
    return mean_ == Mean::arithmetic ? span < limit_ : span < limit_ * std::abs(unsafe_);
}

double Bisection::next() const
{
    if (done())
        throw std::logic_error("the bisection is done");
    return mean_ == Mean::arithmetic ? (safe_ + unsafe_) / 2 : std::sqrt(safe_ * unsafe_);
}

void Bisection::record(double probed, bool upset)
{
    if (!((probed - safe_) * (probed - unsafe_) < 0))
        throw std::logic_error("the probe lies outside the bracket");
    if (++steps_ > steps_allowed_)
        throw std::runtime_error("the bisection needs more than " + std::to_string(steps_allowed_) + " steps");
    (upset ? unsafe_ : safe_) = probed;
}

}
