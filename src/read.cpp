// orcapla reading: the circuit file, the operating-point dump that ngspice's
// show command writes, and the binary ngspice raw file

#include "input.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

namespace orcapla {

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

namespace {

bool parse_number(const std::string &text, double &value)
{
    if (text.empty()) {
        return false;
    }
    char *end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

} // namespace

double number(const std::string &text, const std::string &where)
{
    double value = 0.0;
    if (!parse_number(text, value)) {
        throw Failure(where + ": '" + text + "' is not a number");
    }
    return value;
}

// circuit file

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

namespace {

const size_t model_name_width = 21;

} // namespace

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

Raw read_raw(const std::string &path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) {
        throw Failure("raw file " + path + " is missing");
    }
    Raw raw;
    raw.path = path;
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

    // Points are read one at a time, so a header that gives more points
    // than the file holds fails where the data ends, not in allocating them.
    std::vector<double> row(width);
    for (long p = 0; p < points; ++p) {
        in.read(reinterpret_cast<char *>(row.data()), sizeof(double) * width);
        if (!in) {
            throw Failure("raw file " + path + " is truncated at point " + std::to_string(p));
        }
        raw.points.push_back(row);
    }
    return raw;
}

// node voltages that ngspice does not print

bool derived_node(const std::string &name)
{
    auto ends = [&](const char *suffix) {
        size_t length = std::strlen(suffix);
        return name.size() > length && name.compare(name.size() - length, length, suffix) == 0;
    };
    return ends("#drain") || ends("#source");
}

} // namespace orcapla
