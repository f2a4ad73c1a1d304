// orcapla input files: the circuit file, the operating-point dump and the
// binary ngspice raw file, as the sources of the extension share them. No
// Eigen here, so that the readers compile without it (see orcapla.h for the
// models).

#ifndef ORCAPLA_INPUT_H
#define ORCAPLA_INPUT_H

#include <cstddef>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace orcapla {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string lower(std::string text);
std::vector<std::string> words(const std::string &line);
double number(const std::string &text, const std::string &where);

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

Circuit read_circuit(const std::string &path);

// operating-point dump: the altshow listing of ngspice's show command

struct Dump {
    double temperature = 0.0;
    std::map<std::string, std::map<std::string, double>> devices;
    std::map<std::string, std::string> device_model;
    std::map<std::string, std::map<std::string, double>> models;
};

Dump read_dump(const std::string &path);

// a quantity of the element's device, or of its model, in the dump
double quantity(const Dump &dump, const Element &element, const char *name);
double model_quantity(const Dump &dump, const Element &element, const char *name);

// BSIM4 series conductance of drain or source diffusion, by its squares
double series_conductance(const Dump &dump, const Element &element, const char *squares);

// binary ngspice raw file, real data

struct Raw {
    std::string path;
    bool complex = false;
    std::vector<std::string> names;
    std::vector<std::vector<double>> points;
};

Raw read_raw(const std::string &path);

// node voltages that ngspice does not print: the internal drain and source
bool derived_node(const std::string &name);

} // namespace orcapla

#endif
