#include "solver/newton_matrix.hpp"

#include <algorithm>
#include <cstdlib>

namespace aglitch::solver {

namespace {

// A dense block larger than this is factored more cheaply on the band
constexpr int largest_boundary = 16;

}

NewtonMatrix::NewtonMatrix(int size, int width, const std::vector<LinearEntry>& linear, const std::vector<std::pair<int, int>>& table_entries)
    : size_(size), linear_(linear), whole_template_(size, width, width), whole_(size, width, width)
{
    // WHOLE BAND
    for (const LinearEntry& entry : linear_)
        linear_slots_.push_back(whole_.slot(entry.row, entry.column));
    for (const auto& [row, column] : table_entries)
        table_slots_.push_back(whole_.slot(row, column));

    // CONDENSED
    std::vector<int> local(size, -1);
    std::vector<bool> on_boundary(size, false);
    for (const auto& [row, column] : table_entries) {
        on_boundary[row] = true;
        on_boundary[column] = true;
    }
    for (int position = 0; position < size; ++position) {
        std::vector<int>& part = on_boundary[position] ? boundary_ : interior_;
        local[position] = static_cast<int>(part.size());
        part.push_back(position);
    }
    const int boundary = static_cast<int>(boundary_.size());
    const int interior = static_cast<int>(interior_.size());
    condensable_ = boundary <= largest_boundary && interior > 0;
    if (!condensable_)
        return;

    int interior_width = 0;
    for (const LinearEntry& entry : linear_) {
        const int row = local[entry.row];
        const int column = local[entry.column];
        if (!on_boundary[entry.row] && !on_boundary[entry.column]) {
            interior_entries_.push_back({row, column, entry.conductance, entry.capacitance});
            interior_width = std::max(interior_width, std::abs(row - column));
        } else if (!on_boundary[entry.row]) {
            interior_rows_.push_back({row, column, entry.conductance, entry.capacitance, 0});
        } else if (!on_boundary[entry.column]) {
            boundary_rows_.push_back({column, row, entry.conductance, entry.capacitance, 0});
        } else {
            boundary_entries_.push_back({row, column, entry.conductance, entry.capacitance});
        }
    }
    interior_factors_ = BandMatrix(interior, interior_width, interior_width);
    for (const LinearEntry& entry : interior_entries_)
        interior_slots_.push_back(interior_factors_.slot(entry.row, entry.column));

    schur_template_ = DenseMatrix(boundary);
    schur_ = DenseMatrix(boundary);
    for (const auto& [row, column] : table_entries)
        table_boundary_slots_.push_back(local[row] * boundary + local[column]);

    interior_inverse_ = Eigen::MatrixXd::Zero(interior, interior);
    eliminated_ = Eigen::MatrixXd::Zero(interior, boundary);
    interior_right_ = Eigen::VectorXd::Zero(interior);
    interior_work_ = Eigen::VectorXd::Zero(interior);
    boundary_work_ = Eigen::VectorXd::Zero(boundary);
}

// The interior block factored, W = A_II^-1 A_IB, and the Schur complement A_BB - A_BI W without the tables
bool NewtonMatrix::prepare_condensed(double current_share, double charge_share)
{
    const int interior = static_cast<int>(interior_.size());
    const int boundary = static_cast<int>(boundary_.size());

    interior_factors_.clear();
    std::vector<double>& block = interior_factors_.values();
    for (std::size_t k = 0; k < interior_entries_.size(); ++k)
        block[interior_slots_[k]] += current_share * interior_entries_[k].conductance + charge_share * interior_entries_[k].capacitance;
    if (interior_factors_.factor() >= 0)
        return false;

    interior_inverse_.setIdentity();
    for (int column = 0; column < interior; ++column)
        interior_factors_.solve(interior_inverse_.col(column).data());

    eliminated_.setZero();
    for (const Coupled& entry : interior_rows_)
        eliminated_(entry.interior, entry.boundary) += current_share * entry.conductance + charge_share * entry.capacitance;
    for (int column = 0; column < boundary; ++column)
        interior_factors_.solve(eliminated_.col(column).data());

    DenseMatrix& schur = schur_template_;
    std::fill(schur.values().begin(), schur.values().end(), 0.0);
    for (const LinearEntry& entry : boundary_entries_)
        schur(entry.row, entry.column) += current_share * entry.conductance + charge_share * entry.capacitance;
    for (Coupled& entry : boundary_rows_) {
        entry.value = current_share * entry.conductance + charge_share * entry.capacitance;
        for (int column = 0; column < boundary; ++column)
            schur(entry.boundary, column) -= entry.value * eliminated_(entry.interior, column);
    }
    return true;
}

int NewtonMatrix::factor(double current_share, double charge_share, const std::vector<double>& table)
{
    // CONDENSED
    if (condensable_ && charge_share > 0) {
        if (current_share != condensed_current_share_ || charge_share != condensed_charge_share_) {
            condensed_ready_ = prepare_condensed(current_share, charge_share);
            condensed_current_share_ = current_share;
            condensed_charge_share_ = charge_share;
        }
        if (condensed_ready_) {
            std::vector<double>& schur = schur_.values();
            std::copy(schur_template_.values().begin(), schur_template_.values().end(), schur.begin());
            for (std::size_t k = 0; k < table.size(); ++k)
                schur[table_boundary_slots_[k]] += table[k];
            last_condensed_ = true;
            const int singular = schur_.factor();
            return singular >= 0 ? boundary_[singular] : -1;
        }
    }

    // WHOLE BAND
    if (current_share != whole_current_share_ || charge_share != whole_charge_share_) {
        whole_template_.clear();
        std::vector<double>& values = whole_template_.values();
        for (std::size_t k = 0; k < linear_.size(); ++k)
            values[linear_slots_[k]] += current_share * linear_[k].conductance + charge_share * linear_[k].capacitance;
        whole_current_share_ = current_share;
        whole_charge_share_ = charge_share;
    }
    std::vector<double>& values = whole_.values();
    std::copy(whole_template_.values().begin(), whole_template_.values().end(), values.begin());
    for (std::size_t k = 0; k < table.size(); ++k)
        values[table_slots_[k]] += table[k];
    last_condensed_ = false;
    return whole_.factor();
}

void NewtonMatrix::solve(double* right)
{
    if (!last_condensed_) {
        whole_.solve(right);
        return;
    }
    const int interior = static_cast<int>(interior_.size());
    const int boundary = static_cast<int>(boundary_.size());

    // y = A_II^-1 r_I
    for (int i = 0; i < interior; ++i)
        interior_right_[i] = right[interior_[i]];
    interior_work_.noalias() = interior_inverse_ * interior_right_;

    // (S + T) d_B = r_B - A_BI y
    for (int k = 0; k < boundary; ++k)
        boundary_work_[k] = right[boundary_[k]];
    for (const Coupled& entry : boundary_rows_)
        boundary_work_[entry.boundary] -= entry.value * interior_work_[entry.interior];
    schur_.solve(boundary_work_.data());

    // d_I = y - W d_B
    interior_work_.noalias() -= eliminated_ * boundary_work_;
    for (int i = 0; i < interior; ++i)
        right[interior_[i]] = interior_work_[i];
    for (int k = 0; k < boundary; ++k)
        right[boundary_[k]] = boundary_work_[k];
}

}
