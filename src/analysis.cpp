// orcapla analysis of a model: the port admittance and each element's share
// of it, stability, and the poles of C dx/dt = -G x. The complex sparse LU
// and the eigenvalue solvers are compiled here only.

#include "orcapla.h"

#include <Eigen/Dense>
#include <Eigen/Eigenvalues>
#include <Eigen/SparseLU>

#include <algorithm>
#include <cmath>

namespace orcapla {

// port admittance Y(s) = L (G + sC)^-1 (-B), and the solution behind it

Eigen::VectorXcd solve_port(const Model &model, double frequency)
{
    double omega = 2.0 * M_PI * frequency;
    SparseComplex A(model.size, model.size);
    std::vector<Eigen::Triplet<Complex>> entries;
    entries.reserve(model.G.nonZeros() + model.C.nonZeros());
    for (int k = 0; k < model.G.outerSize(); ++k) {
        for (Sparse::InnerIterator it(model.G, k); it; ++it) {
            entries.emplace_back(it.row(), it.col(), Complex(it.value(), 0.0));
        }
    }
    for (int k = 0; k < model.C.outerSize(); ++k) {
        for (Sparse::InnerIterator it(model.C, k); it; ++it) {
            entries.emplace_back(it.row(), it.col(), Complex(0.0, omega * it.value()));
        }
    }
    A.setFromTriplets(entries.begin(), entries.end());
    A.makeCompressed();
    Eigen::SparseLU<SparseComplex, Eigen::COLAMDOrdering<int>> lu;
    lu.compute(A);
    if (lu.info() != Eigen::Success) {
        throw Failure("G + sC is singular at " + std::to_string(frequency) + " Hz");
    }
    Eigen::VectorXcd rhs = -model.B.cast<Complex>();
    Eigen::VectorXcd solution = lu.solve(rhs);
    if (lu.info() != Eigen::Success || !solution.allFinite()) {
        throw Failure("solve of G + sC failed at " + std::to_string(frequency) + " Hz");
    }
    return solution;
}

Complex admittance(const Model &model, double frequency)
{
    Eigen::VectorXcd solution = solve_port(model, frequency);
    return model.L.cast<Complex>().dot(solution);
}

// the sum over elements is the port admittance (Tellegen, v(port) = 1)
std::vector<Complex> contributions(const Model &model, double frequency)
{
    double omega = 2.0 * M_PI * frequency;
    Eigen::VectorXcd v = solve_port(model, frequency);
    std::vector<Complex> sums(model.element_names.size());
    for (const auto &stamp : model.stamps) {
        if (stamp.row == model.branch || stamp.column == model.branch) {
            continue;
        }
        sums[stamp.element] += std::conj(v(stamp.row)) * Complex(stamp.g, omega * stamp.c) * v(stamp.column);
    }
    return sums;
}

// generalised eigenvalues of C dx/dt = -G x; dense, so small models only

Stability stability(const Model &model, double tolerance, int limit)
{
    if (model.size > limit) {
        throw Failure("model of " + std::to_string(model.size) +
                      " unknowns is above the dense eigenvalue limit of " + std::to_string(limit));
    }
    // both matrices scaled to unit size, so that an infinite eigenvalue
    // (an unknown without capacitance) shows as a vanishing beta
    Eigen::MatrixXd G = Eigen::MatrixXd(model.G);
    Eigen::MatrixXd C = Eigen::MatrixXd(model.C);
    double g_scale = G.cwiseAbs().maxCoeff();
    double c_scale = C.cwiseAbs().maxCoeff();
    Stability result;
    if (!(g_scale > 0.0) || !(c_scale > 0.0)) {
        return result;
    }
    Eigen::GeneralizedEigenSolver<Eigen::MatrixXd> solver(-G / g_scale, C / c_scale, false);
    if (solver.info() != Eigen::Success) {
        throw Failure("generalised eigenvalue solver did not converge");
    }
    Eigen::VectorXcd alphas = solver.alphas();
    Eigen::VectorXd betas = solver.betas();
    std::vector<Complex> values;
    for (int i = 0; i < alphas.size(); ++i) {
        if (std::fabs(betas(i)) <= 1e-12 * std::abs(alphas(i)) || betas(i) == 0.0) {
            continue;
        }
        values.push_back(alphas(i) / betas(i) * (g_scale / c_scale));
    }
    for (const auto &value : values) {
        result.largest = std::max(result.largest, std::abs(value));
    }
    result.finite = static_cast<int>(values.size());
    result.worst_real = -INFINITY;
    for (const auto &value : values) {
        result.worst_real = std::max(result.worst_real, value.real());
    }
    if (values.empty()) {
        result.worst_real = 0.0;
    }
    result.stable = result.worst_real <= tolerance * std::max(result.largest, 1.0);
    return result;
}

// each finite generalised eigenvalue whose real part exceeds tolerance times
// the largest magnitude; dense, for reduced models
std::vector<Complex> right_poles(const Model &model, double tolerance)
{
    if (model.size > 2000) {
        throw Failure("model of " + std::to_string(model.size) + " unknowns is above the dense eigenvalue limit of 2000");
    }
    Eigen::MatrixXd G = Eigen::MatrixXd(model.G);
    Eigen::MatrixXd C = Eigen::MatrixXd(model.C);
    double g_scale = G.cwiseAbs().maxCoeff();
    double c_scale = C.cwiseAbs().maxCoeff();
    std::vector<Complex> result;
    if (!(g_scale > 0.0) || !(c_scale > 0.0)) {
        return result;
    }
    Eigen::GeneralizedEigenSolver<Eigen::MatrixXd> solver(-G / g_scale, C / c_scale, false);
    if (solver.info() != Eigen::Success) {
        throw Failure("generalised eigenvalue solver did not converge");
    }
    std::vector<Complex> values;
    double largest = 0.0;
    for (int i = 0; i < solver.alphas().size(); ++i) {
        double beta = solver.betas()(i);
        Complex alpha = solver.alphas()(i);
        if (beta == 0.0 || std::fabs(beta) <= 1e-12 * std::abs(alpha)) {
            continue;
        }
        Complex value = alpha / beta * (g_scale / c_scale);
        values.push_back(value);
        largest = std::max(largest, std::abs(value));
    }
    for (const auto &value : values) {
        if (value.real() > tolerance * std::max(largest, 1.0)) {
            result.push_back(value);
        }
    }
    return result;
}

// Ritz values of the generalised eigenvalues nearest the shift s: Arnoldi on
// (G + sC)^-1 C, whose eigenvalue 1/(s - lambda) is largest for the lambda
// nearest s, with the Ritz residual relative to the Ritz value. For the
// sparse full models.
std::vector<NearPole> near_poles(const Model &model, Complex shift, int steps)
{
    int n = model.size;
    SparseComplex A(n, n), Cc(n, n);
    std::vector<Eigen::Triplet<Complex>> entries, c_entries;
    for (int k = 0; k < model.G.outerSize(); ++k) {
        for (Sparse::InnerIterator it(model.G, k); it; ++it) {
            entries.emplace_back(it.row(), it.col(), Complex(it.value(), 0.0));
        }
    }
    for (int k = 0; k < model.C.outerSize(); ++k) {
        for (Sparse::InnerIterator it(model.C, k); it; ++it) {
            entries.emplace_back(it.row(), it.col(), shift * it.value());
            c_entries.emplace_back(it.row(), it.col(), Complex(it.value(), 0.0));
        }
    }
    A.setFromTriplets(entries.begin(), entries.end());
    Cc.setFromTriplets(c_entries.begin(), c_entries.end());
    A.makeCompressed();
    Eigen::SparseLU<SparseComplex, Eigen::COLAMDOrdering<int>> lu;
    lu.compute(A);
    if (lu.info() != Eigen::Success) {
        throw Failure("G + sC is singular at the shift");
    }

    // Arnoldi with a fixed start, twice-orthogonalised
    int m = steps;
    Eigen::MatrixXcd Q = Eigen::MatrixXcd::Zero(n, m + 1);
    Eigen::MatrixXcd H = Eigen::MatrixXcd::Zero(m + 1, m);
    Eigen::VectorXcd start = Eigen::VectorXcd::Ones(n);
    Q.col(0) = start / start.norm();
    int built = m;
    for (int j = 0; j < m; ++j) {
        Eigen::VectorXcd w = lu.solve(Cc * Q.col(j));
        if (lu.info() != Eigen::Success || !w.allFinite()) {
            throw Failure("solve of G + sC failed in the Arnoldi steps");
        }
        for (int pass = 0; pass < 2; ++pass) {
            for (int i = 0; i <= j; ++i) {
                Complex h = Q.col(i).dot(w);
                H(i, j) += h;
                w -= h * Q.col(i);
            }
        }
        double norm = w.norm();
        H(j + 1, j) = norm;
        if (norm <= 1e-14 * H.col(j).norm()) {
            built = j + 1;
            break;
        }
        Q.col(j + 1) = w / norm;
    }
    Eigen::MatrixXcd square = H.topLeftCorner(built, built);
    Eigen::ComplexEigenSolver<Eigen::MatrixXcd> small(square);
    if (small.info() != Eigen::Success) {
        throw Failure("Hessenberg eigenvalue solver did not converge");
    }
    std::vector<NearPole> result;
    for (int i = 0; i < built; ++i) {
        Complex mu = small.eigenvalues()(i);
        if (std::abs(mu) == 0.0) {
            continue;
        }
        Complex lambda = shift - 1.0 / mu;
        double residual = built < m + 1 ? std::abs(H(built, built - 1) * small.eigenvectors()(built - 1, i)) / std::abs(mu) : 0.0;
        result.push_back({lambda, residual});
    }
    return result;
}

} // namespace orcapla
