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

#include <tcl.h>

#include <Eigen/Dense>
#include <Eigen/SVD>
#include <Eigen/Eigenvalues>
#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include <cmath>
#include <complex>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#ifndef TCL_SIZE_MAX
typedef int Tcl_Size;
#endif

namespace {

using Complex = std::complex<double>;
using Sparse = Eigen::SparseMatrix<double>;
using SparseComplex = Eigen::SparseMatrix<Complex>;
using Triplet = Eigen::Triplet<double>;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string lower(std::string text)
{
    for (char &c : text) {
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return text;
}

std::vector<std::string> words(const std::string &line)
{
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word) {
        result.push_back(word);
    }
    return result;
}

bool parse_number(const std::string &text, double &value)
{
    if (text.empty()) {
        return false;
    }
    char *end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

double number(const std::string &text, const std::string &where)
{
    double value = 0.0;
    if (!parse_number(text, value)) {
        throw Failure(where + ": '" + text + "' is not a number");
    }
    return value;
}

// circuit file

enum class Kind { resistor, capacitor, mosfet, diode };

struct Element {
    Kind kind;
    std::string name;
    std::string kind_class;
    std::string group;
    std::vector<std::string> nodes;
    double value = 0.0;
    bool value_given = false;
    double polarity = 1.0;
    double multiplier = 1.0;
};

struct Circuit {
    double temperature = 0.0;
    double rshunt = 0.0;
    std::string port;
    std::set<std::string> ground;
    std::vector<Element> elements;
    std::map<std::string, size_t> by_name;
};

Circuit read_circuit(const std::string &path)
{
    std::ifstream in(path);
    if (!in) {
        throw Failure("circuit file " + path + " is missing");
    }
    Circuit circuit;
    std::string line;
    int row = 0;
    bool header = false, ended = false, have_temperature = false, have_port = false;
    while (std::getline(in, line)) {
        ++row;
        std::string where = path + " line " + std::to_string(row);
        auto tokens = words(line);
        if (tokens.empty() || tokens[0][0] == '#') {
            continue;
        }
        if (!header) {
            if (tokens.size() != 3 || tokens[0] != "orcap" || tokens[1] != "circuit" || tokens[2] != "1") {
                throw Failure(where + ": not an orcap circuit file");
            }
            header = true;
            continue;
        }
        if (ended) {
            throw Failure(where + ": text after end");
        }
        const std::string &key = tokens[0];
        if (key == "end") {
            ended = true;
        } else if (key == "temperature" && tokens.size() == 2) {
            circuit.temperature = number(tokens[1], where);
            have_temperature = true;
        } else if (key == "rshunt" && tokens.size() == 2) {
            circuit.rshunt = number(tokens[1], where);
        } else if (key == "port" && tokens.size() == 2) {
            circuit.port = lower(tokens[1]);
            have_port = true;
        } else if (key == "ground") {
            for (size_t i = 1; i < tokens.size(); ++i) {
                circuit.ground.insert(lower(tokens[i]));
            }
        } else if (key == "R" || key == "C" || key == "M" || key == "D") {
            Element element;
            size_t node_count = (key == "M") ? 4 : 2;
            size_t extra = (key == "R" || key == "C") ? 1 : (key == "M") ? 2 : 0;
            bool valued = (key == "R" || key == "C");
            if (tokens.size() != 4 + node_count + extra) {
                throw Failure(where + ": " + key + " line needs " +
                              std::to_string(4 + node_count + extra) + " fields");
            }
            if (key == "M") {
                if (tokens[4] != "n" && tokens[4] != "p") {
                    throw Failure(where + ": MOSFET polarity must be n or p, got '" + tokens[4] + "'");
                }
                element.polarity = tokens[4] == "n" ? 1.0 : -1.0;
                element.multiplier = number(tokens[5], where);
                tokens.erase(tokens.begin() + 4, tokens.begin() + 6);
            }
            element.kind = key == "R" ? Kind::resistor : key == "C" ? Kind::capacitor
                         : key == "M" ? Kind::mosfet : Kind::diode;
            element.name = lower(tokens[1]);
            element.kind_class = tokens[2];
            element.group = tokens[3];
            for (size_t i = 0; i < node_count; ++i) {
                element.nodes.push_back(lower(tokens[4 + i]));
            }
            if (valued) {
                const std::string &text = tokens.back();
                if (text != "-") {
                    element.value = number(text, where);
                    element.value_given = true;
                } else if (key == "C") {
                    throw Failure(where + ": a capacitor needs its value");
                }
            }
            if (circuit.by_name.count(element.name)) {
                throw Failure(where + ": element " + element.name + " appears twice");
            }
            circuit.by_name[element.name] = circuit.elements.size();
            circuit.elements.push_back(element);
        } else {
            throw Failure(where + ": cannot read '" + line + "'");
        }
    }
    if (!header) {
        throw Failure("circuit file " + path + " is empty");
    }
    if (!ended) {
        throw Failure("circuit file " + path + " is truncated (no end line)");
    }
    if (!have_temperature || !have_port) {
        throw Failure("circuit file " + path + " gives no temperature or no port");
    }
    return circuit;
}

// operating-point dump: the altshow listing of ngspice's show command

struct Dump {
    double temperature = 0.0;
    std::map<std::string, std::map<std::string, double>> devices;
    std::map<std::string, std::string> device_model;
    std::map<std::string, std::map<std::string, double>> models;
};

Dump read_dump(const std::string &path)
{
    std::ifstream in(path);
    if (!in) {
        throw Failure("dump " + path + " is missing");
    }
    Dump dump;
    std::string line, device, model;
    bool in_models = false;
    int row = 0;
    bool header = false, ended = false, have_temperature = false;
    while (std::getline(in, line)) {
        ++row;
        std::string where = path + " line " + std::to_string(row);
        if (!line.empty() && line.back() == '\r') {
            line.pop_back();
        }
        auto tokens = words(line);
        if (tokens.empty()) {
            continue;
        }
        if (!header) {
            if (tokens.size() != 3 || tokens[0] != "orcap" || tokens[1] != "dump" || tokens[2] != "1") {
                throw Failure(where + ": not an orcap dump");
            }
            header = true;
            continue;
        }
        if (ended) {
            throw Failure(where + ": text after end");
        }
        if (tokens.size() == 1 && tokens[0] == "end") {
            ended = true;
            continue;
        }
        if (tokens[0] == "temperature" && tokens.size() == 2) {
            dump.temperature = number(tokens[1], where);
            have_temperature = true;
            continue;
        }
        bool indented = line[0] == ' ' || line[0] == '\t';
        if (!indented && tokens.size() == 1 && line.back() == ':') {
            device = lower(line.substr(0, line.size() - 1));
            in_models = false;
            if (dump.devices.count(device)) {
                throw Failure(where + ": device " + device + " appears twice");
            }
            dump.devices[device];
            continue;
        }
        if (indented && line.find(" models (") != std::string::npos) {
            in_models = true;
            model.clear();
            continue;
        }
        if (in_models && tokens.size() == 2 && tokens[0] == "model") {
            model = lower(tokens[1]);
            if (dump.models.count(model)) {
                throw Failure(where + ": model " + model + " appears twice");
            }
            dump.models[model];
            continue;
        }
        if (!in_models && tokens.size() == 3 && tokens[0] == "model" && tokens[1] == "=" && !device.empty()) {
            dump.device_model[device] = lower(tokens[2]);
            continue;
        }
        if (!indented || tokens.size() != 2 || (in_models ? model.empty() : device.empty())) {
            throw Failure(where + ": cannot read '" + line + "'");
        }
        if (in_models) {
            dump.models[model][tokens[0]] = number(tokens[1], where + " (" + model + " " + tokens[0] + ")");
        } else {
            dump.devices[device][tokens[0]] = number(tokens[1], where + " (" + device + " " + tokens[0] + ")");
        }
    }
    if (!header) {
        throw Failure("dump " + path + " is empty");
    }
    if (!ended) {
        throw Failure("dump " + path + " is truncated (no end line)");
    }
    if (!have_temperature) {
        throw Failure("dump " + path + " gives no temperature");
    }
    return dump;
}

double quantity(const Dump &dump, const Element &element, const char *name)
{
    auto device = dump.devices.find(element.name);
    if (device == dump.devices.end()) {
        throw Failure("device " + element.name + " is missing from the dump");
    }
    auto entry = device->second.find(name);
    if (entry == device->second.end()) {
        throw Failure("dump gives device " + element.name + " no " + name);
    }
    return entry->second;
}

const size_t model_name_width = 21;

double model_quantity(const Dump &dump, const Element &element, const char *name)
{
    auto link = dump.device_model.find(element.name);
    if (link == dump.device_model.end()) {
        throw Failure("dump gives device " + element.name + " no model");
    }
    // showmod cuts model names to 21 characters, which still holds the
    // instance part (xpad.x123:) of the kit's one model per instance
    auto model = dump.models.find(link->second);
    if (model == dump.models.end()) {
        model = dump.models.find(link->second.substr(0, model_name_width));
    }
    if (model == dump.models.end()) {
        throw Failure("model " + link->second + " of device " + element.name + " is missing from the dump");
    }
    auto entry = model->second.find(name);
    if (entry == model->second.end()) {
        throw Failure("dump gives model " + link->second + " no " + name);
    }
    return entry->second;
}

// BSIM4 series resistance of drain or source diffusion (rdsmod 0): the
// sheet resistance times the squares, on an internal node of its own, as
// the kit's wrappers always give nrd and nrs
double series_conductance(const Dump &dump, const Element &element, const char *squares)
{
    double resistance = model_quantity(dump, element, "rsh") * quantity(dump, element, squares);
    return resistance > 0.0 ? quantity(dump, element, "m") / resistance : 0.0;
}

// binary ngspice raw file, real data

struct Raw {
    bool complex = false;
    std::vector<std::string> names;
    std::vector<std::vector<double>> points;
};

Raw read_raw(const std::string &path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) {
        throw Failure("raw file " + path + " is missing");
    }
    Raw raw;
    std::string line;
    long variables = -1, points = -1;
    bool binary = false, real = true;
    while (std::getline(in, line)) {
        if (line.rfind("Flags:", 0) == 0) {
            real = line.find("complex") == std::string::npos;
        } else if (line.rfind("No. Variables:", 0) == 0) {
            variables = std::atol(line.c_str() + 14);
        } else if (line.rfind("No. Points:", 0) == 0) {
            points = std::atol(line.c_str() + 11);
        } else if (line.rfind("Variables:", 0) == 0) {
            if (variables <= 0) {
                throw Failure("raw file " + path + " gives no variable count");
            }
            for (long i = 0; i < variables; ++i) {
                if (!std::getline(in, line)) {
                    throw Failure("raw file " + path + " is truncated in its variable list");
                }
                auto tokens = words(line);
                if (tokens.size() < 3 || std::atol(tokens[0].c_str()) != i) {
                    throw Failure("raw file " + path + " has a garbled variable line '" + line + "'");
                }
                std::string name = lower(tokens[1]);
                if (name.size() > 3 && name.rfind("v(", 0) == 0 && name.back() == ')') {
                    name = name.substr(2, name.size() - 3);
                }
                raw.names.push_back(name);
            }
        } else if (line.rfind("Binary:", 0) == 0) {
            binary = true;
            break;
        } else if (line.rfind("Values:", 0) == 0) {
            throw Failure("raw file " + path + " is ASCII; the session must write it in binary");
        }
    }
    if (!binary || variables <= 0 || points <= 0) {
        throw Failure("raw file " + path + " has no binary data");
    }
    raw.complex = !real;
    long width = real ? variables : 2 * variables;
    raw.points.assign(points, std::vector<double>(width));
    for (long p = 0; p < points; ++p) {
        in.read(reinterpret_cast<char *>(raw.points[p].data()), sizeof(double) * width);
        if (!in) {
            throw Failure("raw file " + path + " is truncated at point " + std::to_string(p));
        }
    }
    return raw;
}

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

class Assembler {
public:
    Assembler(const Circuit &circuit, const Dump *dump) : circuit_(circuit), dump_(dump) {}

    Model build()
    {
        // unknowns: every node that is not a supply, then the port branch
        for (size_t e = 0; e < circuit_.elements.size(); ++e) {
            const Element &element = circuit_.elements[e];
            for (const auto &node : element.nodes) {
                add_node(node);
            }
            if (element.kind == Kind::mosfet) {
                if (body_network(element)) {
                    for (const char *suffix : {"#body", "#dbody", "#sbody"}) {
                        add_node(element.name + suffix);
                    }
                }
                if (series_conductance(*dump_, element, "nrd") > 0.0) add_node(element.name + "#drain");
                if (series_conductance(*dump_, element, "nrs") > 0.0) add_node(element.name + "#source");
            }
        }
        if (!model_.index.count(circuit_.port)) {
            throw Failure("port node " + circuit_.port + " is not connected to any element");
        }
        model_.port = model_.index[circuit_.port];
        model_.branch = static_cast<int>(model_.unknowns.size());
        model_.unknowns.push_back(circuit_.port + "#branch");
        model_.size = static_cast<int>(model_.unknowns.size());
        model_.temperature = circuit_.temperature;

        for (size_t e = 0; e < circuit_.elements.size(); ++e) {
            const Element &element = circuit_.elements[e];
            model_.element_names.push_back(element.name);
            model_.element_classes.push_back(element.kind_class);
            model_.element_groups.push_back(element.group);
            switch (element.kind) {
            case Kind::resistor: resistor(element, static_cast<int>(e)); break;
            case Kind::capacitor: capacitor(element, static_cast<int>(e)); break;
            case Kind::mosfet: mosfet(element, static_cast<int>(e)); break;
            case Kind::diode: diode(element, static_cast<int>(e)); break;
            }
        }

        // rshunt from every node to ground, as ngspice adds it
        int shunt = static_cast<int>(model_.element_names.size());
        if (circuit_.rshunt > 0) {
            model_.element_names.push_back("rshunt");
            model_.element_classes.push_back("rshunt");
            model_.element_groups.push_back("-");
            for (int i = 0; i < model_.branch; ++i) {
                model_.stamps.push_back({i, i, 1.0 / circuit_.rshunt, 0.0, shunt});
            }
        }

        // voltage-driven port: v(port) = u, pin current = -i(branch)
        int source = static_cast<int>(model_.element_names.size());
        model_.element_names.push_back("port source");
        model_.element_classes.push_back("source");
        model_.element_groups.push_back("-");
        model_.stamps.push_back({model_.port, model_.branch, 1.0, 0.0, source});
        model_.stamps.push_back({model_.branch, model_.port, 1.0, 0.0, source});
        model_.B = Eigen::VectorXd::Zero(model_.size);
        model_.B(model_.branch) = -1.0;
        model_.L = Eigen::VectorXd::Zero(model_.size);
        model_.L(model_.branch) = -1.0;
        model_.has_port = true;

        std::vector<Triplet> g, c;
        for (const auto &stamp : model_.stamps) {
            if (stamp.g != 0.0) g.emplace_back(stamp.row, stamp.column, stamp.g);
            if (stamp.c != 0.0) c.emplace_back(stamp.row, stamp.column, stamp.c);
        }
        model_.G.resize(model_.size, model_.size);
        model_.C.resize(model_.size, model_.size);
        model_.G.setFromTriplets(g.begin(), g.end());
        model_.C.setFromTriplets(c.begin(), c.end());
        return model_;
    }

private:
    const Circuit &circuit_;
    const Dump *dump_;
    Model model_;
    int element_ = -1;

    bool body_network(const Element &element)
    {
        double mode = value(element, "rbodymod");
        if (mode != 0.0 && mode != 1.0) {
            throw Failure("device " + element.name + " has rbodymod " + std::to_string(mode) +
                          "; only 0 and 1 are assembled");
        }
        return mode == 1.0;
    }

    double value(const Element &element, const char *name)
    {
        if (!dump_) {
            throw Failure("element " + element.name + " needs a dump");
        }
        return quantity(*dump_, element, name);
    }

    void add_node(const std::string &node)
    {
        if (circuit_.ground.count(node) || node == "0" || model_.index.count(node)) {
            return;
        }
        model_.index[node] = static_cast<int>(model_.unknowns.size());
        model_.unknowns.push_back(node);
    }

    int node(const std::string &name)
    {
        if (circuit_.ground.count(name) || name == "0") {
            return -1;
        }
        auto found = model_.index.find(name);
        if (found == model_.index.end()) {
            throw Failure("node " + name + " is not in the circuit");
        }
        return found->second;
    }

    void add(int row, int column, double g, double c)
    {
        if (row < 0 || column < 0 || (g == 0.0 && c == 0.0)) {
            return;
        }
        model_.stamps.push_back({row, column, g, c, element_});
    }

    // two-terminal admittance g + s c between a and b
    void branch(int a, int b, double g, double c)
    {
        add(a, a, g, c);
        add(b, b, g, c);
        add(a, b, -g, -c);
        add(b, a, -g, -c);
    }

    void resistor(const Element &element, int e)
    {
        element_ = e;
        double resistance = element.value_given ? element.value : value(element, "resistance");
        // ngspice simulates a negative value as it is (the extracted metal
        // resistors of 0.02 um width come out negative after the model's dw)
        if (resistance == 0.0 || !std::isfinite(resistance)) {
            throw Failure("resistor " + element.name + " has resistance " + std::to_string(resistance));
        }
        branch(node(element.nodes[0]), node(element.nodes[1]), 1.0 / resistance, 0.0);
    }

    void capacitor(const Element &element, int e)
    {
        element_ = e;
        branch(node(element.nodes[0]), node(element.nodes[1]), 0.0, element.value);
    }

    void diode(const Element &element, int e)
    {
        element_ = e;
        branch(node(element.nodes[0]), node(element.nodes[1]), value(element, "gd"), value(element, "cd"));
    }

    // BSIM4 quasi-static small-signal stamps (rgatemod 0, rdsmod 0, no gate
    // tunnelling), with the values of the dump, which ngspice has already
    // multiplied by the device multiplier m
    void mosfet(const Element &element, int e)
    {
        element_ = e;
        for (const char *flag : {"rgatemod", "trnqsmod", "acnqsmod"}) {
            if (value(element, flag) != 0.0) {
                throw Failure("device " + element.name + " has " + flag + " set; it is not assembled");
            }
        }
        // the sky130 wrappers pass a multiplier only as m; the dump must
        // carry the netlist's
        double m_dump = value(element, "m");
        if (std::fabs(m_dump - element.multiplier) > 1e-5 * std::fabs(element.multiplier)) {
            std::ostringstream text;
            text << "device " << element.name << " has m " << m_dump << " in the dump but "
                 << element.multiplier << " in the netlist";
            throw Failure(text.str());
        }
        bool body = body_network(element);
        const std::string &name = element.name;
        int g = node(element.nodes[1]);
        int b = node(element.nodes[3]);

        // series resistances to the internal drain and source
        double gdpr = series_conductance(*dump_, element, "nrd");
        double gspr = series_conductance(*dump_, element, "nrs");
        int d_outer = node(element.nodes[0]);
        int s_outer = node(element.nodes[2]);
        int d = gdpr > 0.0 ? node(name + "#drain") : d_outer;
        int s = gspr > 0.0 ? node(name + "#source") : s_outer;
        if (gdpr > 0.0) branch(d, d_outer, gdpr, 0.0);
        if (gspr > 0.0) branch(s, s_outer, gspr, 0.0);
        int bp = body ? node(name + "#body") : b;
        int db = body ? node(name + "#dbody") : b;
        int sb = body ? node(name + "#sbody") : b;

        double gm = value(element, "gm"), gds = value(element, "gds"), gmbs = value(element, "gmbs");
        double gbd = value(element, "gbd"), gbs = value(element, "gbs");
        double cgg = value(element, "cgg"), cgd = value(element, "cgd"), cgs = value(element, "cgs");
        double cdg = value(element, "cdg"), cdd = value(element, "cdd"), cds = value(element, "cds");
        double cbg = value(element, "cbg"), cbd = value(element, "cbd"), cbs = value(element, "cbs");
        double capbd = value(element, "capbd"), capbs = value(element, "capbs");
        double cgso = value(element, "cgso"), cgdo = value(element, "cgdo"), cgbo = value(element, "cgbo");
        double vds = value(element, "vds");

        double csg = -(cdg + cgg + cbg);
        double csd = -(cdd + cgd + cbd);
        double css = -(cds + cgs + cbs);
        double cdb = -(cdd + cdg + cds);

        bool forward = vds >= 0.0;
        double Gm, Gmbs, fwd, rev;
        double xcggb = cgg + cgdo + cgso + cgbo;
        double xcgdb, xcgsb, xcdgb, xcsgb, xcddb, xcdsb, xcsdb, xcssb;
        double xcdbb, xcsbb, xcbdb, xcbsb, xcdbdb = 0.0, xcsbsb = 0.0;
        double xcbgb = cbg - cgbo;
        if (forward) {
            Gm = gm; Gmbs = gmbs; fwd = gm + gmbs; rev = 0.0;
            xcgdb = cgd - cgdo;
            xcgsb = cgs - cgso;
            xcdgb = cdg - cgdo;
            xcsgb = csg - cgso;
            xcddb = cdd + capbd + cgdo;
            xcdsb = cds;
            xcsdb = csd;
            xcssb = capbs + cgso + css;
            if (body) {
                xcdbb = cdb;
                xcsbb = -(xcsgb + xcsdb + xcssb) + capbs;
                xcbdb = cbd;
                xcbsb = cbs;
                xcdbdb = -capbd;
                xcsbsb = -capbs;
            } else {
                xcdbb = -(xcdgb + xcddb + xcdsb);
                xcsbb = -(xcsgb + xcsdb + xcssb);
                xcbdb = cbd - capbd;
                xcbsb = cbs - capbs;
            }
        } else {
            Gm = -gm; Gmbs = -gmbs; fwd = 0.0; rev = gm + gmbs;
            xcgdb = cgs - cgdo;
            xcgsb = cgd - cgso;
            xcdgb = csg - cgdo;
            xcsgb = cdg - cgso;
            xcddb = capbd + cgdo + css;
            xcdsb = csd;
            xcsdb = cds;
            xcssb = cdd + capbs + cgso;
            if (body) {
                xcdbb = -(xcdgb + xcddb + xcdsb) + capbd;
                xcsbb = cdb;
                xcbdb = cbs;
                xcbsb = cbd;
                xcdbdb = -capbd;
                xcsbsb = -capbs;
            } else {
                xcdbb = -(xcdgb + xcddb + xcdsb);
                xcsbb = -(xcsgb + xcsdb + xcssb);
                xcbdb = cbs - capbd;
                xcbsb = cbd - capbs;
            }
        }
        double xcgbb = -(xcggb + xcgdb + xcgsb);
        double xcbbb = -(xcbdb + xcbgb + xcbsb);
        double gjbd = body ? 0.0 : gbd;
        double gjbs = body ? 0.0 : gbs;

        // gate row
        add(g, g, 0.0, xcggb);
        add(g, d, 0.0, xcgdb);
        add(g, s, 0.0, xcgsb);
        add(g, bp, 0.0, xcgbb);

        // drain row
        add(d, d, gds + gbd + rev, xcddb);
        add(d, g, Gm, xcdgb);
        add(d, s, -(gds + fwd), xcdsb);
        add(d, bp, Gmbs - gjbd, xcdbb);

        // source row
        add(s, d, -(gds + rev), xcsdb);
        add(s, g, -Gm, xcsgb);
        add(s, s, gds + gbs + fwd, xcssb);
        add(s, bp, -(gjbs + Gmbs), xcsbb);

        // body row
        add(bp, d, -gjbd, xcbdb);
        add(bp, g, 0.0, xcbgb);
        add(bp, s, -gjbs, xcbsb);
        add(bp, bp, gjbd + gjbs, xcbbb);

        if (!body) {
            return;
        }

        // junctions to the internal drain and source body nodes, and the
        // body resistor network (conductances are per unit of m)
        double m = value(element, "m");
        auto conductance = [&](const char *name) {
            double r = value(element, name);
            return m * (r < 1e-3 ? 1e3 : 1.0 / r);
        };
        double grbdb = conductance("rbdb"), grbsb = conductance("rbsb");
        double grbpb = conductance("rbpb"), grbps = conductance("rbps"), grbpd = conductance("rbpd");

        add(d, db, -gbd, xcdbdb);
        add(s, sb, -gbs, xcsbsb);
        add(db, d, -gbd, xcdbdb);
        add(db, db, gbd + grbpd + grbdb, -xcdbdb);
        add(db, bp, -grbpd, 0.0);
        add(db, b, -grbdb, 0.0);
        add(bp, db, -grbpd, 0.0);
        add(bp, b, -grbpb, 0.0);
        add(bp, sb, -grbps, 0.0);
        add(bp, bp, grbpd + grbps + grbpb, 0.0);
        add(sb, s, -gbs, xcsbsb);
        add(sb, bp, -grbps, 0.0);
        add(sb, b, -grbsb, 0.0);
        add(sb, sb, gbs + grbps + grbsb, -xcsbsb);
        add(b, db, -grbdb, 0.0);
        add(b, bp, -grbpb, 0.0);
        add(b, sb, -grbsb, 0.0);
        add(b, b, grbsb + grbdb + grbpb, 0.0);
    }
};

// node voltages that ngspice does not print

bool derived_node(const std::string &name)
{
    auto ends = [&](const char *suffix) {
        size_t length = std::strlen(suffix);
        return name.size() > length && name.compare(name.size() - length, length, suffix) == 0;
    };
    return ends("#drain") || ends("#source");
}

// static currents of the state, for j: every element's current leaving
// each node, and the port branch

double voltage_of(const std::map<std::string, double> &voltages, const std::string &node)
{
    if (node == "0") {
        return 0.0;
    }
    auto found = voltages.find(node);
    if (found == voltages.end()) {
        throw Failure("node " + node + " has no voltage in the state");
    }
    return found->second;
}

void attach_state(Model &model, const Circuit &circuit, const Dump &dump, const Raw &raw, long point)
{
    if (raw.complex) {
        throw Failure("a state needs real node voltages, and the raw file holds complex data");
    }
    if (point < 0 || point >= static_cast<long>(raw.points.size())) {
        throw Failure("state point " + std::to_string(point) + " is outside the raw file's " +
                      std::to_string(raw.points.size()) + " points");
    }
    std::map<std::string, double> voltages;
    const auto &row = raw.points[point];
    for (size_t i = 0; i < raw.names.size(); ++i) {
        voltages[raw.names[i]] = row[i];
    }
    std::string branch_name = "i(v" + circuit.port + ")";
    auto branch_found = voltages.find(branch_name);
    if (branch_found == voltages.end()) {
        branch_found = voltages.find("v" + circuit.port + "#branch");
    }
    if (branch_found == voltages.end()) {
        throw Failure("raw file has no current of the port source v" + circuit.port);
    }

    model.x = Eigen::VectorXd::Zero(model.size);
    for (int i = 0; i < model.branch; ++i) {
        if (!derived_node(model.unknowns[i])) {
            model.x(i) = voltage_of(voltages, model.unknowns[i]);
        }
    }
    model.x(model.branch) = branch_found->second;
    model.input = voltage_of(voltages, circuit.port);

    Eigen::VectorXd f = Eigen::VectorXd::Zero(model.size);
    auto at = [&](const std::string &node) -> int {
        auto found = model.index.find(node);
        return found == model.index.end() ? -1 : found->second;
    };
    auto leave = [&](const std::string &from, const std::string &to, double current) {
        int a = at(from), b = at(to);
        if (a >= 0) f(a) += current;
        if (b >= 0) f(b) -= current;
    };
    auto v = [&](const std::string &node) { return voltage_of(voltages, node); };

    for (const auto &element : circuit.elements) {
        const auto &n = element.nodes;
        switch (element.kind) {
        case Kind::resistor: {
            double r = element.value_given ? element.value : quantity(dump, element, "resistance");
            leave(n[0], n[1], (v(n[0]) - v(n[1])) / r);
            break;
        }
        case Kind::capacitor:
            break;
        case Kind::diode:
            leave(n[0], n[1], quantity(dump, element, "id"));
            break;
        case Kind::mosfet: {
            bool body = quantity(dump, element, "rbodymod") == 1.0;
            std::string bp = body ? element.name + "#body" : n[3];
            std::string db = body ? element.name + "#dbody" : n[3];
            std::string sb = body ? element.name + "#sbody" : n[3];

            // The source by vgs and by vbs must agree, or dump and raw file
            // hold different states.
            double type = element.polarity;
            double vgs = type * quantity(dump, element, "vgs");
            double vbs = type * quantity(dump, element, "vbs");
            double mode = quantity(dump, element, "vds") >= 0.0 ? 1.0 : -1.0;
            double id = type * mode * quantity(dump, element, "id");
            double ibd = type * quantity(dump, element, "ibd");
            double ibs = type * quantity(dump, element, "ibs");
            double isub = type * quantity(dump, element, "isub");
            double isub_drain = mode > 0.0 ? isub : 0.0;
            double isub_source = mode > 0.0 ? 0.0 : isub;
            double igidl = type * quantity(dump, element, "igidl");
            double igisl = type * quantity(dump, element, "igisl");
            double source_by_gate = v(n[1]) - vgs;
            double source_by_body = v(bp) - vbs;
            if (std::fabs(source_by_gate - source_by_body) > 1e-4 + 1e-5 * std::fabs(source_by_gate)) {
                throw Failure("device " + element.name + " puts its source at " + std::to_string(source_by_gate) +
                              " V by vgs but " + std::to_string(source_by_body) +
                              " V by vbs; dump and state differ");
            }

            // ngspice leaves the internal drain and source out of its output.
            // We solve KCL at each of them (device currents, series resistor
            // and rshunt) rather than rebuild them from the printed vgs and
            // vds, whose six digits leave microamps of residual in j. At a
            // transient state the displacement current into the node is not
            // in the dump, so it is left out of that balance.
            std::string dp = n[0], sp = n[2];
            double gdpr = series_conductance(dump, element, "nrd");
            double gspr = series_conductance(dump, element, "nrs");
            double gshunt = circuit.rshunt > 0 ? 1.0 / circuit.rshunt : 0.0;
            if (gspr > 0.0) {
                sp = element.name + "#source";
                double leaving = -id - ibs + isub_source + igisl;
                if (!voltages.count(sp)) voltages[sp] = (gspr * v(n[2]) - leaving) / (gspr + gshunt);
                leave(n[2], sp, gspr * (v(n[2]) - v(sp)));
            }
            if (gdpr > 0.0) {
                dp = element.name + "#drain";
                double leaving = id - ibd + isub_drain + igidl;
                if (!voltages.count(dp)) voltages[dp] = (gdpr * v(n[0]) - leaving) / (gdpr + gshunt);
                leave(n[0], dp, gdpr * (v(n[0]) - v(dp)));
            }
            int index_dp = at(dp), index_sp = at(sp);
            if (index_dp >= 0) model.x(index_dp) = v(dp);
            if (index_sp >= 0) model.x(index_sp) = v(sp);

            // currents are in the n-channel frame of BSIM4, and the channel
            // and impact-ionisation currents in that of the effective drain
            leave(dp, sp, id);
            leave(db, dp, ibd);
            leave(sb, sp, ibs);
            leave(dp, bp, isub_drain);
            leave(sp, bp, isub_source);
            leave(dp, bp, igidl);
            leave(sp, bp, igisl);
            if (body) {
                double m = quantity(dump, element, "m");
                auto through = [&](const std::string &a, const std::string &b, const char *name) {
                    double r = quantity(dump, element, name);
                    double g = m * (r < 1e-3 ? 1e3 : 1.0 / r);
                    leave(a, b, g * (v(a) - v(b)));
                };
                through(db, bp, "rbpd");
                through(db, n[3], "rbdb");
                through(bp, n[3], "rbpb");
                through(sb, bp, "rbps");
                through(sb, n[3], "rbsb");
            }
            break;
        }
        }
    }
    if (circuit.rshunt > 0) {
        for (int i = 0; i < model.branch; ++i) {
            f(i) += model.x(i) / circuit.rshunt;
        }
    }
    f(model.port) += model.x(model.branch);
    f(model.branch) = model.x(model.port);
    model.j = f;
    model.has_state = true;
}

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

// generalised eigenvalues of C dx/dt = -G x; dense, so small models only

struct Stability {
    bool stable = true;
    double worst_real = 0.0;
    double largest = 0.0;
    int finite = 0;
};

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

// model file: the magic line, then binary fields in the host's byte order,
// so a file is read back on the kind of machine that wrote it

const char *const model_magic = "orcapla model 1";

void put_integer(std::ostream &out, int64_t value)
{
    out.write(reinterpret_cast<const char *>(&value), sizeof value);
}

void put_real(std::ostream &out, double value)
{
    out.write(reinterpret_cast<const char *>(&value), sizeof value);
}

void put_vector(std::ostream &out, const Eigen::VectorXd &vector)
{
    for (int i = 0; i < vector.size(); ++i) {
        put_real(out, vector(i));
    }
}

void put_sparse(std::ostream &out, const Sparse &matrix)
{
    put_integer(out, matrix.nonZeros());
    for (int k = 0; k < matrix.outerSize(); ++k) {
        for (Sparse::InnerIterator it(matrix, k); it; ++it) {
            put_integer(out, it.row());
            put_integer(out, it.col());
            put_real(out, it.value());
        }
    }
}

void save_model(const Model &model, const std::string &path)
{
    std::string temporary = path + ".tmp";
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) {
            throw Failure("cannot write model file " + temporary);
        }
        out << model_magic << '\n';
        put_integer(out, model.size);
        put_integer(out, model.port);
        put_integer(out, model.branch);
        put_real(out, model.input);
        put_real(out, model.temperature);
        put_integer(out, model.has_state ? 1 : 0);
        for (const auto &name : model.unknowns) {
            put_integer(out, static_cast<int64_t>(name.size()));
            out.write(name.data(), static_cast<std::streamsize>(name.size()));
        }
        put_sparse(out, model.G);
        put_sparse(out, model.C);
        put_vector(out, model.B);
        put_vector(out, model.L);
        if (model.has_state) {
            put_vector(out, model.x);
            put_vector(out, model.j);
        }
        out.flush();
        if (!out) {
            std::remove(temporary.c_str());
            throw Failure("writing model file " + temporary + " failed");
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw Failure("cannot move " + temporary + " to " + path);
    }
}

class ModelReader {
public:
    explicit ModelReader(const std::string &path) : path_(path), in_(path, std::ios::binary)
    {
        if (!in_) {
            throw Failure("model file " + path + " is missing");
        }
        in_.seekg(0, std::ios::end);
        remaining_ = static_cast<uint64_t>(in_.tellg());
        in_.seekg(0, std::ios::beg);
    }

    void magic()
    {
        std::string line;
        if (!std::getline(in_, line) || line != model_magic) {
            throw Failure("model file " + path_ + " does not begin with '" + model_magic + "'");
        }
        remaining_ -= line.size() + 1;
    }

    int64_t integer(const std::string &what)
    {
        int64_t value;
        take(&value, sizeof value, what);
        return value;
    }

    // a count of records of record_bytes each, which the rest of the file must hold
    int64_t count(const std::string &what, uint64_t record_bytes)
    {
        int64_t value = integer(what);
        if (value < 0 || static_cast<uint64_t>(value) > remaining_ / record_bytes) {
            throw Failure("model file " + path_ + " is garbled at " + what + " (" + std::to_string(value) + ")");
        }
        return value;
    }

    double real(const std::string &what)
    {
        double value;
        take(&value, sizeof value, what);
        if (!std::isfinite(value)) {
            throw Failure("model file " + path_ + " is garbled at " + what + " (not finite)");
        }
        return value;
    }

    std::string text(const std::string &what)
    {
        int64_t length = count(what, 1);
        std::string value(static_cast<size_t>(length), '\0');
        take(&value[0], value.size(), what);
        return value;
    }

    Eigen::VectorXd vector(int size, const std::string &what)
    {
        Eigen::VectorXd value(size);
        for (int i = 0; i < size; ++i) {
            value(i) = real(what);
        }
        return value;
    }

    Sparse sparse(int size, const std::string &what)
    {
        int64_t entries = count(what + " entry count", 24);
        std::vector<Triplet> triplets;
        triplets.reserve(static_cast<size_t>(entries));
        for (int64_t k = 0; k < entries; ++k) {
            int64_t row = integer(what + " row"), column = integer(what + " column");
            double value = real(what + " value");
            if (row < 0 || row >= size || column < 0 || column >= size) {
                throw Failure("model file " + path_ + " is garbled at " + what + " entry " + std::to_string(k) +
                              " (" + std::to_string(row) + ", " + std::to_string(column) + ")");
            }
            triplets.emplace_back(static_cast<int>(row), static_cast<int>(column), value);
        }
        Sparse matrix(size, size);
        matrix.setFromTriplets(triplets.begin(), triplets.end());
        return matrix;
    }

    void end()
    {
        if (remaining_ != 0) {
            throw Failure("model file " + path_ + " has " + std::to_string(remaining_) + " bytes after its end");
        }
    }

private:
    std::string path_;
    std::ifstream in_;
    uint64_t remaining_ = 0;

    void take(void *data, size_t bytes, const std::string &what)
    {
        if (bytes > remaining_ || !in_.read(static_cast<char *>(data), static_cast<std::streamsize>(bytes))) {
            throw Failure("model file " + path_ + " is truncated at " + what);
        }
        remaining_ -= bytes;
    }
};

Model load_model(const std::string &path)
{
    ModelReader reader(path);
    reader.magic();
    Model model;
    int64_t size = reader.count("size", 8);
    int64_t port = reader.integer("port");
    int64_t branch = reader.integer("branch");
    if (size < 1 || port < -1 || port >= size || branch < -1 || branch >= size) {
        throw Failure("model file " + path + " is garbled: size " + std::to_string(size) + ", port " +
                      std::to_string(port) + ", branch " + std::to_string(branch));
    }
    model.size = static_cast<int>(size);
    model.port = static_cast<int>(port);
    model.branch = static_cast<int>(branch);
    model.input = reader.real("input");
    model.temperature = reader.real("temperature");
    int64_t state = reader.integer("state flag");
    if (state != 0 && state != 1) {
        throw Failure("model file " + path + " is garbled at the state flag (" + std::to_string(state) + ")");
    }
    model.has_state = state == 1;
    for (int i = 0; i < model.size; ++i) {
        std::string name = reader.text("unknown " + std::to_string(i));
        if (name.empty() || model.index.count(name)) {
            throw Failure("model file " + path + " is garbled at unknown " + std::to_string(i) + " ('" + name + "')");
        }
        model.index[name] = i;
        model.unknowns.push_back(name);
    }
    model.G = reader.sparse(model.size, "G");
    model.C = reader.sparse(model.size, "C");
    model.B = reader.vector(model.size, "B");
    model.L = reader.vector(model.size, "L");
    if (model.has_state) {
        model.x = reader.vector(model.size, "x");
        model.j = reader.vector(model.size, "j");
    }
    reader.end();
    model.has_port = true;
    model.origin = "loaded";
    return model;
}

// tuple controller: backward Euler of the local model along a transient,
// against the node voltages ngspice gives at the same time points

struct Integration {
    std::vector<double> errors;
    long next = -1;
};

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
    std::vector<int> compared;
    std::vector<size_t> columns;
    for (int i = 0; i < model.size; ++i) {
        if (i == model.branch || derived_node(model.unknowns[i])) {
            continue;
        }
        auto found = column.find(model.unknowns[i]);
        if (found == column.end()) {
            throw Failure("node " + model.unknowns[i] + " of the model is not in the raw file");
        }
        compared.push_back(i);
        columns.push_back(found->second);
    }
    size_t input_column = column.at(model.unknowns[model.port]);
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

struct Basis {
    Eigen::MatrixXd V;
    int states = 0;
    Eigen::VectorXd singular;
};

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
        Assembler assembler(circuit, &dump);
        Model model = assembler.build();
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
        double omega = 2.0 * M_PI * frequency;
        Eigen::VectorXcd v = solve_port(model, frequency);
        std::vector<Complex> sums(model.element_names.size());
        for (const auto &stamp : model.stamps) {
            if (stamp.row == model.branch || stamp.column == model.branch) {
                continue;
            }
            sums[stamp.element] += std::conj(v(stamp.row)) * Complex(stamp.g, omega * stamp.c) * v(stamp.column);
        }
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
        if (model.size > 2000) {
            throw Failure("model of " + std::to_string(model.size) + " unknowns is above the dense eigenvalue limit of 2000");
        }
        Eigen::MatrixXd G = Eigen::MatrixXd(model.G);
        Eigen::MatrixXd C = Eigen::MatrixXd(model.C);
        double g_scale = G.cwiseAbs().maxCoeff();
        double c_scale = C.cwiseAbs().maxCoeff();
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        if (!(g_scale > 0.0) || !(c_scale > 0.0)) {
            Tcl_SetObjResult(interp, result);
            return TCL_OK;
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
                Tcl_ListObjAppendElement(interp, result, complex_obj(value));
            }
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
        int m = static_cast<int>(steps);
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
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (int i = 0; i < built; ++i) {
            Complex mu = small.eigenvalues()(i);
            if (std::abs(mu) == 0.0) {
                continue;
            }
            Complex lambda = shift - 1.0 / mu;
            double residual = built < m + 1 ? std::abs(H(built, built - 1) * small.eigenvectors()(built - 1, i)) / std::abs(mu) : 0.0;
            Tcl_Obj *item[3] = {Tcl_NewDoubleObj(lambda.real()), Tcl_NewDoubleObj(lambda.imag()),
                                Tcl_NewDoubleObj(residual)};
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

extern "C" int Orcapla_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) {
        return TCL_ERROR;
    }
    Tcl_CreateNamespace(interp, "::orcapla", nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::assemble", assemble_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::matrices", matrices_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::admittance", admittance_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::contributions", contributions_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::entry", entry_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::nodes", nodes_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::info", info_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::stability", stability_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::rawfile", rawfile_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::save", save_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::load", load_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::integrate", integrate_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::krylov", krylov_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::columns", columns_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::times", times_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::rightpoles", rightpoles_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::nearpoles", nearpoles_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::vector", vector_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::basis", basis_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::basis_info", basis_info_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::project", project_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::export", export_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::orcapla::free", free_command, nullptr, nullptr);
    return Tcl_PkgProvide(interp, "orcapla", "1.0");
}
