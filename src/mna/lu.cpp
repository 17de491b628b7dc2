#include "mna/lu.h"

#include <algorithm>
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

std::vector<double> solve_dense(const MnaSystem<double>& system, const std::vector<double>& maxima)
{
    int size = system.size();
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(size, size);
    for (const auto& entry : system.entries())
        matrix(entry.row, entry.column) += entry.value;

    Eigen::PartialPivLU<Eigen::MatrixXd> lu(matrix);
    const Eigen::MatrixXd& factors = lu.matrixLU();
    for (int column = 0; column < size; ++column) {
        double pivot = std::abs(factors(column, column));
        if (!(pivot > pivot_tolerance * maxima[static_cast<size_t>(column)]))
            throw SingularMatrix(column, pivot_message(column, pivot, maxima[static_cast<size_t>(column)]));
    }

    Eigen::VectorXd rhs = Eigen::Map<const Eigen::VectorXd>(system.rhs().data(), size);
    Eigen::VectorXd x = lu.solve(rhs);
    return std::vector<double>(x.data(), x.data() + size);
}

std::vector<double> solve_sparse(const MnaSystem<double>& system, const std::vector<double>& maxima)
{
    int size = system.size();
    std::vector<Eigen::Triplet<double>> triplets;
    triplets.reserve(system.entries().size());
    for (const auto& entry : system.entries())
        triplets.emplace_back(entry.row, entry.column, entry.value);
    Eigen::SparseMatrix<double> matrix(size, size);
    matrix.setFromTriplets(triplets.begin(), triplets.end());
    matrix.makeCompressed();

    InspectedSparseLU lu;
    lu.analyzePattern(matrix);
    lu.factorize(matrix);

    // factor column j is original column perm_c^-1(j)
    const auto& order = lu.colsPermutation().indices();
    std::vector<int> original(static_cast<size_t>(size));
    for (int column = 0; column < size; ++column)
        original[static_cast<size_t>(order[column])] = column;

    if (lu.info() != Eigen::Success) {
        // Eigen reports the first zero column of the factorisation as 1-based text only
        std::string text = lu.lastErrorMessage();
        const std::string marker = "ZERO COLUMN AT ";
        auto at = text.find(marker);
        int factor_column = at == std::string::npos ? 0 : std::atoi(text.c_str() + at + marker.size());
        if (factor_column < 1 || factor_column > size)
            throw std::runtime_error("sparse LU failed: " + text);
        throw SingularMatrix(original[static_cast<size_t>(factor_column - 1)], "sparse LU: " + text);
    }

    std::vector<double> pivots = lu.pivots();
    for (int factor_column = 0; factor_column < size; ++factor_column) {
        int column = original[static_cast<size_t>(factor_column)];
        double pivot = std::abs(pivots[static_cast<size_t>(factor_column)]);
        if (!(pivot > pivot_tolerance * maxima[static_cast<size_t>(column)]))
            throw SingularMatrix(column, pivot_message(column, pivot, maxima[static_cast<size_t>(column)]));
    }

    Eigen::VectorXd rhs = Eigen::Map<const Eigen::VectorXd>(system.rhs().data(), size);
    Eigen::VectorXd x = lu.solve(rhs);
    return std::vector<double>(x.data(), x.data() + size);
}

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
    if (system.size() == 0)
        return {};
    std::vector<double> maxima = column_maxima(system);
    bool sparse = solver == LinearSolver::sparse || (solver == LinearSolver::automatic && system.size() > dense_limit);
    return sparse ? solve_sparse(system, maxima) : solve_dense(system, maxima);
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
