#pragma once

#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "solver/band.hpp"

namespace aglitch::solver {

struct LinearEntry {
    int row = 0;
    int column = 0;
    double conductance = 0;
    double capacitance = 0;
};

// The Newton matrix current_share G + charge_share C + T on a band, where G and C are stamped once and the table
// part T changes at every iteration on a few fixed entries.
//
// While the capacitors are in (charge_share > 0) and few unknowns carry table entries, the unknowns without them are
// eliminated once for each pair of shares, and an iteration factors only the small dense block of the unknowns with
// tables (their Schur complement). The eliminated block is linear, symmetric and positive definite, and its inverse
// is kept dense, since a product vectorises where the band substitutions wait on each other. Otherwise, and where
// that block will not factor, the whole band is factored at every iteration.
class NewtonMatrix {
public:
    NewtonMatrix() = default;
    NewtonMatrix(int size, int width, const std::vector<LinearEntry>& linear, const std::vector<std::pair<int, int>>& table_entries);

    // table[k] is the value of table_entries[k]. Returns the unknown of a zero pivot, or -1.
    int factor(double current_share, double charge_share, const std::vector<double>& table);

    // right becomes the solution
    void solve(double* right);

    int size() const { return size_; }
    int boundary() const { return static_cast<int>(boundary_.size()); }
    bool condensed() const { return last_condensed_; }

private:
    bool prepare_condensed(double current_share, double charge_share);

    struct Coupled {
        int interior = 0;
        int boundary = 0;
        double conductance = 0;
        double capacitance = 0;
        double value = 0;
    };

    int size_ = 0;

    // WHOLE BAND
    std::vector<LinearEntry> linear_;
    std::vector<int> linear_slots_;
    std::vector<int> table_slots_;
    BandMatrix whole_template_;
    BandMatrix whole_;
    double whole_current_share_ = -1;
    double whole_charge_share_ = -1;

    // CONDENSED
    bool condensable_ = false;
    std::vector<int> interior_;
    std::vector<int> boundary_;
    std::vector<LinearEntry> interior_entries_;
    std::vector<int> interior_slots_;
    std::vector<Coupled> interior_rows_;
    std::vector<Coupled> boundary_rows_;
    std::vector<LinearEntry> boundary_entries_;
    std::vector<int> table_boundary_slots_;
    BandMatrix interior_factors_;
    Eigen::MatrixXd interior_inverse_;
    Eigen::MatrixXd eliminated_;
    DenseMatrix schur_template_;
    DenseMatrix schur_;
    double condensed_current_share_ = -1;
    double condensed_charge_share_ = -1;
    bool condensed_ready_ = false;
    Eigen::VectorXd interior_right_;
    Eigen::VectorXd interior_work_;
    Eigen::VectorXd boundary_work_;

    bool last_condensed_ = false;
};

}
