// orcapla reduction: the tuple controller's backward Euler along a
// transient, the PRIMA and PMTBR bases of a local model, the global basis
// and the projection. The real sparse LU and the SVD are compiled here only.

#include "orcapla.h"

#include <Eigen/Dense>
#include <Eigen/SVD>
#include <Eigen/SparseLU>

#include <algorithm>
#include <cmath>

namespace orcapla {

// tuple controller: backward Euler of the local model along a transient,
// against the node voltages ngspice gives at the same time points

Integration integrate(const Model &model, const Raw &raw, const std::vector<long> &points, double delta)
{
    if (!model.has_state) {
        throw Failure("model has no state to start from");
    }
    if (model.port < 0 || model.branch < 0) {
        throw Failure("model has no port node and branch; integrate needs a full model");
    }
    if (raw.complex || raw.names.empty() || raw.names[0] != "time") {
        throw Failure("raw file holds no transient (its first variable is not time)");
    }
    std::map<std::string, size_t> column;
    for (size_t i = 0; i < raw.names.size(); ++i) {
        column.emplace(raw.names[i], i);
    }
    auto input_found = column.find(model.unknowns[model.port]);
    if (input_found == column.end()) {
        throw Failure("port node " + model.unknowns[model.port] + " of the model is not in raw file " + raw.path);
    }
    size_t input_column = input_found->second;
    std::vector<int> compared;
    std::vector<size_t> columns;
    for (int i = 0; i < model.size; ++i) {
        if (i == model.branch || derived_node(model.unknowns[i])) {
            continue;
        }
        auto found = column.find(model.unknowns[i]);
        if (found == column.end()) {
            throw Failure("node " + model.unknowns[i] + " of the model is not in raw file " + raw.path);
        }
        compared.push_back(i);
        columns.push_back(found->second);
    }
    for (size_t k = 0; k < points.size(); ++k) {
        if (points[k] < 0 || points[k] >= static_cast<long>(raw.points.size())) {
            throw Failure("point " + std::to_string(points[k]) + " is outside the raw file's " +
                          std::to_string(raw.points.size()) + " points");
        }
    }

    Integration result;
    Eigen::VectorXd constant = model.G * model.x - model.j;
    Eigen::VectorXd state = model.x;

    Sparse A = model.G + model.C;
    A.makeCompressed();
    Eigen::SparseLU<Sparse, Eigen::COLAMDOrdering<int>> lu;
    lu.analyzePattern(A);
    double step = 0.0;
    for (size_t k = 1; k < points.size(); ++k) {
        const auto &row = raw.points[points[k]];
        double h = row[0] - raw.points[points[k - 1]][0];
        if (h < 0.0 || !std::isfinite(h)) {
            throw Failure("point " + std::to_string(points[k]) + " lies before point " +
                          std::to_string(points[k - 1]) + " in time");
        }

        // candidates on one time point: the state stays
        if (h > 0.0) {
            // The ramp candidates are evenly spaced, so a step within 1e-9
            // of the factored one reuses its LU and keeps that h.
            if (step == 0.0 || std::fabs(h - step) > 1e-9 * step) {
                A = model.G + model.C * (1.0 / h);
                A.makeCompressed();
                lu.factorize(A);
                if (lu.info() != Eigen::Success) {
                    throw Failure("C/h + G is singular at h = " + std::to_string(h) + " s");
                }
                step = h;
            }
            Eigen::VectorXd rhs = model.C * state * (1.0 / step) + constant - model.B * row[input_column];
            state = lu.solve(rhs);
            if (lu.info() != Eigen::Success || !state.allFinite()) {
                throw Failure("backward Euler step to point " + std::to_string(points[k]) + " has no finite solution");
            }
        }

        double difference = 0.0, scale = 0.0;
        for (size_t c = 0; c < compared.size(); ++c) {
            double reference = row[columns[c]];
            double deviation = state(compared[c]) - reference;
            difference += deviation * deviation;
            scale += reference * reference;
        }
        if (!(scale > 0.0)) {
            throw Failure("every node voltage is zero at point " + std::to_string(points[k]) +
                          ", so the relative error has no scale");
        }
        double error = std::sqrt(difference / scale);
        if (!std::isfinite(error)) {
            throw Failure("error at point " + std::to_string(points[k]) + " is not finite");
        }
        result.errors.push_back(error);
        if (error >= delta) {
            result.next = k > 1 ? static_cast<long>(k) - 1 : static_cast<long>(k);
            break;
        }
    }
    return result;
}

// projection bases

namespace {

// modified Gram-Schmidt against the first count columns, twice; the norm left
double orthogonalise(const Eigen::MatrixXd &basis, int count, Eigen::VectorXd &column)
{
    for (int pass = 0; pass < 2; ++pass) {
        for (int c = 0; c < count; ++c) {
            column -= basis.col(c).dot(column) * basis.col(c);
        }
    }
    return column.norm();
}

} // namespace

// PRIMA: block Arnoldi on A^-1 C from A^-1 B, A = G + s0 C
Basis prima(const Model &model, int order, double s0)
{
    Sparse A = model.G + model.C * s0;
    A.makeCompressed();
    Eigen::SparseLU<Sparse, Eigen::COLAMDOrdering<int>> lu;
    lu.compute(A);
    if (lu.info() != Eigen::Success) {
        throw Failure("G + s0 C is singular at s0 = " + std::to_string(s0));
    }
    Basis basis;
    basis.V.resize(model.size, std::min(order, model.size));
    Eigen::VectorXd column = lu.solve(model.B);
    int count = 0;
    while (count < basis.V.cols()) {
        if (!column.allFinite()) {
            throw Failure("Arnoldi vector " + std::to_string(count) + " is not finite");
        }
        double before = column.norm();
        double after = orthogonalise(basis.V, count, column);
        if (!(before > 0.0) || after <= 1e-12 * before) {
            break;
        }
        basis.V.col(count++) = column / after;
        if (count < basis.V.cols()) {
            column = lu.solve(model.C * basis.V.col(count - 1));
        }
    }
    if (count == 0) {
        throw Failure("A^-1 B vanishes, so the model has no port input");
    }
    basis.V.conservativeResize(Eigen::NoChange, count);
    return basis;
}

// PMTBR: dominant left singular vectors of (jwC + G)^-1 B over a log band
Basis pmtbr(const Model &model, int order, double fmin, double fmax, int count, double tolerance)
{
    Eigen::MatrixXd samples(model.size, 2 * count);
    for (int k = 0; k < count; ++k) {
        double frequency = count == 1 ? fmin : fmin * std::pow(fmax / fmin, static_cast<double>(k) / (count - 1));
        Eigen::VectorXcd z = -solve_port(model, frequency);
        samples.col(2 * k) = z.real();
        samples.col(2 * k + 1) = z.imag();
    }
    Eigen::BDCSVD<Eigen::MatrixXd> svd(samples, Eigen::ComputeThinU);
    Basis basis;
    basis.singular = svd.singularValues();
    if (basis.singular.size() == 0 || !(basis.singular(0) > 0.0)) {
        throw Failure("the frequency samples vanish, so the model has no port input");
    }
    int kept = 0;
    while (kept < order && kept < basis.singular.size() && basis.singular(kept) >= tolerance * basis.singular(0)) {
        ++kept;
    }
    basis.V = svd.matrixU().leftCols(kept);
    return basis;
}

// global basis: the tuple states, then the dominant local directions
Basis global_basis(const std::vector<const Model *> &states, const std::vector<const Basis *> &locals, int cap)
{
    int size = !states.empty() ? states[0]->size : !locals.empty() ? static_cast<int>(locals[0]->V.rows()) : 0;
    if (size == 0) {
        throw Failure("basis needs at least one model or basis");
    }
    Eigen::MatrixXd V(size, 0);
    std::vector<Eigen::VectorXd> columns;
    auto append = [&](Eigen::VectorXd column) {
        double before = column.norm();
        double after = orthogonalise(V, static_cast<int>(V.cols()), column);
        if (!(after > 1e-9 * before)) {
            return false;
        }
        V.conservativeResize(Eigen::NoChange, V.cols() + 1);
        V.col(V.cols() - 1) = column / after;
        return true;
    };

    for (const Model *model : states) {
        append(model->x);
    }
    Basis basis;
    basis.states = static_cast<int>(V.cols());
    if (basis.states > cap) {
        throw Failure(std::to_string(states.size()) + " tuple states need " + std::to_string(basis.states) +
                      " basis columns, above the cap of " + std::to_string(cap));
    }

    int width = 0;
    for (const Basis *local : locals) {
        width += static_cast<int>(local->V.cols());
    }
    if (width == 0 || basis.states == cap) {
        basis.V = V;
        return basis;
    }
    Eigen::MatrixXd W(size, width);
    int at = 0;
    for (const Basis *local : locals) {
        W.middleCols(at, local->V.cols()) = local->V;
        at += static_cast<int>(local->V.cols());
    }
    for (int pass = 0; pass < 2 && V.cols() > 0; ++pass) {
        W -= V * (V.transpose() * W);
    }
    Eigen::BDCSVD<Eigen::MatrixXd> svd(W, Eigen::ComputeThinU);
    basis.singular = svd.singularValues();
    double largest = basis.singular.size() ? basis.singular(0) : 0.0;

    // A left vector of a small singular value carries the rounding of the
    // state projection divided by that value, so each one is orthogonalised
    // again before it is kept.
    for (int k = 0; k < basis.singular.size() && V.cols() < cap; ++k) {
        if (!(largest > 0.0) || basis.singular(k) < 1e-10 * largest) {
            break;
        }
        append(svd.matrixU().col(k));
    }
    basis.V = V;
    return basis;
}

Model project(const Model &model, const Basis &basis)
{
    const Eigen::MatrixXd &V = basis.V;
    if (V.rows() != model.size) {
        throw Failure("basis has " + std::to_string(V.rows()) + " rows and the model " +
                      std::to_string(model.size) + " unknowns");
    }

    // The port source row is negated (-v(port) = -u) before the congruence,
    // which gives G PRIMA's form [Gn E; -E' 0]. With the assembler's
    // symmetric row, V'GV of a plain RC network can have right-half-plane
    // poles. The solution of the full model does not change.
    Eigen::VectorXd sign = Eigen::VectorXd::Ones(model.size);
    if (model.branch >= 0) {
        sign(model.branch) = -1.0;
    }
    Eigen::MatrixXd GV = sign.asDiagonal() * (model.G * V);
    Eigen::MatrixXd CV = sign.asDiagonal() * (model.C * V);

    Model reduced;
    reduced.size = static_cast<int>(V.cols());
    Eigen::MatrixXd G = V.transpose() * GV;
    Eigen::MatrixXd C = V.transpose() * CV;
    reduced.G = G.sparseView();
    reduced.C = C.sparseView();
    reduced.B = V.transpose() * sign.asDiagonal() * model.B;
    reduced.L = V.transpose() * model.L;
    reduced.has_state = model.has_state;
    if (model.has_state) {
        reduced.x = V.transpose() * model.x;
        reduced.j = V.transpose() * sign.asDiagonal() * model.j;
    }
    reduced.input = model.input;
    reduced.temperature = model.temperature;
    reduced.has_port = model.has_port;
    reduced.origin = "reduced";
    for (int i = 0; i < reduced.size; ++i) {
        reduced.unknowns.push_back("z" + std::to_string(i));
        reduced.index[reduced.unknowns.back()] = i;
    }
    return reduced;
}

} // namespace orcapla
