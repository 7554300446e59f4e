#pragma once

namespace aglitch::immunity {

// A bracket between a value known safe and one known to upset. Each probe halves it, arithmetically or, for widths,
// geometrically, until it is narrower than its limit. The limit is absolute, or a share of the unsafe end where
// geometric. A search that needs more steps than allowed is an error.
class Bisection {
public:
    enum class Mean { arithmetic, geometric };

    Bisection(double safe, double unsafe, double limit, Mean mean, int steps_allowed);

    bool done() const;
    double next() const;
    void record(double probed, bool upset);

    double safe() const { return safe_; }
    double unsafe() const { return unsafe_; }
    int steps() const { return steps_; }

private:
    double safe_;
    double unsafe_;
    double limit_;
    Mean mean_;
    int steps_allowed_;
    int steps_ = 0;
};

}
