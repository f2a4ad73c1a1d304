// orcapla Tcl commands: handles of models, raw files and bases, and the
// ::orcapla commands over them

#include "orcapla.h"

#include <tcl.h>

#include <cmath>
#include <memory>
#include <sstream>

#ifndef TCL_SIZE_MAX
typedef int Tcl_Size;
#endif

namespace orcapla {

namespace {

// Tcl commands

std::map<std::string, std::unique_ptr<Model>> models;
std::map<std::string, std::unique_ptr<Raw>> raws;
std::map<std::string, std::unique_ptr<Basis>> bases;
int handle_count = 0;

std::string kind_of(const std::string &handle)
{
    if (models.count(handle)) return "a model";
    if (raws.count(handle)) return "a raw file";
    if (bases.count(handle)) return "a basis";
    return "";
}

template <typename Object>
Object &find_handle(const std::map<std::string, std::unique_ptr<Object>> &store, const std::string &handle,
                    const char *noun)
{
    auto found = store.find(handle);
    if (found != store.end()) {
        return *found->second;
    }
    std::string kind = kind_of(handle);
    if (!kind.empty()) {
        throw Failure(handle + " is " + kind + ", not a " + noun);
    }
    throw Failure(std::string("no ") + noun + " " + handle);
}

Model &lookup(const char *handle)
{
    return find_handle(models, handle, "model");
}

Basis &lookup_basis(const char *handle)
{
    return find_handle(bases, handle, "basis");
}

std::string store(Model model)
{
    std::string handle = "orcapla" + std::to_string(++handle_count);
    models[handle] = std::make_unique<Model>(std::move(model));
    return handle;
}

std::string store(Raw raw)
{
    std::string handle = "orcaplaraw" + std::to_string(++handle_count);
    raws[handle] = std::make_unique<Raw>(std::move(raw));
    return handle;
}

std::string store(Basis basis)
{
    std::string handle = "orcaplabasis" + std::to_string(++handle_count);
    bases[handle] = std::make_unique<Basis>(std::move(basis));
    return handle;
}

// a raw handle, or else the path of a raw file to read into owned
const Raw &raw_of(Tcl_Obj *object, Raw &owned)
{
    auto found = raws.find(Tcl_GetString(object));
    if (found != raws.end()) {
        return *found->second;
    }
    owned = read_raw(Tcl_GetString(object));
    return owned;
}

Tcl_Obj *complex_obj(Complex value)
{
    Tcl_Obj *pair[2] = {Tcl_NewDoubleObj(value.real()), Tcl_NewDoubleObj(value.imag())};
    return Tcl_NewListObj(2, pair);
}

int fail(Tcl_Interp *interp, const std::string &message)
{
    Tcl_SetObjResult(interp, Tcl_NewStringObj(("orcapla: " + message).c_str(), -1));
    return TCL_ERROR;
}

double double_arg(Tcl_Interp *interp, Tcl_Obj *object, const char *what)
{
    double value;
    if (Tcl_GetDoubleFromObj(nullptr, object, &value) != TCL_OK) {
        throw Failure(std::string(what) + " must be a number, got '" + Tcl_GetString(object) + "'");
    }
    (void)interp;
    return value;
}

long integer_arg(Tcl_Obj *object, const char *what)
{
    long value;
    if (Tcl_GetLongFromObj(nullptr, object, &value) != TCL_OK) {
        throw Failure(std::string(what) + " must be an integer, got '" + Tcl_GetString(object) + "'");
    }
    return value;
}

int positive_arg(Tcl_Obj *object, const char *what)
{
    long value;
    if (Tcl_GetLongFromObj(nullptr, object, &value) != TCL_OK || value < 1 || value > 1000000000L) {
        throw Failure(std::string(what) + " must be a positive integer, got '" + Tcl_GetString(object) + "'");
    }
    return static_cast<int>(value);
}

std::vector<Tcl_Obj *> list_arg(Tcl_Interp *interp, Tcl_Obj *object, const char *what)
{
    Tcl_Size count;
    Tcl_Obj **items;
    if (Tcl_ListObjGetElements(nullptr, object, &count, &items) != TCL_OK) {
        throw Failure(std::string(what) + " must be a list, got '" + Tcl_GetString(object) + "'");
    }
    (void)interp;
    return std::vector<Tcl_Obj *>(items, items + count);
}

Tcl_Obj *vector_obj(const Eigen::VectorXd &vector)
{
    Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
    for (int i = 0; i < vector.size(); ++i) {
        Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(vector(i)));
    }
    return list;
}

// orcapla::assemble circuit dump ?-state raw point? -> handle
int assemble_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3 && objc != 6) {
            throw Failure("usage: orcapla::assemble circuit dump ?-state raw point?");
        }
        Circuit circuit = read_circuit(Tcl_GetString(objv[1]));
        Dump dump = read_dump(Tcl_GetString(objv[2]));
        if (std::fabs(dump.temperature - circuit.temperature) > 1e-9) {
            std::ostringstream text;
            text << "dump " << Tcl_GetString(objv[2]) << " was taken at " << dump.temperature
                 << " C, the circuit is at " << circuit.temperature << " C";
            throw Failure(text.str());
        }
        for (const auto &device : dump.devices) {
            if (!circuit.by_name.count(device.first)) {
                throw Failure("dump device " + device.first + " is not in the circuit");
            }
        }
        Model model = assemble(circuit, dump);
        if (objc == 6) {
            if (std::string(Tcl_GetString(objv[3])) != "-state") {
                throw Failure("usage: orcapla::assemble circuit dump ?-state raw point?");
            }
            long point = integer_arg(objv[5], "state point");
            Raw owned;
            attach_state(model, circuit, dump, raw_of(objv[4], owned), point);
        }
        Tcl_SetObjResult(interp, Tcl_NewStringObj(store(std::move(model)).c_str(), -1));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::matrices G C ?B L? : a model from dense row lists, for small cases
int matrices_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3 && objc != 5) {
            throw Failure("usage: orcapla::matrices G C ?B L? (G and C lists of rows, B and L lists)");
        }
        auto dense = [&](Tcl_Obj *object, const char *what) {
            Tcl_Size rows;
            Tcl_Obj **row_objs;
            if (Tcl_ListObjGetElements(interp, object, &rows, &row_objs) != TCL_OK || rows == 0) {
                throw Failure(std::string(what) + " must be a non-empty list of rows");
            }
            Eigen::MatrixXd matrix(rows, rows);
            for (Tcl_Size r = 0; r < rows; ++r) {
                Tcl_Size columns;
                Tcl_Obj **values;
                if (Tcl_ListObjGetElements(interp, row_objs[r], &columns, &values) != TCL_OK || columns != rows) {
                    throw Failure(std::string(what) + " must be square");
                }
                for (Tcl_Size c = 0; c < columns; ++c) {
                    matrix(r, c) = double_arg(interp, values[c], what);
                }
            }
            return matrix;
        };
        Eigen::MatrixXd G = dense(objv[1], "G"), C = dense(objv[2], "C");
        if (G.rows() != C.rows()) {
            throw Failure("G and C differ in size");
        }
        Model model;
        model.size = static_cast<int>(G.rows());
        model.G = G.sparseView();
        model.C = C.sparseView();
        model.B = Eigen::VectorXd::Zero(model.size);
        model.L = Eigen::VectorXd::Zero(model.size);
        model.origin = "matrices";
        if (objc == 5) {
            auto column = [&](Tcl_Obj *object, const char *what) {
                auto items = list_arg(interp, object, what);
                if (static_cast<int>(items.size()) != model.size) {
                    throw Failure(std::string(what) + " must be a list of " + std::to_string(model.size) +
                                  " numbers, got " + std::to_string(items.size()));
                }
                Eigen::VectorXd vector(model.size);
                for (int i = 0; i < model.size; ++i) {
                    vector(i) = double_arg(interp, items[i], what);
                }
                return vector;
            };
            model.B = column(objv[3], "B");
            model.L = column(objv[4], "L");
            model.has_port = true;
        }
        for (int i = 0; i < model.size; ++i) {
            model.unknowns.push_back("x" + std::to_string(i));
            model.index[model.unknowns.back()] = i;
        }
        Tcl_SetObjResult(interp, Tcl_NewStringObj(store(std::move(model)).c_str(), -1));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::admittance handle frequencies -> list of {re im}
int admittance_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3) {
            throw Failure("usage: orcapla::admittance model frequencies");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        if (!model.has_port) {
            throw Failure("model has no port");
        }
        Tcl_Size count;
        Tcl_Obj **items;
        if (Tcl_ListObjGetElements(interp, objv[2], &count, &items) != TCL_OK) {
            throw Failure("frequencies must be a list");
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (Tcl_Size i = 0; i < count; ++i) {
            double frequency = double_arg(interp, items[i], "frequency");
            if (!(frequency > 0.0)) {
                throw Failure("frequency must be positive");
            }
            Tcl_ListObjAppendElement(interp, result, complex_obj(admittance(model, frequency)));
        }
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::contributions handle frequency -> list of {element class group re im};
// the sum over elements is the port admittance (Tellegen, v(port) = 1)
int contributions_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3) {
            throw Failure("usage: orcapla::contributions model frequency");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        if (model.origin != "assembled") {
            throw Failure("model " + std::string(Tcl_GetString(objv[1])) + " is " +
                          (model.origin == "loaded" ? "loaded from a file"
                           : model.origin == "reduced" ? "a reduced model" : "built from matrices") +
                          " and has no element stamps; contributions needs an assembled model");
        }
        double frequency = double_arg(interp, objv[2], "frequency");
        std::vector<Complex> sums = contributions(model, frequency);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (size_t e = 0; e < sums.size(); ++e) {
            if (sums[e] == Complex(0.0, 0.0)) {
                continue;
            }
            Tcl_Obj *row[5] = {
                Tcl_NewStringObj(model.element_names[e].c_str(), -1),
                Tcl_NewStringObj(model.element_classes[e].c_str(), -1),
                Tcl_NewStringObj(model.element_groups[e].c_str(), -1),
                Tcl_NewDoubleObj(sums[e].real()),
                Tcl_NewDoubleObj(sums[e].imag())};
            Tcl_ListObjAppendElement(interp, result, Tcl_NewListObj(5, row));
        }
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::nodes handle frequency raw point floor -> dict worst node error
// compared: every node voltage of the solution at v(port) = 1 against an AC
// raw file of ngspice, each within 1% of its own size or floor volts; error
// is the largest |difference| / max(0.01 |ngspice|, floor). The internal drain
// and source are not in ngspice's output and are left out.
int nodes_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 6) {
            throw Failure("usage: orcapla::nodes model frequency raw point floor");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        if (model.branch < 0) {
            throw Failure("model has no port branch");
        }
        double frequency = double_arg(interp, objv[2], "frequency");
        Raw owned;
        const Raw &raw = raw_of(objv[3], owned);
        long point;
        if (Tcl_GetLongFromObj(nullptr, objv[4], &point) != TCL_OK) {
            throw Failure(std::string("point must be an integer, got '") + Tcl_GetString(objv[4]) + "'");
        }
        double floor = double_arg(interp, objv[5], "floor");
        if (!raw.complex) {
            throw Failure("raw file " + std::string(Tcl_GetString(objv[3])) + " holds no AC data");
        }
        if (point < 0 || point >= static_cast<long>(raw.points.size())) {
            throw Failure("AC point " + std::to_string(point) + " is outside the raw file");
        }
        const auto &row = raw.points[point];
        if (raw.names.empty() || std::fabs(row[0] - frequency) > 1e-6 * frequency) {
            throw Failure("AC point " + std::to_string(point) + " is at " + std::to_string(row[0]) +
                          " Hz, not at " + std::to_string(frequency) + " Hz");
        }
        std::map<std::string, Complex> reference;
        for (size_t i = 0; i < raw.names.size(); ++i) {
            reference[raw.names[i]] = Complex(row[2 * i], row[2 * i + 1]);
        }
        Eigen::VectorXcd v = solve_port(model, frequency);
        double worst = -1.0;
        std::string worst_node;
        int compared = 0;
        for (int i = 0; i < model.branch; ++i) {
            const std::string &name = model.unknowns[i];
            if (derived_node(name)) {
                continue;
            }
            auto found = reference.find(name);
            if (found == reference.end()) {
                throw Failure("node " + name + " is not in the AC raw file");
            }
            double error = std::abs(v(i) - found->second) / std::max(0.01 * std::abs(found->second), floor);
            ++compared;
            if (error > worst) {
                worst = error;
                worst_node = name;
            }
        }
        Tcl_Obj *dict = Tcl_NewDictObj();
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("worst", -1), Tcl_NewStringObj(worst_node.c_str(), -1));
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("error", -1), Tcl_NewDoubleObj(worst));
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("compared", -1), Tcl_NewIntObj(compared));
        Tcl_SetObjResult(interp, dict);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::entry handle G|C|x|j|B|L row ?column? -> value, by unknown name
int entry_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 4 && objc != 5) {
            throw Failure("usage: orcapla::entry model G|C|x|j|B|L row ?column?");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        std::string which = Tcl_GetString(objv[2]);
        auto position = [&](Tcl_Obj *object) {
            std::string name = lower(Tcl_GetString(object));
            for (int i = 0; i < model.size; ++i) {
                if (model.unknowns[i] == name) return i;
            }
            throw Failure("model has no unknown " + name);
        };
        int row = position(objv[3]);
        double value;
        if (which == "G" || which == "C") {
            if (objc != 5) {
                throw Failure(which + " needs a row and a column");
            }
            int column = position(objv[4]);
            value = (which == "G" ? model.G : model.C).coeff(row, column);
        } else if (which == "B" || which == "L") {
            value = (which == "B" ? model.B : model.L)(row);
        } else if (which == "x" || which == "j") {
            if (!model.has_state) {
                throw Failure("model was assembled without a state");
            }
            value = (which == "x" ? model.x : model.j)(row);
        } else {
            throw Failure("entry must be G, C, x, j, B or L, got '" + which + "'");
        }
        Tcl_SetObjResult(interp, Tcl_NewDoubleObj(value));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::info handle -> dict size, unknowns count, stamps, nonzeros, state
int info_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 2) {
            throw Failure("usage: orcapla::info model");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        Tcl_Obj *result = Tcl_NewDictObj();
        auto put = [&](const char *key, Tcl_Obj *value) {
            Tcl_DictObjPut(interp, result, Tcl_NewStringObj(key, -1), value);
        };
        put("size", Tcl_NewIntObj(model.size));
        put("elements", Tcl_NewIntObj(static_cast<int>(model.element_names.size())));
        put("g_nonzeros", Tcl_NewIntObj(static_cast<int>(model.G.nonZeros())));
        put("c_nonzeros", Tcl_NewIntObj(static_cast<int>(model.C.nonZeros())));
        put("state", Tcl_NewIntObj(model.has_state ? 1 : 0));
        put("temperature", Tcl_NewDoubleObj(model.temperature));
        Tcl_Obj *unknowns = Tcl_NewListObj(0, nullptr);
        for (const auto &name : model.unknowns) {
            Tcl_ListObjAppendElement(interp, unknowns, Tcl_NewStringObj(name.c_str(), -1));
        }
        put("unknowns", unknowns);
        if (model.has_state) {
            // KCL at the state: j + B u vanishes at a DC operating point
            Eigen::VectorXd residual = model.j + model.B * model.input;
            int worst = 0;
            for (int i = 0; i < model.size; ++i) {
                if (std::fabs(residual(i)) > std::fabs(residual(worst))) worst = i;
            }
            put("input", Tcl_NewDoubleObj(model.input));
            put("residual", Tcl_NewDoubleObj(residual(worst)));
            put("residual_node", Tcl_NewStringObj(model.unknowns[worst].c_str(), -1));
        }
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::stability handle ?tolerance? ?limit? -> dict stable worst largest finite
int stability_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc < 2 || objc > 4) {
            throw Failure("usage: orcapla::stability model ?tolerance? ?limit?");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        double tolerance = objc > 2 ? double_arg(interp, objv[2], "tolerance") : 1e-9;
        int limit = 2000;
        if (objc > 3 && Tcl_GetIntFromObj(nullptr, objv[3], &limit) != TCL_OK) {
            throw Failure("limit must be an integer");
        }
        Stability result = stability(model, tolerance, limit);
        Tcl_Obj *dict = Tcl_NewDictObj();
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("stable", -1), Tcl_NewIntObj(result.stable ? 1 : 0));
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("worst", -1), Tcl_NewDoubleObj(result.worst_real));
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("largest", -1), Tcl_NewDoubleObj(result.largest));
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("finite", -1), Tcl_NewIntObj(result.finite));
        Tcl_SetObjResult(interp, dict);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::rawfile path -> handle of the raw file, read once
int rawfile_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 2) {
            throw Failure("usage: orcapla::rawfile path");
        }
        Raw raw = read_raw(Tcl_GetString(objv[1]));
        Tcl_SetObjResult(interp, Tcl_NewStringObj(store(std::move(raw)).c_str(), -1));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::save model path
int save_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3) {
            throw Failure("usage: orcapla::save model path");
        }
        save_model(lookup(Tcl_GetString(objv[1])), Tcl_GetString(objv[2]));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::load path -> handle
int load_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 2) {
            throw Failure("usage: orcapla::load path");
        }
        Model model = load_model(Tcl_GetString(objv[1]));
        Tcl_SetObjResult(interp, Tcl_NewStringObj(store(std::move(model)).c_str(), -1));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::integrate model raw points delta -> dict errors next
int integrate_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 5) {
            throw Failure("usage: orcapla::integrate model raw points delta");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        Raw owned;
        const Raw &raw = raw_of(objv[2], owned);
        std::vector<long> points;
        for (Tcl_Obj *item : list_arg(interp, objv[3], "points")) {
            points.push_back(integer_arg(item, "point"));
        }
        if (points.empty()) {
            throw Failure("points must hold at least the tuple's own point");
        }
        double delta = double_arg(interp, objv[4], "delta");
        if (!(delta > 0.0)) {
            throw Failure("delta must be positive, got '" + std::string(Tcl_GetString(objv[4])) + "'");
        }
        Integration result = integrate(model, raw, points, delta);
        Tcl_Obj *errors = Tcl_NewListObj(0, nullptr);
        for (double error : result.errors) {
            Tcl_ListObjAppendElement(interp, errors, Tcl_NewDoubleObj(error));
        }
        Tcl_Obj *dict = Tcl_NewDictObj();
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("errors", -1), errors);
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("next", -1), Tcl_NewLongObj(result.next));
        Tcl_SetObjResult(interp, dict);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::krylov model prima order s0
// orcapla::krylov model pmtbr order fmin fmax count tolerance
int krylov_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    const char *usage = "usage: orcapla::krylov model prima order s0, "
                        "or orcapla::krylov model pmtbr order fmin fmax count tolerance";
    try {
        if (objc < 3) {
            throw Failure(usage);
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        std::string method = Tcl_GetString(objv[2]);
        if (method != "prima" && method != "pmtbr") {
            throw Failure("method must be prima or pmtbr, got '" + method + "'");
        }
        if ((method == "prima" && objc != 5) || (method == "pmtbr" && objc != 8)) {
            throw Failure(usage);
        }
        if (!model.has_port) {
            throw Failure("model has no port");
        }
        int order = positive_arg(objv[3], "order");
        Basis basis;
        if (method == "prima") {
            double s0 = double_arg(interp, objv[4], "s0");
            if (!(s0 >= 0.0) || !std::isfinite(s0)) {
                throw Failure("s0 must be a number >= 0, got '" + std::string(Tcl_GetString(objv[4])) + "'");
            }
            basis = prima(model, order, s0);
        } else {
            double fmin = double_arg(interp, objv[4], "fmin");
            double fmax = double_arg(interp, objv[5], "fmax");
            if (!(fmin > 0.0) || !(fmax >= fmin) || !std::isfinite(fmax)) {
                throw Failure("fmin and fmax must be frequencies with 0 < fmin <= fmax, got '" +
                              std::string(Tcl_GetString(objv[4])) + "' and '" + Tcl_GetString(objv[5]) + "'");
            }
            int count = positive_arg(objv[6], "count");
            double tolerance = double_arg(interp, objv[7], "tolerance");
            if (!(tolerance >= 0.0 && tolerance < 1.0)) {
                throw Failure("tolerance must be in [0, 1), got '" + std::string(Tcl_GetString(objv[7])) + "'");
            }
            basis = pmtbr(model, order, fmin, fmax, count, tolerance);
        }
        Tcl_SetObjResult(interp, Tcl_NewStringObj(store(std::move(basis)).c_str(), -1));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::columns basis -> column count
int columns_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 2) {
            throw Failure("usage: orcapla::columns basis");
        }
        Basis &basis = lookup_basis(Tcl_GetString(objv[1]));
        Tcl_SetObjResult(interp, Tcl_NewIntObj(static_cast<int>(basis.V.cols())));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::vector basis k -> column k, from 0
int vector_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3) {
            throw Failure("usage: orcapla::vector basis k");
        }
        Basis &basis = lookup_basis(Tcl_GetString(objv[1]));
        long k = integer_arg(objv[2], "column");
        if (k < 0 || k >= basis.V.cols()) {
            throw Failure("column " + std::to_string(k) + " is outside the basis's " +
                          std::to_string(basis.V.cols()) + " columns");
        }
        Tcl_SetObjResult(interp, vector_obj(basis.V.col(k)));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::rightpoles model ?tolerance? -> {re im} of each finite
// generalised eigenvalue of C dx/dt = -G x whose real part exceeds
// tolerance times the largest magnitude; dense, for reduced models
int rightpoles_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 2 && objc != 3) {
            throw Failure("usage: orcapla::rightpoles model ?tolerance?");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        double tolerance = objc > 2 ? double_arg(interp, objv[2], "tolerance") : 1e-9;
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (const auto &value : right_poles(model, tolerance)) {
            Tcl_ListObjAppendElement(interp, result, complex_obj(value));
        }
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::nearpoles model re im steps -> {re im residual} of the Ritz
// values of the generalised eigenvalues of C dx/dt = -G x nearest the shift
// s = re + j im: Arnoldi on (G + sC)^-1 C, whose eigenvalue 1/(s - lambda)
// is largest for the lambda nearest s. residual is the Ritz residual
// relative to the Ritz value. For the sparse full models.
int nearpoles_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 5) {
            throw Failure("usage: orcapla::nearpoles model re im steps");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        Complex shift(double_arg(interp, objv[2], "real part"), double_arg(interp, objv[3], "imaginary part"));
        long steps = integer_arg(objv[4], "steps");
        if (steps < 1 || steps > 200 || steps > model.size) {
            throw Failure("steps must be between 1 and 200 and at most the model size");
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (const auto &pole : near_poles(model, shift, static_cast<int>(steps))) {
            Tcl_Obj *item[3] = {Tcl_NewDoubleObj(pole.value.real()), Tcl_NewDoubleObj(pole.value.imag()),
                                Tcl_NewDoubleObj(pole.residual)};
            Tcl_ListObjAppendElement(interp, result, Tcl_NewListObj(3, item));
        }
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::times raw points -> the time of each point of a transient raw
int times_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3) {
            throw Failure("usage: orcapla::times raw points");
        }
        Raw owned;
        const Raw &raw = raw_of(objv[1], owned);
        if (raw.complex || raw.names.empty() || raw.names[0] != "time") {
            throw Failure("raw file holds no transient time");
        }
        Tcl_Size count;
        Tcl_Obj **items;
        if (Tcl_ListObjGetElements(interp, objv[2], &count, &items) != TCL_OK) {
            throw Failure("points must be a list");
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (Tcl_Size i = 0; i < count; ++i) {
            long point = integer_arg(items[i], "point");
            if (point < 0 || point >= static_cast<long>(raw.points.size())) {
                throw Failure("point " + std::to_string(point) + " is outside the raw file's " +
                              std::to_string(raw.points.size()) + " points");
            }
            Tcl_ListObjAppendElement(interp, result, Tcl_NewDoubleObj(raw.points[point][0]));
        }
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::basis models bases cap -> global basis handle
int basis_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 4) {
            throw Failure("usage: orcapla::basis models bases cap");
        }
        std::vector<const Model *> states;
        std::vector<const Basis *> locals;
        for (Tcl_Obj *item : list_arg(interp, objv[1], "models")) {
            const Model &model = lookup(Tcl_GetString(item));
            if (!model.has_state) {
                throw Failure("model " + std::string(Tcl_GetString(item)) + " has no state");
            }
            states.push_back(&model);
        }
        for (Tcl_Obj *item : list_arg(interp, objv[2], "bases")) {
            locals.push_back(&lookup_basis(Tcl_GetString(item)));
        }
        int cap = positive_arg(objv[3], "cap");
        long size = -1;
        for (const Model *model : states) {
            if (size >= 0 && model->size != size) {
                throw Failure("models differ in size");
            }
            size = model->size;
        }
        for (const Basis *local : locals) {
            if (size >= 0 && local->V.rows() != size) {
                throw Failure("a basis of " + std::to_string(local->V.rows()) + " rows does not fit models of " +
                              std::to_string(size) + " unknowns");
            }
            size = local->V.rows();
        }
        Basis basis = global_basis(states, locals, cap);
        Tcl_SetObjResult(interp, Tcl_NewStringObj(store(std::move(basis)).c_str(), -1));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::basis_info basis -> dict columns states singular
int basis_info_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 2) {
            throw Failure("usage: orcapla::basis_info basis");
        }
        Basis &basis = lookup_basis(Tcl_GetString(objv[1]));
        Tcl_Obj *dict = Tcl_NewDictObj();
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("columns", -1), Tcl_NewIntObj(static_cast<int>(basis.V.cols())));
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("states", -1), Tcl_NewIntObj(basis.states));
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("singular", -1), vector_obj(basis.singular));
        Tcl_SetObjResult(interp, dict);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::project model basis -> handle of the reduced model
int project_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    try {
        if (objc != 3) {
            throw Failure("usage: orcapla::project model basis");
        }
        Model reduced = project(lookup(Tcl_GetString(objv[1])), lookup_basis(Tcl_GetString(objv[2])));
        Tcl_SetObjResult(interp, Tcl_NewStringObj(store(std::move(reduced)).c_str(), -1));
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::export model -> dict of dense matrices, small models only
int export_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    const int limit = 300;
    try {
        if (objc != 2) {
            throw Failure("usage: orcapla::export model");
        }
        Model &model = lookup(Tcl_GetString(objv[1]));
        if (model.size > limit) {
            throw Failure("model of " + std::to_string(model.size) + " unknowns is above the export limit of " +
                          std::to_string(limit));
        }
        auto rows = [&](const Sparse &sparse) {
            Eigen::MatrixXd dense = Eigen::MatrixXd(sparse);
            Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
            for (int r = 0; r < dense.rows(); ++r) {
                Tcl_ListObjAppendElement(interp, list, vector_obj(dense.row(r).transpose()));
            }
            return list;
        };
        Tcl_Obj *unknowns = Tcl_NewListObj(0, nullptr);
        for (const auto &name : model.unknowns) {
            Tcl_ListObjAppendElement(interp, unknowns, Tcl_NewStringObj(name.c_str(), -1));
        }
        Tcl_Obj *dict = Tcl_NewDictObj();
        auto put = [&](const char *key, Tcl_Obj *value) {
            Tcl_DictObjPut(interp, dict, Tcl_NewStringObj(key, -1), value);
        };
        put("size", Tcl_NewIntObj(model.size));
        put("unknowns", unknowns);
        put("G", rows(model.G));
        put("C", rows(model.C));
        put("B", vector_obj(model.B));
        put("L", vector_obj(model.L));
        put("x", vector_obj(model.has_state ? model.x : Eigen::VectorXd()));
        put("j", vector_obj(model.has_state ? model.j : Eigen::VectorXd()));
        put("input", Tcl_NewDoubleObj(model.input));
        Tcl_SetObjResult(interp, dict);
        return TCL_OK;
    } catch (const std::exception &error) {
        return fail(interp, error.what());
    }
}

// orcapla::free handle: a model, a raw file or a basis
int free_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 2) {
        return fail(interp, "usage: orcapla::free handle");
    }
    std::string handle = Tcl_GetString(objv[1]);
    models.erase(handle);
    raws.erase(handle);
    bases.erase(handle);
    return TCL_OK;
}

} // namespace

} // namespace orcapla

extern "C" int Orcapla_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) {
        return TCL_ERROR;
    }
    Tcl_CreateNamespace(interp, "::orcapla", nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::assemble", orcapla::assemble_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::matrices", orcapla::matrices_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::admittance", orcapla::admittance_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::contributions", orcapla::contributions_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::entry", orcapla::entry_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::nodes", orcapla::nodes_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::info", orcapla::info_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::stability", orcapla::stability_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::rawfile", orcapla::rawfile_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::save", orcapla::save_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::load", orcapla::load_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::integrate", orcapla::integrate_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::krylov", orcapla::krylov_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::columns", orcapla::columns_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::times", orcapla::times_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::rightpoles", orcapla::rightpoles_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::nearpoles", orcapla::nearpoles_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::vector", orcapla::vector_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::basis", orcapla::basis_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::basis_info", orcapla::basis_info_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::project", orcapla::project_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::export", orcapla::export_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::free", orcapla::free_command, nullptr, nullptr);
    return Tcl_PkgProvide(interp, "orcapla", "1.0");
}
