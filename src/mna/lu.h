#pragma once

#include "mna/stamps.h"

#include <Eigen/Dense>
#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include <boost/multiprecision/cpp_int.hpp>

#include <cmath>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace windowfit::mna {

// a pivot at or below this share of its column's largest entry counts as zero
constexpr double pivot_tolerance = 1e-13;

// thrown with the unknown (column) whose pivot vanished
class SingularMatrix : public std::runtime_error {
public:
    SingularMatrix(int column, const std::string& message) : std::runtime_error(message), column(column) {}
    int column;
};

template <class Scalar>
Scalar magnitude(const Scalar& value)
{
    return value < Scalar(0) ? Scalar(-value) : value;
}

template <class Scalar>
class DenseMatrix {
public:
    explicit DenseMatrix(int size = 0) : size_(size), data_(static_cast<size_t>(size) * static_cast<size_t>(size), Scalar(0)) {}

    int size() const { return size_; }
    Scalar& operator()(int row, int column) { return data_[index(row, column)]; }
    const Scalar& operator()(int row, int column) const { return data_[index(row, column)]; }

    void swap_rows(int first, int second)
    {
        for (int column = 0; column < size_; ++column)
            std::swap((*this)(first, column), (*this)(second, column));
    }

private:
    size_t index(int row, int column) const
    {
        return static_cast<size_t>(row) * static_cast<size_t>(size_) + static_cast<size_t>(column);
    }

    int size_;
    std::vector<Scalar> data_;
};

template <class Scalar>
DenseMatrix<Scalar> to_dense(const MnaSystem<Scalar>& system)
{
    DenseMatrix<Scalar> matrix(system.size());
    for (const auto& entry : system.entries())
        matrix(entry.row, entry.column) += entry.value;
    return matrix;
}

// Gaussian elimination with partial pivoting. Exact for rational scalars,
// where any zero pivot means a singular matrix.
template <class Scalar>
class DenseLU {
public:
    explicit DenseLU(DenseMatrix<Scalar> matrix) : lu_(std::move(matrix)), permutation_(static_cast<size_t>(lu_.size()))
    {
        int size = lu_.size();
        for (int row = 0; row < size; ++row)
            permutation_[static_cast<size_t>(row)] = row;

        for (int k = 0; k < size; ++k) {
            int pivot_row = k;
            Scalar largest = magnitude(lu_(k, k));
            for (int row = k + 1; row < size; ++row) {
                Scalar candidate = magnitude(lu_(row, k));
                if (candidate > largest) {
                    largest = candidate;
                    pivot_row = row;
                }
            }
            if (largest == Scalar(0)) {
                zero_pivot_ = k;
                return;
            }
            if (pivot_row != k) {
                lu_.swap_rows(k, pivot_row);
                std::swap(permutation_[static_cast<size_t>(k)], permutation_[static_cast<size_t>(pivot_row)]);
            }

            const Scalar pivot = lu_(k, k);
            for (int row = k + 1; row < size; ++row) {
                if (lu_(row, k) == Scalar(0))
                    continue;
                Scalar factor = lu_(row, k) / pivot;
                lu_(row, k) = factor;
                for (int column = k + 1; column < size; ++column)
                    lu_(row, column) -= factor * lu_(k, column);
            }
        }
    }

    std::optional<int> zero_pivot() const { return zero_pivot_; }

    std::vector<Scalar> solve(const std::vector<Scalar>& rhs) const
    {
        if (zero_pivot_)
            throw SingularMatrix(*zero_pivot_, "zero pivot");
        int size = lu_.size();
        std::vector<Scalar> x(static_cast<size_t>(size));
        for (int row = 0; row < size; ++row) {
            Scalar sum = rhs[static_cast<size_t>(permutation_[static_cast<size_t>(row)])];
            for (int column = 0; column < row; ++column)
                sum -= lu_(row, column) * x[static_cast<size_t>(column)];
            x[static_cast<size_t>(row)] = sum;
        }
        for (int row = size - 1; row >= 0; --row) {
            Scalar sum = x[static_cast<size_t>(row)];
            for (int column = row + 1; column < size; ++column)
                sum -= lu_(row, column) * x[static_cast<size_t>(column)];
            x[static_cast<size_t>(row)] = sum / lu_(row, row);
        }
        return x;
    }

    const DenseMatrix<Scalar>& factors() const { return lu_; }

private:
    DenseMatrix<Scalar> lu_;
    std::vector<int> permutation_;
    std::optional<int> zero_pivot_;
};

// largest stamp magnitude in each column
std::vector<double> column_maxima(const MnaSystem<double>& system);

enum class LinearSolver { automatic, dense, sparse };

// above this many unknowns the automatic choice is sparse LU
constexpr int dense_limit = 200;

// floating-point LU; throws SingularMatrix naming the unknown whose pivot vanished
std::vector<double> solve_linear(const MnaSystem<double>& system, LinearSolver solver = LinearSolver::automatic);

// one circuit solved again and again, as at every Newton iteration: the
// sparse path orders the pattern once and refactors only the values, and
// orders it again only if the stamps arrive in another pattern; both paths
// keep their factors while the values stay the same
class RepeatedSolver {
public:
    explicit RepeatedSolver(LinearSolver solver = LinearSolver::automatic);
    ~RepeatedSolver();
    RepeatedSolver(RepeatedSolver&&) noexcept;
    RepeatedSolver& operator=(RepeatedSolver&&) noexcept;

    std::vector<double> solve(const MnaSystem<double>& system);

    // times the pattern was ordered and the values factored, for tests
    int orderings() const;
    int factorisations() const;

private:
    class Dense;
    class Sparse;
    LinearSolver solver_;
    std::unique_ptr<Dense> dense_;
    std::unique_ptr<Sparse> sparse_;
};

// exact LU over the rationals
std::vector<boost::multiprecision::cpp_rational> solve_linear(
    const MnaSystem<boost::multiprecision::cpp_rational>& system);

}
