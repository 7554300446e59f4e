#pragma once

#include <vector>

namespace aglitch::solver {

// A square band matrix factored in place by LU, in LAPACK's band layout. The diagonal is kept as pivot unless it is
// under a tenth of the largest entry below it, where rows are swapped as in partial pivoting. Row swaps widen the
// upper band of U by the lower bandwidth, so the storage keeps room for that fill.
class BandMatrix {
public:
    BandMatrix() = default;
    BandMatrix(int size, int lower, int upper);

    int size() const { return size_; }
    int lower() const { return lower_; }
    int upper() const { return upper_; }

    // Position of (row, column) in values(), which must lie inside the band
    int slot(int row, int column) const;
    bool inside(int row, int column) const;
    std::vector<double>& values() { return values_; }
    const std::vector<double>& values() const { return values_; }
    void clear();

    // Returns the first column whose pivot is zero or that holds a value that is not finite, or -1
    int factor();
    bool swapped() const { return swapped_; }

    // Solves with the factors in place of right, which holds size() values
    void solve(double* right) const;

private:
    template <int Lower, int Upper>
    int factor_with();
    template <int Lower, int Upper>
    void solve_with(double* right) const;

    int size_ = 0;
    int lower_ = 0;
    int upper_ = 0;
    int stride_ = 1;
    std::vector<double> values_;
    std::vector<int> pivots_;
    std::vector<double> inverse_pivots_;
    bool swapped_ = false;
};

// A small square matrix, row by row, factored in place by LU with partial pivoting
class DenseMatrix {
public:
    DenseMatrix() = default;
    explicit DenseMatrix(int size);

    int size() const { return size_; }
    double& operator()(int row, int column) { return values_[static_cast<std::size_t>(row) * size_ + column]; }
    std::vector<double>& values() { return values_; }
    const std::vector<double>& values() const { return values_; }

    // Returns the first column whose pivot is zero or that holds a value that is not finite, or -1
    int factor();

    // Solves with the factors in place of right, which holds size() values
    void solve(double* right) const;

private:
    template <int Size>
    int factor_with();
    template <int Size>
    void solve_with(double* right) const;

    int size_ = 0;
    std::vector<double> values_;
    std::vector<int> pivots_;
    std::vector<double> inverse_pivots_;
};

}
