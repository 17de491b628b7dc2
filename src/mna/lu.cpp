#include "mna/lu.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace windowfit::mna {

namespace {

// Eigen keeps the supernodal factors protected; the diagonal of U sits in
// the L store, as in SparseLU::absDeterminant
class InspectedSparseLU : public Eigen::SparseLU<Eigen::SparseMatrix<double>, Eigen::COLAMDOrdering<int>> {
public:
    std::vector<double> pivots() const
    {
        std::vector<double> diagonal(static_cast<size_t>(cols()), 0.0);
        for (Eigen::Index column = 0; column < cols(); ++column)
            for (SCMatrix::InnerIterator it(m_Lstore, column); it; ++it)
                if (it.index() == column) {
                    diagonal[static_cast<size_t>(column)] = it.value();
                    break;
                }
        return diagonal;
    }
};

std::string pivot_message(int column, double pivot, double largest)
{
    char text[120];
    std::snprintf(text, sizeof text, "pivot %.3g of column %d against a largest stamp of %.3g", pivot, column, largest);
    return text;
}

}

// partial-pivot LU that keeps its factors while the matrix and its column
// scales stay the same, as they do for a linear circuit at a steady step
class RepeatedSolver::Dense {
public:
    std::vector<double> solve(const MnaSystem<double>& system, const std::vector<double>& maxima)
    {
        int size = system.size();
        Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(size, size);
        for (const auto& entry : system.entries())
            matrix(entry.row, entry.column) += entry.value;

        bool same = factored_ && matrix.rows() == matrix_.rows() && matrix == matrix_ && maxima == maxima_;
        if (!same) {
            factored_ = false;
            lu_.compute(matrix);
            const Eigen::MatrixXd& factors = lu_.matrixLU();
            for (int column = 0; column < size; ++column) {
                double pivot = std::abs(factors(column, column));
                if (!(pivot > pivot_tolerance * maxima[static_cast<size_t>(column)]))
                    throw SingularMatrix(column, pivot_message(column, pivot, maxima[static_cast<size_t>(column)]));
            }
            matrix_ = std::move(matrix);
            maxima_ = maxima;
            factored_ = true;
            ++factorisations;
        }

        Eigen::VectorXd rhs = Eigen::Map<const Eigen::VectorXd>(system.rhs().data(), size);
        Eigen::VectorXd x = lu_.solve(rhs);
        return std::vector<double>(x.data(), x.data() + size);
    }

    int factorisations = 0;

private:
    bool factored_ = false;
    Eigen::MatrixXd matrix_;
    std::vector<double> maxima_;
    Eigen::PartialPivLU<Eigen::MatrixXd> lu_;
};

class RepeatedSolver::Sparse {
public:
    std::vector<double> solve(const MnaSystem<double>& system, const std::vector<double>& maxima)
    {
        int size = system.size();
        bool reordered = !same_pattern(system);
        if (reordered)
            order(system);
        load(system);
        bool same_values = !reordered && factored_ && maxima == maxima_ &&
                           std::equal(values_.begin(), values_.end(), matrix_.valuePtr());
        if (!same_values)
            factor(maxima);

        Eigen::VectorXd rhs = Eigen::Map<const Eigen::VectorXd>(system.rhs().data(), size);
        Eigen::VectorXd x = lu_.solve(rhs);
        return std::vector<double>(x.data(), x.data() + size);
    }

    int orderings = 0;
    int factorisations = 0;

private:
    void factor(const std::vector<double>& maxima)
    {
        factored_ = false;
        lu_.factorize(matrix_);
        int size = static_cast<int>(matrix_.rows());
        if (lu_.info() != Eigen::Success) {
            // Eigen reports the first zero column of the factorisation as 1-based text only
            std::string text = lu_.lastErrorMessage();
            const std::string marker = "ZERO COLUMN AT ";
            auto at = text.find(marker);
            int factor_column = at == std::string::npos ? 0 : std::atoi(text.c_str() + at + marker.size());
            if (factor_column < 1 || factor_column > size)
                throw std::runtime_error("sparse LU failed: " + text);
            throw SingularMatrix(original_[static_cast<size_t>(factor_column - 1)], "sparse LU: " + text);
        }

        std::vector<double> pivots = lu_.pivots();
        for (int factor_column = 0; factor_column < size; ++factor_column) {
            int column = original_[static_cast<size_t>(factor_column)];
            double pivot = std::abs(pivots[static_cast<size_t>(factor_column)]);
            if (!(pivot > pivot_tolerance * maxima[static_cast<size_t>(column)]))
                throw SingularMatrix(column, pivot_message(column, pivot, maxima[static_cast<size_t>(column)]));
        }
        values_.assign(matrix_.valuePtr(), matrix_.valuePtr() + matrix_.nonZeros());
        maxima_ = maxima;
        factored_ = true;
        ++factorisations;
    }

    bool same_pattern(const MnaSystem<double>& system) const
    {
        const auto& entries = system.entries();
        if (matrix_.rows() != system.size() || entries.size() != positions_.size())
            return false;
        for (size_t index = 0; index < entries.size(); ++index)
            if (entries[index].row != positions_[index].first || entries[index].column != positions_[index].second)
                return false;
        return true;
    }

    void order(const MnaSystem<double>& system)
    {
        int size = system.size();
        const auto& entries = system.entries();
        std::vector<Eigen::Triplet<double>> triplets;
        triplets.reserve(entries.size());
        positions_.clear();
        for (const auto& entry : entries) {
            triplets.emplace_back(entry.row, entry.column, 1.0);
            positions_.emplace_back(entry.row, entry.column);
        }
        matrix_ = Eigen::SparseMatrix<double>(size, size);
        matrix_.setFromTriplets(triplets.begin(), triplets.end());
        matrix_.makeCompressed();

        // storage slot of every stamp, so that a new set of values is summed in place
        slots_.clear();
        for (const auto& entry : entries) {
            const int* begin = matrix_.innerIndexPtr() + matrix_.outerIndexPtr()[entry.column];
            const int* end = matrix_.innerIndexPtr() + matrix_.outerIndexPtr()[entry.column + 1];
            slots_.push_back(static_cast<size_t>(std::lower_bound(begin, end, entry.row) - matrix_.innerIndexPtr()));
        }

        lu_.analyzePattern(matrix_);
        ++orderings;

        // factor column j is original column perm_c^-1(j)
        const auto& permutation = lu_.colsPermutation().indices();
        original_.assign(static_cast<size_t>(size), 0);
        for (int column = 0; column < size; ++column)
            original_[static_cast<size_t>(permutation[column])] = column;
    }

    void load(const MnaSystem<double>& system)
    {
        double* values = matrix_.valuePtr();
        std::fill(values, values + matrix_.nonZeros(), 0.0);
        const auto& entries = system.entries();
        for (size_t index = 0; index < entries.size(); ++index)
            values[slots_[index]] += entries[index].value;
    }

    Eigen::SparseMatrix<double> matrix_;
    std::vector<std::pair<int, int>> positions_;
    std::vector<size_t> slots_;
    std::vector<int> original_;
    std::vector<double> values_;
    std::vector<double> maxima_;
    bool factored_ = false;
    InspectedSparseLU lu_;
};

RepeatedSolver::RepeatedSolver(LinearSolver solver) : solver_(solver) {}
RepeatedSolver::~RepeatedSolver() = default;
RepeatedSolver::RepeatedSolver(RepeatedSolver&&) noexcept = default;
RepeatedSolver& RepeatedSolver::operator=(RepeatedSolver&&) noexcept = default;

namespace {

// every row scaled by a power of two to a largest stamp between 1/2 and 1,
// so that partial pivoting weighs a node's conductances and a source's unit
// entries alike; a supply node held to ground only by leakage would
// otherwise take a node's pivot and leave a false near-zero one behind
MnaSystem<double> equilibrated(const MnaSystem<double>& system)
{
    std::vector<double> scales(static_cast<size_t>(system.size()), 0.0);
    for (const auto& entry : system.entries()) {
        double& largest = scales[static_cast<size_t>(entry.row)];
        largest = std::max(largest, std::abs(entry.value));
    }
    for (double& scale : scales) {
        int exponent = 0;
        std::frexp(scale, &exponent);
        scale = scale > 0 && std::isfinite(scale) ? std::ldexp(1.0, -exponent) : 1.0;
    }

    MnaSystem<double> scaled(system.size());
    for (const auto& entry : system.entries())
        scaled.add(entry.row, entry.column, entry.value * scales[static_cast<size_t>(entry.row)]);
    for (int row = 0; row < system.size(); ++row)
        scaled.add_rhs(row, system.rhs()[static_cast<size_t>(row)] * scales[static_cast<size_t>(row)]);
    return scaled;
}

}

std::vector<double> RepeatedSolver::solve(const MnaSystem<double>& unscaled)
{
    if (unscaled.size() == 0)
        return {};
    MnaSystem<double> system = equilibrated(unscaled);
    std::vector<double> maxima = column_maxima(system);
    bool sparse = solver_ == LinearSolver::sparse || (solver_ == LinearSolver::automatic && system.size() > dense_limit);
    if (!sparse) {
        if (!dense_)
            dense_ = std::make_unique<Dense>();
        return dense_->solve(system, maxima);
    }
    if (!sparse_)
        sparse_ = std::make_unique<Sparse>();
    return sparse_->solve(system, maxima);
}

int RepeatedSolver::orderings() const
{
    return sparse_ ? sparse_->orderings : 0;
}

int RepeatedSolver::factorisations() const
{
    return (sparse_ ? sparse_->factorisations : 0) + (dense_ ? dense_->factorisations : 0);
}

std::vector<double> column_maxima(const MnaSystem<double>& system)
{
    // taken over the stamps before they are summed, because stamps that cancel
    // leave a rounding residue that would otherwise set its own scale
    std::vector<double> maxima(static_cast<size_t>(system.size()), 0.0);
    for (const auto& entry : system.entries()) {
        double& largest = maxima[static_cast<size_t>(entry.column)];
        largest = std::max(largest, std::abs(entry.value));
    }
    return maxima;
}

std::vector<double> solve_linear(const MnaSystem<double>& system, LinearSolver solver)
{
    return RepeatedSolver(solver).solve(system);
}

std::vector<boost::multiprecision::cpp_rational> solve_linear(
    const MnaSystem<boost::multiprecision::cpp_rational>& system)
{
    DenseLU<boost::multiprecision::cpp_rational> lu(to_dense(system));
    if (auto column = lu.zero_pivot())
        throw SingularMatrix(*column, "exact zero pivot in column " + std::to_string(*column));
    return lu.solve(system.rhs());
}

}
