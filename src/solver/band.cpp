#include "solver/band.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace aglitch::solver {

namespace {

constexpr double pivot_share = 0.1;

}

BandMatrix::BandMatrix(int size, int lower, int upper)
    : size_(size), lower_(lower), upper_(upper), stride_(2 * lower + upper + 1),
      values_(static_cast<std::size_t>(size) * (2 * lower + upper + 1), 0.0), pivots_(size, 0), inverse_pivots_(size, 0.0)
{
    if (size < 0 || lower < 0 || upper < 0)
        throw std::invalid_argument("a band matrix needs a size and bandwidths of zero or more");
}

bool BandMatrix::inside(int row, int column) const
{
    return row >= 0 && column >= 0 && row < size_ && column < size_ && row - column <= lower_ && column - row <= upper_;
}

int BandMatrix::slot(int row, int column) const
{
    if (!inside(row, column))
        throw std::out_of_range("entry (" + std::to_string(row) + ", " + std::to_string(column) + ") lies outside the band");
    return column * stride_ + lower_ + upper_ + row - column;
}

void BandMatrix::clear()
{
    std::fill(values_.begin(), values_.end(), 0.0);
}

// The widths are template arguments where they are small, so that the short inner loops unroll. A width of -1 is
// read at run time.
template <int Lower, int Upper>
int BandMatrix::factor_with()
{
    const int lower = Lower >= 0 ? Lower : lower_;
    const int upper = Upper >= 0 ? Upper : upper_;
    const int size = size_;
    const int stride = 2 * lower + upper + 1;
    const int diagonal = lower + upper;
    double* values = values_.data();
    int* pivots = pivots_.data();
    double* inverse_pivots = inverse_pivots_.data();

    // fill rows start empty
    for (int j = 0; j < size; ++j)
        for (int r = 0; r < lower; ++r)
            values[static_cast<std::size_t>(j) * stride + r] = 0;
    bool swapped = false;

    int last_touched = 0;
    for (int j = 0; j < size; ++j) {
        double* column = values + static_cast<std::size_t>(j) * stride;
        const int below = std::min(lower, size - 1 - j);

        // pivot, the diagonal where it is large enough, and a stop at a column that holds a value that is not finite
        int pick = 0;
        double largest = 0;
        double total = std::abs(column[diagonal]);
        for (int r = 1; r <= lower; ++r)
            if (r <= below) {
                const double size_here = std::abs(column[diagonal + r]);
                total += size_here;
                if (size_here > largest) {
                    largest = size_here;
                    pick = r;
                }
            }
        if (std::abs(column[diagonal]) >= pivot_share * largest) {
            pick = 0;
            largest = std::abs(column[diagonal]);
        }
        pivots[j] = j + pick;
        if (!(largest > 0) || !std::isfinite(total)) {
            swapped_ = swapped;
            return j;
        }
        last_touched = std::max(last_touched, std::min(j + upper + pick, size - 1));

        // row swap over the columns it reaches
        if (pick != 0) {
            swapped = true;
            for (int c = j; c <= last_touched; ++c) {
                double* target = values + static_cast<std::size_t>(c) * stride + diagonal - c;
                std::swap(target[j], target[j + pick]);
            }
        }

        // multipliers and the update of the trailing block
        const double inverse = 1.0 / column[diagonal];
        inverse_pivots[j] = inverse;
        if (below == lower) {
            for (int r = 1; r <= lower; ++r)
                column[diagonal + r] *= inverse;
            for (int c = j + 1; c <= last_touched; ++c) {
                double* target = values + static_cast<std::size_t>(c) * stride + diagonal + j - c;
                const double above = target[0];
                for (int r = 1; r <= lower; ++r)
                    target[r] -= column[diagonal + r] * above;
            }
        } else if (below > 0) {
            for (int r = 1; r <= below; ++r)
                column[diagonal + r] *= inverse;
            for (int c = j + 1; c <= last_touched; ++c) {
                double* target = values + static_cast<std::size_t>(c) * stride + diagonal + j - c;
                const double above = target[0];
                for (int r = 1; r <= below; ++r)
                    target[r] -= column[diagonal + r] * above;
            }
        }
    }
    swapped_ = swapped;
    return -1;
}

template <int Lower, int Upper>
void BandMatrix::solve_with(double* right) const
{
    const int lower = Lower >= 0 ? Lower : lower_;
    const int upper = Upper >= 0 ? Upper : upper_;
    const int size = size_;
    const int stride = 2 * lower + upper + 1;
    const int diagonal = lower + upper;
    const double* values = values_.data();

    // forward with L and the row swaps
    for (int j = 0; j + 1 < size; ++j) {
        const int below = std::min(lower, size - 1 - j);
        if (pivots_[j] != j)
            std::swap(right[j], right[pivots_[j]]);
        const double* column = values + static_cast<std::size_t>(j) * stride;
        const double value = right[j];
        if (below == lower)
            for (int r = 1; r <= lower; ++r)
                right[j + r] -= column[diagonal + r] * value;
        else
            for (int r = 1; r <= below; ++r)
                right[j + r] -= column[diagonal + r] * value;
    }

    // back with U, whose upper band widens to lower + upper where rows were swapped
    const int reach = swapped_ ? diagonal : upper;
    for (int j = size - 1; j >= 0; --j) {
        const double* column = values + static_cast<std::size_t>(j) * stride;
        right[j] *= inverse_pivots_[j];
        const double value = right[j];
        if (j >= reach && reach == upper)
            for (int r = 1; r <= upper; ++r)
                right[j - r] -= column[diagonal - r] * value;
        else
            for (int i = std::max(0, j - reach); i < j; ++i)
                right[i] -= column[diagonal + i - j] * value;
    }
}

int BandMatrix::factor()
{
    if (lower_ == upper_) {
        switch (lower_) {
        case 1:
            return factor_with<1, 1>();
        case 2:
            return factor_with<2, 2>();
        case 3:
            return factor_with<3, 3>();
        case 4:
            return factor_with<4, 4>();
        default:
            break;
        }
    }
    return factor_with<-1, -1>();
}

void BandMatrix::solve(double* right) const
{
    if (lower_ == upper_) {
        switch (lower_) {
        case 1:
            return solve_with<1, 1>(right);
        case 2:
            return solve_with<2, 2>(right);
        case 3:
            return solve_with<3, 3>(right);
        case 4:
            return solve_with<4, 4>(right);
        default:
            break;
        }
    }
    solve_with<-1, -1>(right);
}

// DENSE

DenseMatrix::DenseMatrix(int size)
    : size_(size), values_(static_cast<std::size_t>(size) * size, 0.0), pivots_(size, 0), inverse_pivots_(size, 0.0)
{
    if (size < 0)
        throw std::invalid_argument("a dense matrix needs a size of zero or more");
}

// The size is a template argument where it is small, so that the loops unroll. A size of -1 is read at run time.
template <int Size>
int DenseMatrix::factor_with()
{
    const int size = Size >= 0 ? Size : size_;
    double* values = values_.data();
    for (int j = 0; j < size; ++j) {
        int pick = j;
        double largest = std::abs(values[j * size + j]);
        double total = largest;
        for (int r = j + 1; r < size; ++r) {
            const double size_here = std::abs(values[r * size + j]);
            total += size_here;
            if (size_here > largest) {
                largest = size_here;
                pick = r;
            }
        }
        pivots_[j] = pick;
        if (!(largest > 0) || !std::isfinite(total))
            return j;

        // the rows swap from this column on, since the solve swaps its right side between the columns
        if (pick != j)
            for (int c = j; c < size; ++c)
                std::swap(values[j * size + c], values[pick * size + c]);

        const double inverse = 1.0 / values[j * size + j];
        inverse_pivots_[j] = inverse;
        for (int r = j + 1; r < size; ++r) {
            const double multiplier = values[r * size + j] * inverse;
            values[r * size + j] = multiplier;
            for (int c = j + 1; c < size; ++c)
                values[r * size + c] -= multiplier * values[j * size + c];
        }
    }
    return -1;
}

template <int Size>
void DenseMatrix::solve_with(double* right) const
{
    const int size = Size >= 0 ? Size : size_;
    const double* values = values_.data();
    for (int j = 0; j < size; ++j) {
        if (pivots_[j] != j)
            std::swap(right[j], right[pivots_[j]]);
        const double value = right[j];
        for (int r = j + 1; r < size; ++r)
            right[r] -= values[r * size + j] * value;
    }
    for (int j = size - 1; j >= 0; --j) {
        double sum = right[j];
        for (int c = j + 1; c < size; ++c)
            sum -= values[j * size + c] * right[c];
        right[j] = sum * inverse_pivots_[j];
    }
}

int DenseMatrix::factor()
{
    switch (size_) {
    case 1:
        return factor_with<1>();
    case 2:
        return factor_with<2>();
    case 3:
        return factor_with<3>();
    case 4:
        return factor_with<4>();
    case 5:
        return factor_with<5>();
    case 6:
        return factor_with<6>();
    default:
        return factor_with<-1>();
    }
}

void DenseMatrix::solve(double* right) const
{
    switch (size_) {
    case 1:
        return solve_with<1>(right);
    case 2:
        return solve_with<2>(right);
    case 3:
        return solve_with<3>(right);
    case 4:
        return solve_with<4>(right);
    case 5:
        return solve_with<5>(right);
    case 6:
        return solve_with<6>(right);
    default:
        return solve_with<-1>(right);
    }
}

}
