// orcapla: local linear models of a pad network, for orcap inside sta
//
// A model is assembled from a circuit file (topology, linear values, supply
// nodes and the pin) and a dump of the device operating points that ngspice
// wrote at one state. G is the Jacobian of the static currents and C that of
// the charges, both over every non-supply node and the branch current of the
// voltage source that drives the pin. The MOSFET stamps follow ngspice's own
// BSIM4 small-signal load, so that the port admittance can be held against
// ngspice's AC solve at the same bias. For the TPWL load models a model can
// be saved and loaded, integrated along an ngspice transient with backward
// Euler, and projected on a PRIMA, PMTBR or global basis.
//
// The sources, by concern:
//   read.cpp      circuit file, operating-point dump, raw file (input.h)
//   assemble.cpp  the assembler and the static currents of a state
//   analysis.cpp  port admittance, contributions, stability and poles
//   modelfile.cpp saving and loading a model
//   reduce.cpp    the tuple controller's integration, PRIMA, PMTBR, the
//                 global basis and the projection
//   commands.cpp  the Tcl commands and their handles
//
// This header gives the model types and what the sources share. It holds
// Eigen's dense and sparse cores only; the solvers (SparseLU, eigenvalues,
// SVD) are included by the one source that uses each.

#ifndef ORCAPLA_H
#define ORCAPLA_H

#include "input.h"

#include <Eigen/Core>
#include <Eigen/SparseCore>

#include <complex>
#include <map>
#include <string>
#include <vector>

namespace orcapla {

using Complex = std::complex<double>;
using Sparse = Eigen::SparseMatrix<double>;
using SparseComplex = Eigen::SparseMatrix<Complex>;
using Triplet = Eigen::Triplet<double>;

// model

struct Stamp {
    int row, column;
    double g, c;
    int element;
};

struct Model {
    int size = 0;
    int port = -1;
    int branch = -1;
    std::vector<std::string> unknowns;
    std::map<std::string, int> index;
    std::vector<std::string> element_names;
    std::vector<std::string> element_classes;
    std::vector<std::string> element_groups;
    std::vector<Stamp> stamps;
    Sparse G, C;
    Eigen::VectorXd B, L;
    bool has_state = false;
    Eigen::VectorXd x, j;
    double input = 0.0;
    double temperature = 0.0;

    // a port is B and L; a reduced model has them without a branch unknown
    bool has_port = false;
    std::string origin = "assembled";
};

// assemble.cpp: G, C, B and L of the circuit at the dump's operating point,
// and the state (x, j and the input) at one point of a raw file
Model assemble(const Circuit &circuit, const Dump &dump);
void attach_state(Model &model, const Circuit &circuit, const Dump &dump, const Raw &raw, long point);

// analysis.cpp: port admittance Y(s) = L (G + sC)^-1 (-B), the solution
// behind it, and each element's share of it
Eigen::VectorXcd solve_port(const Model &model, double frequency);
Complex admittance(const Model &model, double frequency);
std::vector<Complex> contributions(const Model &model, double frequency);

// analysis.cpp: generalised eigenvalues of C dx/dt = -G x
struct Stability {
    bool stable = true;
    double worst_real = 0.0;
    double largest = 0.0;
    int finite = 0;
};

struct NearPole {
    Complex value;
    double residual;
};

Stability stability(const Model &model, double tolerance, int limit);
std::vector<Complex> right_poles(const Model &model, double tolerance);
std::vector<NearPole> near_poles(const Model &model, Complex shift, int steps);

// modelfile.cpp
void save_model(const Model &model, const std::string &path);
Model load_model(const std::string &path);

// reduce.cpp: tuple controller, backward Euler of the local model along a
// transient against the node voltages ngspice gives at the same points
struct Integration {
    std::vector<double> errors;
    long next = -1;
};

Integration integrate(const Model &model, const Raw &raw, const std::vector<long> &points, double delta);

// reduce.cpp: projection bases and the projection
struct Basis {
    Eigen::MatrixXd V;
    int states = 0;
    Eigen::VectorXd singular;
};

Basis prima(const Model &model, int order, double s0);
Basis pmtbr(const Model &model, int order, double fmin, double fmax, int count, double tolerance);
Basis global_basis(const std::vector<const Model *> &states, const std::vector<const Basis *> &locals, int cap);
Model project(const Model &model, const Basis &basis);

} // namespace orcapla

#endif
